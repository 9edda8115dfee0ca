Lietrim low-TC loop start-up from a supply ramp
Vsup vsrc 0 PWL(0 0 10u {vdd})
XLTC vsrc 0 ilm il1 il2 il3 il4 it1 it2 it3 it4 0 vsrc ltc_source
.include benches/ltc_loads.inc
.control
tran 20n 40u
let iload = vprm#branch
wrdata ltc_start.dat iload
.endc
.end
