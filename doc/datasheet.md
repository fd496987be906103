# bbpll-cdc datasheet (revision 3: the loop model, the decimator and its flow)

Capacitance-to-digital converter for a 1.0 to 1.5 pF capacitive pressure sensor, IHP SG13G2,
sg13_lv devices, analog supply 0.8 to 1.0 V, 0 to 70 C; bitstream, clock and SCO handed to the
chip's 1.2 V logic supply; a sinc2 decimator on the kit's 1.2 V standard cells gives one 19-bit
word per 512 DCO cycles, and a real-number SystemVerilog model of the loop serves the chip's
simulations.  Status: every analog block on transistors; the ring pair (osc_pair) and the phase
detector (pd) drawn in Magic from the kit's device generators, and every whole-circuit bench
runs them extracted (capacitance only); the bias block and the level shifters run as schematic
with estimated wire loads.  Each row's figure and verdict at each corner, and each
configuration's verdict, stand in the generated results, section 1, from the one CI run named at
their head; what is not met is in signoff/pending (the ENOB stretch row, the simulation budgets,
the systematic offset, the common-centroid layout, a supply dip through the decimator).

**Runs.**  The tables of rows, transfer, the loop model's parameters, the error split, thread
time and planted faults are not typed here: `doc/results.py` writes them, the generated results, from the reports
and logs of one CI run (`.ci/run` on a clean clone of a commit), which their first lines name
with its commit and command.  Figures that this datasheet still quotes come from earlier runs,
each named where it is quoted; none of them is this revision's:
- *CI 968393b*: `.ci/run` on a clean clone with an empty HOME at commit 968393b (2026-12-22,
  revision 3's circuit before this revision's reproducible records and bench changes);
- *CI eeefb0e*: the CI run (`.ci/run`) at commit eeefb0e, an hour before CI 968393b;
- *CI 67e61b2*: the CI run (`.ci/run`) of revision 2 on a clean clone at commit 67e61b2;
- *recorded at 328dea5*: outside-CI make targets (`make detuned-lock`, `make contributors`,
  `make crossings`) and single-bench runs (`signoff sim signoff/bbpll_cdc.toml BENCH --corner C`)
  whose figures the datasheet took in at commit 328dea5 (revision 2's circuit);
- *first cut 1e39dfe*: the first cut's runs (every block as schematic), commit 1e39dfe.
What made each figure (model, schematic, extracted layout, logic) is said beside it: in the
generated results by signoff's own report of the run.

## 1. Pins

The analog IP's pins (top cell `cdc`, spice/cdc.sp) are these:

| pin | domain | function |
|---|---|---|
| VDDA | 0.8-1.0 V | analog supply of bias, rings, phase detector and the shifters' low side |
| VDDD | 1.08-1.32 V | the chip's logic supply: the shifters' high side |
| VSS | 0 V | one ground for both domains |
| SENS | analog | pad to the sensor; stage 1 of the SCO charges it (sensor, pad and ESD pair) |
| BS | VDDD | the bitstream, the phase detector's output (the code), level-shifted |
| CLK | VDDD | the decimator's clock: the inverted DCO clock, so it rises half a DCO period after BS moves |
| SCO | VDDD | the SCO's squared output, level-shifted: the decimator counts its edges per word (range flag, DR-7) |

The decimator's pins (module `sinc2`, rtl/sinc2.sv, on VDDD) are these:

| pin | direction | function |
|---|---|---|
| clk | in | the converter's CLK |
| rst_n | in | asynchronous reset, active low; released in step with clk (two flops) and with sco (two flops) |
| bs | in | the converter's BS, taken on clk's rising edge |
| sco | in | the converter's SCO |
| word[18:0] | out | 512^2 x the triangle-weighted mean of the last 1023 bits (0 .. 262144), new every 512 clk cycles |
| valid | out | low for the first two words after reset (word 1 is half a triangle, word 2 holds start-up cycles: DR-8) |
| locked | out | the word's SCO edge count was 512 +- 2: the sensor lies between the DCO's loads (DR-7) |

Integration: hold rst_n low while VDDA is below its range (a supply monitor on the chip).  The
decimator runs on the DCO's clock, which stops while VDDA is down; after a dip, words that span
the restart can keep an SCO count of 512 +- 2 and so stay valid and locked (listed:
dr8_vdda_dip_valid).  The loop model (model/cdc_loop.sv, model/README.md) drives bs, clk and
sco for the chip's simulations, with the `model` bench's parameters of the corner.

## 2. Block diagram

The converter and its decimator, with the supplies of each part:

```
                 VDDA 0.8-1.0 V                                             VDDD 1.2 V
 bias --IREF_S,IREF_D--+                                          +- lshift - BS ---+
 SENS pad -- osc_pair: sco = ring + off-switch replica -- SCO_A -+- D |              |
  (sensor model)       dco = ring + ESD replica, Cb, sw.Cr - CLK_A -+- CK  pd  Q = CODE -+  sinc2 - word[18:0]
                       each ring: own bias legs ^                   |        +- lshift(not CLK_A) - CLK +  valid
                                                +---- CODE ---------+        +- lshift - SCO -----------+  locked
```

## 3. Operating conditions of the runs

The locked corners at which every bench runs are these:

| corner | process | VDDA | VDDD | temperature | passives |
|---|---|---|---|---|---|
| tt | tt | 0.9 V | 1.2 V | 27 C | typical |
| slow_cold | ss | 0.8 V | 1.08 V | 0 C | res, cap wcs |
| fast_hot | ff | 1.0 V | 1.32 V | 70 C | res, cap bcs |

The decimator's flow: Liberty slow_1p08V_125C and fast_1p32V_m40C, 5 % derate (flow/sinc2.sdc).
Sensor bench model: Cs with 1 Gohm leakage and 20 ohm series, a 0.25 pF estimate of pad metal and
package, and the kit's ESD pair diodevdd_2kv / diodevss_2kv on the pad; 20 fF of estimated route
from the pad to the pair's SENS pin (cdc_core).

## 4. Rows and transfer

Every row of the locked limits and the project's own rows, at tt / slow_cold / fast_hot with
its limit, what made its figure and its verdict, stand in the generated results, section 1.  The
closed loop's ones count and mean at 1.0, 1.25 and 1.5 pF beside the model's over the same window
and the mean implied by the open-loop periods, the DCO's open-loop periods, the power per block
(DR-1), the closed- minus open-loop DCO period (DR-6) and the code's window (at least 50 ns
asked) stand in the generated results, section 2.

