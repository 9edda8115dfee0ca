# Lietrim design notes

Each design failure met while building Lietrim, with its cause and its fix, and the
measured findings that were kept rather than fixed. Figures are schematic unless a note
says extracted (the drawn blocks' netlists from `signoff extract`, capacitance only). Each
names the run that made it; "sim C" is `signoff sim signoff/lietrim.toml BENCH --corner C`
from the project's root on 2026-12-25.

## Trim procedure (lietrim/trim.py)

- **Solving outside the range.** The first procedure read its curves from -55 to 125 C.
  Module 1 is on at 85 C at every corner, so the main code was anchored near 125 C and most
  of segment 1 lay outside the range, and module 3 was solved at -55 C on most dies. Over
  20 mismatch samples of the first cut this cost up to 3.53 % (sample 2). Fix: curves and
  every solve inside -40..85 C with 27 C a simulated point; main code and w1 solved together
  at 85 C and at module 1's in-range centre; the coldest module on at -40 C chosen by least
  worst deviation over its own span; a joint polish of the main code and the on modules'
  weights within 3 codes (Lietrim architecture, "Trim procedure"). On the first cut's own
  curves this gives 0.32 to 0.85 % predicted over the ten samples rerun
  (`signoff sim ... trim --corner tt --samples 10` on the first cut).
- **Step 4 cannot be seen on an exact die.** A die built from known codes is exact at every
  solve point, so steps 1 to 3 return its codes and the polish has nothing to do. The polish
  is tested alone on separable dies worked out by hand, and on the first cut's sample 9
  (tests/cases/first_cut_sample9.csv): steps 1 to 3 give 20/18/8/22/0 with 1.35 % predicted,
  and the polish 20/17/10/19/0 with 0.85 %. The review's 2.46 % for that sample came from a
  version that solved the coldest module at its centre; the procedure as built already
  takes it by least worst deviation.
- **A module floor taken from the curve.** The hot end of g_1 is not a floor when module 1
  is on at 85 C. The trim takes the budget's bound instead, 1 % of u, and the row
  clip_floor holds the drawn module to it (0.76 % at ff_hot and 85 C, 0.85 % at 110 C,
  extracted).
- **Refusals on the coldest module.** A weight chosen from 0..31 can hide a reversed slope
  or a saturated weight. After the polish the trim stops where a code sits at a bound, one
  code past it would lower the predicted worst by more than 0.1 %, and the worst exceeds
  1.5 %. On the synthetic die, a coldest module that wants -20 or 50 stops; one that wants
  -12 or 45 is polished to 1.76 % or 1.87 % by the other codes, and one that wants 40 to
  1.24 %, so the rule as written lets those pass.
- **Mismatch sample 17.** In the CI run of 2026-12-25 (extracted) the sample trims to
  32/24/11/31/0 with 1.70 % measured and 1.75 % predicted, over the 1.5 % target (the row's
  limit is 3 %). Steps 1 to 3 give 35/21/8/31/0 (2.61 % predicted): module 2's weight comes
  out at 8 against 12 at tt and module 3 runs to its bound, and the best codes by a search
  of the same curves (main and w1, w2 within 8 of the first pass, w3 over 0..31) are
  36/17/15/13/0 with 0.67 %, too far for the polish to reach. Three attempts, by
  superposition on the sample's own curves (a script run on the run folder's curves.csv):
  a polish within 4 codes gives 34/21/12/27/0 and 1.26 %, within 5 codes 1.20 %, within 6
  codes 1.05 %. The target is reachable with a wider polish, which the architecture's
  procedure (polish within 3 codes) does not allow, so the procedure stays as specified
  and the sample stays listed. The second release's architecture widened the polish to 6 codes; with
  ilm following u the weights changed too, and in the CI run of commit c3ea8a0 the sample
  trims to 39/10/7/4/0 with 0.34 % (worst of the 20 samples 0.60 %, sample 9).

- **A 6-code polish hides a bound.** Step 4 now searches 6 codes about steps 1 to 3
  (13^5 candidates at most, predicted at once in about 0.05 s). Held alone, one code past a
  bound then gained under 0.1 % on the synthetic dies whose coldest module wants -20 or 50,
  because the polish had already bent the other weights round it: the trim accepted them at
  3.21 and 2.75 % predicted. Fix: one code past the bound is judged with the other codes
  polished again about the result (the rule's 0.1 % and 1.5 % unchanged); both dies stop
  again. The step-4 tests were worked out anew for the 6-code window, and the first cut's
  sample 9 now trims to 21/15/11/16/0 with 0.68 % predicted (0.85 % with 3 codes).
- **Trim bench time.** Each curve's temperature sweep started from nothing twice, once at
  -40 C for the grid and once at 85 C for the 27 C point, and a start from nothing costs 400
  to 1000 Newton iterations against three or four a later 1 K step. One sweep now runs from
  85 down to -40 C in 1 K steps, which holds the grid and 27 C, with `noopiter` (every start
  from nothing here went to gmin stepping anyway). At tt on the first release's circuit
  (`signoff sim ... trim --corner tt`, extracted) the run took 5.9 CPU-min before and 3.0
  after, with the same codes and every figure within 0.0002 % of target (worst 0.3994 %,
  superposition 0.0912 against 0.0913 %, draw check 0). Tried and dropped: a nested sweep of a code selector
  inside temperature (every code change fell back to gmin stepping, 2.5 to 5 s a point);
  `.nodeset` from a first solution, reloaded with the same seed (a start with the same codes
  took 0.2 s, but a start with one bit changed still took 2.8 to 5 s, and a reload 2 s); a
  code bit ramped in 0.1 steps between points (9 s a bit); `gminfactor` and `gminsteps`
  settings (no gain beyond noise). With the second release's drawn blocks extracted (the
  clip module's mirrors in halves, ltc_source's new cascodes) one point near -20 C of every
  downward sweep failed Newton and fell back to gmin stepping, 17 s a sweep, and the run took
  7.5 CPU-min at tt. `rshunt=1e12` (1 pA at 1 V from every node) removed the fall-back: 4.2
  CPU-min, the same codes, every figure within 0.003 % of target. An upward sweep starts
  cold at -40 C and took 12 s. The run stays above its 2.7 CPU-min aim.

