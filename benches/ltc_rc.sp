Lietrim low-TC source's output legs and ilm at the operating point
Vsup vsrc 0 {vdd}
XLTC vsrc 0 ilm il1 il2 il3 il4 it1 it2 it3 it4 0 vsrc ltc_source
.include benches/ltc_loads.inc

.control
op
let ilm_na = vprm#branch*1e9
let il1_na = vprl#branch*1e9
let il2_na = vprl2#branch*1e9
let il3_na = vprl3#branch*1e9
let il4_na = vprl4#branch*1e9
let it1_na = vprt1#branch*1e9
let it2_na = vprt2#branch*1e9
let it3_na = vprt3#branch*1e9
let it4_na = vprt4#branch*1e9
* the core's own supply current: the supply less the output legs and ilm's load
let legs_na = il1_na + il2_na + il3_na + il4_na + it1_na + it2_na + it3_na + it4_na
let core_na = -vsup#branch*1e9 - legs_na - ilm_na
print ilm_na il1_na il2_na il3_na il4_na it1_na it2_na it3_na it4_na core_na
.endc
.end
