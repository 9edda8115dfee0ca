* weight_dac, iout = code/32 * f
.subckt weight_dac VDD VSS iin b0 b1 b2 b3 b4 iout pd pdb
* The unit cell is a PMOS self-cascode without bias, because the W/L ratio of 32 puts the
* lower device's V_SD near 3.5 U_T.
* diode, 32 unit cells
XMDA md iin VDD VDD sg13_lv_pmos w=1u l=8u ng=1 m=32 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; unit lower: long for matching; W/L 0.125 keeps V_SG near 0.4 V at f/32
XMDB iin iin md VDD sg13_lv_pmos w=4u l=1u ng=1 m=32 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; unit upper: W/L 32 x lower, the diode side of the self-cascode
* Pass switches are kept at 0.3u/0.13u, because their gate current from the bit pins flows
* into iout. With 1u/0.5u a unit the code-31 output was 0.9 % high at ff, 85 C, and 0.12 % with these.
* leg 0 (LSB), 1 unit cell
XML0A ma0 iin VDD VDD sg13_lv_pmos w=1u l=8u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; unit lower
XML0B d0 iin ma0 VDD sg13_lv_pmos w=4u l=1u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; unit upper: cascode: output moves about 0.3 %/V of V(iout) at ff, 85 C
XMS0 d0 b0 iout VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; unit pass switch: small gate, low gate leakage
* leg 1, 2 unit cells
XML1A ma1 iin VDD VDD sg13_lv_pmos w=1u l=8u ng=1 m=2 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; unit lower
XML1B d1 iin ma1 VDD sg13_lv_pmos w=4u l=1u ng=1 m=2 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; unit upper
XMS1 d1 b1 iout VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=2 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; unit pass switch, one a unit cell: equal V_DS on every leg
* leg 2, 4 unit cells
XML2A ma2 iin VDD VDD sg13_lv_pmos w=1u l=8u ng=1 m=4 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; unit lower
XML2B d2 iin ma2 VDD sg13_lv_pmos w=4u l=1u ng=1 m=4 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; unit upper
XMS2 d2 b2 iout VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=4 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; unit pass switch
* leg 3, 8 unit cells
XML3A ma3 iin VDD VDD sg13_lv_pmos w=1u l=8u ng=1 m=8 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; unit lower
XML3B d3 iin ma3 VDD sg13_lv_pmos w=4u l=1u ng=1 m=8 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; unit upper
XMS3 d3 b3 iout VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=8 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; unit pass switch
* leg 4 (MSB), 16 unit cells
XML4A ma4 iin VDD VDD sg13_lv_pmos w=1u l=8u ng=1 m=16 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; unit lower
XML4B d4 iin ma4 VDD sg13_lv_pmos w=4u l=1u ng=1 m=16 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; unit upper
XMS4 d4 b4 iout VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=16 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; unit pass switch: 16 in parallel pass 0.75 uA at ss, 1.08 V
* power-down clamp
XMCI iin pdb VDD VDD sg13_lv_pmos w=0.3u l=2u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; iin to VDD: every leg off; long, for low leakage into iin
.ends weight_dac
