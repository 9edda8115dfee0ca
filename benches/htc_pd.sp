Lietrim high-TC source in power-down, and its wake-up against its own supply ramp
* The DC values hold power-down for the operating point; the transient ramps the supply,
* settles, enters power-down at 40 us and leaves it at 60 us. pd and pdb come through
* 1 kOhm with 1 ns edges, as from the IP's inverter.
Vsup vsrc 0 DC {vdd} PWL(0 0 10u {vdd})
Vpd pdsrc 0 DC {vdd} PWL(0 0 40u 0 40.001u {vdd} 60u {vdd} 60.001u 0)
Vpdb pdbsrc 0 DC 0 PWL(0 0 10u {vdd} 40u {vdd} 40.001u 0 60u 0 60.001u {vdd})
Rpd pdsrc pd 1k
Rpdb pdbsrc pdb 1k
XHTC vsrc 0 ih1 ih2 ih3 ih4 pd pdb htc_source
.include benches/htc_loads.inc

* power-down devices copied, off, at the running loop's voltages
EPB cpb 0 xhtc.pb 0 1
VLPB cpb cpbi 0
XLPB cpbi vsrc vsrc vsrc sg13_lv_pmos w=0.15u l=2u m=1 as=0.05p ad=0.05p ps=0.9u pd=0.9u
EPC cpc 0 xhtc.pch 0 1
VLPC cpc cpci 0
XLPC cpci vsrc vsrc vsrc sg13_lv_pmos w=0.15u l=2u m=1 as=0.05p ad=0.05p ps=0.9u pd=0.9u
EX cx 0 xhtc.x 0 1
ED cd 0 xhtc.d 0 1
VLD cd cdi 0
XLD cdi 0 cx 0 sg13_lv_nmos w=0.15u l=2u m=1 as=0.05p ad=0.05p ps=0.9u pd=0.9u
EST cst 0 xhtc.st 0 1
VLST cst csti 0
XLST csti 0 0 0 sg13_lv_nmos w=0.3u l=20u m=1 as=0.1p ad=0.1p ps=1.2u pd=1.2u

.control
op
let idd_pd_na = -vsup#branch*1e9
let ih_pd_na = vprh#branch*1e9
let pb_pd_mv = (v(vsrc) - v(xhtc.pb))*1e3
let pch_pd_mv = (v(vsrc) - v(xhtc.pch))*1e3
let x_pd_mv = v(xhtc.x)*1e3
let xs_pd_mv = v(xhtc.xs)*1e3
let d_pd_mv = v(xhtc.d)*1e3
let st_pd_mv = v(xhtc.st)*1e3
print idd_pd_na ih_pd_na pb_pd_mv pch_pd_mv x_pd_mv xs_pd_mv d_pd_mv st_pd_mv

tran 20n 100u
meas tran i_ramp find vprh#branch at=39.9u
meas tran i_wake find vprh#branch at=100u
meas tran idd_off find vsup#branch at=59.9u
meas tran lpb find vlpb#branch at=39.9u
meas tran lpc find vlpc#branch at=39.9u
meas tran ld find vld#branch at=39.9u
meas tran lst find vlst#branch at=39.9u
let wake_vs_ramp_pct = abs(i_wake/i_ramp - 1)*100
let idd_pd_tran_na = -idd_off*1e9
let pd_leak_na = max(max(max(abs(lpb), abs(lpc)), abs(ld)), abs(lst))*1e9
print wake_vs_ramp_pct idd_pd_tran_na pd_leak_na
let iload = vprh#branch
wrdata htc_pd.dat iload
.endc
.end
