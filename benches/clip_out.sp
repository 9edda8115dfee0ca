Lietrim clip module alone, floor and rise of f
Vsup vdd 0 {vdd}

* inputs from VDD, 1 GOhm each
Iih vdd ih 2.5u
Rih vdd ih 1G
Iit vdd it 2u
Rit vdd it 1G
Iil vdd il 1u
Ril vdd il 1G

XDUT vdd 0 ih it il iout 0 vdd clip_module

* load, the DAC diode as one 32u/8u device
VOUT diode iout 0
XLOAD diode diode vdd vdd sg13_lv_pmos w=32u l=8u ng=1 m=1 as=10.9p ad=10.9p ps=64.7u pd=64.7u

.control
* floor first, then half on
alter Iih dc=1u
op
let i_off = i(VOUT)
set i_off = "$&i_off"
let floor_pct = i_off/1u*100
echo "floor_pct = $&floor_pct"
alter Iih dc=2.5u
op
let rise_ua = (i(VOUT) - $i_off)*1e6
let iout_ua = i(VOUT)*1e6
let vout_v = v(iout)
echo "rise_ua = $&rise_ua"
echo "iout_ua = $&iout_ua"
echo "vout_v = $&vout_v"
.endc
.end