Planted faults (signoff's faults check; each [[fault]] entry names the row or check it must
fail): the start-up branch left open (startup); stage-1 starving devices at 1 um instead of
10 um in the schematic and the drawn pair (enob); a comb delay one sample short (decim_bench); a
leg finger of the SCO wired to the DCO's IREF (the pair's LVS).  What each moved in the run, in
signoff's words, stands in the generated results, section 6.

**Repeatability.**  Before this revision Magic wrote the extracted pair's elements in another
order each run (the same elements and values), so ngspice's rounding differed from run to run:
the bang-bang loop carried that at one count of 128 (rise 28 or 29 at tt over the CI runs of
2026-12-22: 28 at first cut 1e39dfe and in CI 968393b, 29 in CI 67e61b2), the open-loop periods
at a few tenths of a ns.  This revision writes the extracted pair in one canonical order
(layout/canonical.py, R3-1), so that the records repeat.  The model's figures no longer follow small changes of the periods: each noise
term and pole draws from its own stream (failure log); with the former single stream CI eeefb0e
gave 8.54 / 8.05 / 8.75 bits, the same circuit 8.55 / 8.52 / 8.78 in CI 968393b.  Over seeds 1-4
with CI eeefb0e's slow_cold parameters the model gave 8.30-8.53 bits (tb/tb_loop_words.sv
through model/loop_model.py's run_words, outside CI): the 8-bit row held with 0.3-0.5 bit of
room there, and the bench's seed is fixed (1).

## 5. The loop model (model/cdc_loop.sv; model bench)

Equations and noise terms: model/README.md.  The model bench writes the parameters at each
corner from block simulations on the extracted pair (periods with one ring running, the other
held) and from .noise of the schematic ring's starving paths and legs (an estimate: ngspice has
no periodic noise analysis); they stand in the generated results, section 3.  The error of the
64 words against the noiseless transfer (Cs - CB)/CR, and of the same record with one term on at
a time (DR-2, R2-10), with each term's share of the summed variance, stands in the generated
results, section 4.

