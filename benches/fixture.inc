* bench fixture, the IP with its supply line and code drivers
RSUP vsrc vdd_ip 10
XDUT vdd_ip 0 out m0 m1 m2 m3 m4 m5
+ w1_0 w1_1 w1_2 w1_3 w1_4 w2_0 w2_1 w2_2 w2_3 w2_4
+ w3_0 w3_1 w3_2 w3_3 w3_4 w4_0 w4_1 w4_2 w4_3 w4_4 pd lietrim
* code pins, v(vsrc) or 0 through 1 kOhm, so they ramp with the supply
* Keep the VC<pin> source names, because the trim alters them to set each bit without
* parsing the circuit again. The main bits also hold their level as a PWL, which a
* transient can replace ("alter @vcm0[pwl]") to step the main code.
VCM0 cm0 0 DC {floor(mcode/1)-2*floor(mcode/2)} PWL(0 {floor(mcode/1)-2*floor(mcode/2)} 1 {floor(mcode/1)-2*floor(mcode/2)})
BM0 dm0 0 V=v(cm0)*v(vsrc)
RM0 dm0 m0 1k
VCM1 cm1 0 DC {floor(mcode/2)-2*floor(mcode/4)} PWL(0 {floor(mcode/2)-2*floor(mcode/4)} 1 {floor(mcode/2)-2*floor(mcode/4)})
BM1 dm1 0 V=v(cm1)*v(vsrc)
RM1 dm1 m1 1k
VCM2 cm2 0 DC {floor(mcode/4)-2*floor(mcode/8)} PWL(0 {floor(mcode/4)-2*floor(mcode/8)} 1 {floor(mcode/4)-2*floor(mcode/8)})
BM2 dm2 0 V=v(cm2)*v(vsrc)
RM2 dm2 m2 1k
VCM3 cm3 0 DC {floor(mcode/8)-2*floor(mcode/16)} PWL(0 {floor(mcode/8)-2*floor(mcode/16)} 1 {floor(mcode/8)-2*floor(mcode/16)})
BM3 dm3 0 V=v(cm3)*v(vsrc)
RM3 dm3 m3 1k
VCM4 cm4 0 DC {floor(mcode/16)-2*floor(mcode/32)} PWL(0 {floor(mcode/16)-2*floor(mcode/32)} 1 {floor(mcode/16)-2*floor(mcode/32)})
BM4 dm4 0 V=v(cm4)*v(vsrc)
RM4 dm4 m4 1k
VCM5 cm5 0 DC {floor(mcode/32)-2*floor(mcode/64)} PWL(0 {floor(mcode/32)-2*floor(mcode/64)} 1 {floor(mcode/32)-2*floor(mcode/64)})
BM5 dm5 0 V=v(cm5)*v(vsrc)
RM5 dm5 m5 1k
VCW10 cw10 0 {floor(w1code/1)-2*floor(w1code/2)}
BW10 dw10 0 V=v(cw10)*v(vsrc)
RW10 dw10 w1_0 1k
VCW11 cw11 0 {floor(w1code/2)-2*floor(w1code/4)}
BW11 dw11 0 V=v(cw11)*v(vsrc)
RW11 dw11 w1_1 1k
VCW12 cw12 0 {floor(w1code/4)-2*floor(w1code/8)}
BW12 dw12 0 V=v(cw12)*v(vsrc)
RW12 dw12 w1_2 1k
VCW13 cw13 0 {floor(w1code/8)-2*floor(w1code/16)}
BW13 dw13 0 V=v(cw13)*v(vsrc)
RW13 dw13 w1_3 1k
VCW14 cw14 0 {floor(w1code/16)-2*floor(w1code/32)}
BW14 dw14 0 V=v(cw14)*v(vsrc)
RW14 dw14 w1_4 1k
VCW20 cw20 0 {floor(w2code/1)-2*floor(w2code/2)}
BW20 dw20 0 V=v(cw20)*v(vsrc)
RW20 dw20 w2_0 1k
VCW21 cw21 0 {floor(w2code/2)-2*floor(w2code/4)}
BW21 dw21 0 V=v(cw21)*v(vsrc)
RW21 dw21 w2_1 1k
VCW22 cw22 0 {floor(w2code/4)-2*floor(w2code/8)}
BW22 dw22 0 V=v(cw22)*v(vsrc)
RW22 dw22 w2_2 1k
VCW23 cw23 0 {floor(w2code/8)-2*floor(w2code/16)}
BW23 dw23 0 V=v(cw23)*v(vsrc)
RW23 dw23 w2_3 1k
VCW24 cw24 0 {floor(w2code/16)-2*floor(w2code/32)}
BW24 dw24 0 V=v(cw24)*v(vsrc)
RW24 dw24 w2_4 1k
VCW30 cw30 0 {floor(w3code/1)-2*floor(w3code/2)}
BW30 dw30 0 V=v(cw30)*v(vsrc)
RW30 dw30 w3_0 1k
VCW31 cw31 0 {floor(w3code/2)-2*floor(w3code/4)}
BW31 dw31 0 V=v(cw31)*v(vsrc)
RW31 dw31 w3_1 1k
VCW32 cw32 0 {floor(w3code/4)-2*floor(w3code/8)}
BW32 dw32 0 V=v(cw32)*v(vsrc)
RW32 dw32 w3_2 1k
VCW33 cw33 0 {floor(w3code/8)-2*floor(w3code/16)}
BW33 dw33 0 V=v(cw33)*v(vsrc)
RW33 dw33 w3_3 1k
VCW34 cw34 0 {floor(w3code/16)-2*floor(w3code/32)}
BW34 dw34 0 V=v(cw34)*v(vsrc)
RW34 dw34 w3_4 1k
VCW40 cw40 0 {floor(w4code/1)-2*floor(w4code/2)}
BW40 dw40 0 V=v(cw40)*v(vsrc)
RW40 dw40 w4_0 1k
VCW41 cw41 0 {floor(w4code/2)-2*floor(w4code/4)}
BW41 dw41 0 V=v(cw41)*v(vsrc)
RW41 dw41 w4_1 1k
VCW42 cw42 0 {floor(w4code/4)-2*floor(w4code/8)}
BW42 dw42 0 V=v(cw42)*v(vsrc)
RW42 dw42 w4_2 1k
VCW43 cw43 0 {floor(w4code/8)-2*floor(w4code/16)}
BW43 dw43 0 V=v(cw43)*v(vsrc)
RW43 dw43 w4_3 1k
VCW44 cw44 0 {floor(w4code/16)-2*floor(w4code/32)}
BW44 dw44 0 V=v(cw44)*v(vsrc)
RW44 dw44 w4_4 1k
* power-down pin, driven as the code pins; 0 = running
* A deck powers down by "alter vpd dc=1", or by "alter @vpd[pwl]" for a pulse in a transient.
VPD cpd 0 DC 0 PWL(0 0 1 0)
BPD dpd 0 V=v(cpd)*v(vsrc)
RPD dpd pd 1k