## Main trim (ip/sum_mirror.spice)

- **Main code off centre.** With an 18-unit input diode the trim gave main codes 21 at tt
  and 8 at ff_hot (sim C, first cut with the revised trim), too near code 0. Fix: a 20-unit
  input diode, main(c) = (59 + c)/20; step and span relative to code 32 are unchanged.
  Codes now 30 at tt, 16 at ff_hot and 44 at ss_cold (extracted, sim C).

## Convergence of the whole IP

- **Leakage-only nodes in an off module.** At ss and fs the operating point of the whole IP
  converged only through ngspice's transient fall-back, and with the weight DAC extracted
  (every unit a device of its own) it fell back even at tt, in the middle of temperature
  sweeps: one 26-point sweep took 93 s against 1.5 s on the schematic. Cause: a module that
  is off (ih below n*u) leaves its g diode (y), its output stack and its weight DAC with
  leakage alone; with many parallel units on those nodes the solver cannot settle them.
  Splitting the schematic DAC's m= devices into single units failed the same way, and a
  5 nA source into each module's y made every case converge, while 5 nA out of the DAC's
  iin did not. Fix: a keep-alive leg in clip_module (MNK, MPK, MPK2) feeds 2.5 to 9 nA of
  u into y. With it, 26-point sweeps of the whole IP converge without the fall-back at the
  five corners and the crossings (extracted DAC, 6 to 9 s each). Its current adds to the
  module floor (row clip_floor). The schematic DAC (m= devices) still falls back at
  ss_cold and at ss, 27 C; every signed-off run uses the extracted one.
- **Start values tried and dropped.** A cold-end operating point as .nodeset made an
  all-zero sweep ten times faster but any sweep with a code bit on two to six times slower,
  because the bit's nets held at the all-zero values fight the bit. The bench instead
  reaches 27 C in eight steps down from 85 C: each sweep's first point costs about a
  thousand Newton iterations at -40 C and four hundred at 85 C, a later step a few.

## Low-TC source (ip/ltc_source.spice)

- **Line, uncascoded core.** The first core was the uncascoded beta multiplier that the
  specification names (K = 8, L = 4..16 um). Its u moved by about 6 % from 1.08 to 1.32 V.
  Cause: sg13_lv_nmos shows an Early voltage of only 3..14 V even at L = 16 um, and the
  loop multiplies the lambda of the two devices whose drains move with VDD (Design review
  of the Lietrim plan, R6). Fix: one NMOS cascode on the K device and one PMOS cascode on
  the mirror device of the other branch. This departs from the named block and stays listed
  (signoff/pending, ltc_source_uncascoded). Three more uncascoded attempts, as block
  benches at the five corners and the two res crossings (attempt runs of 2026-12-25,
  schematic, outside the project):
  - L1, the R6 recipe: K = 8, NMOS units 20u/16u, PMOS units 8u/16u. Core line 3.25 to
    4.36 % (budget 0.4 %); TC of u negative somewhere at every corner and +0.083 %/K above
    60 C at ff with res wcs (limit 0.06). Window and start-up met. Cause: sg13_lv_nmos in
    weak inversion moves 7.3 % for +0.24 V of drain voltage at 32u/16u and 4.6 % at
    128u/64u, and the loop divides that only by ln K.
  - L2, PMOS K device (K = 32, 64 units of 16u/4u, rsil to VDD), NMOS 1:1 mirror 1u/32u.
    Core line 0.57 to 0.81 %, the legs 1.9 to 2.9 %; TC of u negative at every corner. At
    K = 64 (65,500 um2 of PMOS) core line 0.47 % at 27 C but 4.28 % at 85 C, and the loop
    does not start.
  - L3, NMOS K device with K = 32, units 40u/32u. Core line 1.70 to 2.18 %, TC down to
    -0.016 %/K, start-up settling up to 37.8 us (limit 20).
  None meets the line budget; the cascoded core gives 0.21 to 0.33 % core line in the same
  benches.
- **Cascode bias broken.** The first bias of the PMOS cascode gate (pc) did not hold the
  mirror device out of triode. Fix: pc comes from one unit of the diode's current (MN5)
  through its own cascode (MN5C) into a W/L = 0.1 PMOS diode.
- **The main path's TC.** In the first release ilm came from a copy of MN1 whose V_DS was
  nc - V_GS(MNMC), 0.21 V at -40 C and 0.32 V at 85 C, while MN1, a diode, sat at 0.28 and
  0.21 V. With this kit's low output resistance ilm read 5.5 % below il1 cold and 4.7 %
  above it hot, and the modules spent w1 = 14 to 22 of 31 on it. Fix: ilm now copies its
  own PMOS unit (MPB) through the diode MNY, and the cascode MNMC takes its gate from MNB,
  the same device at the same current stacked on MNY, so xm follows y within 5 mV. ilm/u
  is 0.991 to 1.006 over -40 to 85 C at the five corners (row ilm_ratio, schematic). What
  remains comes from MPB's drain, which sits at y + V_GS(MNB) (0.66 V at ss_cold, -40 C)
  while il1 sits on its load at 0.41 V, so MPB carries up to 0.9 % less than an il leg.
- **The main path's line.** With ilm taken from the plain PMOS leg MPB, whose V_SD moves
  one for one with VDD, the whole IP's line row (codes 32/8/8/8/8) read 0.90 to 1.02 % at
  tt against its 1 % (sim tt, schematic), where the first release's copy of the cascoded
  core had given 0.63 to 0.81 %. A PMOS cascode on MPB alone (gate pc, like MP1C) brought the
  line to 0.56 to 0.74 % at tt, ss_cold and ff_hot but left ilm 1.2 to 1.8 % below the plain
  il1 leg, whose drain sits 0.5 V lower. Fix: MPB and the four il legs all cascoded from pc,
  so ilm and every il_n sit at one V_SD held from VDD: line 0.54 to 0.74 % and ilm/u within
  0.30 to 0.65 % at the five corners (sim, schematic, before the layout followed). The it
  legs stay plain, because a cascode would leave them in triode at the module's knee, where
  V(it) sits about 0.3 V under VDD; the model's fitted threshold ratio it_n/(n il_n) moves
  from 0.02 to 1.60 % at tt (row model_thresholds, 2 %).
