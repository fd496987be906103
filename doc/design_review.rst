Design review table
===================

The one review table of bbpll-cdc: every finding of the reviews of the plan (the first review,
DR-1 to DR-8; the two cases of the second review of the plan; the review of the first cut and of
revision 2, R2-1 to R2-10; the third review, R3-1 to R3-12), each with its failing case, the fix, the test or run that shows it,
and its latest figure with the run that made it.  The findings themselves are the project's
design review document's; this table is where the project answers them.

Runs are named as follows.  *CI run* is the whole ``.ci/run`` on a clean clone at commit
968393b (revision 3's model, decimator and flow in); *rev 2 CI* the one at 67e61b2; the rows of
the third review name their CI runs by commit (640a60e, 239d002), and the latest figures of every
row stand in the generated results.
*sim* is a single-bench run of the machine's sign-off command,
``signoff sim CONFIG BENCH --corner C``, on 2026-12-22 at the commit that carries this table
unless the line names an earlier state; *ext* means the ring pair and the phase detector ran
extracted from their layouts (capacitance only; bias and level shifters as schematic with
estimated wire loads), *sch* that every block ran as schematic.  *hand deck* is a deck of the
project's netlists run in a folder of its own, outside signoff.  Status words: **shown** (the
test ran and the case is closed), **built** (the part exists, its test or run is as stated),
**not built yet** (listed in the pending list), **open** (listed in the pending list).

