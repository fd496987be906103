# Failure log

One short note per design or bench failure met, with its cause and fix. Newest block last.
Figures are from schematic runs (`signoff sim signoff/bbpll_cdc.toml BENCH --corner C`) unless a
note says otherwise.

## bias
- **An NMOS 1:8 pair started with its start-up branch open** (within 10 us at ff, 70 C; within
  50 us at tt), so the planted start-up fault could not be told from a working reference.
  Cause: sg13_lv NMOS leaks about 0.8 nA per square at VGS = 0 at tt and 12 nA at ff, 70 C.
  Fix: the 1:K pair is PMOS, which leaks 140-400 times less.
- **The first PMOS pair (W/L 1 unit, 1.35 pF on VBP) still started unaided** at about 130 us at
  ff, 70 C. Fix: W/L 0.4 unit and 3.75 pF on VBP; it now holds off for about 370 us there.
- **Supply sensitivity of 24 %/V.** Cause: the NMOS mirror's drains follow VDDA and this kit's NMOS
  output conductance is about 16 %/V even at L = 40 um. Fix: self-cascode pairs for every NMOS
  whose drain follows VDDA; 4.4 %/V.
- **Injecting from VBP into VN made a false low-current state at ss, cold.** Fix: the injector
  feeds VN from VDDA.
- **An injector at L = 40 um took about 200 us to start the core at slow_cold.** Fix: L = 10 um.
- **A leaker at L = 10 um leaked 1.1 nA at ff, 70 C** into the start-up sense node. Fix: L = 40 um
  (0.4 nA).
- **Outputs at 4u/20u gave 0.5 % mismatch between the rings' currents and high flicker.** Fix:
  6u/60u (0.2 %, 40 % less flicker) with a full-current output leg to keep the start-up time.
- Bench: a parameter named `ln` clashes with ngspice's ln(); noise plot names are not predictable
  (now found with `setplot previous`); parallel scratch runs overwrote one output file (one file per
  corner now).

## pd and lshift
- **The phase detector's master keeper was an inverter behind a transmission gate.** At ss, 0 C,
  0.8 V a transmission gate passing a mid-rail level is nearly off, so a metastable master slewed
  for about 10 ns and clock-to-Q did not grow exponentially. Fix: clocked-inverter keepers whose
  clock devices see the full swing; the regeneration time constant is 0.64 ns there.
- **The inverting level shifter had all four pull-downs in simulation**, its output stuck and
  7-14 uA from VDDD. Cause: the copy is chosen with `.if` on the parameter `inv`, and signoff's
  cell writer moves dot-cards above the devices, so both branches landed in the netlist. Fix:
  the configuration includes lshift.sp as written (its `netlist` key). A tool trap, not a design
  fault; the level-shifter bench's pass flag showed it.
- Bench: `let ok = a > b` in `.control` redirects to a file (use `gt`, `lt`); vectors made after
  a transient go with its plot under `destroy all`; `meas` does not take `v(a,b)`; a bisected
  PULSE corner on an odd multiple of 10 ps with a 20 ps largest step stopped a run (odd steps now).

## Whole circuit, benches and simulator
- **Runs stopped with 'timestep too small' at random nodes** (a ring's IREF line, SENS, the DCO's
  code buffer, the phase detector's clock, an ESD diode), from 1 us to 190 us into a run, with
  trapezoidal and gear integration, reltol 1e-3 and 1e-4, KLU and Sparse, with and without
  cshunt. Cause, found by reduction: with ngspice's default truncation tolerances (trtol = 7,
  chgtol = 1e-14 C) a step of the largest size jumped across a fast edge on femtofarad nodes
  (a two-inverter chain driven by a 1 us ramp showed no point inside its output edge with a
  200 ns largest step); the phase detector alone, driven with 20 ps edges, then stopped at a data
  edge. The kit's PSP has no voltage limiting, so Newton's trial voltages after such a jump went
  far off the rails. Fix: chgtol = 1e-18 C and trtol = 2 (the same chain then has 9 to 20 points
  inside each edge; the reduced cases and 150 us of the whole loop ran through), and 1 Tohm from
  every node to ground. Cost: about 3 to 4 times the time points.
