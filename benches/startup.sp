Lietrim start-up from a supply ramp
.include ip/lietrim.spice
.include benches/fixture.inc
.param mcode=32 w1code=8 w2code=8 w3code=8 w4code=8
Vsup vsrc 0 PWL(0 0 10u {vdd})
* load, PMOS diode on the supply
XMLD ld ld vsrc vsrc sg13_lv_pmos w=10u l=1u as=3p ad=3p ps=20.6u pd=20.6u
VPRB ld out 0
.control
tran 0.1u 40u
let iout = vprb#branch
wrdata startup.dat iout
.endc
.end