- **Power-down clamps on the diode nodes.** An NMOS clamp (0.3u/2u) on each of g, nc and nm
  leaked 2.7 to 3.3 nA into its node at ff_hot, 85 C in normal operation, against 0.1 nA.
  Fix: those nodes are diode nodes and fall to VSS once pg is clamped to VDD, so only pg,
  pc (PMOS to VDD) and st (NMOS to VSS) are clamped. The three clamps leak at most 0.056 nA
  at ff_hot (ltc_pdleak, extracted).
- **Power-down current through the K leg.** With pg clamped to VDD the block drew 12.5 nA in
  power-down at tt, 27 C (ltc_pd, extracted), 11.5 nA of it through MN2C and MN2, 16 units
  each with their gates near VSS and 1.2 V across the stack. Fix: the switch MNDK (5u/0.4u,
  gate pdb) between pg and MN2C's drain. Above the cascode it does not move u, and at
  1 uA it takes 2.7 mV from MN2C's V_DS, whose margin at ss, 85 C, 1.08 V is 14 mV with it
  (schematic operating point). Power-down current is then 2.8 nA at tt and 89 nA at ff_hot
  (extracted). A 2u/1u switch leaked less (2.0 nA) but took 13.6 mV.
- **MNDK in the layout.** At L = 0.3 and 0.5 um the gate pad's Metal2 stub clashed with the
  drain stub (the script's own clearance check), and a 6 um wide device reached the
  substrate tie below the row (Cnt.d, Cnt.g2). Fix: 5 um wide like its neighbours, and the
  gate taken in Metal1 past the device's right edge before its stub.

### Line at ss with res bcs

At the crossing of ss transistors with res bcs the line row misses: 0.84, 1.17 and 1.33 % at
-40, 27 and 85 C extracted, and 0.85, 1.20 and 1.36 % on the schematic (`signoff sim
crossings/lietrim.toml line --corner ss_resbcs --samples 0`, with and without `--schematic`,
2026-12-25). Operating points of the whole IP at 1.08 and 1.32 V with the line bench's codes
(schematic, 85 C, analysis decks outside the project) show two causes.

- **MN2C in triode at 1.08 V.** With ss PMOS and the larger u of res bcs the PMOS diode needs
  0.62 V, so pg sits at 0.46 V, while nc, set by the strong-inversion diode MNC, rises to
  0.615 V when hot. That leaves x at 0.40 V and the K device's cascode MN2C with 60 mV of
  V_DS (V_DSAT 0.13 V). x then moves 16 mV over the supply range and u moves 0.60 % (0.30 %
  at tt). ilm adds the movement of its own cascode node xm (9 mV) and moves 1.07 %. At 85 C
  and 1.08 V MN2C has only 10 to 52 mV of margin at the five corners, and this crossing
  pushes it past the edge.
- **Module 1 at 1.08 V.** At 85 C module 1 is not clipped, and its it pin sits at
  VDD - V_SG(MP1), only 0.25 V at 1.08 V. The ih copy's upper device MN2B is then in triode
  (16 mV of V_DS) and MP2 sits at its V_DSAT, so f1 rises 9.1 % from 1.08 to 1.32 V, which is
  0.33 % of the output through w1 = 8.

Three attempts were measured with the schematic command above (runs of 2026-12-25 in a copy
of the project):

| Attempt | Change in ip/ltc_source.spice | Line at -40 / 27 / 85 C |
|---|---|---|
| S1 | MNC 0.6u/10u to 1u/10u, so nc is about 0.1 V lower | 0.86 / 1.04 / 1.19 % |
| S2 | S1, and MNMC 5u/2u to 5u/8u for more cascode gain on ilm | 0.78 / 0.95 / 1.08 % |
| S3 | S2, and MN2C 5u/4u to 5u/8u for more cascode gain on x | 0.75 / 0.90 / 1.05 % |

S1 puts MN2C back in saturation (15 mV of margin at 85 C) and brings the change of u down to
0.36 %, but it takes 43 mV of margin from MN2 at ff with res wcs and -40 C (51 mV left).
After S3 ilm moves 0.60 %, less than at tt (0.68 % at 85 C), and module 1 becomes the larger
part: f1 now rises 11 % and gives 0.46 % of the output, because the it leg no longer rises
with the supply and so cancels less of the ih copy's rise. No other rows were run for S1 to
S3, since none met the line row.

The miss is out of reach with a small change to ltc_source. In the operating-point sweeps,
wider and longer cascodes (MNC 1.3u/10u, MNMC 10u/16u and MN2C 10u/8u, four times MN2C's gate
area and a new device row in the layout) reach 0.97 % at 85 C on the schematic, which is no
real margin. The best recorded figure is S3 with 1.05 % at 85 C (schematic), and
ip/ltc_source.spice was left unchanged. The remaining share comes from clip_module's ih copy
and g copy at 1.08 V.

## High-TC source (ip/htc_source.spice)

- **The named structure.** The block the specification names is an unbalanced mirror,
  PMOS ratio 8, with an extra device in the NMOS input branch. The first cut's three
  stacked-diode attempts kept no figures. Six attempts were recorded, each judged on the
  ratio window at seven corners (the five and both res crossings), line, start-up from a
  ramp and from zero, and the start-up leg's current at ff, 125 C (attempt runs of
  2026-12-25, schematic, outside the project). The window needs max r(-40 C) / min r(65 C)
  over the corners of 5 or less.
  - H1, NMOS diode stacked, moderate inversion: slope -1.70 %/K; r(65) 0.233 at ff_hot,
    r(-40) 5.84 at ss_cold (quotient 25); line 6.9 % at tt; two states at tt, 85 C.
  - H1b, the same in strong inversion, 1u/12u: slope -0.86 %/K, the best; r(65) 0.855 at
    ff_hot, quotient 5.39; line 8 to 42 %, because at ss_cold the follower's gate sits at
    1.019 V on a 1.08 V supply; start-up leg 5.4 nA. Rerun at tt: r 3.68/2.32/1.49 at
    -40/27/65 C, line 22 % at 27 C; at ss_cold r 3.26/2.22/1.76, line 39 %.
  - H2, PMOS diode as the extra device: quotient 7.0, line 4.4 to 17.4 %.
  - H3, H2 with a cascoded core: quotient 27, line up to 5.8 %, no start from a ramp at
    -40 C.
  - H4a, a triode NMOS below the diode (gate at VDD): no loop operating point, the
    start-up leg carries the current. H4b, the extra device on the mirror gate: the pair is
    one longer transistor, the loop has no defined current (two states, quotient 38).
  Cause: on sg13_lv the loop follows about beta*Vth^2 with Vth near 0.20 V, -1.4 %/K, and
  moves x1.36 at ss and x0.62 at ff while u moves with the resistor; strong inversion
  flattens the slope only by running the input branch into the supply. The first cut's
  Vgs/R loop on the same rsil string as u (I = Vgs/R, -0.55 to -0.75 %/K) stays, and the
  departure stays listed (signoff/pending, htc_source_structure) with these records.
