Lietrim leakage into the loops and the summing node, every bit on
.include ip/lietrim.spice
.include benches/fixture.inc
.param mcode=63 w1code=31 w2code=31 w3code=31 w4code=31
Vsup vsrc 0 {vdd}
VOUT out 0 0.6

.include benches/kicks.inc

.control
tran 0.2u 40u
let pins = v(dm0)-v(m0)+v(dm1)-v(m1)+v(dm2)-v(m2)+v(dm3)-v(m3)+v(dm4)-v(m4)+v(dm5)-v(m5)
let pins = pins+v(dw10)-v(w1_0)+v(dw11)-v(w1_1)+v(dw12)-v(w1_2)+v(dw13)-v(w1_3)+v(dw14)-v(w1_4)
let pins = pins+v(dw20)-v(w2_0)+v(dw21)-v(w2_1)+v(dw22)-v(w2_2)+v(dw23)-v(w2_3)+v(dw24)-v(w2_4)
let pins = pins+v(dw30)-v(w3_0)+v(dw31)-v(w3_1)+v(dw32)-v(w3_2)+v(dw33)-v(w3_3)+v(dw34)-v(w3_4)
let pins = pins+v(dw40)-v(w4_0)+v(dw41)-v(w4_1)+v(dw42)-v(w4_2)+v(dw43)-v(w4_3)+v(dw44)-v(w4_4)
let code_pin_na = pins/1k*1e9
let ltc_leg_na = abs(vkl#branch)*1e9
let htc_leg_na = abs(vkh#branch)*1e9
meas tran code_pin_na find code_pin_na at=40u
meas tran ltc_leg_na find ltc_leg_na at=40u
meas tran htc_leg_na find htc_leg_na at=40u
.endc
.end
