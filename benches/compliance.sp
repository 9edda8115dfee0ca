Lietrim compliance, output pin from 0.4 to 0.9 V
.include ip/lietrim.spice
.include benches/fixture.inc
.param mcode=32 w1code=8 w2code=8 w3code=8 w4code=8
Vsup vsrc 0 {vdd}
VOUT out 0 0.6
.control
dc VOUT 0.4 0.9 0.01
let iout = -vout#branch
wrdata compliance.dat iout
.endc
.end
