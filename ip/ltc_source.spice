* ltc_source, beta multiplier in weak inversion
.subckt ltc_source VDD VSS ilm il1 il2 il3 il4 it1 it2 it3 it4 pd pdb
* The two core drains that move with VDD are cascoded (MP1C, MN2C), because the uncascoded
* core moved u by 6 % from 1.08 to 1.32 V.
* ---- core branch A, 2 units
XMP1  a   pg  VDD VDD sg13_lv_pmos w=4u l=8u m=2 as=1.2p ad=1.2p ps=8.6u pd=8.6u    ; 2 units; L = 8u for matching and output resistance
XMP1C g   pc  a   VDD sg13_lv_pmos w=4u l=2u m=2 as=1.2p ad=1.2p ps=8.6u pd=8.6u    ; cascode: holds MP1's drain while VDD moves
XMN1  g   g   VSS VSS sg13_lv_nmos w=5u l=4u m=2 as=1.5p ad=1.5p ps=10.6u pd=10.6u  ; diode, 2 units, weak inversion (W/L = 1.25 at 1 uA)
* ---- core branch B, u = U_T*ln(8)/R
XMP2  pg  pg  VDD VDD sg13_lv_pmos w=4u l=8u m=2 as=1.2p ad=1.2p ps=8.6u pd=8.6u    ; diode, 2 units, sets pg for every PMOS leg
XMN2C k   nc  x   VSS sg13_lv_nmos w=5u l=4u m=16 as=1.5p ad=1.5p ps=10.6u pd=10.6u ; cascode: the K device's drain would follow VDD; L = 4u for its own DIBL
XMN2  x   g   s   VSS sg13_lv_nmos w=5u l=4u m=16 as=1.5p ad=1.5p ps=10.6u pd=10.6u ; K = 8: 16 units against MN1's 2
* R is rsil, whose TC of +0.31 %/K nearly cancels that of U_T (+0.33 %/K at 300 K) and
* leaves TC(u) small and positive.
XR1   s   VSS VSS rsil w=0.5u l=100u b=27                                            ; R about 38 kOhm: u about 1 uA at tt, 27 C
* ---- cascode biases, one unit each
XMP4  nc  pg  VDD VDD sg13_lv_pmos w=4u l=8u m=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u    ; 1 unit into the NMOS cascode diode
XMNC  nc  nc  VSS VSS sg13_lv_nmos w=0.6u l=10u m=1 as=0.2p ad=0.2p ps=1.8u pd=1.8u ; W/L = 0.06: nc about 0.53 V, MN2 keeps Vds near 0.3 V
XMN5  pcx g   VSS VSS sg13_lv_nmos w=5u l=4u m=1 as=1.5p ad=1.5p ps=10.6u pd=10.6u  ; 1 unit of MN1 into the PMOS cascode diode
XMPC  pc  pc  VDD VDD sg13_lv_pmos w=1u l=10u m=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u   ; W/L = 0.1: pc about VDD - 0.79 V, MP1 keeps Vsd near 0.3 V
XMN5C pc  nc  pcx VSS sg13_lv_nmos w=5u l=2u m=1 as=1.5p ad=1.5p ps=10.6u pd=10.6u  ; cascode: keeps that unit's current, and so pc, off VDD
* ---- start-up, st high while nc = 0
XMS1  st  pd  VDD VDD sg13_lv_pmos w=0.15u l=20u m=1 as=0.05p ad=0.05p ps=0.9u pd=0.9u ; weak pull-up, tens of nA; off in power-down
XMS2  st  nc  VSS VSS sg13_lv_nmos w=2u l=0.5u m=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u     ; nc up: pulls st to VSS
XMS3  pg  st  g   VSS sg13_lv_nmos w=0.3u l=2u m=1 as=0.1p ad=0.1p ps=1.2u pd=1.2u     ; kick: pg down, g up; Vgs = -g once running
* ---- output legs, 1 unit each
XMPL1 l1 pg VDD VDD sg13_lv_pmos w=4u l=8u m=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u  ; il1 = u
XMPL1C il1 pc l1 VDD sg13_lv_pmos w=4u l=2u m=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u  ; cascode as MPBC, so il1 and ilm sit at one V_SD
XMPL2 l2 pg VDD VDD sg13_lv_pmos w=4u l=8u m=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u  ; il2 = u
XMPL2C il2 pc l2 VDD sg13_lv_pmos w=4u l=2u m=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u  ; cascode as MPBC, so il2 and ilm sit at one V_SD
XMPL3 l3 pg VDD VDD sg13_lv_pmos w=4u l=8u m=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u  ; il3 = u
XMPL3C il3 pc l3 VDD sg13_lv_pmos w=4u l=2u m=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u  ; cascode as MPBC, so il3 and ilm sit at one V_SD
XMPL4 l4 pg VDD VDD sg13_lv_pmos w=4u l=8u m=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u  ; il4 = u
XMPL4C il4 pc l4 VDD sg13_lv_pmos w=4u l=2u m=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u  ; cascode as MPBC, so il4 and ilm sit at one V_SD
XMPT1 it1 pg VDD VDD sg13_lv_pmos w=4u l=8u m=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u  ; it1 = 1 u
XMPT2 it2 pg VDD VDD sg13_lv_pmos w=4u l=8u m=2 as=1.2p ad=1.2p ps=8.6u pd=8.6u  ; it2 = 2 u
XMPT3 it3 pg VDD VDD sg13_lv_pmos w=4u l=8u m=3 as=1.2p ad=1.2p ps=8.6u pd=8.6u  ; it3 = 3 u
XMPT4 it4 pg VDD VDD sg13_lv_pmos w=4u l=8u m=4 as=1.2p ad=1.2p ps=8.6u pd=8.6u  ; it4 = 4 u
* ---- ilm, a cascoded 1:1 mirror of its own PMOS leg
* ilm copies the diode MNY, which takes one PMOS unit like the il legs, and MNMC's gate
* comes from MNB, the same device at the same current stacked on MNY, so xm equals y. A copy
* of MN1 instead sat at another V_DS than the diode and ran 0.92 to 1.06 of u over the
* corners, and MP1, held near VDD by its cascode, carries 1 to 2 % less than an il leg.
XMPB  pb  pg  VDD VDD sg13_lv_pmos w=4u l=8u m=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u  ; one unit, the ilm reference
XMPBC nm  pc  pb  VDD sg13_lv_pmos w=4u l=2u m=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u  ; cascode as MP1C: ilm would follow VDD through MPB's drain
XMNB  nm  nm  y   VSS sg13_lv_nmos w=5u l=2u m=1 as=1.5p ad=1.5p ps=10.6u pd=10.6u  ; MNMC's twin: sets nm = y + V_GS
XMNY  y   y   VSS VSS sg13_lv_nmos w=2.5u l=4u m=2 as=0.75p ad=0.75p ps=5.6u pd=5.6u ; MNM's diode, two halves about MNM's
XMNM  xm  y   VSS VSS sg13_lv_nmos w=2.5u l=4u m=2 as=0.75p ad=0.75p ps=5.6u pd=5.6u ; ilm = u, drawn Y M M Y
XMNMC ilm nm  xm  VSS sg13_lv_nmos w=5u l=2u m=1 as=1.5p ad=1.5p ps=10.6u pd=10.6u  ; cascode: ilm's pin follows VDD (PMOS diode above)
* ---- power-down: pg and pc to VDD, st to VSS, so every PMOS and with it the whole loop is off
* g, nc and nm are diode nodes and fall to VSS on their own once pg is at VDD. An NMOS clamp
* on each of them leaked 2.7 to 3.3 nA at ff, 85 C in normal operation (0.3u/2u), against
* 0.1 nA allowed. With pg at VDD the K leg's 16 units leaked 11.5 nA at tt, 27 C with their
* gates at VSS, so MNDK opens that leg; it sits above the cascode, where it does not touch u.
XMPDG pg  pdb VDD VDD sg13_lv_pmos w=0.3u l=2u m=1 as=0.1p ad=0.1p ps=1.2u pd=1.2u  ; mirror gate to VDD
XMPDC pc  pdb VDD VDD sg13_lv_pmos w=0.3u l=2u m=1 as=0.1p ad=0.1p ps=1.2u pd=1.2u  ; cascode gate to VDD
XMNDS st  pd  VSS VSS sg13_lv_nmos w=0.3u l=4u m=1 as=0.1p ad=0.1p ps=1.2u pd=1.2u   ; st low with MS1 off, so the kick stays off
XMNDK pg  pdb k   VSS sg13_lv_nmos w=5u l=0.4u m=1 as=1.5p ad=1.5p ps=10.6u pd=10.6u ; short and wide: 2.7 mV off MN2C's V_DS at ss, 85 C, 1.08 V
.ends ltc_source
