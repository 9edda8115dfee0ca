* sum_mirror, figures schematic from its block bench and sizing runs
.subckt sum_mirror VDD VSS iref iw1 iw2 iw3 iw4 main0 main1 main2 main3 main4 main5 OUT pd pdb

* ---- PMOS input diode, 20 units
* 20 units put the typical die's trimmed code near 32 (18 units gave 21 at tt, 8 at ff_hot).
* At 55 nA a unit Vsg stays near 0.5 V at ss, -40 C, so iref keeps 0.56 V or more at 1.08 V
* with u up to 1.5 uA (limit 0.35 V).
XMPD  xd   iref VDD VDD sg13_lv_pmos w=1u l=8u ng=1 m=20 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* diode cascode, same V_SD as the legs
XMPDC iref vcp  xd  VDD sg13_lv_pmos w=1u l=2u ng=1 m=20 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* ---- constant part, 59 units, cascode 1u/2u for gain in small area
XMP59 x59  iref VDD VDD sg13_lv_pmos w=1u l=8u ng=1 m=59 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMC59 sum  vcp  x59 VDD sg13_lv_pmos w=1u l=2u ng=1 m=59 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* ---- binary legs 1..32 units
* Every leg has its own PMOS cascode, because the NMOS switch below it sits in triode and is
* not a cascode (an uncascoded leg changed 0.32 % for 0.25 V at L = 8u, 0.22 % at 16u).
* The 2u/0.5u switch keeps its gate small, because gate current flows from the code pin into
* the summing node (32 units of 1u/0.5u added 0.28 % to the line change at ff, 85 C).
* At W/L 4 the 32-unit leg drops under 0.05 V at ss, -40 C, 1.08 V. Both 0.5u/0.5u and
* L = 0.13u starved the leg there. The smaller legs' switches scale with their current down
* to 0.3u, because 2u/0.5u on every leg let the 26 code pins pass 5.12 nA at ff, 125 C.
XMP0  x0   iref VDD VDD sg13_lv_pmos w=1u l=8u ng=1 m=1  as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMC0  y0   vcp  x0  VDD sg13_lv_pmos w=1u l=2u ng=1 m=1  as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS0  y0   main0 sum VSS sg13_lv_nmos w=0.3u l=0.5u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMP1  x1   iref VDD VDD sg13_lv_pmos w=1u l=8u ng=1 m=2  as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMC1  y1   vcp  x1  VDD sg13_lv_pmos w=1u l=2u ng=1 m=2  as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS1  y1   main1 sum VSS sg13_lv_nmos w=0.3u l=0.5u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMP2  x2   iref VDD VDD sg13_lv_pmos w=1u l=8u ng=1 m=4  as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMC2  y2   vcp  x2  VDD sg13_lv_pmos w=1u l=2u ng=1 m=4  as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS2  y2   main2 sum VSS sg13_lv_nmos w=0.3u l=0.5u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMP3  x3   iref VDD VDD sg13_lv_pmos w=1u l=8u ng=1 m=8  as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMC3  y3   vcp  x3  VDD sg13_lv_pmos w=1u l=2u ng=1 m=8  as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS3  y3   main3 sum VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMP4  x4   iref VDD VDD sg13_lv_pmos w=1u l=8u ng=1 m=16 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMC4  y4   vcp  x4  VDD sg13_lv_pmos w=1u l=2u ng=1 m=16 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS4  y4   main4 sum VSS sg13_lv_nmos w=1u l=0.5u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMP5  x5   iref VDD VDD sg13_lv_pmos w=1u l=8u ng=1 m=32 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMC5  y5   vcp  x5  VDD sg13_lv_pmos w=1u l=2u ng=1 m=32 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS5  y5   main5 sum VSS sg13_lv_nmos w=2u l=0.5u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* ---- weight inputs, always-on pass devices
* 2u/0.5u, under 20 mV at 1.2 uA at ss (0.5u/0.5u dropped 0.85 V)
* Keep MOS ties here, because one-square rsil ties made ngspice report singular matrices on
* the resistor's inner nodes.
XMT1  iw1  VDD  sum VSS sg13_lv_nmos w=2u l=0.5u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMT2  iw2  VDD  sum VSS sg13_lv_nmos w=2u l=0.5u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMT3  iw3  VDD  sum VSS sg13_lv_nmos w=2u l=0.5u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMT4  iw4  VDD  sum VSS sg13_lv_nmos w=2u l=0.5u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* ---- cascode bias, vcn and vcp
* MPB, a 4-unit leg (0.2 uA) into MNB, stays uncascoded so that the bias has no
* zero-current state. A leg cascoded from vcp would stop itself with vcp at VDD.
XMPB  vcn  iref VDD VDD sg13_lv_pmos w=1u l=8u ng=1 m=4  as=0.34p ad=0.34p ps=2.68u pd=2.68u
* MNB 0.3u/11u, MN1 and MN2 at V_DS 0.16..0.25 V
* At 18u the input cascode left saturation at ff, 85 C (ratio +0.8 % from 27 to 85 C), and
* at 9u MN2 came too near triode at ss, 85 C (compliance 1.0 %).
XMNB  vcn  vcn  VSS VSS sg13_lv_nmos w=0.3u l=11u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* MNS, copy of MNB into MPBD
XMNS  vcp  vcn  VSS VSS sg13_lv_nmos w=0.3u l=11u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* MPBD 0.5u/8u, mirror units at V_SD 0.17..0.29 V
XMPBD vcp  vcp  VDD VDD sg13_lv_pmos w=0.5u l=8u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* ---- NMOS 1:4 mirror, wide-swing cascode
* MN1 and MN2 run at W/L 1, moderate inversion, and L = 2u (the kit's NMOS threshold falls
* 0.03 V from 2u to 4u). The summing node then stays 0.09 V or more above MN1's drain at
* ff, 85 C, where W/L 2 at 4u put it at 0.26 V and raised the ratio about 1 % from 27 to 85 C.
XMN1  n1   sum  VSS VSS sg13_lv_nmos w=2u l=2u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMN2  n2   sum  VSS VSS sg13_lv_nmos w=2u l=2u ng=1 m=4 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* cascodes 32u/4u, weak inversion, OUT down to 0.4 V at ss, -40 C
* L = 4u for gain keeps the compliance change at 1.0 % or less (16u/2u gave up to 1.1 %).
* input cascode as the output ones, ratio 0.16..0.44 % above 4
XMNC1 sum  vcn  n1  VSS sg13_lv_nmos w=32u l=4u ng=1 m=1 as=10.88p ad=10.88p ps=64.68u pd=64.68u
XMNC2 OUT  vcn  n2  VSS sg13_lv_nmos w=32u l=4u ng=1 m=4 as=10.88p ad=10.88p ps=64.68u pd=64.68u

