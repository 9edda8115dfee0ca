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
print pd_idd_na pd_out_na
print v(pd) v(xdut.pdb) v(xdut.xsum.sum) v(xdut.ilm) v(xdut.f1) v(xdut.iw1)
.endc
.end
