Lietrim main trim, 64 codes, weights 0
.include ip/lietrim.spice
.include benches/fixture.inc
.param mcode=0 w1code=0 w2code=0 w3code=0 w4code=0
Vsup vsrc 0 {vdd}
VOUT out 0 0.6
* One transient steps the main code every 5 us and reads the output 0.5 us before the end of each
* step. An operating point a code, each solved from nothing, took over 8 minutes at ss_cold.
* The print step bounds the time step, so it is kept coarse; the code edges are breakpoints.
.control
let step = 5u
let bit = 0
while bit < 6
  let pw = vector(256)
  let c = 0
  while c < 64
    let level = floor(c/2^bit) - 2*floor(c/2^(bit+1))
    let pw[4*c] = c*step
    let pw[4*c+1] = level
    let pw[4*c+2] = (c+1)*step - 1n
    let pw[4*c+3] = level
    let c = c + 1
  end
  if bit = 0
    alter @vcm0[pwl] = pw
  end
  if bit = 1
    alter @vcm1[pwl] = pw
  end
  if bit = 2
    alter @vcm2[pwl] = pw
  end
  if bit = 3
    alter @vcm3[pwl] = pw
  end
  if bit = 4
    alter @vcm4[pwl] = pw
  end
  if bit = 5
    alter @vcm5[pwl] = pw
  end
  let bit = bit + 1
end
tran 0.25u 320u
linearize
shell rm -f main_dac.dat
let c = 0
while c < 64
  let at = (c+1)*20 - 2
  let iout = -vout#branch[at]
  echo "$&c $&iout" >> main_dac.dat
  let c = c + 1
end
.endc
.end