- **Start-up stuck.** With the sense device MS2's gate on x the loop stayed in its
  zero-current state. Fix: MS2 takes its gate from d, which rises once the loop runs.
- **Start from zero.** The loop starts from the supply ramp's coupling even without its
  leg, so a ramp cannot show the leg. The benches ltc_zero and htc_zero hold each loop at
  zero through the operating point and release it; without MS3 the low-TC loop stays
  below 1 nA at -40 C and 27 C (tests/faults/ltc_start_leg_removed.patch), and the high-TC
  loop with its kick on the wrong node stays at zero at -40 C.

### Kick leakage at ff with res wcs

With ff transistors, res wcs, 1.2 V and 125 C the kick device MS3 passed 1.03 nA once the loop
ran (extracted) and 1.01 nA on the schematic, against the 1 nA of row startup_leg_leak_htc
(`signoff sim crossings/lietrim.toml leak --corner ff_reswcs --samples 0`, with and without
`--schematic`, 2026-12-25). res wcs lowers the loop current, so x, the V_GS of MN1, is only
0.107 V, and d, one follower V_GS above it, only 0.133 V. MS2 (2u/0.5u) with its gate on d
then sinks the 0.26 uA of the pull-up MS1 only with st at 21 mV, and MS3 sees a V_GS of
-86 mV against -125 mV at ff_hot and 125 C (operating points, schematic).

Attempt: MS2 at 4u/0.5u. st falls to 8 mV, and the kick passes 0.74 nA on the schematic and
0.75 nA extracted (the same command, after `make layout`; `signoff run
signoff/htc_source.toml` passes DRC and LVS, and htc_zero_settle there is 0.33 to 1.06 us,
extracted). A wider MS2 gains little: at 8u st is 3 mV and the kick still passes 0.66 nA,
because the rest is set by x itself. The other rows were rerun on the schematic with it
(trim at tt and ss_cold with their mismatch samples; rt, line, compliance, ltc_zero,
htc_zero, startup and leak at the five corners and the four crossings) and every row was
met. In the clean-clone CI run of 2026-12-25 at commit 523b236, though, the whole IP's
operating point needed ngspice's transient fall-back again: once in main_dac at fs (code
63) and twelve times in the trim sweeps of mismatch sample 6, and the run took 279 CPU-min
against 181 for the CI run at 6ece3e6 (MS2 at 2u, no model bench; that bench and its fault
add about 7 CPU-min), most of it in the trim's mismatch samples (162 against 108 min), so
that CI would not fit a 2-core machine's 120 minutes. MS2 is back at 2u/0.5u and the leakage case stays listed; a fix must keep the
operating point converging without the fall-back (Design review of the Lietrim plan, V8).

- **A second state of the high-TC loop.** Released from zero with the supply already
  up (bench htc_zero), the loop could settle with st high and MS3 carrying the loop current in
  place of the follower MN2. MN1 then held d at 30 to 60 mV, so MS2 stayed off and st stayed
  high. The state was stable and its current wrong, for example 1.76 uA at tt and 85 C
  where the operating point gives 1.44 uA, and 2.31 uA at ff with res wcs and 27 C where it
  gives 1.50 uA (schematic), at 11 of the 27 corner and temperature points of htc_zero with
  MS2 at 2u/0.5u and at 6 with MS2 at 4u. MS2 at 16u still left it at -40 C. The rows
  htc_zero_settle and htc_zero_not_zero read only the current, so they passed in this state.
  Fix: a kick too weak to carry the loop, MS3 at 0.15u/20u (about 0.3 uA at full gate drive
  against 8 uA in MN2). htc_zero now also holds the release to the value the same deck
  reached after its supply ramp (row htc_zero_vs_ramp, 0.1 %), and reads st and a copy of
  the kick at the loop's voltages (rows htc_zero_st and htc_zero_kick). Extracted, the
  release ends within 1e-5 % of the ramp value, st at 0.3 to 4.3 mV and the kick under
  0.01 nA at all 27 points: the five corners (`signoff sim signoff/htc_source.toml htc_zero
  --corner C --samples 0`) and the four crossings (`signoff sim crossings/lietrim.toml
  htc_zero --corner ss_resbcs,ff_reswcs,ss_cold_hiv,ff_hot_lowv --samples 0`), each at -40,
  27 and 85 C, after `make layout`. At 125 C the block's kick passes 0.25 nA at ff with res
  wcs and 0.09 nA at ff_hot (htc_zero with `--at temp=125`, extracted), against 1.03 nA for
  the first release's kick in the whole IP (bench leak). The bench leak itself was not rerun
  here, because the top (ip/lietrim.spice) does not pass the new pd and pdb ports yet.

### Power-down

pd = 1 holds the loop at zero current. MS1 turns off and MND3 pulls st low, so the kick is
off. MPD1 and MPD2 take the mirror gates pb and the cascode gate pch to VDD, and MND2 ties d
to x, which R holds at VSS once MN2 is off. MNS opens under the follower, so MN2's leakage at
full VDD has no path to x. d is clamped to x rather than to VSS, so in normal operation
MND2 sits at Vgs = -x and leaks far less. Extracted, the block draws 1.42 nA in power-down at
tt, 27 C, 1.2 V and 45.7 nA at ff_hot, 85 C, 1.32 V (operating point, since no node floats),
and its current returns to its value before power-down within 0.1 % (bench htc_pd,
`signoff run signoff/htc_source.toml`).