Against DR-2's split (white 60 %, flicker 30 %, quantisation 10 % of the 8-bit variance), the
error in CI 968393b was the other way round: the white jitter of the stages small (0.4-1.2 ns a
period against 4 ns allowed) and quantisation smaller still, while the legs' common term (R2-10,
the plan's second review, case 1) was most of it: it moves every stage of one ring together and
does not cancel between the rings.  Left out, the model read 9.79 / 9.54 / 9.95 bits there
(no_common), still short of the 10-bit stretch row (125 ppm rms at tt, from that run's span):
the stages' own flicker alone was 137 ppm at tt, so 10 bits would need both the legs' common
term and the stages' own flicker lower, the common term by far the most (listed:
enob_stretch_10_bits).  The legs' flicker is spread over the bias output stacks (MPS/MPD), the
PMOS diodes and the NMOS legs (a per-device .noise summary of the VBP line at slow_cold,
5 Hz-1 kHz, from one outside-CI run; none of them dominates), so the remedy is area in all of
them.

Agreement (R2-9): in CI 968393b, started from the transistor run's phase and code, the noiseless
model counted the same ones as the transistor loop at 7 of the nine windows and one count apart
at the others (0.78 % FS); started at a fixed phase (half the SCO's period, code 0), 1-3 counts
apart (0.78-2.34 % FS): the window's start phase alone was most of the difference.  The
agreement row's figures of this revision, and the model's ones count beside the transistors' at
each window, stand in the generated results, sections 1 and 2.

## 6. The decimator (rtl/sinc2.sv; decim and flow benches)

Two 19-bit wrap-around integrators on clk, a phase counter that dumps every 512 cycles, two
combs at the low rate; a 12-bit Gray counter on sco, two flops into clk, the edges per word for
locked.  The bench (tb/tb_decim.sv, run by tb/run_decim.py) runs seven cases side by side, each
with its own decimator: 1.05, 1.25 and 1.45 pF; an open sensor (0.25 pF); twice the range
(3 pF); a late VDDA (run rising 3 ms after reset), each driven by its own model; and a
constant-ones bitstream with the model's clock and SCO, whose words must be full scale (512^2)
and which sets the second integrator's top bit (R3-9).  It keeps the bits it saw at clk's rising
edges and checks every word with its own triangle-weighted sum, valid low for the first two words,
locked high in range and low out of it (the decim_bench row).  Out of range the word folds back
as DR-7 said (in CI 968393b: 0.45 for the open sensor, 0.69 at 3 pF, with 1024 and 353 SCO edges
a word, and locked low).  The reset bench (tb/tb_sinc2_reset.sv) starts two decimators with every
register unknown, resets them with an edge and with rst_n low from time zero, and again
mid-word, and counts the unknown output bits after each reset (the decim_reset row; in CI
968393b 21 of 21 output bits were unknown before reset and 0 in 8,597 samples after).  It also
requires valid high at word 3 after each of the four releases (valid_missing; the run fails
otherwise, R3-9): with the phase counter's reset taken out, a patched copy's outputs stay known
and at 0, and valid_missing reads 4.

The flow (flow/run.py, the kit's stock OpenROAD flow on one thread): clk at 1000 ns (below the
fastest DCO period, at fast_hot: the generated results, section 2), sco at 500 ns (twice as fast,
out of range), asynchronous; bs and rst_n with up to half a period of input delay.  In CI
968393b it placed 1,247 cells (171 flops; 19,915 um2 of cells in a 45,621 um2 core, 44 %, on a
251 x 251 um die, fill without decaps).  Its routing violations and worst setup and hold slack with the 5 %
derate are the rows flow_route, flow_setup and flow_hold (the generated results, section 1); its
thread time is in section 5 there.

![sinc2 layout](sinc2_layout.png)

## 7. Mismatch and the systematic offset (R2-5, DR-3, DR-4)

- The sigma and the mean of the 30 seeded samples, of the whole circuit (match, ext, tt: the
  rows mismatch and mismatch_mean) and of the pair alone (pair_match: pair_mismatch and
  pair_mismatch_mean), stand in the generated results, section 1.  The mean was positive in the
  runs recorded at 328dea5 (+1.10 % and +1.84 %): the DCO is slower than the SCO with equal nominal loads.  The
  layout's report (layout/couplings.py) names the cause: the Cb/Cr array's own top-plate fringe
  puts 38 fF on LOAD beyond the 10 fF run that SENS and LOAD share alike (15.5 fF of it to Cr's
  bottom plate); in the whole circuit the pad route's 20 fF on SENS makes up part of it.  Both
  mean rows are the project's own, printed, and were missed at their +-0.5 % bar there; the
  offset is a shift of the transfer (a count ratio no longer exact), and what it must not do is
  eat the room of DR-3, checked next.  Sized out, it would be one Cb unit made smaller by the
  fringe; not done in this revision.
- **Detuned lock** (`make detuned-lock`, ext, recorded at 328dea5; DETUNE = mean 1.097 %, sigma
  0.869 % from that revision's match run): 1.0 pF at slow_cold detuned by +3.70 % (equivalent
  sensor 0.895 pF) locks with 0 slips, mean 0.023 (3 ones of 128); by -1.51 % (1.043 pF) 0 slips,
  mean 0.133.  1.5 pF at fast_hot detuned by +3.70 % (1.365 pF): 0 slips, mean 0.680; by -1.51 %
  (1.555 pF): 0 slips, mean 0.867.  The loop locked in all four; the room left at slow_cold,
  1.0 pF, was 3 counts.
- **Contributors** (`make contributors`, recorded at 328dea5, schematic devices, 15 seeded
  samples a group, tt; each group alone with the kit's mismatch switched off, mm_ok = 0, on every
  other device) gave each device group's sigma and share as follows:

| group | sigma % | share of the summed variance |
|---|---|---|
| all devices | 0.756 | |
| legs: NMOS diode (12 units) | 0.483 | 34.8 % |
| stages 3-5 | 0.431 | 27.7 % |
| stage 1 | 0.339 | 17.1 % |
| legs: mirror leg | 0.218 | 7.1 % |
| bias (its two outputs) | 0.204 | 6.2 % |
| legs: PMOS diode | 0.171 | 4.4 % |
| finisher | 0.115 | 2.0 % |
| stage 2 | 0.055 | 0.5 % |
| rest-of-ring MIM, buffer, DCO loads and switch, decoupling | 0.004-0.033 | 0.2 % in all |

  The groups' variances sum to 0.818 % against 0.756 % with all on (15 samples each: about
  +-20 % on each sigma).  The legs' NMOS diode and the rest-of-ring stages lead; a further step
  to the architecture's 0.5 % goal would take area there.

