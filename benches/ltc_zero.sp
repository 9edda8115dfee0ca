Lietrim low-TC loop from its zero-current state
Vsup vsrc 0 {vdd}
XLTC vsrc 0 ilm il1 il2 il3 il4 it1 it2 it3 it4 ltc_source
.include benches/ltc_loads.inc
* held at zero through the operating point
.ic v(xltc.pg)={vdd} v(xltc.pc)={vdd} v(xltc.a)={vdd} v(xltc.g)=0 v(xltc.nc)=0 v(xltc.x)=0 v(xltc.s)=0
.control
tran 20n 40u
let iload = vprl#branch
wrdata ltc_zero.dat iload
.endc
.end
