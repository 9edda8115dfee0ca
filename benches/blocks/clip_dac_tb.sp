* clip_dac_tb: one clip_module into one weight_dac, ih swept 0..4 uA with it = il = 1 uA
* Design bench for the two blocks. Inputs are bench current sources at the pins (it for
* module n = 1); the DAC output goes into a 0.45 V source that stands for the summing
* node's NMOS diode; bits come from VDD or 0 through 1 kOhm. Models, corner, temperature
* and vdd come from the caller.
* Figures (printed as name = value):
*   floor_na        f at ih = 0.5 uA, ideal it source (nA)
*   floor_leg_na    f at ih = 0.5 uA, it from an uncascoded PMOS leg in triode (nA)
*   knee_below_na   f at ih = it - 50 nA, ideal it source (nA, sharp knee: 0)
*   knee_above_na   f at ih = it + 50 nA, ideal it source (nA, sharp knee: 50)
*   knee_below_leg_na, knee_above_leg_na   the same with the PMOS it leg (nA)
*   slope           df/dih between ih = 1.2 and 1.8 uA (ideal 1)
*   offset_na       turn-on point of that line minus it (nA, ideal 0)
*   knee_hi_pct     clip level minus f at ih = it + il, in % of the clip level
*   knee_hi2_pct    clip level minus f at ih = it + il + 100 nA, in % of the clip level
*   clip_pct        f at ih = 4 uA against il = 1 uA (%)
*   ih_room_v       VDD - V(ih) at ih = 4 uA (the cascoded ih leg needs >= 0.35 V)
*   it_room_v       VDD - V(it) at ih = 1.05 uA, module conducting (the it leg needs >= 0.15 V)
*   dac_err_pct_cN  DAC output against N/32 * f at ih = 1.5 uA (f near 0.5 uA), N = 1, 8, 16, 31
*   dac_max_na_cN   largest |output - N/32 * f| over the whole sweep (nA)
*   dac_gain_pct    code-31 output against 31/32 * f at ih = 3 uA (f = il, near 1 uA)
*   dac_inl_lsb     largest deviation of the 32 codes from the end-point line at f near 1 uA (LSB)
*   dac_dnl_lsb     largest step deviation from the mean step over the 32 codes (LSB)
*   idd_ua          supply current of the two blocks alone at ih = 2 uA, code 31 (uA)
.include ../../ip/clip_module.spice
.include ../../ip/weight_dac.spice
* itl1/itl2: with the ideal it source above ih, V(it) rises until MP1's drain junction
* clamps it (about VDD + 0.8 V at -40 C). The larger iteration limits cut the points that
* fall back on gmin and source stepping; at ss and -40 C a few points below turn-on still
* end in ngspice's transient operating point (a pure DC circuit, no latch or loop here).
.option method=gear reltol=1e-4 itl1=500 itl2=1000
VDD vdd 0 {vdd}
* inputs: ih swept; it ideal (Iit) or, in part 4, from an uncascoded bench PMOS leg
* (Iref into XPR, copied by XPL) as the low-TC source drives it; il ideal
Iih vdd ih 0
Iit vdd it 1u
Iref ipr 0 0
XPR ipr ipr vdd vdd sg13_lv_pmos w=1u l=4u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPL it ipr vdd vdd sg13_lv_pmos w=1u l=4u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Iil vdd il 1u
* the two blocks; VF measures f, VCL and VDA their supply currents
VCL vdd vcl 0
VDA vdd vda 0
XCM vcl 0 ih it il f clip_module
VF fd f 0
XWD vda 0 fd b0 b1 b2 b3 b4 sum weight_dac
VSUM sum 0 0.45
* bits from VDD or 0 through 1 kOhm; the code is the value of Vcode (b4 = MSB)
Vcode code 0 31
Bb0 b0s 0 V = {vdd}*(floor((v(code)+0.5)/1) - 2*floor((v(code)+0.5)/2))
Bb1 b1s 0 V = {vdd}*(floor((v(code)+0.5)/2) - 2*floor((v(code)+0.5)/4))
Bb2 b2s 0 V = {vdd}*(floor((v(code)+0.5)/4) - 2*floor((v(code)+0.5)/8))
Bb3 b3s 0 V = {vdd}*(floor((v(code)+0.5)/8) - 2*floor((v(code)+0.5)/16))
Bb4 b4s 0 V = {vdd}*(floor((v(code)+0.5)/16) - 2*floor((v(code)+0.5)/32))
Rb0 b0s b0 1k
Rb1 b1s b1 1k
Rb2 b2s b2 1k
Rb3 b3s b3 1k
Rb4 b4s b4 1k
.control
* 1. ideal it source, code 31: the clip transfer f(ih)
dc Iih 0 4.05u 10n
let f = i(VF)
let hih = v(vdd) - v(ih)
let hit = v(vdd) - v(it)
let idd = i(VCL) + i(VDA)
meas dc m_floor find f at=0.5u
meas dc m_kb find f at=0.95u
meas dc m_ka find f at=1.05u
meas dc m_f12 find f at=1.2u
meas dc m_f18 find f at=1.8u
meas dc m_f20 find f at=2.0u
meas dc m_f21 find f at=2.1u
meas dc m_f40 find f at=4.0u
meas dc m_hih find hih at=4.0u
meas dc m_hit find hit at=1.05u
meas dc m_idd find idd at=2.0u
let floor_na = m_floor*1e9
let knee_below_na = m_kb*1e9
let knee_above_na = m_ka*1e9
let slope = (m_f18 - m_f12)/0.6u
let offset_na = (1.2u - m_f12/slope - 1.0u)*1e9
let knee_hi_pct = (m_f40 - m_f20)/m_f40*100
let knee_hi2_pct = (m_f40 - m_f21)/m_f40*100
let clip_pct = (m_f40/1u - 1)*100
let idd_ua = m_idd*1e6
echo "floor_na = $&floor_na"
echo "knee_below_na = $&knee_below_na"
echo "knee_above_na = $&knee_above_na"
echo "slope = $&slope"
echo "offset_na = $&offset_na"
echo "knee_hi_pct = $&knee_hi_pct"
echo "knee_hi2_pct = $&knee_hi2_pct"
echo "clip_pct = $&clip_pct"
echo "ih_room_v = $&m_hih"
echo "it_room_v = $&m_hit"
echo "idd_ua = $&idd_ua"
* 2. DAC output against code/32 * f over the sweep, codes 1, 8, 16, 31
foreach c 1 8 16 31
  alter Vcode dc = $c
  dc Iih 0 4.05u 10n
  let f = i(VF)
  let adev = abs(i(VSUM) - $c/32*f)
  let rat = i(VSUM)/($c/32*f + 1e-18)
  meas dc m_rat find rat at=1.5u
  meas dc m_dev max adev
  let errp = (m_rat - 1)*100
  let devn = m_dev*1e9
  echo "dac_err_pct_c$c = $&errp"
  echo "dac_max_na_c$c = $&devn"
