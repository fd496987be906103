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
