* Output driver of the model
* Two drivers, into 10 fF and 30 fF, driven by the slice's output pulses. HOLD
* holds both low while VDDP ramps up.
.include "@HEADER@"
.include "@NETLIST@"
.param vsupply=@VSUPPLY@

* supplies: VDDP through the header
vdd vdd 0 {vsupply}
vss vss 0 0
rpd vss pd 500
xheader pd vddp hold holdb vdd vss zam_header

* slice outputs through 100 ohm, high between reads, after HOLD has released
* Q: SETB low from 12 to 16 ns drives Q high, CLEARB low from 22 to 26 ns
* drives it low
vsetb setb_src 0 pwl(0 0 0.5n {vsupply} @SETB_FALL@ {vsupply} @SETB_LOW@ 0 @SETB_RISE@ 0 @SETB_HIGH@ {vsupply})
rsetb setb_src setb 100
vclearb clearb_src 0 pwl(0 0 0.5n {vsupply} @CLEARB_FALL@ {vsupply} @CLEARB_LOW@ 0 @CLEARB_RISE@ 0 @CLEARB_HIGH@ {vsupply})
rclearb clearb_src clearb 100

* drivers and their loads
xlight setb clearb qlight hold vddp vss zam_dout
clight qlight vss @LIGHT@
xheavy setb clearb qheavy hold vddp vss zam_dout
cheavy qheavy vss @HEAVY@

.save v(setb) v(clearb) v(qlight) v(qheavy)
.tran 2p 30n 0 20p uic
.control
run
set wr_singlescale
set wr_vecnames
wrdata @WAVES@ v(setb) v(clearb) v(qlight) v(qheavy)
.endc
.end
