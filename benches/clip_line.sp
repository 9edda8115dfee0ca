Lietrim clip modules 1 and 4 alone, f across the supply
Vsup vdd 0 {vdd}

* ih from cascoded PMOS legs, as the high-TC source gives it; module 4's is 3 uA higher
VIHS hd1 hd1x 0
Iih hd1x 0 2u
BIH4 hd4 0 I = 3u + i(VIHS)
Ihc hc 0 1u
XPHC hc hc vdd vdd sg13_lv_pmos w=1u l=10u ng=1 m=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XPHD1 hd1 hd1 vdd vdd sg13_lv_pmos w=8u l=8u ng=1 m=2 as=2.4p ad=2.4p ps=16.6u pd=16.6u
XPH1 hs1 hd1 vdd vdd sg13_lv_pmos w=8u l=8u ng=1 m=2 as=2.4p ad=2.4p ps=16.6u pd=16.6u
XPHS1 ih1 hc hs1 vdd sg13_lv_pmos w=8u l=2u ng=1 m=2 as=2.4p ad=2.4p ps=16.6u pd=16.6u
XPHD4 hd4 hd4 vdd vdd sg13_lv_pmos w=8u l=8u ng=1 m=2 as=2.4p ad=2.4p ps=16.6u pd=16.6u
XPH4 hs4 hd4 vdd vdd sg13_lv_pmos w=8u l=8u ng=1 m=2 as=2.4p ad=2.4p ps=16.6u pd=16.6u
XPHS4 ih4 hc hs4 vdd sg13_lv_pmos w=8u l=2u ng=1 m=2 as=2.4p ad=2.4p ps=16.6u pd=16.6u

* it = n u from plain PMOS legs of 4u/8u units, as the low-TC source gives it
Iu ud 0 1u
XPUD ud ud vdd vdd sg13_lv_pmos w=4u l=8u ng=1 m=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u
XPT1 it1 ud vdd vdd sg13_lv_pmos w=4u l=8u ng=1 m=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u
XPT4 it4 ud vdd vdd sg13_lv_pmos w=4u l=8u ng=1 m=4 as=1.2p ad=1.2p ps=8.6u pd=8.6u

* il = u from cascoded unit legs, so that the source's own line stays out of f
XPL1 ls1 ud vdd vdd sg13_lv_pmos w=4u l=8u ng=1 m=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u
XPLS1 ilp1 hc ls1 vdd sg13_lv_pmos w=4u l=2u ng=1 m=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u
VIL1 ilp1 il1 0
XPL4 ls4 ud vdd vdd sg13_lv_pmos w=4u l=8u ng=1 m=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u
XPLS4 ilp4 hc ls4 vdd sg13_lv_pmos w=4u l=2u ng=1 m=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u
VIL4 ilp4 il4 0

XCM1 vdd 0 ih1 it1 il1 f1 0 vdd clip_module
XCM4 vdd 0 ih4 it4 il4 f4 0 vdd clip_module

* loads, the DAC diode as one 32u/8u device each
VF1 d1 f1 0
XLD1 d1 d1 vdd vdd sg13_lv_pmos w=32u l=8u ng=1 m=1 as=10.9p ad=10.9p ps=64.7u pd=64.7u
VF4 d4 f4 0
XLD4 d4 d4 vdd vdd sg13_lv_pmos w=32u l=8u ng=1 m=1 as=10.9p ad=10.9p ps=64.7u pd=64.7u

.control
* ih - it from -0.5 to 2 uA: both knees and the clipped end
alter Vsup dc = 1.2
dc Iih 3u 0.5u -20n
set pa = $curplot
alter Vsup dc = 1.08
dc Iih 3u 0.5u -20n
set pb = $curplot
alter Vsup dc = 1.32
dc Iih 3u 0.5u -20n
set pc = $curplot

* worst change against 1.2 V over the sweep, share of il at 1.2 V
setplot dc1
let il1_ua = vil1#branch[0]*1e6
let il4_ua = vil4#branch[0]*1e6
let low1 = vecmax(abs(dc2.vf1#branch - vf1#branch))
let high1 = vecmax(abs(dc3.vf1#branch - vf1#branch))
let low4 = vecmax(abs(dc2.vf4#branch - vf4#branch))
let high4 = vecmax(abs(dc3.vf4#branch - vf4#branch))
let line1_pct = max(low1, high1)*1e6/il1_ua*100
let line4_pct = max(low4, high4)*1e6/il4_ua*100
let clip_line_pct = max(line1_pct, line4_pct)

* headroom of the it pins at 1.08 V
let it1_low_v = vecmin(dc2.v(it1))
let it4_low_v = vecmin(dc2.v(it4))
echo "il1_ua = $&il1_ua"
echo "il4_ua = $&il4_ua"
echo "line1_pct = $&line1_pct"
echo "line4_pct = $&line4_pct"
echo "it1_low_v = $&it1_low_v"
echo "it4_low_v = $&it4_low_v"
echo "clip_line_pct = $&clip_line_pct"
.endc
.end
