Lietrim leakage into the loops and the summing node, every bit on
.include ip/lietrim.spice
.include benches/fixture.inc
.param mcode=63 w1code=31 w2code=31 w3code=31 w4code=31
Vsup vsrc 0 {vdd}
VOUT out 0 0.6

* MS3 copies at the loops' voltages
ELD ld 0 xdut.xltc.pg 0 1
ELG lg 0 xdut.xltc.st 0 1
ELS ls 0 xdut.xltc.g 0 1
VLI ld ldi 0
XLK ldi lg ls 0 sg13_lv_nmos w=0.3u l=2u ng=1 m=1 as=0.1p ad=0.1p ps=1.2u pd=1.2u
EHD hd 0 xdut.xhtc.pb 0 1
EHG hg 0 xdut.xhtc.st 0 1
EHS hs 0 xdut.xhtc.x 0 1
VHI hd hdi 0
XHK hdi hg hs 0 sg13_lv_nmos w=0.15u l=20u ng=1 m=1 as=0.05p ad=0.05p ps=0.9u pd=0.9u

.control
tran 0.2u 40u
let pins = v(dm0)-v(m0)+v(dm1)-v(m1)+v(dm2)-v(m2)+v(dm3)-v(m3)+v(dm4)-v(m4)+v(dm5)-v(m5)
let pins = pins+v(dw10)-v(w1_0)+v(dw11)-v(w1_1)+v(dw12)-v(w1_2)+v(dw13)-v(w1_3)+v(dw14)-v(w1_4)
let pins = pins+v(dw20)-v(w2_0)+v(dw21)-v(w2_1)+v(dw22)-v(w2_2)+v(dw23)-v(w2_3)+v(dw24)-v(w2_4)
let pins = pins+v(dw30)-v(w3_0)+v(dw31)-v(w3_1)+v(dw32)-v(w3_2)+v(dw33)-v(w3_3)+v(dw34)-v(w3_4)
let pins = pins+v(dw40)-v(w4_0)+v(dw41)-v(w4_1)+v(dw42)-v(w4_2)+v(dw43)-v(w4_3)+v(dw44)-v(w4_4)
let code_pin_na = pins/1k*1e9
let ltc_leg_na = abs(vli#branch)*1e9
let htc_leg_na = abs(vhi#branch)*1e9
meas tran code_pin_na find code_pin_na at=40u
meas tran ltc_leg_na find ltc_leg_na at=40u
meas tran htc_leg_na find htc_leg_na at=40u
.endc
.end
