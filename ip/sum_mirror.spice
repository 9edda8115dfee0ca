* sum_mirror: 6-bit main trim from the unit current u, summing node, 1:4 NMOS mirror with a
* wide-swing cascoded output (Lietrim architecture: "Leaf blocks", "Main trim", "Budgets").
*
* iref    u is pulled out of this pin by the low-TC source's cascoded NMOS sink; the block
*         presents a 20-unit PMOS diode there (pin at VDD - Vsg, about 0.78 V at tt, 27 C).
* main    main current into the summing node = u*(59 + c)/20, c = main5..main0 (main5 = MSB):
*         a 59-unit leg always on plus binary legs of 1, 2, 4, 8, 16, 32 units; unit = u/20.
*         Step 1/91 = 1.1 % of code 32, span -35 % / +34 % about code 32. The 20-unit diode
*         puts the typical die's trimmed code near 32 (18 units gave 21 at tt, 8 at ff_hot).
* iw1..4  weight-DAC currents flow in and join the summing node through always-on NMOS pass
*         devices; the pins sit near the node's voltage, 0.35..0.47 V with 5 uA at the node.
* OUT     sinks K = 4 times the summing-node current (20 uA nominal, 5 uA at the node).
*
* Every PMOS leg has a low-voltage PMOS cascode (gate vcp), so the mirror devices keep the
* same source-drain voltage (0.17..0.29 V) in every leg and at every supply; the NMOS pass
* device that switches a leg sits below its cascode, so its drop does not reach the ratio.
* (An NMOS pass device with its gate at VDD and its source on the summing node is in triode,
* not a cascode: an uncascoded leg changed 0.32 % for 0.25 V at L = 8u, 0.22 % at 16u.)
* The NMOS mirror is a wide-swing cascode: the cascode gate vcn comes from one small diode
* (MNB) fed by a 4-unit PMOS leg; the PMOS cascode gate vcp from one small PMOS diode (MPBD)
* fed by a copy of MNB's current. Both bias legs run from iref alone and the one into MNB is
* uncascoded, so the bias has no zero-current state of its own (a leg cascoded from vcp
* would: vcp at VDD stops the leg that sets vcp).
* Supply current: iref 1 uA + main 5.06 uA (code 32) + two bias legs 0.44 uA = 6.5 uA at tt.
* Figures in these comments are schematic (ngspice, the kit's corner models): the block bench
* benches/blocks/sum_mirror_tb.sp at the five corners of signoff/corners.limits.toml and at
* -40, 27, 85 C, and operating-point sweeps of u (0.75..1.5 uA), codes and weight currents
* run while sizing. No mismatch run and no layout yet.
*
* Sizes (PMOS unit W = 1u L = 8u, as = ad = W*0.34u, ps = pd = 2*(W + 0.34u) on every MOS):
.subckt sum_mirror VDD VSS iref iw1 iw2 iw3 iw4 main0 main1 main2 main3 main4 main5 OUT

* ---- PMOS input diode, 20 units, with its matched cascode
* unit 1u/8u: long L for matching and output resistance; 55 nA a unit keeps Vsg near 0.5 V
* at ss, -40 C, so iref stays at 0.56 V or more at 1.08 V with u up to 1.5 uA (limit 0.35 V)
XMPD  xd   iref VDD VDD sg13_lv_pmos w=1u l=8u ng=1 m=20 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* cascode on the diode side too (1u/2u unit, same density as the legs' cascodes): the
* diode's source-drain voltage equals the legs', so the 1:20 unit ratio holds
XMPDC iref vcp  xd  VDD sg13_lv_pmos w=1u l=2u ng=1 m=20 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* ---- constant part: 59 units, always on, cascoded (1u/2u unit: enough gain, small area)
XMP59 x59  iref VDD VDD sg13_lv_pmos w=1u l=8u ng=1 m=59 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMC59 sum  vcp  x59 VDD sg13_lv_pmos w=1u l=2u ng=1 m=59 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* ---- binary legs: m units of mirror and cascode each; NMOS pass switch, gate = its code pin
* switch 2u/0.5u, one a leg: its gate draws tunnelling current from the code pin into the
* summing node, so its gate area stays small (32 units of 1u/0.5u added 0.28 % to the line
* change at ff, 85 C); W/L 4 passes the 32-unit leg with a drop under 0.05 V at ss, -40 C,
* 1.08 V with the node at 0.58 V (0.5u/0.5u dropped 0.48 V there and starved the leg);
* the drop is taken up by the cascode above it. L = 0.5u, not 0.13u: the short device's
* threshold at ss, -40 C starved the leg already at 8 uA in the node
XMP0  x0   iref VDD VDD sg13_lv_pmos w=1u l=8u ng=1 m=1  as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMC0  y0   vcp  x0  VDD sg13_lv_pmos w=1u l=2u ng=1 m=1  as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS0  y0   main0 sum VSS sg13_lv_nmos w=2u l=0.5u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMP1  x1   iref VDD VDD sg13_lv_pmos w=1u l=8u ng=1 m=2  as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMC1  y1   vcp  x1  VDD sg13_lv_pmos w=1u l=2u ng=1 m=2  as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS1  y1   main1 sum VSS sg13_lv_nmos w=2u l=0.5u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMP2  x2   iref VDD VDD sg13_lv_pmos w=1u l=8u ng=1 m=4  as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMC2  y2   vcp  x2  VDD sg13_lv_pmos w=1u l=2u ng=1 m=4  as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS2  y2   main2 sum VSS sg13_lv_nmos w=2u l=0.5u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMP3  x3   iref VDD VDD sg13_lv_pmos w=1u l=8u ng=1 m=8  as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMC3  y3   vcp  x3  VDD sg13_lv_pmos w=1u l=2u ng=1 m=8  as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS3  y3   main3 sum VSS sg13_lv_nmos w=2u l=0.5u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMP4  x4   iref VDD VDD sg13_lv_pmos w=1u l=8u ng=1 m=16 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMC4  y4   vcp  x4  VDD sg13_lv_pmos w=1u l=2u ng=1 m=16 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS4  y4   main4 sum VSS sg13_lv_nmos w=2u l=0.5u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMP5  x5   iref VDD VDD sg13_lv_pmos w=1u l=8u ng=1 m=32 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMC5  y5   vcp  x5  VDD sg13_lv_pmos w=1u l=2u ng=1 m=32 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS5  y5   main5 sum VSS sg13_lv_nmos w=2u l=0.5u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* ---- weight inputs: each joins the summing node through an always-on NMOS pass device
* (gate at VDD, in triode), the legs' switch size 2u/0.5u: under 20 mV at 1.2 uA even with
* the node at 0.6 V at ss (0.5u/0.5u dropped 0.85 V there; 1u/0.25u 0.68 V). Its gate
* tunnelling current from VDD adds about 0.05 % to the line change at ff, 85 C.
* One-square rsil ties here made ngspice report singular matrices on the resistor's inner
* nodes while solving the operating points.
XMT1  iw1  VDD  sum VSS sg13_lv_nmos w=2u l=0.5u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMT2  iw2  VDD  sum VSS sg13_lv_nmos w=2u l=0.5u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMT3  iw3  VDD  sum VSS sg13_lv_nmos w=2u l=0.5u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMT4  iw4  VDD  sum VSS sg13_lv_nmos w=2u l=0.5u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* ---- cascode bias: vcn from one small NMOS diode, vcp from one small PMOS diode
* 4-unit leg of the input mirror: u*4/20 = 0.2 uA into MNB (uncascoded, so it always conducts)
XMPB  vcn  iref VDD VDD sg13_lv_pmos w=1u l=8u ng=1 m=4  as=0.34p ad=0.34p ps=2.68u pd=2.68u
* MNB 0.3u/11u (W/L 1/37): at 0.22 uA its Vgs is the cascodes' Vgs plus 0.16..0.25 V, so the
* mirror devices MN1, MN2 sit at V_DS 0.16..0.25 V over the five corners and -40..85 C.
* Longer (18u) raised that drain voltage with u and with temperature until the input
* cascode left saturation at ff, 85 C (ratio +0.8 % from 27 to 85 C); shorter (9u) left MN2
* too near triode at ss, 85 C (compliance 1.0 %)
XMNB  vcn  vcn  VSS VSS sg13_lv_nmos w=0.3u l=11u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* MNS: a copy of MNB (same size, 0.22 uA) that feeds the PMOS cascode-bias diode
XMNS  vcp  vcn  VSS VSS sg13_lv_nmos w=0.3u l=11u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* MPBD 0.5u/8u (W/L 1/16): at 0.22 uA its Vsg is the leg cascodes' Vsg plus 0.17..0.29 V,
* the mirror units' source-drain voltage (their V_DSAT is about 0.1 V)
XMPBD vcp  vcp  VDD VDD sg13_lv_pmos w=0.5u l=8u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* ---- NMOS 1:4 mirror, wide-swing cascoded; input gate tied to the summing node
* MN1 2u/2u at 5 uA, MN2 four copies. W/L 1 puts them in moderate inversion, so the summing
* node (their V_GS, 0.34..0.47 V at 5 uA) stays about 0.09 V or more above MN1's drain at
* ff, 85 C and the input cascode stays saturated; L = 2u rather than 4u because this kit's
* NMOS threshold falls with length (0.03 V from 2u to 4u). With W/L 2 at L = 4u the node sat
* at 0.26 V at ff, 85 C: the input cascode left saturation and the ratio rose about 1 % from
* 27 to 85 C.
XMN1  n1   sum  VSS VSS sg13_lv_nmos w=2u l=2u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMN2  n2   sum  VSS VSS sg13_lv_nmos w=2u l=2u ng=1 m=4 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* cascodes 32u/4u (W/L 8, weak inversion): a small V_DSAT, so OUT reaches 0.4 V at ss,
* -40 C, 1.08 V; L = 4u for gain (compliance 1.0 % or less from 0.4 to 0.9 V in the block
* bench; 16u/2u gave up to 1.1 % in a draft). The input one matches the output ones, so
* MN1 and MN2 see the same V_DS and the 1:4 ratio holds (0.16..0.44 % above 4 with 5 uA
* in, five corners, -40..85 C).
XMNC1 sum  vcn  n1  VSS sg13_lv_nmos w=32u l=4u ng=1 m=1 as=10.88p ad=10.88p ps=64.68u pd=64.68u
XMNC2 OUT  vcn  n2  VSS sg13_lv_nmos w=32u l=4u ng=1 m=4 as=10.88p ad=10.88p ps=64.68u pd=64.68u

* ---- wire loads on the block's port nets
* wire load until drawn
XCW1  iref VSS cparasitic c=5f
* wire load until drawn
XCW2  iw1  VSS cparasitic c=5f
* wire load until drawn
XCW3  iw2  VSS cparasitic c=5f
* wire load until drawn
XCW4  iw3  VSS cparasitic c=5f
* wire load until drawn
XCW5  iw4  VSS cparasitic c=5f
* wire load until drawn
XCW6  OUT  VSS cparasitic c=5f
.ends sum_mirror
