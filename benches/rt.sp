Lietrim ratio window r = I_HTC/u from -40 to 85 C
Vsup vsrc 0 {vdd}
XLTC vsrc 0 ilm il1 il2 il3 il4 it1 it2 it3 it4 0 vsrc ltc_source
XHTC vsrc 0 ih1 ih2 ih3 ih4 0 vsrc htc_source
.include benches/ltc_loads.inc
.include benches/htc_loads.inc
.control
dc temp -40 85 5
let r = vprh#branch/vprl#branch
meas dc r_m40 find r at=-40
meas dc r_27 find r at=27
meas dc r_65 find r at=65
let ih = vprh#branch*1e6
meas dc ih27_ua find ih at=27
let u = vprl#branch*1e6
meas dc u27_ua find u at=27
.endc
.end