## 8. Crossings (outside CI, `make crossings`)

Each block's shortest bench once at the crossings of the specification's ranges (architecture:
Crossings), with the pair and pd extracted; generated by `bench/crossings_report.py` from the runs
recorded at 328dea5 (the startup_order post logs at slow_cold and fast_hot were made again from
those runs' waveforms after the script's BS criterion changed; see the failure log).  Every block
held at every crossing there; the table is in doc/crossings.md.

## 9. Drawn blocks

The drawn blocks' size, DRC, LVS and extracted wiring, recorded at 328dea5 (revision 2's
layout; not this revision's runs), were these:

| block | size | DRC | LVS | wiring (extracted) | run |
|---|---|---|---|---|---|
| osc_pair | 111.8 x 130.6 um | 0 | match (163 devices, 8 ports) | ring nodes 6-8 fF, equal in both rings within 0.07 fF; SENS 10.1 fF, LOAD 48.7 fF; largest ring-to-ring coupling 0.21 fF | `signoff run signoff/osc_pair.toml --only drc,lvs,pex,faults`, recorded at 328dea5 |
| pd | 19.6 x 4.1 um | 0 | match (40 devices, 6 ports) | latch nodes 2.2-2.6 fF, CK 3.4 fF, 21.9 fF in all | `signoff run signoff/pd.toml`: SIGNOFF PASS, recorded at 328dea5 |

