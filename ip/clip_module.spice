* clip_module, f = min(max(ih - it, 0), il)
.subckt clip_module VDD VSS ih it il iout pd pdb
* Every NMOS mirror is self-cascoded (long lower device, wide short upper one, common gate).
* A plain 4u/4u mirror moved about 10 % per 0.2 V of V_DS, which put a 0.2 uA offset on g.
* ih mirror, 0.5..6 uA
XMN1A m1 ih VSS VSS sg13_lv_nmos w=1u l=4u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; ih diode, lower: long for matching, W/L 0.25 keeps V(ih) <= 0.63 V at 6 uA, ss, -40 C (limit VDD - 0.35 V)
XMN1B ih ih m1 VSS sg13_lv_nmos w=32u l=2u ng=1 m=1 as=10.88p ad=10.88p ps=64.68u pd=64.68u ; ih diode, upper: W/L 64 x lower; L = 2u for DIBL, so the copy's gain stays within 0.5 % at V(it) up to 0.9 V (1u: clip_out_half 3 % high at ff_hot)
XMN2A m2 ih VSS VSS sg13_lv_nmos w=1u l=4u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; ih copy, lower: matches MN1A
XMN2B n2 ih m2 VSS sg13_lv_nmos w=32u l=2u ng=1 m=1 as=10.88p ad=10.88p ps=64.68u pd=64.68u ; ih copy, upper: matches MN1B
XMN2C it ih n2 VSS sg13_lv_nmos w=128u l=1u ng=1 m=1 as=43.52p ad=43.52p ps=256.68u pd=256.68u ; ih copy, cascode: W/L 8 x MN2B, gate on the ih diode, so n2 stays a weak-inversion step below V(ih) whatever V(it) does (line 0.59..1.99 % without it); 64u gave 1.78 % at ss_cold, 85 C
* g = max(ih - it, 0)
XMP1 it it VDD VDD sg13_lv_pmos w=8u l=10u ng=1 m=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u ; g diode: W/L 0.8 lifts V(it) so MN2C keeps its V_DS at 1.08 V (4u: module 4 in triode at ss, 85 C); 12u gave 0.72 % line but a 0.98 % floor
XMP2 y it VDD VDD sg13_lv_pmos w=8u l=10u ng=1 m=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u ; g copy into the clip stack: same as MP1; goes into triode when g > il
* clip stack, min(g, il)
XMN3A m3 y s3 VSS sg13_lv_nmos w=1u l=10u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; g diode, lower: W/L 0.1 (off mirror, hot-end floor); 0.05 left the clip knee 3 % soft at 1.08 V
XMN3B y y m3 VSS sg13_lv_nmos w=16u l=1u ng=1 m=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u ; g diode, upper: W/L 160 x lower, so MN3A's V_DS matches MN6A's
XMN4A m4 il VSS VSS sg13_lv_nmos w=1u l=4u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; il copy in the stack, lower: as MN5A; in triode while g < il
XMN4B s3 il m4 VSS sg13_lv_nmos w=32u l=2u ng=1 m=1 as=10.88p ad=10.88p ps=64.68u pd=64.68u ; il copy in the stack, upper: as MN5B
* il diode, the clip level
XMN5A m5 il VSS VSS sg13_lv_nmos w=1u l=4u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; il diode, lower: long for matching
XMN5B il il m5 VSS sg13_lv_nmos w=32u l=2u ng=1 m=1 as=10.88p ad=10.88p ps=64.68u pd=64.68u ; il diode, upper: W/L 64 x lower, as the ih pair
* output stack, iout = min(g, il)
XMN6A m6 y s6 VSS sg13_lv_nmos w=1u l=10u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; g copy, lower: as MN3A
XMN6B iout y m6 VSS sg13_lv_nmos w=16u l=1u ng=1 m=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u ; g copy, upper: as MN3B; needs V(iout) >= 0.3 V
XMN7A m7 il VSS VSS sg13_lv_nmos w=1u l=4u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; il copy, lower: as MN5A, sets the clip level when g > il
XMN7B s6 il m7 VSS sg13_lv_nmos w=32u l=2u ng=1 m=1 as=10.88p ad=10.88p ps=64.68u pd=64.68u ; il copy, upper: as MN5B
* keep-alive into y
* The leg feeds 1.2..4.5 nA of il into y, because an off module left to leakage kept the
* operating point of the whole IP from converging at ss and fs.
XMNK  kn il VSS VSS sg13_lv_nmos w=0.15u l=16u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; W/L 1/107: about 60 nA at tt
XMPK  kn kn VDD VDD sg13_lv_pmos w=0.6u l=2u ng=1 m=1 as=0.204p ad=0.204p ps=2.28u pd=2.28u ; diode, W/L 0.3: MPK2 passes 1/32 of it, so the floor at ff, 110 C stays near 0.8 % with the wider g pair
XMPK2 y  kn VDD VDD sg13_lv_pmos w=0.15u l=16u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; W/L 1/107: 1/32 of the diode, about 2 nA at tt
* power-down clamps
XMCT it pdb VDD VDD sg13_lv_pmos w=0.3u l=2u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; it to VDD: MP1 and MP2 off; long, for low leakage into it
* A PMOS pulls y down, because an NMOS clamp at V_GS = 0 leaked 3.4 nA (0.3u/2u) and 1.1 nA
* (0.15u/16u) out of y at ff, 85 C; the PMOS is off by VDD - V(y) in operation.
XMCY y pdb VSS VDD sg13_lv_pmos w=0.3u l=2u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; y towards VSS: MN3 and MN6 off
.ends clip_module