- **The st clamp leaked.** MND3 at 0.15u/2u passed 0.36 nA into st at ff_hot, 85 C in
  normal operation (a copy at the running loop's voltages in htc_pd, extracted), against
  0.1 nA for each clamp. st sits at only 3.4 mV there, but at that corner the off current
  falls slowly with length: 0.36, 0.25, 0.14 and 0.08 nA for 0.15u at L = 2, 4, 10 and 20 um,
  0.06 nA for 0.3u/20u (an ngspice sweep of single devices at ff, 85 C, Vds = 3.4 mV, outside
  the project). Fix: MND3 at 0.3u/20u, 0.062 nA (row htc_pd_clamp_leak); the other clamps
  pass 0.011 to 0.027 nA. The second NMOS row grows by 12 um, to 8141 um2 for the block.

## Clipping module (ip/clip_module.spice)

- **Plain long NMOS mirrors.** With single 4u/4u devices the ih copy moved about 10 % per
  0.2 V of V_DS, a 0.2 uA offset on g. Fix: self-cascoded mirrors, about 0.3 % per 0.2 V.
- **Mismatch of g.** In 20 samples at tt the module's output at ih - it = 0.5 uA spreads
  with a sigma of 35 nA (7 %, extracted), because the ih mirror's error lands in the
  difference ih - it. The trim reads each die's own curves, so this moves codes, not the
  trimmed error.
- **Keep-alive leg.** See convergence above.
- **Hot-end floor.** The mirrors that must be off below turn-on (MP1/MP2, MN3/MN6) have W/L
  of 0.1 or less, so the floor at ff and 110 C stays near 3 nA, 0.3 % of u, on the
  schematic; the extracted block gives 0.93 % (row clip_floor, limit 1 %, second-release
  layout, `signoff run -j 2 signoff/clip_module.toml`).
- **Line at the it pin.** With the g diode MP1 at 1u/10u, V(it) fell to 0.14..0.16 V at
  g = 2 uA and 1.08 V, the ih copy went into triode near the clip knee and module 4's f moved
  up to 16.7 % of il across the supply (benches/clip_line.sp, tt, 85 C, schematic). MP1/MP2 at
  4u/10u hold V(it) at 0.34 V or more. The knee then stayed soft at 1.08 V, because MN3/MN6 at
  0.5u/10u need most of y's range to carry il, so they went to 1u/10u (W/L 0.1, still an off
  mirror). Trials on the schematic, worst of modules 1 and 4 at tt, 85 C: 1u pair 16.7 %, 4u
  pair 1.56 %, with MN3/MN6 at 1u 1.11 %, with the tier-1 upper devices at 32u/2u 0.91 %.
- **Gain and floor with the wider g pair.** The 4u pair raised V(it), and with it the ih
  copy's V_DS, so clip_out_half read 0.5152 uA at ff_hot against 0.515; 3u gave 0.5142 and
  2u 0.5137 but doubled the line change. The upper devices of the NMOS self-cascodes went from
  16u/1u to 32u/2u (less DIBL): 0.5116 uA. The floor at ff, 110 C read 1.03 % with the
  keep-alive unchanged; MPK at 0.6u halves the keep-alive (1/32 of its diode) and gives
  0.83 %. The first trials had an NMOS clamp on y that drained about 3 nA from y, which hid
  this (see power-down).
- **Line not met.** The row clip_line (0.2 %) read 0.59 to 1.99 % over the five corners and
  three temperatures on the schematic, worst at ss_cold, 85 C in module 4. A sweep of f at
  1.08, 1.2 and 1.32 V (tt, 85 C) split it into three parts: the ih copy's output
  conductance, an offset that scales with ih (0.3 % of il in module 4 at the lower knee), the
  g copy MP2, whose V_DS follows VDD while MP1's does not (a gain change of about 0.3 % over
  the slope), and the il copy MN7 in the clipped end (0.11 %). The knee at 1.08 V adds about
  0.2 % on top. Three attempts, each with `signoff sim signoff/clip_module.toml clip_line
  clip_out --corner tt,ss_cold,ff_hot,sf,fs --schematic --samples 0`:

  | Attempt | Change | clip_line | clip_floor at ff, 110 C |
  |---|---|---|---|
  | 1 | tier-1 upper devices 64u/4u, MP1/MP2 8u/20u | 0.44..2.83 % | 0.90 % |
  | 2 | cascode MN2C (64u/1u) on the ih copy, gate at ih | 0.35..1.78 % | 0.83 % |
  | 3 | MN2C 128u/1u, MP1/MP2 8u/10u (kept) | 0.30..0.80 % | 0.90 % |

  Attempt 1 lost headroom at the it pin and put module 4 in triode at ss, 85 C, 1.08 V.
  The cascode of attempt 2 takes its gate from the ih diode, so its source n2 sits a fixed
  weak-inversion step below V(ih) and tracks module 4's larger V(ih), where a fixed bias did
  not (an ideal source at 0.5 V left module 4's copy in triode, 0.7 V left module 1's MN2C
  without V_DS). Its drain then needs more of the it pin, so the wider g pair of attempt 3
  gives that back. MP1/MP2 at 12u/10u gave 0.31..0.72 % but a floor of 0.98 %, too near the
  1 % limit once extracted, so 8u stays. With attempt 3 the worst point is still ss_cold,
  85 C, module 4, at the knee on the 1.08 V side; the tt figures are 0.34..0.43 %. What is
  left is MP2's V_DS, MN7's output conductance in the clipped end and the knee, and none of
  them moves without a cascode on MP2 or on the output that needs a bias this module does
  not have.
