Lietrim high-TC loop start-up from a supply ramp
Vsup vsrc 0 PWL(0 0 10u {vdd})
XHTC vsrc 0 ih1 ih2 ih3 ih4 0 vsrc htc_source
.include benches/htc_loads.inc
.control
tran 20n 40u
let iload = vprh#branch
wrdata htc_start.dat iload
.endc
.end
