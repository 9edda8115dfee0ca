Lietrim weight DAC alone at code 16
Vsup vdd 0 {vdd}

* input, 1 uA sink with 1 GOhm
VIN iin sink 0
Iin sink 0 1u
Rin sink 0 1G

* code 16 through 1 kOhm
Rb0 b0 0 1k
Rb1 b1 0 1k
Rb2 b2 0 1k
Rb3 b3 0 1k
Rb4 vdd b4 1k

XDUT vdd 0 iin b0 b1 b2 b3 b4 iout 0 vdd weight_dac

* summing-node diode, 4.5 uA for the main current
VOUT iout node 0
Imain vdd node 4.5u
Rmain vdd node 1G
XSUM node node 0 0 sg13_lv_nmos w=2u l=2u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

.control
op
let ratio = i(VOUT)/i(VIN)
let node_v = v(node)
echo "ratio_c16 = $&ratio"
echo "node_v = $&node_v"
.endc
.end
