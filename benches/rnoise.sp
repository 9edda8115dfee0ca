Lietrim resistor noise: white density of one rsil and one rppd resistor against 4kT/R
* Each resistor hangs from a current source with no DC current, so it makes no 1/f noise,
* and is read at 1 kHz, far below its own RC corner. R is the noise analysis's own gain
* from the source to the resistor's node (onoise/inoise), so the end resistances count too.
* rsil: the string unit of both sources (ltc_source, htc_source), about 38 kOhm
IRS rs 0 0 ac 1
XRS rs 0 0 rsil w=0.5u l=100u b=27
* rppd: 40 squares, about 10 kOhm
IRP rp 0 0 ac 1
XRP rp 0 0 rppd w=0.5u l=20u
* the circuit's temperature, in C
BT temp 0 V=temper
.control
op
let temp_c = v(temp)
print temp_c
set kelvin = "$&temp_c"
noise v(rs) irs dec 1 1k 1k
let r_rsil_kohm = onoise_spectrum/inoise_spectrum/1k
let ratio_rsil = onoise_spectrum*inoise_spectrum/(4*1.380649e-23*($kelvin + 273.15))
print r_rsil_kohm ratio_rsil
noise v(rp) irp dec 1 1k 1k
let r_rppd_kohm = onoise_spectrum/inoise_spectrum/1k
let ratio_rppd = onoise_spectrum*inoise_spectrum/(4*1.380649e-23*($kelvin + 273.15))
print r_rppd_kohm ratio_rppd
.endc
.end