.. list-table::
   :header-rows: 1
   :widths: 8 22 22 20 20 8

   * - finding
     - failing case
     - fix
     - test or run
     - latest figure (run)
     - status
   * - DR-1 power of the rest of the ring
     - every stage at stage 1's current: 3-4 uW at tt
     - per-stage starving sizes (stage 1 at 18 IREF, stage 2 at 10.8, stages 3-5 at about 4)
     - ``cdc`` prints power per block beside power_uw
     - 1.92 uW worst of the three sensor values, tt (cdc, sim, ext)
     - shown
   * - DR-2 resolution budget split
     - the 8-bit error spent twice; flicker converted wrongly
     - white 60 %, flicker 30 %, quantisation 10 % of the variance
     - the ``model`` bench's error split beside enob_bits (each term alone on the same record)
     - ENOB 8.55 / 8.52 / 8.78 bits (tt / slow_cold / fast_hot, model, CI run); the split
       is the other way round from the budget: the legs' common term is most of the error, the
       stages' white jitter and quantisation a few per cent (datasheet, the loop model)
     - shown (the 10-bit stretch row missed: pending, enob_stretch_10_bits)
   * - DR-3 three-sigma room of the DCO's loads
     - a 1 % mismatch uses the room; a 3-sigma part loses lock at 1.5 pF
     - loads sized for 3 sigma T/K at both cap corners
     - ``make detuned-lock``: 1.0 pF at slow_cold, 1.5 pF at fast_hot, SCO detuned by the match
       bench's mean +- 3 sigma as an equivalent sensor offset, must lock
     - all four lock (0 slips): slow_cold 1.0 pF at +3.70 % / -1.51 %: means 0.023 / 0.133;
       fast_hot 1.5 pF: 0.680 / 0.867 (detuned_lock, sim, ext; mean 1.10 %, sigma 0.87 % from
       match, sim, ext)
     - shown (3 counts of room left: pending, systematic_offset)
   * - DR-4 mismatch from unsized devices
     - starving devices at gm/I 30/V, minimum-size stage-2 inputs: about 2 %
     - own legs at gm/I 10/V; every starving, input and leg device sized by its timing weight
     - ``match`` (sigma of 30 samples); ``make contributors`` (each device group's own share,
       one group's mismatch on at a time, 15 samples a group)
     - sigma 0.87 % (match, sim, ext); contributors: legs' NMOS diode 35 %, stages 3-5 28 %,
       stage 1 17 %, mirror leg 7 %, bias outputs 6 % of the variance (contributors, sch devices)
     - shown
   * - DR-5 untimed loop transient; a model fault
     - a 170-cycle loop run of 4-12 min; a DCO-load fault cannot move enob_bits
     - start near lock, 4 + 128 + 1 cycles, one sensor value a run; the model fault is a
       stage-1 length fault
     - CI prints each bench's wall and thread time; the fault stage1_length (stage-1 starving
       devices at 1 um, in the schematic and the drawn pair) must fail model.enob_bits
     - fault caught: 6.63 / 6.81 / 6.50 bits at tt / slow_cold / fast_hot (CI run); closed-loop runs
       526-582 s of one thread in the CI run (436-518 s in rev 2's)
     - fault shown; run time open (pending: r2_4_loop_run_time)
   * - DR-6 shared bias lines couple the rings
     - locked, one ring's kicks land at the same phase of the other every cycle
     - each ring its own legs from its own mirrored current, decoupled
     - ``cdc`` prints the closed-loop minus open-loop DCO period
     - +3.9 to +5.5 ns on 2.6 us at tt, within the count's quantisation (one count is 7.4 ns of
       that period) (cdc, sim, ext)
     - shown
   * - DR-7 open sensor folds into a valid code
     - an open sensor reads mid-scale as a valid word
     - SCO level-shifted; the decimator counts SCO edges per word, ``locked`` for 512 +- 2
     - ``make open-sensor`` (first cut: 896 SCO edges per 512 DCO cycles); the decim bench's open
       sensor (0.25 pF) and 2x range (3 pF) cases through the model
     - locked low in both, words 0.45 and 0.69 (the fold-back), 1024 and 353 SCO edges a word;
       in range 512 and locked high (decim, RTL, CI run)
     - shown
   * - DR-8 first words after reset
     - word 1 is half a triangle, word 2 carries start-up cycles
     - ``valid`` low for the first two words after reset (word 3 comes 1,024 clk cycles after the
       first edge)
     - the decim bench checks every valid word, the first ones too, against its own
       triangle-weighted sum, with a late VDDA (run rising 3 ms after reset)
     - 0 failures (decim, RTL, CI run); a dip of VDDA with no reset is not caught by the
       decimator (its clock stops with the rings): the chip must reset it
     - shown for reset and late VDDA; the dip open (pending: dr8_vdda_dip_valid)
   * - plan review, case 1: the legs' noise
     - each ring's own legs and bias output are a noise source common to its stages, left out
     - a per-ring term from .noise of its legs and its bias output device
     - the model bench (bench/ring_noise.py: the two rings' gate lines differenced, so the bias
       core's noise, common to both, cancels; both lines with their correlation)
     - the term is 80-85 % of the error variance; ENOB without it 9.79 / 9.54 / 9.95 bits, with it
       8.55 / 8.52 / 8.78 (model, CI run)
     - shown
   * - plan review, case 2: ring-to-ring coupling only on one block
     - the interleaved pair's coupling shifts the locked transfer by a code-dependent amount
     - every whole-circuit bench runs with the extracted pair and phase detector
     - ``cdc``, ``periods``, ``match``, ``startup``, ``startup_dip`` with the layout keys of
       signoff/bbpll_cdc.toml; largest ring-to-ring coupling printed by layout/couplings.py
     - lock 0 slips, rise 29 counts at tt (cdc, sim, ext); largest coupling IREF_S-IREF_D
       0.21 fF, 0.66 fF over all 19 pairs (couplings.py on the final layout); agreement
       0.78 / 0.00 / 0.78 % FS with the model's periods from runs with one ring running
       at a time (cdc, CI run)
     - shown
   * - R2-1 bias outside the kit's range
     - 40 and 60 um gate lengths: the spread and start-up rest on extrapolated models
     - series units of 10 um with the same W/L where matching needs the area (the two outputs);
       single in-range devices of the same W/L where the device moves both rings alike
     - tests/test_device_range.py over spice/; bias_char and startup at three corners; the
       startup_open fault
     - 60.0 / 39.2 / 109.4 nA (bias_char, sim); startup 44.7 / 65.7 / 39.4 us (sim, ext); the
       fault caught at three corners (startup with the patch, sim, sch: 105 us, the bias at
       0.07-5.2 nA)
     - shown
   * - R2-2 two copies of the matched ring
     - an edit to one copy that misses the other is a systematic offset
     - one ``ring`` cell; sco and dco add only what differs
     - sco.sp and dco.sp hold no device of the ring (read); the mean offset printed by
       ``match`` (R2-5).  The duplicates tool reads no SPICE, so it could not serve this test.
     - match mean -0.21 % (match, sim, sch) and +1.10 % (match, sim, ext): the extracted offset
       is the Cb/Cr array's fringe (layout/couplings.py), not a copy's difference
     - shown
   * - R2-3 the phase detector is not the specification's
     - a six-NAND edge-triggered flip-flop
     - master-slave of two NAND set-reset latches, CKB inside, slave shuts before the master
       opens
     - ``pd_char`` (clock-to-Q, aperture, metastability, falling-edge non-overlap);
       ``pd_sample`` (locked row pd_function) on the extracted cell
     - non-overlap 0.40 / 0.74 / 0.30 ns, tau 0.14 / 0.51 / 0.06 ns (tt / slow_cold /
       fast_hot, pd_char, sim, ext); pd_sample 0 errors at three corners (sim, ext)
     - shown
   * - R2-4 simulation time without room
     - 12,800 s of summed thread time before the drawn blocks, model and flow
     - profile, then cut at the cause: tolerances at their causes, records in cycles from a
       start with both rings alike, one ngspice a job
     - CI prints each bench's wall and thread time and the total (bench/thread_table.py)
     - 11,727 thread-s (3.26 h) in all with the model, decimator and flow (CI run; the unchanged benches took
       1.1-1.3 times rev 2's thread time there, cause not established), closed-loop runs
       526-582 s; 8,674 s in rev 2's CI run
     - open (pending: r2_4_loop_run_time, r2_7_thread_budget)
   * - R2-5 sigma alone hides a systematic offset
     - +2 % of systematic offset passes sigma yet loses lock at 3 sigma
     - match and pair_match print the mean offset; DR-3's run uses mean +- 3 sigma
     - rows mismatch_mean and pair_mismatch_mean (printed); ``make detuned-lock``
     - mismatch_mean +1.10 %, pair_mismatch_mean +1.84 % (match, pair_match, sim, ext), over
       their printed +-0.5 % bar; the detuned lock at mean +- 3 sigma holds (DR-3)
     - shown (offset listed: systematic_offset)
   * - R2-6 start state on nodes the extraction lacks
     - ``.ic`` on inner schematic nodes binds to nothing once extracted; ngspice only warns
     - start state and probes only on ports and labelled nets (SENS, LOAD, the pd's QM, QMB,
       QS, QSB); a run fails on the warning
     - signoff fails a deck on the warning; the cdc bench's log check (tests/test_cdc_bench.py);
       match, periods and cdc in a copy whose layout names LOAD's net LOADX
     - no such warning in the ext runs of the datasheet; with the renamed label match and
       periods failed (ngspice: ".ic syntax error") and cdc failed on "IC on non-existent node"
       (sim, tt, in the copy)
     - shown
   * - R2-7 budgeting only the loop run cannot meet 3 h
     - periods, match, open-loop and start-up runs alone are about 11,000 thread-s
     - a thread-seconds table per bench; open-loop records of 8 edges from a settled start
     - CI prints thread-s per bench and the total
     - 11,727 thread-s (3.26 h) with everything in (CI run), over the 3 h; the model bench 466 s, its
       fault as much, the flow 175 s; rev 2's benches 8,674 s (2.41 h) in its CI run
     - built; the budget open (pending: r2_7_thread_budget)
   * - R2-8 reference off for milliseconds after a dip
     - X of the start-up branch discharged only by leakage
     - a dip latch pulls X low when VDDA falls 0.3 V and clears once the core runs (a fixed
       sink of a few nA cannot be built in range; failure log)
     - ``startup_dip`` (dips to 0.25 V and 0 V, 10 us recovery), row restart of the project's
       own at three corners.  At the review's 0.35 V the unmended bias came back by itself in
       52 us (slow_cold); at 0.25 V it took 101.6 us
     - 43.2 / 62.2 / 35.6 us at tt / slow_cold / fast_hot (startup_dip, sim, ext)
     - shown (the finding's level was not the failing one)
   * - R2-9 window quantisation uses the agreement limit
     - two 128-cycle counts differ by up to 2 counts from start phase alone
     - the noiseless model from the transistor run's phase and code
     - tests/test_loop_model.py: the model against an independent bang-bang loop from two start
       phases (the counts differ between the phases, each matches); the cdc bench prints
       agree_pct (aligned) and agree_unaligned_pct at every corner and value
     - aligned 0.78 / 0.00 / 0.78 % FS (7 of nine windows equal); not aligned
       0.78-2.34 % FS; slow_cold 1.0 pF: 0.00 % aligned, 0.78 % not (cdc, CI run)
     - shown
   * - R2-10 the legs' white noise has no line in the split
     - the common term left out makes the model optimistic
     - the common term as a spectrum (white floor, 1/f, the legs' pole), its own line in the split
     - the model bench's split: the common white floor and the common flicker each alone, and
       the record with all but the common term
     - common white floor alone 9.45 / 9.40 / 9.66 bits; all but the common term 9.79 / 9.54 / 9.95 bits, all
       8.55 / 8.52 / 8.78 (model, CI run)
     - shown
   * - R3-1 the sign-off rests on Magic's element order
     - pair_match sample 21 at tt aborted on one order of the extracted pair; rerun on the same
       netlist it failed again; the stop/resume record loop pieced records together
     - the extracted netlist in one canonical order (layout/canonical.py); every open-loop record
       one plain transient of a computed length, rerun from t = 0 if short, never resumed
       (bench/record.ctl); "too many iterations" and "simulation interrupted" void a run;
       ``make signoff`` runs every configuration and fails at the end
     - ``make shuffle-check`` (pair_match at tt, the canonical order and six seeded shuffles of
       its capacitors); tests/test_canonical.py, tests/test_runner.py, tests/test_shuffle_check.py
     - two ``make layout`` runs give one file; sample 21 ran on 49 orders with the plain record
       (hand decks); shuffle check on c52b1b2's sources: 1 of 180 reordered samples voided
       (shuffle 2, sample 10), every figure within one unit of its last printed digit; the CI
       runs on clean clones at 640a60e and 239d002 ran every sample of every bench
     - open (pending: r3_1_order_abort)
   * - R3-8 documents claim more than the runs show
     - figures of earlier runs quoted as this revision's; the pending list incomplete; no results
       table in the README
     - the tables of rows, transfer, model parameters, error split, thread time and faults
       written by doc/results.py from one named CI run (doc/results.md, generated), the README's
       results block by the same script; the pending list completed
     - tests/test_results.py (a known run, missing and garbled inputs fail); ``make results``
     - the generated results and the README's block: the CI run on a clean clone at 239d002
     - built
   * - R3-9 measurement code with no test; a reset test that passes with an inner X
     - pd_sample_post read columns by position; couplings.py and the worst-dip pick untested;
       the phase counter's reset removed left the reset test at 0
     - pd_sample_post reads by name through measure; the reset test requires valid to rise after
       each release (valid_missing, the run fails); a constant-ones case reaches the second
       integrator's top bit
     - tests/test_pd_sample_post.py, tests/test_couplings.py, tests/test_startup_dip.py,
       tests/test_decim.py with tests/cases/decim_phase_no_reset.patch; tests/test_match_post.py
     - every test passes; the patched copy fails with valid_missing = 4; couplings.py's bug (a
       node with no twin printed nowhere) mended
     - shown
   * - R3-11 CI takes 34-39 min against its 30 min
     - the cdc bench's closed-loop runs one after another are the critical path
     - the closed-loop runs side by side while a core is free; the periods one ring at a time
       (ten one-ring records a run for six two-ring ones); each record's first length from the
       runs before it
     - CI prints its wall time and the thread table
     - 1,920 s wall, 10,997 thread-s (3.05 h), closed-loop runs 497-533 s (CI at 239d002);
       2,184 s and 12,093 s at 640a60e
     - open (pending: r3_11_ci_wall, r2_7_thread_budget)
   * - R3-2 to R3-7, R3-10, R3-12 (the margins, the model's mismatch, settled records, the
       offset and the common-centroid pair, the ring's crossings through the bias, the phase
       detector's edges)
     - as the findings state
     - not built yet
     - -
     - -
     - not built yet (pending: r3_2_restart_any_fall .. r3_12_pd_edges)
