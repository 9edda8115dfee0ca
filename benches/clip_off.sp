Lietrim clip module held off: ih = 1 uA against it = 2 uA, il = 1 uA; the output floor
Vsup vdd 0 {vdd}

* inputs from VDD, each with a 1 GOhm source impedance
Iih vdd ih 1u
Rih vdd ih 1G
Iit vdd it 2u
Rit vdd it 1G
Iil vdd il 1u
Ril vdd il 1G

XDUT vdd 0 ih it il iout clip_module

* next stage: the weight DAC's PMOS diode (32 units of 1u/8u, as one device)
VOUT diode iout 0
XLOAD diode diode vdd vdd sg13_lv_pmos w=32u l=8u ng=1 m=1 as=10.9p ad=10.9p ps=64.7u pd=64.7u

.control
op
let floor_pct = i(VOUT)/1u*100
echo "floor_pct = $&floor_pct"
.endc
.end