- **Runs stopped again after the tolerance fix, with NaN in the phase detector's nodes**, when the
  flip-flop was the planned master-slave of transmission gates and keepers. Cause, found by
  reduction: the kit's PSP (version 103.6 here) gave a NaN gate current when a transmission gate's
  or keeper's inner node was driven a little beyond a rail (the reduced cases ran through with the
  model's gate current switched off, swigate = 0; the kit's later PSP release notes name
  convergence fixes), and the transmission-gate master also raced the slave at the falling clock
  edge, so a resting output latch could flip with no rising edge. Fix: the phase detector is a
  static edge-triggered flip-flop of six NAND gates (every node driven by a static gate, no
  transmission gate); it has run through every whole-loop transient since. This departs from the
  architecture's plan of a transmission-gate master-slave; the deviation stands in the review table.
- **Spontaneous flips of the phase detector's output latch with trapezoidal integration** (damped
  with xmu = 0.4 or not): a few times a 350 us closed-loop run the code changed with no clock edge,
  which showed as a negative code window at 1.25 and 1.5 pF. Fix: gear integration; 150 us tests
  and the three closed-loop runs since showed no flip (code window 388 ns at tt).
- **DR-5, the whole-loop transient is slower than planned.** One closed-loop run (8 + 128 + 4 DCO
  cycles, 250-500 us of simulated time, about 165 000 time points at tt) takes 908-1323 s on one ngspice thread
  (`signoff sim signoff/bbpll_cdc.toml cdc --corner C` at slow_cold and fast_hot, 2026-12-22; 60 us
  of a tt closed-loop deck took 167 s with one other run beside it) and 1892-2105 s inside the whole CI run of that day.
  Tried: fewer saved nodes (ten vectors already); starting nearer lock (eight settling cycles
  already, the rings and latches set by .ic); options: trtol = 7 with chgtol = 1e-14 or 1e-16
  stopped with 'timestep too small' at 14-16 us (an ESD diode, the SCO's buffered output);
  trtol = 4 with chgtol = 1e-17 ran 17 % faster, not the factor of two needed; KLU against
  Sparse, no difference (device evaluation of about 200 PSP instances dominates, about 6 ms a
  step). Not fixed: the bench runs its three sensor values side by side, one thread each, so its
  wall time is that of one run plus the open-loop runs, 20-35 min a corner; the whole CI run took
  2934 s. Listed in the pending list.
- Bench: **the open-sensor run stopped with too few DCO edges** (117 of 137). The closed-loop
  run's length took the DCO's period as the SCO's clamped to the DCO's range, which holds when
  locked; with the sensor missing the code beats and the DCO's mean period lies between its two
  own periods (2.63 us against 2.16 us at code 0). Fix: out of range the length is taken from the
  DCO's longer period.
- Bench: **the periods bench timed out at fast_hot** (15 minutes, all three temperatures) when
  run beside the cdc bench and 30 match samples, 14 simulations on 8 cores; alone it needs 8-13
  minutes. Cause: the bench's time-out was set from a run on free cores. Fix: 40 minutes for
  periods, 60 for cdc, 20 for match, from the runs with shared cores; in the CI run of 2026-12-22
  periods took at most 1564 s and a closed cdc run 2105 s.
- Bench: **a tt cdc run was started before the rings' last edit**, so its periods (DCO 2.08 us at
  code 0 against 2.16 us now) did not belong to the committed rings. Its figures were dropped; the
  docs take tt from the CI run.

## Second revision (drawn core, corners, budget), 2026-12-22
Runs named below are `signoff sim` runs of that day unless a note says a hand deck; hand decks
used the project's netlists and the kit's models in a folder under /tmp.

### Simulator and budget (R2-4)
- **The first profile (hand deck, closed loop at tt, 20 us): 92 % of the time in device
  evaluation, 1124 accepted time points per DCO cycle, 27 % of time points rejected.**  About half
  of the points sat in runs of steps under 0.1 ns around each buffered ring edge, where the
  phase detector and the level shifters switch: without the shifters an open-loop run took 35 %
  less time, without shifters and phase detector 52 % less.
