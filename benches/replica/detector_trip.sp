* Replica detector's trip

* The extracted replica periphery with RBL swept from VDD to 0 V: the
* precharge off, the replica wordline held low, HOLD low. The trip is the
* level of RBL at which det crosses VDD/2, in volts and as a share of VDD.

* supplies
vdd vdd 0 {vdd}
vss vss 0 0
vhold hold 0 0
vpchb pchb 0 {vdd}
vrwlb rwlb 0 {vdd}

* RBL from a source; the SAE line's load does not move a DC trip
vrbl rbl 0 {vdd}
xdut rwlb pchb hold sae done rbl rblb rwl vdd vss zam_replica
vrblb rblb 0 {vdd}

.save v(rbl) v(xdut.det)
.dc vrbl 0 {vdd} 1m
.meas dc trip_v find v(rbl) when v(xdut.det)='vdd/2'
.meas dc trip_fraction param='trip_v / vdd'
.end
