Lietrim high-TC loop from its zero-current state
Vsup vsrc 0 {vdd}
XHTC vsrc 0 ih1 ih2 ih3 ih4 htc_source
.include benches/htc_loads.inc
* held at zero through the operating point
.ic v(xhtc.pb)={vdd} v(xhtc.d)=0 v(xhtc.x)=0
.control
tran 20n 40u
let iload = vprh#branch
wrdata htc_zero.dat iload
.endc
.end
