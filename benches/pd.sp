Lietrim in power-down, operating point
.include ip/lietrim.spice
.include benches/fixture.inc
.param mcode=63 w1code=31 w2code=31 w3code=31 w4code=31
Vsup vsrc 0 {vdd}
VOUT out 0 0.9
* Every code bit on, so every switch that could pass leakage into the summing node does.
* An operating point is enough, because no node floats in power-down.
.control
alter vpd dc=1
op
let pd_idd_na = -vsup#branch*1e9
let pd_out_na = abs(vout#branch)*1e9
* The pd and code pins' drivers return to ground, not through Vsup, so their currents are
* read from the drivers themselves.
let pd_pin_na = -bpd#branch*1e9
let codes = bm0#branch+bm1#branch+bm2#branch+bm3#branch+bm4#branch+bm5#branch
let codes = codes+bw10#branch+bw11#branch+bw12#branch+bw13#branch+bw14#branch
let codes = codes+bw20#branch+bw21#branch+bw22#branch+bw23#branch+bw24#branch
let codes = codes+bw30#branch+bw31#branch+bw32#branch+bw33#branch+bw34#branch
let codes = codes+bw40#branch+bw41#branch+bw42#branch+bw43#branch+bw44#branch
let code_pins_na = -codes*1e9
print pd_idd_na pd_out_na pd_pin_na code_pins_na
print v(pd) v(xdut.pdb) v(xdut.xsum.sum) v(xdut.ilm) v(xdut.f1) v(xdut.iw1)
.endc
.end