- **Power-down clamps.** it is pulled to VDD by a PMOS gated by pdb (leaks 44 pA at ff,
  85 C). y is pulled down by a PMOS too, gated by pdb, source at VSS: an NMOS clamp gated by
  pd leaked 3.4 nA (0.3u/2u) and 1.1 nA (0.15u/16u) out of y at ff, 85 C with V_GS = 0,
  against 0.1 nA, while the PMOS sits at V_GS = V(y) - VDD in operation. In power-down y
  therefore settles near a threshold above VSS, not at VSS; MN4 and MN7 are off then, so no
  current flows. pd has no device in clip_module or weight_dac.
- **Layout of the second release.** Every NMOS mirror is drawn as two self-cascode halves,
  each a lower device turned on its side under its upper device, in the rows D1221D (ih),
  D457754D (il, sharing the first row's end dummy) and D3663D (g); MP1/MP2 are the row D1221D
  of 4u/10u halves, and layout/centroid.py checks the four maps. The halves split the 1u
  lower devices into 0.5u ones, and the narrow devices cost a little: on a copy of the
  schematic with that split, clip_line at ss_cold, 85 C read 0.84 % against 0.80 % and
  clip_floor at ff, 110 C 0.98 % against 0.90 % (`signoff sim ... clip_out clip_line --corner
  tt,ss_cold,ff_hot,sf,fs --schematic --samples 0`). The extracted block gives 0.88 % and
  0.93 %, and clip_out_half 0.492 to 0.501 uA over the five corners.
- **Halves in series.** The first LVS found 30 NMOS in the layout against 16 in the
  schematic, because each half's middle node was joined only inside its own column, so the
  two halves of a mirror were two series pairs and not parallel devices. Fix: the middle
  node of every half goes to a channel track (m1 to m7).
- **Layout rule misses.** The middle node's via pad sat 0.145 um above the lower device's
  drain strip (M1.b, 28 places); the gap is now filled with Metal1. The script's own Metal2
  check stopped the build where MNK's kn stub ran 0.17 um from MPK2's y stub; MNK moved
  0.6 um to the right.

## Weight DAC (ip/weight_dac.spice)

- **Gate current of wide switches.** 1u/0.5u switches per unit let the code pins' gate
  current show at code 31. Fix: 0.3u/0.13u switches. With every code bit on, the 26 pins
  draw 3.6 nA at ff_hot, 85 C and 4.3 nA at 125 C in all (row code_pin_leak, at most 5 nA,
  0.1 % of the summing node; sim ff_hot). With the wide switches the code-31 output was
  0.9 % high at ff, 85 C and moved 6 %/V with V(iout), whatever the cascode.
- **Headroom of the diode.** V(iin) sits at VDD - 0.39 V at tt and VDD - 0.47 V at ss and
  -40 C with f = 1 uA, which leaves the clip module's output stack at least 0.5 V.
- **Power-down clamp.** iin is pulled to VDD by a 0.3u/2u PMOS gated by pdb, drawn above the
  array's top left in the array's n-well. Its gate current goes into pdb, not into iout.

## Summing mirror (ip/sum_mirror.spice)

- **NMOS pass switch as cascode.** It does not act as one. Fix: every PMOS leg has a
  low-voltage PMOS cascode (gate vcp).
- **Output mirror and switches.** Resized to W/L 1 at L = 2 um and 2u/0.5u switches.
  Switches of 0.5u/0.5u dropped 0.48 V at ss, -40 C, 1.08 V with the node at 0.58 V and
  starved the 32-unit leg; 1u/0.25u dropped 0.68 V; at L = 0.13u the threshold at ss,
  -40 C starved a leg already at 8 uA in the node. The always-on weight pass devices'
  gate current from VDD adds about 0.05 % to the line change at ff, 85 C.
- **Operating point.** With u = 1 uA the iref pin sits at VDD - Vsg, about 0.78 V at tt,
  27 C, and the weight pins at 0.35 to 0.47 V with 5 uA at the node. The block draws
  6.5 uA at tt: iref 1 uA, main legs 5.06 uA at code 32, two bias legs 0.44 uA. These
  are schematic figures from benches/blocks/sum_mirror_tb.sp at the five corners and
  operating-point sweeps of u from 0.75 to 1.5 uA, run while sizing.

- **Leakage from OUT in power-down.** With the output cascode's gate and the summing node
  at VSS, the output stack still passed 56 nA into OUT at ff, 85 C, 0.9 V (sim ff_hot,
  benches/pd.sp): subthreshold current through both W/L 32 cascodes and W/L 4 mirror
  devices, which the pull-down of their gates cannot stop. A series switch under the cascode
  left 45 nA. Fix: in power-down a PMOS pulls the cascode's source n2 to VDD, so the cascode
  sees V_GS = -V(OUT); 0.30 nA at ff, 85 C with OUT at 0.3 to 0.9 V, and 11.2 nA at the VDD
  pin at tt, 27 C, 1.2 V, 319 nA at ff, 85 C, 1.32 V (the pd and code pins draw more on top,
  doc/datasheet.md, Power-down). Below 0.2 V on
  OUT the cascode conducts backwards and the output sources current (6 nA at 0.2 V, 2 uA at
  0.01 V, ff, 85 C), which the datasheet states.
- **main_dac time.** The bench solved 64 operating points, each from nothing, and took over
  8 min at ss_cold (-40 C, where a start from nothing costs about 1000 Newton iterations).
  It now steps the main code every 5 us in one transient and reads the output at the end of
  each step: 36 s at tt, with spans and steps within 0.0002 % of the operating points'
  (span_down 35.15485 against 35.15493 %, step_max 1.10626 against 1.10641 %).

- **Code-pin leakage.** With ilm now following u, the summing node sits a little lower at
  ff, 125 C, and the 26 code pins passed 5.12 nA with every bit on against the row's 5 nA
  (row code_pin_leak, make test of 2026-12-25, extracted core). Most of the gate area was the
  six main switches at 2u/0.5u. Fix: each main switch scales with its leg's current (bit 5
  2u, bit 4 1u, bit 3 0.5u, bits 0 to 2 0.3u, all L = 0.5u), so every leg keeps the 32-unit
  leg's current density: 2.42 nA at ff, 125 C, with main_dac's steps and spans moved by
  0.003 % at most (sim tt, ss_cold, ff_hot).
