* HOLD release level of the header
xdut pd vddp hold holdb vdd vss zam_header

* supplies: VDDP swept by a source through the header's own node
vdd vdd 0 {vdd}
vss vss 0 0
vpd pd 0 0
vvddp vddp 0 0

* reference: the VDDP at which a periphery PMOS passes 1 uA per um
xref vddp vss pref vddp sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
vref pref 0 0

* The sweep runs past VDD, so that a HOLD that releases only above VDD, which
* no wake reaches, still gives a release level, and one that fails its row.
.dc vvddp 0 {1.5*vdd} 2m
.meas dc vtrip find v(vddp) when v(hold)='vdd/2' fall=1
.meas dc vpmos find v(vddp) when i(vref)=1u rise=1
.meas dc trip_margin_mv param='(vtrip-vpmos)*1000'
.meas dc trip_fraction param='vtrip/vdd'
.end
