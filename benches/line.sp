Lietrim line, supply from 1.08 to 1.32 V
.include ip/lietrim.spice
.include benches/fixture.inc
.param mcode=32 w1code=8 w2code=8 w3code=8 w4code=8
Vsup vsrc 0 {vdd}
* output pin at mid-compliance
VOUT out 0 0.6
.control
dc Vsup 1.08 1.32 0.01
let iout = -vout#branch
wrdata line.dat iout
.endc
.end
