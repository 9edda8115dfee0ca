Lietrim high-TC source's output legs and its 1:8 pair at the operating point
Vsup vsrc 0 {vdd}
XHTC vsrc 0 ih1 ih2 ih3 ih4 0 vsrc htc_source
.include benches/htc_loads.inc

.control
op
let ih1_na = vprh#branch*1e9
let ih2_na = vprh2#branch*1e9
let ih3_na = vprh3#branch*1e9
let ih4_na = vprh4#branch*1e9
* the core's own supply current: the diodes, MPA and the cascode bias diode
let core_na = -vsup#branch*1e9 - ih1_na - ih2_na - ih3_na - ih4_na
print ih1_na ih2_na ih3_na ih4_na core_na
.endc
.end
