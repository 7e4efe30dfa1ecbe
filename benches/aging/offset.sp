* Sense amplifier offset search in the column load
* Fields in at-signs are filled in by the offset search before the run.
.include "@HEADER@"
.include "@NETLIST@"
@INCLUDES@

* supplies
VDDP vddp 0 {vdd}

* column as its measured bitline capacitance, precharge held off
CCOLBL bl 0 @CBL@
CCOLBLB blb 0 @CBLB@
XPRE bl blb vddp vddp zam_precharge

* sense amplifier
XSA bl blb sae q qb vddp 0 @SA@

* input differential
* Each bitline is held just below vddp by its source until the switches open,
* 100 ps before sense enable, so the amplifier's kickback lands on floating
* bitlines as in a read. The lower bitline drops; the other stays at vddp.
VBL blset vddp dc 0
VBLB blbset vddp dc 0
SBL bl blset hold 0 inputswitch
SBLB blb blbset hold 0 inputswitch
.model inputswitch sw vt={vdd/2} vh=0 ron=10 roff=1e12
VHOLD hold 0 pwl(0 {vdd} 0.2n {vdd} 0.3n 0)

* sense enable through its driver's resistance
VSAE saedrive 0 pwl(0 0 0.4n 0 0.5n {vdd})
RSAE saedrive sae 200

* initial state
* Q and QB start at the previous read's levels; the output inverters pull
* both low while SAE is low.
.ic v(q)=@QPREVIOUS@ v(qb)=@QBPREVIOUS@

.control
* The bracket is kept in string variables, since each tran starts a new plot
* and vectors made by let stay behind in the old one.
set lower = -@RANGE@
set upper = @RANGE@

* ends of the range
alter vbl dc = -@RANGE@
alter vblb dc = 0
tran 10p 4n 0 20p
let last = length(v(q)) - 1
let half = v(vddp)[last] / 2
let split = v(xsa.outp)[last] - v(xsa.outn)[last]
let output = v(q)[last] - v(qb)[last]
echo offset_end low $&split $&output $&half
destroy all
alter vbl dc = 0
alter vblb dc = -@RANGE@
tran 10p 4n 0 20p
let last = length(v(q)) - 1
let half = v(vddp)[last] / 2
let split = v(xsa.outp)[last] - v(xsa.outn)[last]
let output = v(q)[last] - v(qb)[last]
echo offset_end high $&split $&output $&half
destroy all

* bisection
repeat @STEPS@
  let middle = ($lower + $upper) / 2
  let lowered = -abs(middle)
  set middlevalue = "$&middle"
  set loweredvalue = "$&lowered"
  if middle > 0
    alter vbl dc = 0
    alter vblb dc = $loweredvalue
  else
    alter vbl dc = $loweredvalue
    alter vblb dc = 0
  end
  tran 10p 4n 0 20p
  let last = length(v(q)) - 1
  let half = v(vddp)[last] / 2
  let split = v(xsa.outp)[last] - v(xsa.outn)[last]
  let output = v(q)[last] - v(qb)[last]
  echo offset_step $middlevalue $&split $&output $&half
  * Q and QB lag the amplifier by two inverters, so an amplifier that
  * resolves at the window's end can leave them between levels: that input
  * is on the offset too
  if abs(split) < half | abs(output) < half
    echo offset_undecided $middlevalue
    set lower = $middlevalue
    set upper = $middlevalue
    break
  end
  if split > 0
    set upper = $middlevalue
  else
    set lower = $middlevalue
  end
  destroy all
end
echo offset_result $lower $upper
.endc
.end
