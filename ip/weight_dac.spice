* weight_dac: 5-bit binary weight of one module, iout = (code/32) * f, code = b4..b0.
* Ports: VDD VSS iin b0 b1 b2 b3 b4 iout. The clip module sinks f (0..1.5 uA) from iin,
* a PMOS diode of 32 unit cells; legs of 1, 2, 4, 8 and 16 unit cells source into iout
* (the summing node, an NMOS diode at about 0.35..0.5 V). LSB = f/32 by unit counts.
*
* Unit cell (the one cell of the common-centroid array when drawn): a PMOS self-cascode,
* lower 1u/8u and upper 4u/1u with a common gate (the low-voltage cascode of every leg,
* no bias: W/L ratio 32 puts the lower device's V_SD near 3.5 U_T), and in a leg one NMOS pass
* switch 0.3u/0.13u driven by its bit pin (1 = VDD = on) into iout.
* Per unit at f = 1 uA: 31 nA, weak inversion; V(iin) = VDD - 0.39 V at tt, VDD - 0.47 V
* at ss and -40 C, which leaves the clip module's output stack at least 0.5 V.
* Pass switches are minimum length and narrow: with 1u/0.5u per unit the code-31 output
* was +0.9 % high at ff and 85 C and moved 6 %/V with V(iout), whatever the cascode; the
* excess scaled with the switches' gate area (gate current from the bit pins into iout)
* and fell to +0.12 % with these small gates.
* Supply current: f through the diode and code/32 * f through the legs, no bias.
.subckt weight_dac VDD VSS iin b0 b1 b2 b3 b4 iout
* diode: 32 unit cells
XMDA md iin VDD VDD sg13_lv_pmos w=1u l=8u ng=1 m=32 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; unit lower: long for matching; W/L 0.125 keeps V_SG near 0.4 V at f/32
XMDB iin iin md VDD sg13_lv_pmos w=4u l=1u ng=1 m=32 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; unit upper: W/L 32 x lower, the diode side of the self-cascode
* leg 0 (LSB): 1 unit cell
XML0A ma0 iin VDD VDD sg13_lv_pmos w=1u l=8u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; unit lower
XML0B d0 iin ma0 VDD sg13_lv_pmos w=4u l=1u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; unit upper: cascode: output moves about 0.3 %/V of V(iout) at ff, 85 C
XMS0 d0 b0 iout VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; unit pass switch: small gate, low gate leakage
* leg 1: 2 unit cells
XML1A ma1 iin VDD VDD sg13_lv_pmos w=1u l=8u ng=1 m=2 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; unit lower
XML1B d1 iin ma1 VDD sg13_lv_pmos w=4u l=1u ng=1 m=2 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; unit upper
XMS1 d1 b1 iout VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=2 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; unit pass switch, one a unit cell: equal V_DS on every leg
* leg 2: 4 unit cells
XML2A ma2 iin VDD VDD sg13_lv_pmos w=1u l=8u ng=1 m=4 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; unit lower
XML2B d2 iin ma2 VDD sg13_lv_pmos w=4u l=1u ng=1 m=4 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; unit upper
XMS2 d2 b2 iout VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=4 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; unit pass switch
* leg 3: 8 unit cells
XML3A ma3 iin VDD VDD sg13_lv_pmos w=1u l=8u ng=1 m=8 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; unit lower
XML3B d3 iin ma3 VDD sg13_lv_pmos w=4u l=1u ng=1 m=8 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; unit upper
XMS3 d3 b3 iout VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=8 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; unit pass switch
* leg 4 (MSB): 16 unit cells
XML4A ma4 iin VDD VDD sg13_lv_pmos w=1u l=8u ng=1 m=16 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; unit lower
XML4B d4 iin ma4 VDD sg13_lv_pmos w=4u l=1u ng=1 m=16 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; unit upper
XMS4 d4 b4 iout VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=16 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; unit pass switch: 16 in parallel pass 0.75 uA at ss, 1.08 V
.ends weight_dac
