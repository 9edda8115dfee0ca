Lietrim high-TC loop from its zero-current state, against its own supply ramp
.param zero=0
Vsup vsrc 0 PWL(0 {vdd*zero} 10u {vdd})
XHTC vsrc 0 ih1 ih2 ih3 ih4 0 vsrc htc_source
.include benches/htc_loads.inc

* kick MS3 copied at the loop's voltages
EKD kd 0 xhtc.pb 0 1
EKG kg 0 xhtc.st 0 1
EKS ks 0 xhtc.x 0 1
VKI kd kdi 0
XKICK kdi kg ks 0 sg13_lv_nmos w=0.15u l=20u m=1 as=0.05p ad=0.05p ps=0.9u pd=0.9u

* First run: the supply ramp. Second run: the supply is up and the loop is held at zero
* through the operating point, then released.
.ic v(xhtc.pb)={vdd*zero} v(xhtc.d)=0 v(xhtc.x)=0

.control
tran 20n 40u
let last = length(vprh#branch) - 1
let i_ramp = vprh#branch[last]
let kick_ramp = abs(vki#branch[last])

alterparam zero=1
reset
tran 20n 40u
let last = length(vprh#branch) - 1
let i_zero = vprh#branch[last]
let kick_zero = abs(vki#branch[last])
let iload = vprh#branch
wrdata htc_zero.dat iload

let ramp_ua = tran1.i_ramp*1e6
let zero_vs_ramp_pct = abs(i_zero/tran1.i_ramp - 1)*100
let kick_na = max(tran1.kick_ramp, kick_zero)*1e9
let st_mv = v(xhtc.st)[last]*1e3
print ramp_ua zero_vs_ramp_pct kick_na st_mv
.endc
.end
