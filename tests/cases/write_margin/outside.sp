* Write margin case: an inner node named after the block
xdut clk ce we a0 a1 a2 a3 d15 q15 pd vdd vss zam_readpath

* Inner nodes of the read path
vnode_wl wl xdut.xcore.wl15 0
.ic v(xdut.xcore.xfar.q)={vdd} v(xdut.xcore.xfar.qb)=0

.meas tran vbl find v(xdut.bl15) at=20n
.end