Layout of the pair: the SCO and the DCO are mirror images about a VSS axis; one row per stage
holds that stage's four devices of both rings (each SCO device and its DCO twin 12-68 um apart,
mirror-symmetric, not interleaved: a departure from the specification's common-centroid stages,
listed); the legs' NMOS diode and mirror leg share a centroid within each ring; the Cb/Cr array is
point-symmetric with Cr's bottom plate one Metal5 plate over its switch.  The planted layout fault
(a leg finger of the SCO wired to the DCO's IREF) fails LVS.  Every part of either block's N+
Activ in PWell lies within 20 um of a substrate tie (rule LU.b): `make layout` measures the
farthest part on each build (layout/latchup.py) and fails over 20 um, since the kit's deck flags
only N+ Activ wholly beyond it; the legs' column 2 has a tie of its own for it.  The pictures
below were drawn by `doc/layout_png.py` (`klayout -zz -r`) and committed at adf8ed9 (osc_pair)
and cfd9e8e (pd).

![osc_pair layout](osc_pair_layout.png)
![pd layout](pd_layout.png)

## 10. Phase detector timing (pd_char, ext)

The phase detector's timing from `signoff sim signoff/bbpll_cdc.toml pd_char --corner C`,
extracted, recorded at 328dea5 (not this revision's runs; its clock and data edges are faster
than the converter's, R3-12), was this:

| figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| clock-to-Q, rise / fall | 1.37 / 1.25 ns | 3.31 / 3.01 ns | 0.77 / 0.71 ns |
| setup / hold | 0.48 / -0.15 ns | 0.69 / -0.08 ns | 0.25 / -0.10 ns |
| metastability tau (two decades; from the latch waveform) | 0.14 (0.19) ns | 0.51 (0.85) ns | 0.06 (0.10) ns |
| time constants left in the 50 ns window | 346 | 81 | 798 |
| falling-edge non-overlap (slave shut to master open) | 0.40 ns | 0.74 ns | 0.30 ns |
| power at 400 kHz | 0.018 uW | 0.014 uW | 0.038 uW |

## 11. Simulation budget (R2-4, R2-7, R3-11)

The thread time of each bench in the run (`bench/thread_table.py`: ngspice's own analysis time
for a deck; the CPU time of every tool a command bench ran, ngspice, Icarus and the flow), its
total against R2-7's 2.5 h, each closed-loop run's thread time against R2-4's 480 s and CI's wall
time against the specification's 30 min stand in the generated results, section 5.  In CI 968393b
the total was 11,727 s (3.26 h), over R2-7's 2.5 h, and every closed-loop run (526-582 s) was over
R2-4's 480 s; revision 2's two CI runs, on clean clones at 67e61b2 and bbef7cd, took 8,674 s and
8,913 s.  This revision runs the cdc bench's three closed-loop runs side by side while a core is
free (R3-11), to shorten CI's critical path, and takes the periods one ring at a time (ten one-ring records a run in place of
six with both rings running); the budgets not met stand in the pending list.

### 11.1 Reproducibility (R3-1)

The pair's extracted netlist is written in one canonical order (two `make layout` runs give the
same file) and every open-loop record is one plain transient (never stopped and resumed), so a
clean clone gives the same figures each run.  `make shuffle-check` runs the osc_pair
configuration's pair_match bench at tt (30 seeded samples, extracted layout) on the canonical
order and on six copies whose capacitors are in seeded shuffled orders, the order that Magic
varies, and requires no voided sample and every figure within one unit of its last printed digit.
With these sources (Sparse 1.3) it was run on the sources of commit c52b1b2 with the post script's
present digits: shuffle 2 voided sample 10 ("timestep too small" at node irs, the SCO's first
edge); the other 179 samples ran, every figure within one unit.  The generated shuffle check
(doc/shuffle_check.md) is the run on the sources of commit 3e9135d, whose transients used the
solver KLU: no sample voided on any of the seven orders; KLU was then taken out again, as it moved
the closed loop (failure log).  So an order other than the canonical one can still void a sample:
a listed miss (signoff/pending, r3_1_order_abort).  Exact equality of every printed figure does not
hold either: the transient's numerical noise (about 0.15 ns a cycle at reltol = 1e-3; hand decks of
pair_match sample 21 at tt, extracted pair, failure log) puts 7 to 10 samples of 30 on either
side of a rounding boundary (the shuffle check runs above, extracted pair).

## 12. Curves

The plots of the loop, the start-up, the mismatch and the ENOB were drawn by `doc/plots.py` from
CI 968393b's folders, and the routed decimator by `flow/layout_png.py` (KLayout's Python module,
600 px) from that run's flow, all committed at 406c956: not this revision's run.

- `transfer.png`: bitstream mean against sensor capacitance at each corner: the closed loop over
  128 DCO cycles, the mean implied by the open-loop periods, and the model over the same window
  from the same start (cdc).
- `lock_tt.png`: the locked loop at 1.25 pF, tt: both rings' buffered outputs, the DCO's loaded
  node, the code and the 1.2 V bitstream (cdc).
- `startup_tt.png`: a 10 us supply ramp from zero, tt: the bias block's supply current and both
  rings starting (startup).
- `mismatch.png`: the 30 seeded samples of the ring-to-ring mismatch with equal loads, tt, with
  their mean and mean +- 3 sigma (match).
- `enob.png`: each word's error against the noiseless transfer over the 64 sensor values, at
  each corner (model).
- `sinc2_layout.png` (section 6): the routed decimator (flow); the analog layouts are in
  section 9.

