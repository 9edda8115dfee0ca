Lietrim low-TC loop released from its zero state, against its value after the supply ramp
Vsup vsrc 0 PWL(0 0 10u {vdd})
XLTC vsrc 0 ilm il1 il2 il3 il4 it1 it2 it3 it4 pd pdb ltc_source
.include benches/ltc_loads.inc

* power-down from 60 to 80 us: the clamps hold the loop at zero current
Vpd pdsrc 0 PWL(0 0 60u 0 60.001u {vdd} 80u {vdd} 80.001u 0)
Rpd pdsrc pd 1k
Epdb pdbsrc 0 vol='v(vsrc) - v(pdsrc)'
Rpdb pdbsrc pdb 1k

* MS3's copy at the loop's voltages
EKD kd 0 xltc.pg 0 1
EKG kg 0 xltc.st 0 1
EKS ks 0 xltc.g 0 1
VKI kd kdi 0
XKICK kdi kg ks 0 sg13_lv_nmos w=0.3u l=2u ng=1 m=1 as=0.1p ad=0.1p ps=1.2u pd=1.2u

.control
tran 20n 140u
let iload = vprl#branch
meas tran i_ramp find iload at=60u
meas tran i_zero find iload at=140u
meas tran i_pd find iload at=80u
let zero_vs_ramp_pct = abs(i_zero/i_ramp - 1)*100
let kick_na = abs(vki#branch)*1e9
meas tran kick_na find kick_na at=140u
print zero_vs_ramp_pct
let i_pd_na = i_pd*1e9
print i_pd_na
wrdata ltc_zero.dat iload
.endc
.end
