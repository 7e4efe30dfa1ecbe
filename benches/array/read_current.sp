* Read current of the bitcell

* bitcell holding q = 0, both bitlines held at vdd, wordline rising at 0.1 ns
xdut bl blb wl vdd vss zam_bitcell
VDD vdd 0 {vdd}
VSS vss 0 0
VBL bl 0 {vdd}
VBLB blb 0 {vdd}
VWL wl 0 pwl(0 0 0.1n 0 0.2n {vdd})
.ic v(xdut.q)=0 v(xdut.qb)={vdd}

* The cell's current into BL once the wordline is up; q's read bump says
* the cell kept its state.
.save i(vbl) v(xdut.q) v(xdut.qb)
.tran 5p 1n uic
.meas tran iread avg i(vbl) from=0.8n to=1n
.meas tran qbump max v(xdut.q) from=0.5n to=1n
.meas tran qbhold min v(xdut.qb) from=0.5n to=1n
.meas tran iread_ua param='-iread * 1e6'
.meas tran read_bump_mv param='qbump * 1000'
.meas tran qb_held_v param='qbhold'
.end
