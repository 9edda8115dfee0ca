Lietrim main trim, 64 codes, weights 0
.include ip/lietrim.spice
.include benches/fixture.inc
.param mcode=0 w1code=0 w2code=0 w3code=0 w4code=0
Vsup vsrc 0 {vdd}
VOUT out 0 0.6
.control
shell rm -f main_dac.dat
let c = 0
while c < 64
  alterparam mcode = $&c
  reset
  op
  let iout = -vout#branch
  echo "$&c $&iout" >> main_dac.dat
  let c = c + 1
end
.endc
.end
