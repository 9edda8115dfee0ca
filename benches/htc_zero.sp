Lietrim high-TC loop from its zero-current state: htc_source alone, supply up, loop held off, then released
Vsup vsrc 0 {vdd}
XHTC vsrc 0 ih1 ih2 ih3 ih4 htc_source
.include benches/htc_loads.inc
* held in the zero-current state through the operating point, released at t = 0
.ic v(xhtc.pb)={vdd} v(xhtc.d)=0 v(xhtc.x)=0
.control
tran 20n 40u
let iload = vprh#branch
wrdata htc_zero.dat iload
.endc
.end
