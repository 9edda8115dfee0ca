Lietrim ilm against u over temperature, ltc_source with its next-stage loads
Vsup vsrc 0 {vdd}
XLTC vsrc 0 ilm il1 il2 il3 il4 it1 it2 it3 it4 0 vsrc ltc_source
.include benches/ltc_loads.inc
.control
dc temp -40 85 5

* ratio to u, read from il1
let ratio = vprm#branch/vprl#branch
let err = abs(ratio - 1)*100
meas dc ilm_ratio_err_pct max err
meas dc ratio_m40 find ratio at=-40
meas dc ratio_27 find ratio at=27
meas dc ratio_85 find ratio at=85

* u's own TC, per 5 K step
let u = vprl#branch*1e6
meas dc u27_ua find u at=27
let tc = deriv(u)/u*100
meas dc u_tc_min_pct_k min tc
meas dc u_tc_max_pct_k max tc
meas dc u_tc_hot_pct_k max tc from=60 to=85
.endc
.end
