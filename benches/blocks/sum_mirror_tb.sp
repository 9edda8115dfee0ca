* sum_mirror block bench: 64 main codes, compliance, line, supply current
* Design bench for ip/sum_mirror.spice alone. The unit current u comes from an ideal 1 uA
* sink on iref (bench stimulus standing in for the low-TC source's cascoded NMOS sink); the
* weight inputs iw1..iw4 get ideal sources of 0 or 0.25 uA each; the code pins are driven
* from VDD through 1 kOhm; OUT is held by a voltage source. Models, corner, temperature and
* vdd come from outside (signoff's header).
* Printed figures (per run):
*   iout_ua, idd_ua, iref_v, sum_v   code 32, weights 0, at {vdd}
*   span_down_pct, span_up_pct       (I32 - I0)/I32, (I63 - I32)/I32, weights 0
*   step_min_pct, step_max_pct       adjacent-code steps over codes 0..63 as a share of I32
*   compliance_change_pct            (max - min)/I(0.6 V) of OUT current, OUT 0.4..0.9 V, code 32
*   line_change_pct                  (max - min)/I(1.2 V), VDD 1.08..1.32 V, code 32
*   *_w_pct                          the same two with 0.25 uA into each iw pin
.include ../../ip/sum_mirror.spice

.param code=32 iw=0
* code bits, main5 = MSB; a bit of 1 drives its pin to VDD through 1 kOhm
.param b0={code-2*floor(code/2)}
.param b1={floor(code/2)-2*floor(code/4)}
.param b2={floor(code/4)-2*floor(code/8)}
.param b3={floor(code/8)-2*floor(code/16)}
.param b4={floor(code/16)-2*floor(code/32)}
.param b5={floor(code/32)}

VDD VDD 0 {vdd}
* u pulled out of iref, as the low-TC source's sink does
Iref iref 0 1u
* weight-DAC currents into the iw pins
Iw1 0 iw1 {iw}
Iw2 0 iw2 {iw}
Iw3 0 iw3 {iw}
Iw4 0 iw4 {iw}
* code sources follow VDD, so a 1 stays at VDD during the line sweep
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
* the load: OUT held at 0.6 V; the block sinks the current from it
VOUT OUT 0 0.6

X1 VDD 0 iref iw1 iw2 iw3 iw4 main0 main1 main2 main3 main4 main5 OUT sum_mirror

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

* ---- code 32, weights 0: operating point
alterparam code = 32
reset
op
let iout_ua = -1e6*vout#branch
let idd_ua = -1e6*vdd#branch
let iref_v = v(iref)
let sum_v = v(x1.sum)
print iout_ua idd_ua iref_v sum_v

* ---- compliance: OUT 0.4..0.9 V, referred to 0.6 V (index 20)
dc VOUT 0.4 0.9 0.01
let io = -vout#branch
let compliance_change_pct = 100*(vecmax(io) - vecmin(io))/io[20]
print compliance_change_pct

* ---- line: VDD 1.08..1.32 V, referred to 1.2 V (index 12)
dc VDD 1.08 1.32 0.01
let io = -vout#branch
let line_change_pct = 100*(vecmax(io) - vecmin(io))/io[12]
print line_change_pct

* ---- the same with 0.25 uA into each iw pin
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
