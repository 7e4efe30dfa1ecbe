* Write margin case: two inner nodes that the read path does not have
xdut clk ce we a0 a1 a2 a3 d15 q15 pd vdd vss zam_readpath

* Inner nodes of the read path
vnode_wl wl xdut.xcore.wl15 0
vnode_q q xdut.xcore.xfar.qq 0
vnode_wl14 wl14 xdut.xcore.wl14 0
.ic v(xdut.xcore.xfar.qb)=0

.end