- **'Timestep too small' with ngspice's default charge tolerance, found by reduction.**  With
  chgtol = 1e-14 C the closed loop stopped at 4.3 us ('trouble with diodevdd_mod-instance' of the
  DCO's ESD replica).  Copies of the kit's ESD diode models without their series resistance ran
  through (the other parameters made no difference), and so did gmin = 1e-10 S, which reaches only
  the built-in diodes (an off PSP transistor, rhigh and cap_cmim leak the same with 1e-12 and
  1e-10).  With the diodes mended, runs still stopped now and then on a high-impedance node
  (IREF, VPO, SENS) where the truncation check was loosest: one of nine 200 us closed-loop runs
  with chgtol = 1e-17 C and trtol = 7 stopped at 164 us ('trouble with node sens'); none of nine
  with trtol = 4, nor any run since.  Fix: chgtol = 1e-17 C (the charge floor below the ring's
  37.5 fF timing nodes' reltol share), trtol = 4, gmin = 1e-10 S (the reasons stand in the
  configuration's [spice]).  Cost against the first cut's chgtol = 1e-18, trtol = 2: 25 to 30 %
  less time at equal results (mean periods within 1 ns; the same bang-bang code sequence over
  60 us at three corners).
- **Open-loop periods drifted by 0.7 % over the first five cycles**, the SCO's up and the DCO's
  down (hand deck, tt): each ring's bias lines start from their held-ring operating point and
  settle to their running level with tau = C/gm of the decoupling, about 1.5 periods; the rings
  started half a period apart, so the drift did not cancel: the implied mean was 0.15 % FS off
  after five edges and the mismatch figure 0.08 % off after eleven.  Fix: the open-loop benches
  start both rings alike (bench/start_open.sp), the drift is then a common relative shift that
  cancels in both figures (within 0.05 % FS from the second edge), and each run goes on until
  1 + 6 + 1 edges in 2 us pieces (record length in cycles, R2-7).
- Tried for the time points and dropped: a Schmitt trigger as the squaring buffer's last stage
  (6 % more points), a two-stage buffer from N4 (4 % more), the level shifter's PMOS loads at
  twice the strength (14 % fewer points per shifter edge, not worth the contention margin), the
  shifter without its output inverter (32 % fewer points per shifter edge, but its weak PMOS
  would then drive the decimator's clock pin: a rising edge of roughly 10-15 ns, estimated from
  its 1.5 ns rise into 1 fF).
- **ngspice prints 'doAnalyses: Too many iterations without convergence' at the first stop of a
  stop/resume transient** (the open-loop decks).  The transient then resumes from where it
  stopped; the written waveform has no gap (checked on a periods run: steps around the stop no
  larger than elsewhere).  Not a failure; noted because it reads like one.
- Bench: **the first match deck with the stop/resume loop read v(vdda), which it did not save**;
  every piece's edge count failed and the run spun to its 400 us limit before signoff failed it.
  Fix: v(vdda) saved.

### Blocks
- **bias (R2-1), from the block's single-bench runs behind commit 1c3df27** (`signoff sim signoff/bbpll_cdc.toml bias_char --corner C`, schematic): the 40 and 60 um devices became series stacks of 10 um
  units.  The core's NMOS mirror bottoms and output diode then took 21 instances; their mismatch
  and noise move both rings' currents alike and cancel in the converter's ratio, so the mirror
  bottoms became one 0.25/10 um device each (same W/L); the output diode, tried as one 1/10 um
  device of the outputs' W/L, gave 54 nA instead of 60 (the narrow device's threshold differs
  from the outputs' 3 um fingers), so it stays six units of the outputs' own geometry
  (bias_char, tt: 60.0 nA).
- **R2-8 at the review's 0.35 V did not fail:** the core stays weakly alive (a few nA) and comes
  back by itself (52 us at slow_cold).  A dip to 0.25 V did: the unmended bias came back only
  after 101.6 us at slow_cold.  A fixed sink of a few nA on X cannot be built in range (a
  gate-on-VDDA NMOS of the smallest size carries about 1 uA; off-state leakage spans 1 pA to
  1 nA over the corners), and a sink copied from VN kept X at VDDA through the dip.  Fix: a dip
  latch that pulls X to VSS when VDDA falls 0.3 V below its held level and clears once the core
  runs; the startup_dip bench tests 0.25 V and 0 V.  On the way: H charged through a diode
  reached only VDDA - 0.15 V (PMOS switch instead); a single switch let H drain back during the
  1 us fall (two weak devices in series, 0.6 pF); clearing G from VPO failed as VPO was kicked
  below VSS (cleared from VN); G released too early (0.15 pF on G).
- **pd (R2-3), from the block's single-bench runs behind commit cfd9e8e** (`signoff sim signoff/bbpll_cdc.toml pd_char --corner C`, schematic): an all-0.13 um master latch regenerated with tau =
  1.7-4 ns at slow_cold; cross NMOS at L = 0.35 um gave 0.6-0.7 ns.  The falling-edge
  non-overlap was 50 ps at fast_hot with a balanced CKB inverter; a low-trip CKB inverter and
  0.8 um clock PMOS in the slave's gates gave 0.30-0.74 ns.  The master-slave costs 15-40 %
  more time points per clock cycle than the six-NAND cell (the master follows every data edge
  while CK is low), which no sizing moved by more than 3 %.  pd_char's metastability runs had
  stopped at a source's breakpoint with abstol = 1e-15 and a failed measure kept its old value,
  so the old deck's tau figures were not trustworthy; every transient now checks that it
  reached its end.  Bench: 5 ns source ramps moved falling data edges 0.15-0.45 ns against the
  clock at the pins, so pd_sample had no falling-data case near 1 ns; 1 ns ramps with balanced
  drivers.
- **The first drawn ring pair was channel-routed** (a router in the script): its ring nodes
  carried 54-123 fF of wiring each against one 37.5 fF MIM unit, SENS 85 fF against LOAD's
  180 fF, Cr's bottom plate 157 fF, and a hand deck with its extracted netlist gave a DCO period
  of 4.1 us at code 0 against 2.16 us on the schematic.  Redrawn with each stage's devices of
  both rings in one tile (second pass: see the layout's description).  On the way: a Tcl proc
  named `snap` hid Magic's own command; the MOS generator's own Via1 pads (viasrc/viadrn/viagate
  0) and top gate contacts (topc 0) broke V1.a, M2.d and M1.d; narrow devices' contacts needed
  widened Metal1 strips for Via1 enclosure; signoff's pex refuses the kit's ESD cells, so the
  project's extracted netlist is Magic's with those cells as kit subcircuits; `flatten
  -nolabels` dropped the top cell's labels.
- **pd layout, from the `make layout-pd` and `signoff run signoff/pd.toml` runs behind commit cfd9e8e:** the placer did not count the generator's gate end-caps
  (Gat.b, 8 markers); a poly jog ran 0.135 um from a pad (Gat.b); CK on the track beside QM
  put 1.31 fF of coupling on QM (CK moved over the VSS rail: 0.37 fF); labels on a via row moved
  to Via1 (put on plain Metal1).
- **Thread time depends on how many runs share the cores.**  The same 20 us closed-loop deck
  (extracted pair and pd, tt) took 26.2 s of ngspice's own time alone, 27-28 s with two at
  once, 28-32 s with eight at once on the 8 cores, and 46 s with about ten at once (the cdc
  bench ran its three sensor values side by side under signoff's own parallel jobs).  Fix: the
  cdc bench runs one ngspice at a time, so signoff's -j alone sets how many run.
- Bench: **startup_order asked BS for three whole full-swing cycles**, and at slow_cold with VDDD
  first it printed 105 us (the window's length) although BS swung fully at 1.2 V from 72 us on:
  BS moves only when the code does, a few times in ten cycles there.  Fix: BS needs one full
  swing (a working shifter); CLK and SCO still three cycles.
- **Two CI runs of the same circuit gave rise 29 and 28 at tt, and supply figures up to
  0.03 % FS apart** (clean clones at 67e61b2 and bbef7cd, 2026-12-22, docs-only change between).
  Cause: Magic writes the extracted pair's netlist in a different element order each run (the
  same elements and values, compared), so ngspice's matrix is ordered otherwise; the bang-bang
  loop and the open-loop periods carry the different rounding.  Not mended: a canonical order of
  the extracted netlists (the pair's own, and signoff's extraction of the pd) would make the
  figures repeat exactly; the spread is one count and a few tenths of a ns.
- **Second pass of the pair's layout, from the `make layout` and `signoff run signoff/osc_pair.toml` runs behind commit af8782f:** Magic's ext2spice looped for
  12 minutes when a 0.05 um gap split the DCO half's VDDA spine from its well-tie strip and left
  the well a floating net (the spine now overlaps the strip, and `make layout` runs Magic under
  `timeout 300`); the four VBP decoupling devices' gates were open (LVS saw 4 x w=10 against
  2 x w=20: a variable that the leg-chain code overwrote held the VBP trunk's end, now saved
  first); 134 Via1 end-cap errors on 0.26 um terminal strips (each Via1 gets a 0.3 um Metal1
  pad); TopMetal1 plates of the 5 um MIM units 1.4 um apart where 1.64 um is required (pitch
  6.5 um); LU.b, N+ over 20 um from a substrate tie at the Cr switch, its code buffer and the
  switch replica (ties added beside them); NW.e at the well-tie strip ends (strip shortened).
  The stage devices were left mirror-symmetric about the axis, not interleaved: listed.

## The loop model, the decimator and their benches (issue of the model, 2026-12-22)

- **The model's own flicker term had no effect in the model bench** (its record came out equal to
  the quantisation-only one, 8.18 ppm at tt): numpy 2 writes a float64 as `np.float64(2.97e-10)`,
  the bench passed that text to `iverilog -P`, and Icarus prints "invalid value specified for
  defparam" yet exits 0 and keeps the default, 0.  Fix: parameters are written as plain numbers,
  a name or value that is not a finite number fails, and any "error" or "warning" in the
  compiler's output fails the run (tests/test_loop_model.py).  With it, ENOB at tt went from
  8.75 to 8.41 bits.
- **The model never ran again after `run` fell** (a supply dip stopped the rings for good: 44 DCO
  edges before a dip and after it, from the decimator bench's first version, before commit eeefb0e).  Fix: each ring's process
  waits for `run` to rise again and restarts from PHASE0 and CODE0.
- **From an all-unknown start with rst_n low from time zero and no edge, Icarus left every
  decimator output unknown** (the reset synchroniser's flops saw no negative edge and rst_c went
  from x to 0 with no rising edge).  Hardware acts on the level; the benches drive rst_n with an
  edge, and the reset bench keeps both starts (edge, and low from zero) to show it.
- **The first cut of the planted stage-1 length fault opened the stage's gates**: the layout
  script taps each long gate at a fixed place over its trunk, where a 1 um gate no longer
  reaches (the extracted PMOS had its gate on a floating net).  The fault's patch taps row 1's
  short gates at their own contacts with a Metal2 lane to the trunk, so the faulty pair still
  matches its faulty schematic (extracted netlist read: both devices on VBP and IREF).
- **The ring-noise code's first stage weights (before commit eeefb0e) failed under signoff's default tolerances**:
  stage 2's falling delay is about zero, of either sign (its weak inputs trip about when stage
  1's slow ramp reaches VDDA/2), and cutting the window by time dropped or doubled it.  Fix: the
  delays are walked edge by edge round the ring, so they add up to the period exactly; a
  negative delay counts as zero weight in the noise sums.
- **The model's ENOB moved by 0.1-0.5 bit between runs of the same circuit** (tt 8.41 in a
  single-bench run, 8.54 in the CI run at eeefb0e; slow_cold 8.05 in that CI run, the row's
  limit 8): each ring's noise drew every term from one random stream, and a pole steps once the
  time since its last step passes a share of its time constant, so a period a few ps longer (the
  extracted netlist's element order moves the rounding) stepped some pole a period earlier and
  shifted every later draw: another realisation.  Fix: one stream a term and pole (a 64-bit
  linear congruential generator seeded by splitmix64 of the seed and the stream's index, Box-
  Muller for the normal draws), so that a small change of the periods keeps each term's draws
  (tests/test_loop_model.py); over seeds 1-4 at slow_cold the model then gave 8.30-8.53 bits.
- **The whole CI took 1.6-1.8 times revision 2's thread time on unchanged benches** (periods
  2,774 s against 1,598 s, match 1,271 s against 779 s, closed-loop runs 688-885 s against
  436-518 s; CI run at eeefb0e, 2026-12-22 evening, 8 jobs on 8 cores as before), while the phase
  detector's bench, whose netlist signoff extracts, took 42 s against 35 s.  Cause not
  established: the decks and the number of jobs at once were the same; either the machine ran
  slower, or Magic's element order of the extracted pair (another each run, see above) gave
  ngspice a sparser or denser matrix ordering.  Not mended; the budgets stand in the pending
  list with each run's figures.
- **The decimator did not fit the core first asked of the flow** (about 60 x 60 um, from the
  first runs of flow/run.py, before commit eeefb0e): after synthesis its cells alone took 17,850 um2 (171 flops, 8,377
  um2 of them).  Fix: the core from a 40 % utilisation (flow/config.mk), 251 x 251 um of die,
  routed with 0 violations.

## Reproducible sign-off (issue of the clean-clone runs, 2026-12-23)
Hand decks below replay signoff's own run folder of a pair_match sample (its run.sp and cells, the
osc_pair subcircuit swapped for another order of the same elements) in a folder under /tmp.
- **pair_match sample 21 at tt aborted on one element order of the extracted pair** ("Timestep
  too small ... trouble with diodevdd_mod-instance d.xdut.xep.diodevdd_2kv" at 14.53 us).  Replayed
  with the stop/resume record of the time: the canonical order (layout/canonical.py, as CI now
  writes it) aborted; 48 seeded shuffles of its capacitors ran through, but gave mismatch_pct
  1.9083 to 1.9181 % for the same sample.  Each resume also began after a stop that ngspice
  reports as "Too many iterations without convergence", so a record was pieced together from a
  transient interrupted eight or nine times.  Fix: one plain transient of a computed length
  (bench/record.ctl), rerun from t = 0, longer, if a ring is short of its edges, never resumed;
  the run log's "too many iterations" and "simulation interrupted" now void a run.  With it the
  same sample ran on all 49 orders (none voided); its figures still moved, mismatch_pct 1.909 to
  1.918 %, periods by up to 0.2 ns.
- **The element order moves the transient's figures by its own numerical noise**: the periods
  scatter by about 0.15 ns a cycle from order to order (reltol = 1e-3), which is 13 units of the
  0.01 ns the match post script printed and 69 units of its 0.0001 % mismatch (make shuffle-check
  with those digits, shuffle 1 against the canonical order, 30 samples).  With reltol = 1e-4 the
  same sample's mismatch came within 0.0007 % over four orders, at twice the thread time; not
  taken (the thread budget).  Fix: the post script prints the periods to 1 ns and the mismatch to
  0.01 %, the resolution the transient holds, and the shuffle check requires every figure within
  one unit of its last printed digit (a value near a rounding boundary prints one unit apart).
- **Magic's ext2spice wrote the pair's capacitors in another order on every run** (two `make
  layout` runs of one commit differed in 502 of 779 lines).  Fix: layout/canonical.py sorts the
  devices by their text and the capacitors by their nets (each pair in name order) and value,
  and renumbers both; two runs now give the same file byte for byte.  Signoff's own extraction of
  the phase detector is already written sorted (its netlist was the same in two configurations'
  runs of one CI, while Magic's flat.spice beside it differed).
- **The rerun of a short record doubles its cost**: the first computed lengths came from one
  period for every sample, and at tt the pair's samples run at 1.91 to 2.64 us (the bias's own
  mismatch moves both rings), so 16 of 30 pair_match samples reran (1,356 thread-s against 860).
  Fix: each deck's first length from the period at tt plus two sigma, each periods record's from
  the record before it, each cdc or model open-loop run's from the runs before it (decks.next_guess).
  A record's waveform does not depend on the length asked (ngspice's step is capped by the 20 ns
  largest step, not by the length): a 22 us and a 40 us run of one sample gave the same edges to
  0.01 ns.
- **The plain record aborted too, on another order**: make shuffle-check with Sparse 1.3 (commit
  c52b1b2 plus the two-decimal post script) voided sample 10 of shuffle 2 ("Timestep too small ...
  trouble with node irs" at 1.855 us, the SCO's first output edge, in the first run and in its
  rerun alike); the canonical order and shuffles 1, 3-6 ran every sample.  That sample ran with
  the solver KLU (thread time as Sparse), and also with chgtol = 1e-18, trtol = 2 or reltol = 1e-4
  (10-100 % more thread time); itl4 = 20, 40 or 100 and gear's maxord = 2 did not help.  With KLU,
  shuffle 2's 30 samples ran in 1,142 thread-s (Sparse, CI at 640a60e: 1,143).  Fix: KLU for the
  transients ([spice] options; the noise decks keep Sparse 1.3).  make shuffle-check with it
  (the sources of commit 3e9135d, 2026-12-23): no sample voided on the canonical order nor
  on shuffles 1-6, every figure within one unit of its last printed digit; 7 to 10 of the 30
  samples a shuffle print one unit apart (values by a rounding boundary), the row's sigma reads
  0.7439-0.7453 % and its mean 1.660-1.662 % over the seven orders.  Which pivots made Sparse
  fail at that instant was not established.
- **KLU moved the closed loop and stopped a start-up run**: in the CI run on a clean clone at
  commit 41c78c5 (KLU for every transient; pair and phase detector extracted) the closed loop at slow_cold, 1.0 pF ran both rings
  about 3 % slower than their open-loop periods (DCO 3.25-3.28 us at code 0 against 3.187 us open;
  the Sparse 1.3 run at 640a60e: 3.337 us closed against 3.336 us open for the SCO), so its record
  ended one DCO edge short of the window, and startup_dip at tt stopped ("timestep too small ...
  diodevdd_2kv" of the DCO's ESD replica at 261.9 us).  Cause not established.  Fix: KLU taken
  out; Sparse 1.3 again, with the one reordered pair_match sample that it voids listed.
- **Oversubscribed, a run costs more CPU and far more wall time**: in the same run the cdc bench
  started its three closed-loop runs at once at each corner, and the drawn blocks' configurations
  ran beside the converter's at nice 5: up to 25 runnable tasks on 8 cores.  The closed-loop runs
  took 615-660 s of CPU (the run at 640a60e: 519-588 s) and 1,224-1,279 s of wall time each, and
  the converter's row checks 1,842 s against 1,626 s.  Fix: the closed-loop runs go side by side
  only while a core is free, and the configurations one after another.
- **A deck's "thread time" is ngspice's elapsed analysis time, not its CPU time**: a deck run with
  twelve busy loops beside it on the 8 cores printed "Total analysis time (seconds) = 13.34" where
  its process took 7.9 s of CPU (user 5.73 s, system 2.21 s; /usr/bin/time).  bench/thread_table.py
  sums that line for every deck, so a deck's figure grows with the load on the machine; the
  command benches' figures are CPU time (wait4).  This is one cause of the 1.1-1.8 times moves of
  unchanged benches between runs noted above.  Not mended: a deck reads no CPU time of its own
  ngspice; listed with the budget.
- Bench: **the first clean-clone CI of the results script failed in pytest**: its test run folder
  was named build/, which .gitignore drops, so the clone had no inputs (CI at 3e9135d, 40 s).
  Fix: tests/cases/results/run.
- Bench: **the periods records at 1.0 V reran**: their first length took the 0.8 V record's
  period times 1.1, and the period grows about as the supply (2.60 us at 1.0 V against 2.02 us at
  0.8 V, DCO code 0, tt; `signoff sim signoff/bbpll_cdc.toml periods --corner tt`, schematic bias,
  extracted pair), so 3 of 6 records a run ran twice.  Fix: times 1.4.

## Latch-up ties of the pair (issue of the kit's rules, 2026-12-24)

- **LU.b broken at the 24 leg devices of the legs' column 2, with signoff's drc clean** (the
  issue's check of the layout at 0b7da57; made again here with `make layout` and
  `python3 layout/latchup.py build/layout/osc_pair.gds osc_pair` on that commit's sources: 22.53
  um). Cause: each column-2 leg's N+ Activ runs from 12.0 to 22.7 um off the axis, its far end
  22.5 um from the axis tie, the only tie in reach; the kit's deck flags only N+ Activ wholly
  beyond 20 um, where the rule bounds every part of it. Fix: a substrate tie between column 2 and
  column 3 (column 3 and its well 0.5 um outwards), on the VSS bar above the legs; `make layout`
  measures the farthest part on every build and fails over 20 um.
- **A match sample aborted on the new tie's extracted pair** (CI on a clean clone at adf8ed9:
  tt sample 10, 'timestep too small' at the DCO's node B2 at 12.75 us, during an SCO falling edge,
  in the record and in its rerun; replayed alone from signoff's sample folder, the same).
  Cause: numerical, as in the reordered-netlist abort (R3-1): the tie moved a few bias-node
  couplings by tenths of a fF, and ngspice's matrix took another path. The same deck ran past
  that instant both with the extracted netlist's 65 capacitors of 0 F left out and with a 10 ns
  maximum step. Fix: layout/canonical.py leaves out capacitors of 0 F (Magic writes a coupling
  that rounds to 0 at its digits; one carries no charge, only zeros in the matrix's structure);
  `signoff sim signoff/bbpll_cdc.toml match --corner tt` then ran all 30 samples. The cause
  inside the solver is not found.
