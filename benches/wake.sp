Lietrim ramp, power-down, wake-up and supply dropout, each end against the ramp value
.include ip/lietrim.spice
.include benches/fixture.inc
.param mcode=32 w1code=8 w2code=8 w3code=8 w4code=8
* ramp to 10 us, dropout to 0 V from 200 to 207 us with 1 us edges
Vsup vsrc 0 PWL(0 0 10u {vdd} 200u {vdd} 201u 0 206u 0 207u {vdd})
* load, PMOS diode on the supply
XMLD ld ld vsrc vsrc sg13_lv_pmos w=10u l=1u as=3p ad=3p ps=20.6u pd=20.6u
VPRB ld out 0

.include benches/kicks.inc

.control
* power-down from 60 to 100 us, 1 ns edges
* The wake-up gets 100 us before the dropout, because a module that is off on the hot side
* passes a few nA, and its DAC diode, clamped to VDD in power-down, takes about that long to
* come back down; 60 us left the output 0.079 % off at ff, 85 C (extracted).
* The print step also bounds the time step, so it is kept coarse; the edges are breakpoints.
alter @vpd[pwl] = [ 0 0 60u 0 60.001u 1 100u 1 100.001u 0 ]
tran 0.25u 270u
set wr_singlescale
let iout = vprb#branch
let kick_ltc = vkl#branch
let kick_htc = vkh#branch
wrdata wake.dat iout kick_ltc kick_htc
.endc
.end