- **Slow return of an off module after power-down.** Each DAC's iin is clamped to VDD in
  power-down. After wake-up a module that is off on the hot side passes only its floor of a
  few nA, so its DAC diode takes about 100 us to come down by 0.09 V to its running value,
  and the output was still 0.079 % off 60 us after wake-up at ff, 85 C (row wake_end,
  extracted, make test of 2026-12-25). After a supply dropout the same node charges from 0 V
  through its diode and settles in a few us. The wake deck now gives the wake-up 100 us:
  0.0026 % at ff, 85 C. A weaker or lower clamp would leave the node floating in
  power-down, which the review (G2) ruled out.
- **Transient time.** ngspice bounds the time step by the print step, so `tran 20n 230u`
  took 11,500 steps at least; the wake deck took 213 to 323 s a run extracted and
  main_dac about 240 s. With print steps of 0.1 to 0.25 us (the edges are breakpoints) the
  wake deck takes 49 s at ff, 85 C and main_dac about 115 s with the same spans and steps
  to 0.001 %; idd and leak give the same figures to five digits, and startup's settling
  times move by 0.04 us at most (sim tt, ss_cold, ff_hot, extracted), in a third of the time.

## Layout (layout/*.py)

- **Bent resistors.** The kit's rsil PCell draws no bends, so b = 27 and 23 are drawn as 28
  and 24 straight 100 um segments in series; they read 0.58 % above the schematic's bent
  resistor at tt in both sources, so r = I_HTC/u is unchanged. ltc's ilm is 0.74 % and
  htc's ih1 0.72 % below the schematic (extracted against schematic, tt, 27 C).
- **pSD and EXTBlock spacing.** PMOS placed one by one 0.6 um apart failed pSD.b; one pSD
  now covers each PMOS row. rsil segments at a 1 um pitch failed EXTB.b; at 0.8 um the
  blocks merge.
- **Taps, metal area, one open.** The far end of the 20 um pull-up MS1 was beyond 20 um of
  an n-well tap (LU.a); taps now run along the VDD bus. Small via pads failed M1.d and
  M3.d and were enlarged. One MPB unit's drain lay beyond the diode's gate line and was
  open in LVS. In clip_module a 0.42 um gate pad beside 0.26 um poly left a notch (Gat.b);
  in weight_dac the iin label sat on a stub 0.48 um off its column.
- **A silent script failure.** `raise SystemExit` in a `klayout -zz` script returned 0 and
  wrote no GDS; the scripts raise RuntimeError, which exits 1.
- **Matching.** The K pair is one row D B B B A B B B B B F B B B B B A B B B D (A = MN1,
  B = MN2, F = MN5 at the centre); the 1:8 pair D B B B B A B B B B D; the DAC's 63 units a
  checkerboard diode with each leg point-symmetric about the centre inside a ring of
  dummies. In ltc_source ilm's own mirror is drawn Y M M Y (MNY, MNM), and the PMOS row
  keeps every group of two or more units on its centre with the single units in pairs next
  to it (il1 with it1, MPB with il2, il3 with il4), at most three units from the centre.
  The cascodes on pc form a row of their own, MPL1C MPL3C MP1C MPBC MP1C MPL4C MPL2C:
  MP1C's two units share the centre with MPBC, and the leg cascodes sit about it in pairs.
  The five cascodes added for ilm and the il legs widened the block by 16.4 um, from
  11,742 to 13,439 um2 (bounding box of build/layout/ltc_source.gds).
- **Unchecked centroids.** A K row with both MN1 units at one end passed DRC, LVS and every
  row. layout/ltc_source.py now asserts its unit maps' centroids (layout/centroid.py) before
  it writes the GDS, and two planted faults in ltc_source (a unit moved, a unit miscounted)
  must stop `make layout` there.
- **htc_source's gate line carried loop current.** MN2's and MS3's drains reached pb
  through the same M3/M4 wire that fed the output legs' gates (Design review of the Lietrim
  plan, L1). They now reach the eight diode drains on a net of their own (pbf in the script,
  joined to pb only at the diode drains), and the legs take their gate line from a tap of the
  diodes' gate line, which carries no current. `make rc` extracts the block with wire
  resistance and compares each leg's share of the core current with the capacitance-only
  extraction: 0.05 to 0.08 % at tt, -40 to 85 C. The core current itself is 1.0 to 2.0 %
  lower with wire resistance, because the extraction puts 698 Ohm (23 joints of 30.3 Ohm)
  in series with R at the joints of its 24 rsil segments. We have not checked whether the
  kit's rsil model already counts that resistance at its ends; ltc_source's string is drawn
  the same way.
- **MN1 next to an n-well.** htc_source's MN1 sat 1.57 um from the cascode row's n-well,
  first in its row and without a dummy (L5). The NMOS row now starts 3.5 um from that well's
  edge (3.84 um to MN1's gate), and the layout script checks the centroids of the 1:8 row and
  the output legs before it draws.
- **Shared temporary file.** A CI run failed the planted fault htc_kick_on_wrong_node
  because its layout build died: the kit's PCell library writes each preprocessed PCell
  module to one fixed name in the temporary folder and deletes it after loading, and the
  two faults' builds ran klayout at the same time. `make layout` now gives each klayout
  process a temporary folder of its own (TMPDIR).

- **Wire resistance in the sources (make rc).** Extracted with wire resistance against
  capacitance only, at tt and -40, 27 and 85 C: htc_source's output legs move 0.05 to 0.08 %
  against its core current; ltc_source's legs 0.02 to 0.11 % (il2 and il4 at -40 C, over the
  0.1 % aim), but all legs alike, so ilm against il1 and it_n against n il1 change by
  0.03 % at most. In both sources the loop current itself falls 0.8 to 2.0 % with the wire
  resistance at the joints of the rsil string; the trim takes that up.

## Error model (lietrim/model.py, lietrim/modelbench.py)

The model bench simulates three block benches at the corner through signoff's header and
netlist (drawn blocks extracted): both sources with their next-stage loads, and a chain of
the four clip modules into their weight DACs into the summing mirror, whose inputs come
from bench sources (benches/model_chain.inc). From the chain it fits each module's floor,
gain, lower knee, clip level and the softness of both corners at every temperature, the
DAC bit steps, K, and the main trim's steps. The model then runs the product's trim on its
own curves, and the whole circuit is simulated with the model's codes.