* ---- power-down: every gate line to its off rail, the summing node to VSS
* Long clamps, because in normal operation each leaks into its node (an NMOS of 0.3u/2u on a
* 0.4 V node leaked about 3 nA at ff, 85 C; 0.3u/20u about 60 pA).
XMPDI iref pdb VDD VDD sg13_lv_pmos w=0.3u l=2u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; input diode and every PMOS leg off
XMPDV vcp  pdb VDD VDD sg13_lv_pmos w=0.3u l=2u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; PMOS cascodes off
XMNDV vcn  pd  VSS VSS sg13_lv_nmos w=0.3u l=20u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; NMOS cascodes and MNS off, so OUT passes leakage only
XMNDS sum  pd  VSS VSS sg13_lv_nmos w=0.3u l=20u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; summing node and with it every iw pin at VSS
* The output cascode's source goes to VDD, so that its V_GS is -V(OUT). With only its gate at
* VSS the stack passed 56 nA from OUT at ff, 85 C, 0.9 V (a series switch under it: 45 nA).
XMPDN n2   pdb VDD VDD sg13_lv_pmos w=0.3u l=2u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; OUT leakage 0.3 nA at ff, 85 C, 0.9 V

* ---- port wire loads until drawn
XCW1  iref VSS cparasitic c=5f
XCW2  iw1  VSS cparasitic c=5f
XCW3  iw2  VSS cparasitic c=5f
XCW4  iw3  VSS cparasitic c=5f
XCW5  iw4  VSS cparasitic c=5f
XCW6  OUT  VSS cparasitic c=5f
.ends sum_mirror