![transfer](transfer.png)
![lock](lock_tt.png)
![startup](startup_tt.png)
![mismatch](mismatch.png)
![enob](enob.png)

## 13. Blocks: sizes and their reasons

Derivations moved here from the block files, which keep a short reason beside each device.  The
simulated figures in this section are design figures from single-bench runs (`signoff sim
signoff/bbpll_cdc.toml BENCH --corner C` with the block benches bias_char, ring_char, pd_char and
ls_char), recorded in this datasheet at commit 328dea5 (revision 2) or, where marked, the first
cut's (commit 1e39dfe); none is this revision's run.

### 13.1 bias (spice/bias.sp)
A weak-inversion beta multiplier.  MP1 (one unit, diode) and MP2 (eight units, source on R)
share VBP; with both n-wells on VDDA the source shift of MP2 would be VR = UT ln 8 = 54 mV in pure
weak inversion (the body effect cancels the slope factor), so I = VR/R, PTAT over R.  MP1 sits in
moderate inversion, which adds to VR: 68 mV simulated at tt.  An NMOS 1:1 mirror (MN1 diode on
MP2's drain, MN2 back into VBP) closes the loop; its gain at the operating point is
Gm(MP2)/gm(MP1) = 1/(1 + ln 8) = 0.32 in ideal weak inversion, 0.40-0.44 simulated (bias_char's
loop_gain): below 1, and |T| only falls with frequency, so the loop settles.  The reference
spreads from 39 nA (ss, 0.8 V, 0 C, rhigh wcs) to 109 nA (ff, 1.0 V, 70 C, bcs): rhigh
+-25 %, its temperature coefficient and the PTAT term add up; the converter's ratio cancels it.
- The 1:K pair is PMOS: the loop has no true zero-current state and leakage walks it out of the
  off state; sg13_lv_nmos leaks about 12 nA per square at VGS = 0 at ff, 70 C, so an NMOS pair
  started by itself and a missing start-up branch could not be told.  The PMOS leaks 140-400x
  less; with W/L 0.4 and 3.75 pF on VBP the loop stays off with the branch open for more than
  1 ms at tt and slow_cold and 300-400 us at ff, 70 C, 1.0 V.
- Every NMOS whose drain follows VDDA (MN2 on VBP, MN3 on VPO) is a self-cascode: a narrow
  bottom device (W/L 0.025) near triode under a wide top device in saturation, both on VN, and
  MN1 the same pair as a diode; the kit's NMOS output conductance is high even at long L (about
  16 %/V), and the self-cascode takes the supply sensitivity from about 24 %/V to 2-4 %/V.
- Only the two outputs MPS and MPD differ between the rings: their mismatch and their noise are
  the bias's only contributions that do not cancel in the converter's ratio.  They are long PMOS
  at W/L 0.1 (gm/I about 14/V at tt), six 10 um units in series each, 360 um2: sigma of the two
  currents' ratio about 0.2 % at tt.  The output diode MPO uses the same six units, so that the
  mirror ratio is one in geometry too (a single 1/10 um device of the same W/L gave 54 nA
  instead of 60: its narrow-width threshold differs).  The core's devices move both rings'
  currents alike, so they are sized for their function alone (the mirror bottoms one 0.25/10 um
  device each: R2-1's test asks only that they be in range).
- The output leg (MN3, MPO) runs at the full current so that VPO, with about 1000 um2 of gate,
  settles within the start-up time: the core takes 3 x I, 0.16 uW at tt.
- Start-up: MS1 (PMOS, gate X) injects from VDDA into VN while X is low; MS2, on VBP like MP1,
  charges CX once the loop conducts, which turns MS1 off hard.  X starts at VSS from a
  discharged state.
- Supply dips (R2-8): a dip to 0.2-0.4 V leaves the core weakly alive (pA to a few nA) and X
  near VDDA, so MS1 stays off and the core regenerates by itself, slowly (70-100 us after a
  0.2-0.3 V dip at slow_cold before the latch).  The dip latch: H holds VDDA's level (MH1, MH2 on
  while G is low, CH); when VDDA falls 0.3 V or more below H, MD raises G, MR pulls X to VSS and
  MH1, MH2 open; MC (about I/5, on VN) clears G only once the core runs again, so X stays low
  through the dip and 10-20 us after it and MS1 restarts the core as at power-up.  G stays at VSS
  through a power-up ramp (H lags VDDA).  The latch draws nothing while the core runs; at
  fast_hot it leaks about 1.4 nA.

