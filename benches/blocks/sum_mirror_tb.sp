* sum_mirror block bench
* models, corner and vdd from signoff's header
.include ../../ip/sum_mirror.spice

.param code=32 iw=0
* code bits, main5 = MSB
.param b0={code-2*floor(code/2)}
.param b1={floor(code/2)-2*floor(code/4)}
.param b2={floor(code/4)-2*floor(code/8)}
.param b3={floor(code/8)-2*floor(code/16)}
.param b4={floor(code/16)-2*floor(code/32)}
.param b5={floor(code/32)}

VDD VDD 0 {vdd}
* u, 1 uA out of iref
Iref iref 0 1u
* weight-DAC currents
Iw1 0 iw1 {iw}
Iw2 0 iw2 {iw}
Iw3 0 iw3 {iw}
Iw4 0 iw4 {iw}
* code pins follow VDD, also in the line sweep
Em0 ms0 0 VDD 0 {b0}
Em1 ms1 0 VDD 0 {b1}
Em2 ms2 0 VDD 0 {b2}
Em3 ms3 0 VDD 0 {b3}
Em4 ms4 0 VDD 0 {b4}
Em5 ms5 0 VDD 0 {b5}
Rm0 ms0 main0 1k
Rm1 ms1 main1 1k
Rm2 ms2 main2 1k
Rm3 ms3 main3 1k
Rm4 ms4 main4 1k
Rm5 ms5 main5 1k
* OUT held at 0.6 V
VOUT OUT 0 0.6

X1 VDD 0 iref iw1 iw2 iw3 iw4 main0 main1 main2 main3 main4 main5 OUT 0 VDD sum_mirror

.option method=gear reltol=1e-4
.control
* ---- 64 main codes, weights 0
let iv = vector(64)*0
let c = 0
while c < 64
  alterparam code = $&c
  reset
  op
  let const.iv[c] = -vout#branch
  let c = c + 1
end
setplot const
let i32 = iv[32]
let span_down_pct = 100*(i32 - iv[0])/i32
let span_up_pct = 100*(iv[63] - i32)/i32
let st = vector(63)*0
let c = 0
while c < 63
  let st[c] = 100*(iv[c+1] - iv[c])/i32
  let c = c + 1
end
let step_min_pct = vecmin(st)
let step_max_pct = vecmax(st)
print span_down_pct span_up_pct step_min_pct step_max_pct

* ---- operating point, code 32
alterparam code = 32
reset
op
let iout_ua = -1e6*vout#branch
let idd_ua = -1e6*vdd#branch
let iref_v = v(iref)
let sum_v = v(x1.sum)
print iout_ua idd_ua iref_v sum_v

* ---- compliance, io[20] at 0.6 V
dc VOUT 0.4 0.9 0.01
let io = -vout#branch
let compliance_change_pct = 100*(vecmax(io) - vecmin(io))/io[20]
print compliance_change_pct

* ---- line, io[12] at 1.2 V
dc VDD 1.08 1.32 0.01
let io = -vout#branch
let line_change_pct = 100*(vecmax(io) - vecmin(io))/io[12]
print line_change_pct

* ---- again with 0.25 uA per iw pin
alterparam iw = 0.25u
reset
dc VOUT 0.4 0.9 0.01
let io = -vout#branch
let compliance_change_w_pct = 100*(vecmax(io) - vecmin(io))/io[20]
print compliance_change_w_pct
dc VDD 1.08 1.32 0.01
let io = -vout#branch
let line_change_w_pct = 100*(vecmax(io) - vecmin(io))/io[12]
print line_change_w_pct
.endc
.end
