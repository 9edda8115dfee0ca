Lietrim low-TC source, power-down clamps' leakage in normal operation
Vsup vsrc 0 PWL(0 0 10u {vdd})
XLTC vsrc 0 ilm il1 il2 il3 il4 it1 it2 it3 it4 0 vsrc ltc_source
.include benches/ltc_loads.inc

* copies of the clamps at their drains' voltages, gates off as in normal operation
EPG cpg 0 xltc.pg 0 1
EPC cpc 0 xltc.pc 0 1
EST cst 0 xltc.st 0 1
VIPG cpg dpg 0
VIPC cpc dpc 0
VIST cst dst 0
XCPG dpg vsrc vsrc vsrc sg13_lv_pmos w=0.3u l=2u ng=1 m=1 as=0.1p ad=0.1p ps=1.2u pd=1.2u
XCPC dpc vsrc vsrc vsrc sg13_lv_pmos w=0.3u l=2u ng=1 m=1 as=0.1p ad=0.1p ps=1.2u pd=1.2u
XCST dst 0 0 0 sg13_lv_nmos w=0.3u l=4u ng=1 m=1 as=0.1p ad=0.1p ps=1.2u pd=1.2u

.control
tran 20n 40u
let pg_clamp_na = abs(vipg#branch)*1e9
let pc_clamp_na = abs(vipc#branch)*1e9
let st_clamp_na = abs(vist#branch)*1e9
meas tran pg_clamp_na find pg_clamp_na at=40u
meas tran pc_clamp_na find pc_clamp_na at=40u
meas tran st_clamp_na find st_clamp_na at=40u
.endc
.end
