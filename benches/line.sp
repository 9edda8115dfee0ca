Lietrim line: output current from 1.08 to 1.32 V supply, codes main 32, weights 8
.include ip/lietrim.spice
.include benches/fixture.inc
.param mcode=32 w1code=8 w2code=8 w3code=8 w4code=8
Vsup vsrc 0 {vdd}
* load: the output pin held at 0.6 V (middle of the compliance range)
VOUT out 0 0.6
.control
dc Vsup 1.08 1.32 0.01
let iout = -vout#branch
wrdata line.dat iout
.endc
.end