- **Knee softness.** The first fit read each corner's softness from the curve's value at
  the knee, interpolated between sweep points 0.1 uA apart; on a synthetic module of known
  softness (30 nA) it returned 38 nA. Fix: the softness that fits each half of the curve
  best, tried on a 0.5 nA grid; the test recovers 30 nA within a few percent.
- **Bench time.** Each temperature sweep starts from nothing (about 5 s at -40 C, 2.6 s at
  85 C for the whole IP), so a second sweep for the 27 C point doubled the chain's time.
  The chain's 27 C values are interpolated between 25 and 30 C; the sources and the whole
  circuit are still simulated at 27 C. A nested sweep (`dc vx ... temp ...`) restarted
  every outer step and ran for over ten minutes, so it was dropped.
- **A refused die.** With the planted fault threshold_legs_swapped the model's trim refused
  the die (module 2's weight came out negative) and the bench exited before printing its
  fitted figures, so the row on them had no value. The bench now prints the fitted
  figures and leaves out only those of the trimmed output (their rows then fail).
- **Agreement.** At tt the model reads 0.15 to 0.24 % below the transistors over the whole
  range, an offset rather than a shape. Five corners (make records): 0.24 % (tt), 0.46 %
  (ss_cold), 0.05 % (ff_hot), 0.21 % (sf), 0.53 % (fs), against the row's 1 %.

## Output noise

The output noise is simulated by lietrim/noisebench.py, run by `make noise` from
records/noise.toml outside CI. The bench trims the circuit on its own curves as the trim
bench does, sets the trimmed codes and runs ngspice's .noise on the current into OUT at
27 C and 1.2 V, with OUT held at 0.6 V, all in one ngspice process. A 1 ohm CCVS on the
output source's current gives the analysis its output voltage, so the output density reads
directly in A/sqrt(Hz). The sweep runs from 0.1 Hz to 10 MHz at 20 points a decade. Before
the analysis the bench solves the operating point on its own and requires the trimmed
sweep's 27 C current from it, and it requires ngspice to report the analysis at 27 C, so a
temperature left over from the trim's sweeps would stop the run.

The figures below are from `make noise` of 2026-12-25 (run folder build/records/noise),
extracted (the four drawn blocks from their layouts with capacitance, sum_mirror
schematic), tt. The trim gave 30/18/12/7/0, the codes of ext5, and the operating point
gave 20.0414 uA, equal to the sweep's 27 C point within 7e-6 %. The density itself is in
doc/records/noise_tt.csv.

| Figure | tt, extracted |
|---|---|
| Density at 10 Hz | 926 pA/sqrt(Hz) |
| Density at 1 kHz | 95.7 pA/sqrt(Hz) |
| Density at 100 kHz | 24.4 pA/sqrt(Hz) |
| White level | 22.6 pA/sqrt(Hz) |
| 1/f corner | 19.9 kHz |
| rms noise, 0.1 to 10 Hz | 6.28 nA |
| rms noise, 10 Hz to 1 MHz | 17.5 nA |

From 0.1 Hz to about 1 kHz the density falls by sqrt(10) a decade, so the flicker noise is
plain 1/f there. It flattens between 30 and 100 kHz, and above 100 kHz the loops'
capacitance rolls it off (8.4 pA/sqrt(Hz) at 1 MHz). Because no band is flat, we take the
white level as B of A/f + B through the densities at 10 Hz and 100 kHz, and the corner as
the frequency where the density falls to sqrt(2) times that level (lietrim/measure.py).
For scale, the 6.28 nA from 0.1 to 10 Hz is 0.031 % of 20 uA.

The bench prints each instance's share of the output power at 10 Hz and 100 kHz. The
extracted ltc_source names its devices by number, and their nets identify them: x24 is
XMNM (the one-unit copy of MN1 that sinks ilm), x47 and x75 are the two units of XMN1,
x60 and x94 those of XMP2, and x17 and x39 those of XMP1.

| Device | Block | 10 Hz | 100 kHz |
|---|---|---|---|
| XMN1, 2u/2u, input of the 1:4 output mirror | sum_mirror | 29.4 % | below the top six |
| XMNM, ilm's copy of MN1 | ltc_source | 15.0 % | 12.6 % |
| XMN1, diode, each of 2 units | ltc_source | 11.1 % | 8.5 % |
| XMN2, the mirror's 4 output units | sum_mirror | 7.4 % | below the top six |
| XMP2, diode, each of 2 units | ltc_source | 4.8 % | 7.3 % |
| XMPD, the 20-unit input diode | sum_mirror | below the top six | 18.4 % |
| All of ltc_source / sum_mirror | | 56.4 / 41.4 % | 67.6 / 30.3 % |

At 10 Hz every listed device's noise is its flicker noise. The output mirror's own input
device gives the largest share, because its gate area is small (4 um2) and the mirror
passes its noise current to OUT multiplied by four. Most of the rest comes from the low-TC
core, whose u sets the output.
The clipping modules, the weight DACs and the high-TC source give under 3 % together, and
the rsil strings under 0.1 %. At 100 kHz the channel thermal noise (PSP's idid generator)
is 62 to 75 % of each listed device's power, and the rsil strings give 7.3 %.
signoff/lietrim.limits.toml holds no noise limit, so nothing was changed. A larger output
mirror would remove up to 37 % of the 10 Hz power, and the low-TC core sets most of the rest.

The kit's poly resistors were checked on their own in benches/rnoise.sp (`make noise` of
2026-12-25, build/records/rnoise, the kit's models, tt, 27 C). One rsil (0.5u/100u,
b = 27, the sources' string, 37.98 kOhm) and one rppd (0.5u/20u, 10.30 kOhm) each hang
from a current source with no DC current and are read at 1 kHz. R is the analysis's own
gain, so their end resistances count. The squared density over 4kT/R is 1.000001 for both
(ratio_rsil, ratio_rppd), so the r3_cmc model makes thermal noise in ngspice. The deck
does not check the resistors' 1/f noise, which needs a DC current.