end
* 3. DAC linearity at f near 1 uA (ih = 3 uA, f clipped at il): the 32 codes in one sweep
alter Iih dc = 3u
dc Vcode 0 31 1
let outs = i(VSUM)
let fs = i(VF)
let lsb = (outs[31] - outs[0])/31
let inl = (outs - outs[0] - v(code)*lsb)/lsb
let dac_inl_lsb = maximum(abs(inl))
let steps = outs[1,31] - outs[0,30]
let dac_dnl_lsb = maximum(abs(steps/lsb - 1))
let dac_gain_pct = (outs[31]/(31/32*fs[31]) - 1)*100
echo "dac_gain_pct = $&dac_gain_pct"
echo "dac_inl_lsb = $&dac_inl_lsb"
echo "dac_dnl_lsb = $&dac_dnl_lsb"
* 4. it from the uncascoded PMOS leg (triode below turn-on), code 31
alter Vcode dc = 31
alter Iit dc = 0
alter Iref dc = 1u
dc Iih 0 2u 10n
let f = i(VF)
meas dc m_floorl find f at=0.5u
meas dc m_kbl find f at=0.95u
meas dc m_kal find f at=1.05u
let floor_leg_na = m_floorl*1e9
let knee_below_leg_na = m_kbl*1e9
let knee_above_leg_na = m_kal*1e9
echo "floor_leg_na = $&floor_leg_na"
echo "knee_below_leg_na = $&knee_below_leg_na"
echo "knee_above_leg_na = $&knee_above_leg_na"
.endc
.end
