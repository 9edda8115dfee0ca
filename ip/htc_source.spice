* htc_source, I_HTC = Vgs1/R with a PMOS ratio of 8
.subckt htc_source VDD VSS ih1 ih2 ih3 ih4 pd pdb
* ---- core
XMPA  d   pb  VDD VDD sg13_lv_pmos w=8u l=8u m=1 as=2.4p ad=2.4p ps=16.6u pd=16.6u   ; branch A, 1 unit (about 1 uA)
XMN1  d   x   VSS VSS sg13_lv_nmos w=3u l=4u m=1 as=0.9p ad=0.9p ps=6.6u pd=6.6u     ; Vgs1 about 0.28 V at 1 uA: weak inversion, TC about -1 mV/K
XMPB  pb  pb  VDD VDD sg13_lv_pmos w=8u l=8u m=8 as=2.4p ad=2.4p ps=16.6u pd=16.6u   ; diode, 8 units: the PMOS ratio of 8; W = 8u keeps Vsg low at 1.08 V
XMN2  pb  d   xs  VSS sg13_lv_nmos w=20u l=1u m=1 as=6p ad=6p ps=40.6u pd=40.6u      ; follower: puts Vgs1 across R; wide for headroom at ss, 1.08 V
XMNS  xs  pdb x   VSS sg13_lv_nmos w=4u l=0.5u m=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u    ; opens in power-down: stacked with MN2 it cuts MN2's leakage at full VDD
* R uses the same rsil unit string as ltc_source, so that R cancels in r = I_HTC/u.
XR1   x   VSS VSS rsil w=0.5u l=100u b=23                                             ; R about 32 kOhm: I_B about 8 uA at tt, 27 C
* ---- output cascode bias
XMN5  pch x   VSS VSS sg13_lv_nmos w=3u l=4u m=1 as=0.9p ad=0.9p ps=6.6u pd=6.6u     ; copy of MN1 (1 unit) into the bias diode
XMPCH pch pch VDD VDD sg13_lv_pmos w=1u l=10u m=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u    ; W/L = 0.1: pch about VDD - 0.8 V
* ---- start-up, st high while d is low
* MS3 is too weak to carry the loop current alone (about 0.3 uA at full gate drive against
* 8 uA in MN2), so the loop cannot settle with the kick in MN2's place.
XMS1  st  pd  VDD VDD sg13_lv_pmos w=0.15u l=20u m=1 as=0.05p ad=0.05p ps=0.9u pd=0.9u ; weak pull-up, tens of nA; off in power-down
XMS2  st  d   VSS VSS sg13_lv_nmos w=2u l=0.5u m=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u     ; d up: pulls st to VSS
XMS3  pb  st  x   VSS sg13_lv_nmos w=0.15u l=20u m=1 as=0.05p ad=0.05p ps=0.9u pd=0.9u ; kick: pb down; W/L 0.0075 keeps it a kick, Vgs = -x once running
* ---- power-down clamps, loop held at zero current
* x needs no clamp: R holds it at VSS once MN2 and MNS are off. d is clamped to x rather
* than to VSS, so that in normal operation the clamp sits at Vgs = -x and leaks far less.
XMPD1 pb  pdb VDD VDD sg13_lv_pmos w=0.15u l=2u m=1 as=0.05p ad=0.05p ps=0.9u pd=0.9u  ; mirror gates to VDD
XMPD2 pch pdb VDD VDD sg13_lv_pmos w=0.15u l=2u m=1 as=0.05p ad=0.05p ps=0.9u pd=0.9u  ; cascode gates to VDD
XMND2 d   pd  x   VSS sg13_lv_nmos w=0.15u l=2u m=1 as=0.05p ad=0.05p ps=0.9u pd=0.9u  ; d would float between MPA and MN1, both off
XMND3 st  pd  VSS VSS sg13_lv_nmos w=0.3u l=20u m=1 as=0.1p ad=0.1p ps=1.2u pd=1.2u    ; st low: kick off; 0.3u/20u leaks 62 pA at ff, 85 C, st 3.4 mV (0.15u/2u: 0.36 nA)
* ---- output legs, 2 units each, cascoded
XMH1  h1  pb  VDD VDD sg13_lv_pmos w=8u l=8u m=2 as=2.4p ad=2.4p ps=16.6u pd=16.6u   ; ih1 = 2 units
XMH1C ih1 pch h1  VDD sg13_lv_pmos w=8u l=2u m=2 as=2.4p ad=2.4p ps=16.6u pd=16.6u   ; cascode: ih1's pin moves with the module
XMH2  h2  pb  VDD VDD sg13_lv_pmos w=8u l=8u m=2 as=2.4p ad=2.4p ps=16.6u pd=16.6u   ; ih2
XMH2C ih2 pch h2  VDD sg13_lv_pmos w=8u l=2u m=2 as=2.4p ad=2.4p ps=16.6u pd=16.6u   ; cascode, as XMH1C
XMH3  h3  pb  VDD VDD sg13_lv_pmos w=8u l=8u m=2 as=2.4p ad=2.4p ps=16.6u pd=16.6u   ; ih3
XMH3C ih3 pch h3  VDD sg13_lv_pmos w=8u l=2u m=2 as=2.4p ad=2.4p ps=16.6u pd=16.6u   ; cascode, as XMH1C
XMH4  h4  pb  VDD VDD sg13_lv_pmos w=8u l=8u m=2 as=2.4p ad=2.4p ps=16.6u pd=16.6u   ; ih4
XMH4C ih4 pch h4  VDD sg13_lv_pmos w=8u l=2u m=2 as=2.4p ad=2.4p ps=16.6u pd=16.6u   ; cascode, as XMH1C
.ends htc_source
