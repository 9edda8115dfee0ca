Lietrim low-TC source in power-down, operating point
Vsup vsrc 0 {vdd}
XLTC vsrc 0 ilm il1 il2 il3 il4 it1 it2 it3 it4 pd pdb ltc_source
.include benches/ltc_loads.inc
Vpd pd 0 {vdd}
Vpdb pdb 0 0
.control
op
let idd_pd_na = -vsup#branch*1e9
let pin_pd_na = abs(vpd#branch)*1e9 + abs(vpdb#branch)*1e9
let ilm_pd_na = abs(vprm#branch)*1e9
let legs_pd_na = abs(vprl#branch)+abs(vprl2#branch)+abs(vprl3#branch)+abs(vprl4#branch)
let legs_pd_na = (legs_pd_na+abs(vprt1#branch)+abs(vprt2#branch)+abs(vprt3#branch)+abs(vprt4#branch))*1e9
print idd_pd_na pin_pd_na ilm_pd_na legs_pd_na
print v(xltc.pg) v(xltc.g) v(xltc.nc) v(xltc.pc) v(xltc.st) v(xltc.nm) v(xltc.a) v(xltc.x) v(xltc.xm) v(xltc.pcx) v(xltc.y)
.endc
.end