### 13.2 ring, sco, dco (spice/starved_inv.sp, ring.sp, sco.sp, dco.sp)
Five current-starved stages on the ring's own legs.  Stage 1 charges and discharges N1 (SENS:
sensor + pad + ESD, 1.6-2.1 pF; LOAD: Cb and switched Cr) at I_L = 18 x IREF (1.08 uA at tt); its
ramp up to stage 2's threshold is the load-dependent part of the period, T = T0 + K*C.  Once
stage 2 has tripped, the rail finisher (two series devices on N2 and N5, about 5 kohm) ties N1 to
the rail it is heading for until N5 turns stage 1 round: stage 2 becomes regenerative, the
period stays affine in the load (residual of a straight-line fit under 0.5 ns over
1.1-2.35 pF, tt, first cut), each ramp starts from the rail, and LOAD rests hard at VSS through
the CODE window.  "Weight" is the share of the period that a device's current error moves.
- Legs (DR-6): the NMOS diode on IREF is twelve 1.25/10 um devices in series, W/L 1/96: 60 nA is
  5.8 uA/sq, gm/I 10/V at tt (11/V at slow_cold); weight 1, 150 um2, sigma(VT) 0.32 mV.  Its
  twin mirror leg (1:1, interleaved with it) feeds the PMOS diode, four 1.55/10 um in series
  (W/L 0.039, gm/I 10/V; weight 0.5, 62 um2).  MOS decoupling, 1 pF on IREF and 2 pF on VBP
  (tau = C/gm about 8 us): a stage's turn-on moves its starving gate's channel charge (10-20 fC
  for stage 1), so the lines ripple 5-14 mV; more capacitance lowers that only as 1/C and slows
  the legs; no line is shared with the other ring.
