* clip_dac_tb, clip_module into weight_dac
* models, corner and vdd from the caller
.include ../../ip/clip_module.spice
.include ../../ip/weight_dac.spice
* Raised itl1/itl2 cut the points that fall back on gmin and source stepping, where the
* ideal it source above ih drives V(it) up until MP1's drain junction clamps it (about
* VDD + 0.8 V at -40 C). At ss, -40 C a few points below turn-on still end in ngspice's
* transient operating point (a pure DC circuit, no latch or loop here).
.option method=gear reltol=1e-4 itl1=500 itl2=1000
VDD vdd 0 {vdd}
* inputs, it ideal or from a PMOS leg
Iih vdd ih 0
Iit vdd it 1u
Iref ipr 0 0
XPR ipr ipr vdd vdd sg13_lv_pmos w=1u l=4u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPL it ipr vdd vdd sg13_lv_pmos w=1u l=4u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Iil vdd il 1u
* the two blocks, DAC into 0.45 V
VCL vdd vcl 0
VDA vdd vda 0
XCM vcl 0 ih it il f 0 vcl clip_module
VF fd f 0
XWD vda 0 fd b0 b1 b2 b3 b4 sum 0 vda weight_dac
VSUM sum 0 0.45
* bits from Vcode through 1 kOhm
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
* 1. clip transfer, ideal it, code 31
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
* 2. DAC error, codes 1, 8, 16, 31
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
* 3. DAC linearity, f clipped at il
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
* 4. it from the PMOS leg, code 31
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
