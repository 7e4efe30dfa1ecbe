* ZamSenseMacro top
.include zam_core.spice
.include zam_ctrl.spice

.subckt zam_sram16x16 CLK CE WE A0 A1 A2 A3 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15
+ Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 PD VDD VSS

* header and HOLD
xheader PD vddp hold holdb VDD VSS zam_header

* control
xctrl CLK CE WE A0 A1 A2 A3 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15
+ sae done hold holdb aq0 aq1 aq2 aq3 dq0 dq1 dq2 dq3 dq4 dq5 dq6 dq7 dq8 dq9 dq10 dq11 dq12 dq13 dq14 dq15
+ wlen rwlb pchb rpchb wden vddp VSS zam_ctrl

* row decoder and wordline drivers
xrowdec aq0 aq1 aq2 aq3 wlen wlb0 wlb1 wlb2 wlb3 wlb4 wlb5 wlb6 wlb7 wlb8 wlb9 wlb10 wlb11 wlb12 wlb13 wlb14 wlb15
+ vddp VSS zam_rowdec
xwl0 wlb0 wl0 hold vddp VSS zam_wldrv
xwl1 wlb1 wl1 hold vddp VSS zam_wldrv
xwl2 wlb2 wl2 hold vddp VSS zam_wldrv
xwl3 wlb3 wl3 hold vddp VSS zam_wldrv
xwl4 wlb4 wl4 hold vddp VSS zam_wldrv
xwl5 wlb5 wl5 hold vddp VSS zam_wldrv
xwl6 wlb6 wl6 hold vddp VSS zam_wldrv
xwl7 wlb7 wl7 hold vddp VSS zam_wldrv
xwl8 wlb8 wl8 hold vddp VSS zam_wldrv
xwl9 wlb9 wl9 hold vddp VSS zam_wldrv
xwl10 wlb10 wl10 hold vddp VSS zam_wldrv
xwl11 wlb11 wl11 hold vddp VSS zam_wldrv
xwl12 wlb12 wl12 hold vddp VSS zam_wldrv
xwl13 wlb13 wl13 hold vddp VSS zam_wldrv
xwl14 wlb14 wl14 hold vddp VSS zam_wldrv
xwl15 wlb15 wl15 hold vddp VSS zam_wldrv

* core: replica, array and slices
xcore wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ rwlb rpchb pchb wden sae done hold dq0 dq1 dq2 dq3 dq4 dq5 dq6 dq7 dq8 dq9 dq10 dq11 dq12 dq13 dq14 dq15
+ qb0 qb1 qb2 qb3 qb4 qb5 qb6 qb7 qb8 qb9 qb10 qb11 qb12 qb13 qb14 qb15 VDD vddp VSS zam_core

* output drivers
xdout0 qb0 Q0 hold vddp VSS zam_dout
xdout1 qb1 Q1 hold vddp VSS zam_dout
xdout2 qb2 Q2 hold vddp VSS zam_dout
xdout3 qb3 Q3 hold vddp VSS zam_dout
xdout4 qb4 Q4 hold vddp VSS zam_dout
xdout5 qb5 Q5 hold vddp VSS zam_dout
xdout6 qb6 Q6 hold vddp VSS zam_dout
xdout7 qb7 Q7 hold vddp VSS zam_dout
xdout8 qb8 Q8 hold vddp VSS zam_dout
xdout9 qb9 Q9 hold vddp VSS zam_dout
xdout10 qb10 Q10 hold vddp VSS zam_dout
xdout11 qb11 Q11 hold vddp VSS zam_dout
xdout12 qb12 Q12 hold vddp VSS zam_dout
xdout13 qb13 Q13 hold vddp VSS zam_dout
xdout14 qb14 Q14 hold vddp VSS zam_dout
xdout15 qb15 Q15 hold vddp VSS zam_dout

* wires from the control to the row decoder and from the replica periphery
* to the control, which are not drawn yet
cwlenw wlen VSS 4f
cdonew done VSS 4f
.ends
