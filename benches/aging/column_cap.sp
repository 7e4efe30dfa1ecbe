* Bitline capacitance of the column
* Fields in at-signs are filled in by the offset search before the run. Each
* bitline sits at vdd, the precharged level, with every wordline off; the
* capacitance is the imaginary part of its admittance at 100 MHz, where the
* cells' leakage is negligible.
.include "@HEADER@"
.include "@NETLIST@"
.include "@COLUMN@"

* column with its wordlines off
VDDA vdda 0 {vdd}
XCOL bl blb 0 0 vdda 0 zam_aging_column
VBL bl 0 dc {vdd} ac 1
VBLB blb 0 dc {vdd} ac 0

* The cells hold a checkerboard down the column.
@INITIAL@

.control
ac lin 1 100meg 100meg
let cbl = -imag(i(vbl)) / (2 * pi * 100e6)
echo column_bl $&cbl
alter vbl ac = 0
alter vblb ac = 1
ac lin 1 100meg 100meg
let cblb = -imag(i(vblb)) / (2 * pi * 100e6)
echo column_blb $&cblb
.endc
.end
