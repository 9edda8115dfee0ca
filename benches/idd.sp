Lietrim supply current, settled
.include ip/lietrim.spice
.include benches/fixture.inc
.param mcode=32 w1code=8 w2code=8 w3code=8 w4code=8
Vsup vsrc 0 PWL(0 0 10u {vdd})
VOUT out 0 0.6
* Settle with a transient, because a failed operating point must not decide the figure.
.control
tran 0.2u 60u
let idd = -vsup#branch
wrdata idd.dat idd
.endc
.end
