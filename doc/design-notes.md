# Lietrim design notes

Each design failure met while building the first cut, with its cause and its fix. Figures
are schematic (ngspice, sg13g2 kit models) unless a note says otherwise; each names the run
that made it. Block benches of the first cut were run at tt, 27 C, unless a note says
otherwise.

## Low-TC source (ip/ltc_source.spice)

- **Line, uncascoded core.** The first core was the uncascoded beta multiplier that the
  specification names (K = 8, L = 4..16 um). Its u moved by about 6 % from 1.08 to 1.32 V
  at tt (block run, the core with its output legs). Cause: sg13_lv_nmos shows an Early
  voltage of only 3..14 V even at L = 16 um, and the self-biased loop multiplies the
  lambda of the two devices whose drains move with VDD (design-review.md, R6). Fix: one
  NMOS cascode on the K device and one PMOS cascode on the mirror device of the other
  branch; line of the whole IP is now 0.68..0.72 % at tt (`signoff sim signoff/lietrim.toml
  line --corner tt`). This is a departure from the block the specification names (an
  uncascoded core); it stays open in signoff/pending (ltc_source_uncascoded).
- **Cascode bias broken.** The first bias of the PMOS cascode gate (pc) did not hold the
  mirror device out of triode. Fix: pc comes from one unit of the diode's current (MN5, an
  NMOS copy of MN1) through its own cascode (MN5C) into a W/L = 0.1 PMOS diode.

## High-TC source (ip/htc_source.spice)

- **Stacked-diode input branch, three attempts.** The block the specification names is an
  unbalanced mirror, PMOS ratio 8, with an extra device in the NMOS input branch. Three
  attempts at that loop, with a stacked diode as the extra device, were run at tt as block
  benches in the session that built the first cut and did not give an I_HTC that places
  the segments inside the ratio window (architecture.md, budgets); their figures were not
  kept, so they are not quoted here. Fix for the first cut: the loop puts Vgs of a
  weak-inversion NMOS across the same rsil string as the low-TC source (I = Vgs/R), the
  option that the design review left open to the designers if the window of R2 could not
  be met. I_HTC is about 2.11 uA per leg at tt, 27 C, with a TC of -0.55..-0.75 %/K (block
  bench of the first cut). It departs from the named block, so it stays open in
  signoff/pending (htc_source_structure) with a fourth, recorded attempt still to make.
- **Start-up stuck.** With the sense device MS2's gate on x (the resistor node) the loop
  stayed in its zero-current state in the start-up run. Fix: MS2 takes its gate from d,
  the follower's gate, which rises once the loop carries current.

## Clipping module (ip/clip_module.spice)

- **Unconnected pin.** A first netlist left the it pin unconnected inside the cell. Fix: the
  netlist as it stands; the block bench (benches/blocks/clip_dac_tb.sp) sweeps ih across it
  to show the clip.
- **Plain long NMOS mirrors.** With single 4u/4u devices the ih copy's current moved about
  10 % per 0.2 V of V_DS, a 0.2 uA offset on g. Fix: self-cascoded NMOS mirrors (long lower
  device, wide short upper device, common gate), about 0.3 % per 0.2 V above 0.3 V.
- **Bench convergence.** The block bench did not converge. Fix in the bench only: itl1 and
  itl2 raised.

## Weight DAC (ip/weight_dac.spice)

- **Gate current of wide switches.** Pass switches of 1u/0.5u per unit let the gate
  current from the code pins show in the output at code 31 (block bench). Fix: 0.3u/0.13u
  switches. Whether the code pins still leak a measurable current into iout at the hot
  corners has not been simulated; it stays in signoff/pending (code_pin_gate_leakage).

## Summing mirror (ip/sum_mirror.spice)

- **NMOS pass switch as cascode.** An NMOS pass switch does not act as the cascode of a
  main leg. Fix: every PMOS leg has a low-voltage PMOS cascode (gate vcp).
- **Gate tunnelling of wide switches.** As in the weight DAC; fix: small switches.
- **Cascode-bias diode.** The first sizing of the diode for vcp was replaced by one
  0.3u/11u diode.
- **Output mirror and switches.** Resized in the block bench to W/L 1 at L = 2 um (output
  mirror) and 2u/0.5u (switches). Compliance of the whole IP is now 0.52..0.58 % at tt
  (`signoff sim signoff/lietrim.toml compliance --corner tt`).
- **iw pin ties.** The weight pins join the node through 2u/0.5u always-on NMOS pass
  devices.

## Trim bench (lietrim/trimbench.py)

- **Singular matrix and 27 C.** The trimmed sweep's lone 27 C point was a separate DC
  sweep whose operating point is solved from nothing. In one mismatch sample of the tt run
  (`signoff sim signoff/lietrim.toml trim --corner tt`, sample 6) ngspice's gmin and source
  stepping and its transient fall-back all failed there. Fix: a failed sweep is solved once
  more from another start (a grid from its other end, the 27 C point walked up in 1 K steps
  from the grid's start) and the retry is printed; a second failure stops the bench.
- **Draw check too tight.** The repeat of the all-zero curve at the end of a run differed
  by 4e-6 relative (tt) to 1.4e-5 (samples) from the first, and a bar of 1e-8 stopped every
  run. Cause: the solver's tolerance (reltol 1e-4), not a new draw. Fix: the bar is 0.01 %,
  between the solver's tolerance and the 1 % that a new mismatch draw moves the output.

## Convergence of the whole IP (open)

- **DC operating point at ss and fs.** The operating point of the whole IP does not
  converge by gmin or source stepping at ss_cold and fs; ngspice then falls back to its
  transient operating point, which converges, and every run so far finished that way
  (trim bench at ss_cold and fs, about 13 CPU-min each). Tried without effect: rshunt,
  gmin, the KLU solver, itl1, abstol. reltol 1e-3 lets source stepping finish, but it is
  not the bench's tolerance and was not kept. Run in isolation, each of these converges:
  ltc_source, htc_source, clip_module with weight_dac into diodes, weight_dac with
  sum_mirror on ideal inputs. Only htc_source, clip modules, DACs and sum mirror together
  fail; the node that does not settle is vdd_ip. Cause not found; it stays in
  signoff/pending (dc_convergence).