- Stage 1: starving PMOS 7.0/10 (18x the PMOS diode's W/L; 70 um2), NMOS 1.875/10 (18x; 19 um2);
  each ramp about 0.3 of T at 1.25 pF; inverter devices 4/0.5 and 2/0.5 only pass I_L.
- Stage 2 reads the 0.5-0.8 V/us ramp (1 mV of threshold is 1-2 ns of period): starved at
  10.8 x IREF with only stage 3 and the finisher as load, so its output outruns its input; its
  inverter devices 0.6/6 are weak, so their thresholds meet and the crowbar window through which
  the ramp passes closes (2.6x less current than 2 um-wide inputs).
- Stages 3-5: PMOS starving 1.4/10 (3.6 x IREF), NMOS 0.42/10 (4.0 x IREF); each transition
  weighs about 0.07; one 37.5 fF MIM unit per node sets the rest of the period and tracks Cb and
  Cr over the cap corners, so the CODE window and the clipping ratio hold at cap wcs.
- Squaring buffer from N3: two starved stages at the rest stages' current take N3's slow edge
  (their crowbar bounded by their starving current), then a short-channel inverter; the 33 fF
  MIM on B1 delays the edge by 35-70 ns (scaling with 1/IREF like the ring) and centres it in the
  window while LOAD rests at VSS.
- dco: LOAD carries a replica of the pad's ESD pair, Cb = 9 and Cr = 10 equal 111 fF units
  (8.6 x 8.6 um), a ratio of counts.  The Cr switch 1/0.13 um: 2.2 kohm at slow_cold (5 ns with
  Cr), 0.9 nA off at fast_hot; the kit's short devices leak least here.  CODE moves right after
  CLK rises, while the finisher holds LOAD at VSS, so Cr is switched with no charge shared with a
  ramp.  At code 0 CRB floats and settles a little below VSS (27 mV at fast_hot).  sco: SENS
  carries an off replica of the Cr switch, so that it sees LOAD's junction.

### 13.3 pd (spice/pd.sp)
Regeneration at slow_cold (0.8 V, 0 C), where the gates sit near threshold, sets the sizes.  The
master's cross-coupled NMOS are 0.6/0.35 um: in this kit an NMOS at 0.35 um carries 20x the
current of one at 0.13 um at 0.4 V, ss, 0 C (reverse short-channel effect), and the latch
regenerates near its 0.36 V metastable level there (an all-0.13 um master gave tau 1.7-4 ns);
its cross PMOS 0.6/0.25.  The slave's gates are minimum length: at a metastable master level
(ss, 0 C) they barely conduct, so the slave holds rather than passing a half level on.  The CKB
inverter trips low (N and P both 0.4 um) and the slave gates' clock PMOS are 0.8 um wide, which
keeps the falling-edge non-overlap at 0.3 ns or more (a balanced inverter left 50 ps at
fast_hot).  A set-reset NAND latch has no fight: a low input forces its own output high whatever
the other holds, and every node is driven by a static gate at all times.  As CK rises both
latches are open for one inverter delay, which only moves the sampling instant.  Q's inverter
drives the DCO's code buffer, the BS level shifter and about 10-20 fF of wire.

### 13.4 lshift (spice/lshift.sp)
The pull-down must overpower the PMOS it fights at the worst crossing, VDDA 0.8 V against VDDD
1.32 V at ss, 0 C: NMOS 1.0/0.13 at Vgs 0.8 V gives about 57 uA there, PMOS 0.15/1.0 at Vgs
-1.32 V about 6.4 uA, so about 9x (the plan asks 5-10x); the long, narrow PMOS still charges its
few-fF node in 1-2 ns; NMOS at 0.13 um leak least in this kit.  First cut (ls_char): against
VDDD 1.32 V it still switches down to VDDA 0.56 V at slow_cold (0.46 V tt, 0.33 V fast_hot);
delay 1.0-2.3 ns; VDDA side about 1-3 nW at 400 kHz.  The inverting copy is chosen with an
ngspice .if on inv; signoff's schematic reader moves .if/.else/.endif above all devices, so the
cell reaches ngspice as written (signoff: [[cell]] netlist).

## 14. What changed from the published design, and why

The architecture follows the BBPLL capacitive sensor interface reviewed in G. Gielen, J. Van Rethy,
J. Marin et al., "Time-Based Sensor Interface Circuits in CMOS and Carbon Nanotube Technologies",
IEEE TCAS-I 63(5), 2016 (section III).  The table sets the published design (its section III.B)
beside this one, item by item, with the reason for each change.

| item | published (section III.B) | here | why |
|---|---|---|---|
| process | 130 nm CMOS | IHP SG13G2 (130 nm BiCMOS), sg13_lv | the chip's process |
| supply | 0.3 V | 0.8-1.0 V analog, 1.2 V logic | the chip's analog supply; the supply row asks the transfer to hold over 0.8-1.0 V, so the rings are current-starved from a beta-multiplier reference rather than run from the supply |
| power | 270 nW, whole interface | under 2.5 uW at tt (the power row: the generated results, section 1) | sized loads of about 1 pF on each ring's stage 1 at 0.9 V, and each ring's own bias legs (DR-6) |
| oscillator frequency | 825 kHz at 0.3 V | near 400 kHz (the DCO's periods: the generated results, section 2) | the specification's about 1.1 pJ a loaded stage and cycle and its 2.5 uW |
| conversion | 1 ms, OSR 825 | 512 DCO cycles, 1.0-1.6 ms at tt (the conversion_tt row: the generated results, section 1) | a power-of-two word for the sinc2 decimator |
| ENOB | 6.1 bits | at least 8 bits at every corner (the enob row, model: the generated results, section 1) | the specification's 8 bits: the rings' legs' common noise sets it |
| DCO | extra load switched in one stage | a MIM reference load whose bottom plate an NMOS switches to VSS, moved only while the loaded node rests at VSS; a replica of the pad's ESD pair on the DCO's loaded node | the switch's charge and the ESD junctions then load both rings alike |
| phase detector | a D flip-flop | a static master-slave of two NAND set-reset latches, drawn | no transmission gate (they raced and met NaN gate currents of the kit's PSP in the first cut); the slave shuts before the master opens |
| outputs | bitstream | bitstream, clock and SCO level-shifted to 1.2 V | the decimator runs on the chip's 1.2 V standard cells; the SCO's edges give a range flag (DR-7) |
| decimation | counter | sinc2 with valid and locked, through the kit's stock flow | the specification's 512-cycle words; first-order noise shaping wants a second-order filter |

## 15. Not met, and not built

In signoff/pending, which CI prints: the ENOB stretch row; R2-4's 480 s a closed-loop run and
R2-7's 2.5 h of summed thread time; the systematic SCO-DCO offset; the stages drawn
mirror-symmetric rather than common-centroid; a VDDA dip through the decimator (DR-8).  The
figures of the run that the generated results name, against each budget and against CI's 30 min,
are in the generated results, section 5.  Not built: digital-domain chopping (the specification: later).
