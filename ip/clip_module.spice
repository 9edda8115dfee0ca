* clip_module, f = min(max(ih - it, 0), il)
.subckt clip_module VDD VSS ih it il iout
* Every NMOS mirror is self-cascoded (long lower device, wide short upper one, common gate).
* A plain 4u/4u mirror moved about 10 % per 0.2 V of V_DS, which put a 0.2 uA offset on g.
* ih mirror, 0.5..6 uA
XMN1A m1 ih VSS VSS sg13_lv_nmos w=1u l=4u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; ih diode, lower: long for matching, W/L 0.25 keeps V(ih) <= 0.63 V at 6 uA, ss, -40 C (limit VDD - 0.35 V)
XMN1B ih ih m1 VSS sg13_lv_nmos w=16u l=1u ng=1 m=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u ; ih diode, upper: W/L 64 x lower, holds m1 near its copy's
XMN2A m2 ih VSS VSS sg13_lv_nmos w=1u l=4u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; ih copy, lower: matches MN1A
XMN2B it ih m2 VSS sg13_lv_nmos w=16u l=1u ng=1 m=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u ; ih copy, upper: shields MN2A while V(it) swings 0.3..1.0 V
* g = max(ih - it, 0)
XMP1 it it VDD VDD sg13_lv_pmos w=1u l=10u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; g diode: W/L 0.1, off below turn-on; V(it) near 0.25 V at g = 1 uA, ss, -40 C, 1.08 V
XMP2 y it VDD VDD sg13_lv_pmos w=1u l=10u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; g copy into the clip stack: same as MP1; goes into triode when g > il
* clip stack, min(g, il)
XMN3A m3 y s3 VSS sg13_lv_nmos w=0.5u l=10u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; g diode, lower: W/L 0.05 (off mirror, hot-end floor)
XMN3B y y m3 VSS sg13_lv_nmos w=8u l=1u ng=1 m=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u ; g diode, upper: W/L 160 x lower, so MN3A's V_DS matches MN6A's
XMN4A m4 il VSS VSS sg13_lv_nmos w=1u l=4u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; il copy in the stack, lower: as MN5A; in triode while g < il
XMN4B s3 il m4 VSS sg13_lv_nmos w=16u l=1u ng=1 m=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u ; il copy in the stack, upper: as MN5B
* il diode, the clip level
XMN5A m5 il VSS VSS sg13_lv_nmos w=1u l=4u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; il diode, lower: long for matching
XMN5B il il m5 VSS sg13_lv_nmos w=16u l=1u ng=1 m=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u ; il diode, upper: W/L 64 x lower
* output stack, iout = min(g, il)
XMN6A m6 y s6 VSS sg13_lv_nmos w=0.5u l=10u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; g copy, lower: as MN3A, W/L 0.05 sets the floor
XMN6B iout y m6 VSS sg13_lv_nmos w=8u l=1u ng=1 m=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u ; g copy, upper: as MN3B; needs V(iout) >= 0.3 V
XMN7A m7 il VSS VSS sg13_lv_nmos w=1u l=4u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; il copy, lower: as MN5A, sets the clip level when g > il
XMN7B s6 il m7 VSS sg13_lv_nmos w=16u l=1u ng=1 m=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u ; il copy, upper: as MN5B
* keep-alive into y
* The leg feeds 2.5..9 nA of il into y, because an off module left to leakage kept the
* operating point of the whole IP from converging at ss and fs.
XMNK  kn il VSS VSS sg13_lv_nmos w=0.15u l=16u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; W/L 1/107: about 60 nA at tt
XMPK  kn kn VDD VDD sg13_lv_pmos w=0.3u l=2u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; diode, W/L 0.15
XMPK2 y  kn VDD VDD sg13_lv_pmos w=0.15u l=16u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; W/L 1/107: 1/16 of the diode, about 4 nA at tt
.ends clip_module
