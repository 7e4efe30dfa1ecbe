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
+ actb rwlb pchb rpchb wden vddp VSS zam_ctrl

* row decoder and wordline drivers
xrowdec aq0 aq1 aq2 aq3 actb sae wlb0 wlb1 wlb2 wlb3 wlb4 wlb5 wlb6 wlb7 wlb8 wlb9 wlb10 wlb11 wlb12 wlb13 wlb14 wlb15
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
+ clearb0 clearb1 clearb2 clearb3 clearb4 clearb5 clearb6 clearb7 clearb8 clearb9 clearb10 clearb11 clearb12 clearb13 clearb14 clearb15
+ setb0 setb1 setb2 setb3 setb4 setb5 setb6 setb7 setb8 setb9 setb10 setb11 setb12 setb13 setb14 setb15
+ VDD vddp VSS zam_core

* output drivers: the amplifiers' QB sets Q and their Q clears it; each driver keeps Q
xdout0 setb0 clearb0 Q0 hold vddp VSS zam_dout
xdout1 setb1 clearb1 Q1 hold vddp VSS zam_dout
xdout2 setb2 clearb2 Q2 hold vddp VSS zam_dout
xdout3 setb3 clearb3 Q3 hold vddp VSS zam_dout
xdout4 setb4 clearb4 Q4 hold vddp VSS zam_dout
xdout5 setb5 clearb5 Q5 hold vddp VSS zam_dout
xdout6 setb6 clearb6 Q6 hold vddp VSS zam_dout
xdout7 setb7 clearb7 Q7 hold vddp VSS zam_dout
xdout8 setb8 clearb8 Q8 hold vddp VSS zam_dout
xdout9 setb9 clearb9 Q9 hold vddp VSS zam_dout
xdout10 setb10 clearb10 Q10 hold vddp VSS zam_dout
xdout11 setb11 clearb11 Q11 hold vddp VSS zam_dout
xdout12 setb12 clearb12 Q12 hold vddp VSS zam_dout
xdout13 setb13 clearb13 Q13 hold vddp VSS zam_dout
xdout14 setb14 clearb14 Q14 hold vddp VSS zam_dout
xdout15 setb15 clearb15 Q15 hold vddp VSS zam_dout

* wires from the control to the row decoder and from the replica periphery
* to the control, which are not drawn yet
cactbw actb VSS 4f
cdonew done VSS 4f
.ends
