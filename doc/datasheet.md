# bbpll-cdc datasheet (revision 3: the loop model, the decimator and its flow)

Capacitance-to-digital converter for a 1.0 to 1.5 pF capacitive pressure sensor, IHP SG13G2,
sg13_lv devices, analog supply 0.8 to 1.0 V, 0 to 70 C; bitstream, clock and SCO handed to the
chip's 1.2 V logic supply; a sinc2 decimator on the kit's 1.2 V standard cells gives one 19-bit
word per 512 DCO cycles, and a real-number SystemVerilog model of the loop serves the chip's
simulations.  Status: every analog block on transistors; the ring pair (osc_pair) and the phase
detector (pd) drawn in Magic from the kit's device generators, and every whole-circuit bench
runs them extracted (capacitance only); the bias block and the level shifters run as schematic
with estimated wire loads.  Every binding row is met at every corner (SIGNOFF PASS for all three
configurations); what is not met is in signoff/pending (the ENOB stretch row, the simulation
budgets, the systematic offset, the common-centroid layout, a supply dip through the decimator).

**Runs.**  Every figure names its run and says what ran: *ext* (the pair and pd extracted),
*sch* (every block as schematic), *model* (the loop model in Icarus with its parameters from
block simulations on the extracted pair), *RTL* or *flow*.  *CI* is the whole `.ci/run` of this
revision on a clean clone with an empty HOME at commit 968393b (2026-12-22, 8 cores, exit 0:
bbpll_cdc, osc_pair and pd all SIGNOFF PASS, 2336 s), every figure of the rows below unless
marked.  *First cut* is the whole CI of the first cut at commit 1e39dfe (all schematic);
*rev 2* the CI run of revision 2 at 67e61b2 (pair and pd extracted, no model).  *sim* is a
single-bench run, `signoff sim signoff/bbpll_cdc.toml BENCH --corner C`, of this revision's
circuit on 2026-12-22, with other runs sharing the cores.

## Pins

Analog IP (top cell `cdc`, spice/cdc.sp):

| pin | domain | function |
|---|---|---|
| VDDA | 0.8-1.0 V | analog supply of bias, rings, phase detector and the shifters' low side |
| VDDD | 1.08-1.32 V | the chip's logic supply: the shifters' high side |
| VSS | 0 V | one ground for both domains |
| SENS | analog | pad to the sensor; stage 1 of the SCO charges it (sensor, pad and ESD pair) |
| BS | VDDD | the bitstream, the phase detector's output (the code), level-shifted |
| CLK | VDDD | the decimator's clock: the inverted DCO clock, so it rises half a DCO period after BS moves |
| SCO | VDDD | the SCO's squared output, level-shifted: the decimator counts its edges per word (range flag, DR-7) |

Decimator (module `sinc2`, rtl/sinc2.sv, on VDDD):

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

## Block diagram

```
                 VDDA 0.8-1.0 V                                             VDDD 1.2 V
 bias --IREF_S,IREF_D--+                                          +- lshift - BS ---+
 SENS pad -- osc_pair: sco = ring + off-switch replica -- SCO_A -+- D |              |
  (sensor model)       dco = ring + ESD replica, Cb, sw.Cr - CLK_A -+- CK  pd  Q = CODE -+  sinc2 - word[18:0]
                       each ring: own bias legs ^                   |        +- lshift(not CLK_A) - CLK +  valid
                                                +---- CODE ---------+        +- lshift - SCO -----------+  locked
```

## Operating conditions of the runs

| corner | process | VDDA | VDDD | temperature | passives |
|---|---|---|---|---|---|
| tt | tt | 0.9 V | 1.2 V | 27 C | typical |
| slow_cold | ss | 0.8 V | 1.08 V | 0 C | res, cap wcs |
| fast_hot | ff | 1.0 V | 1.32 V | 70 C | res, cap bcs |

The decimator's flow: Liberty slow_1p08V_125C and fast_1p32V_m40C, 5 % derate (flow/sinc2.sdc).
Sensor bench model: Cs with 1 Gohm leakage and 20 ohm series, a 0.25 pF estimate of pad metal and
package, and the kit's ESD pair diodevdd_2kv / diodevss_2kv on the pad; 20 fF of estimated route
from the pad to the pair's SENS pin (cdc_core).

## Rows

Locked limits; tt / slow_cold / fast_hot; this revision's figures (CI, ext, model, RTL, flow) in
bold, the first cut's (sch) and revision 2's (ext) before them where they exist.

| row (limit) | tt | slow_cold | fast_hot | bench |
|---|---|---|---|---|
| power, worst of 1.0/1.25/1.5 pF (< 2.5 uW, tt) | 1.95 first cut; **1.92 uW** | 1.01 (not judged) | 4.25 (not judged) | cdc |
| lock: cycle slips over the 128-cycle windows (0) | 0; **0** | 0; **0** | 0; **0** | cdc |
| rise: least rise of the ones count (>= 1 of 128) | 28 first cut; 29 rev 2; **28** | 26; 26; **26** | 32; 32; **32** | cdc |
| handoff: 1.2 V bitstream errors (0) | 0; **0** | 0; **0** | 0; **0** | cdc |
| conversion: 512 DCO cycles at 1.25 pF (1.0-1.6 ms, tt) | 1.315 first cut; **1.385 ms** | 1.860 (not judged) | 0.920 (not judged) | cdc |
| agreement: model against transistors, 128-cycle mean (< 2 % FS) | **0.78 %** | **0.00 %** | **0.78 %** | cdc |
| supply: shift of the implied mean, 0.8 to 1.0 V, worst of 0/27/70 C (< 1 % FS) | 0.129 first cut; **0.144 %** | 0.207; **0.234 %** | 0.128; **0.142 %** | periods |
| mismatch: sigma of 30 seeded samples (< 2 %) | 0.92 first cut; **0.87 %** | (tt only) | (tt only) | match |
| mismatch_mean (project's, printed; +-0.5 %) | -0.21 % sch; **+1.10 %**, missed | | | match |
| startup (< 100 us) | 43.7 first cut; **44.7 us** | 66.0; **65.7 us** | 39.6; **39.4 us** | startup |
| restart after a dip (project's, < 100 us) | **43.2 us** | **62.2 us** | **35.6 us** | startup_dip |
| enob: 64 sensor values, 512-cycle words (>= 8 bits; model) | **8.55 bits** | **8.52 bits** | **8.78 bits** | model |
| enob_stretch (>= 10 bits, printed) | 8.55, missed | 8.52, missed | 8.78, missed | model |
| decim_bench: words off the bench's own sinc2 sum (0; RTL) | **0** | | | decim |
| decim_reset: unknown outputs after reset from all-X (0; RTL) | **0** | | | decim |
| flow_route: violations after detailed routing (0; flow) | **0** | | | flow |
| flow_setup / flow_hold: worst slack, slow and fast, 5 % derate (>= 0; flow) | **496.4 / 0.110 ns** | | | flow |
| pair_mismatch (osc_pair alone, < 2 %) | **0.86 %** | (tt only) | (tt only) | pair_match |
| pair_mismatch_mean (project's, printed; +-0.5 %) | **+1.84 %**, missed | | | pair_match |
| pd_function (pd alone, 0 errors) | **0** | **0** | **0** | pd_sample |

Planted faults, all caught in CI: the start-up branch left open (startup fails at every
corner); stage-1 starving devices at 1 um instead of 10 um in the schematic and the drawn pair
(enob fails: 6.63 / 6.81 / 6.50 bits at tt / slow_cold / fast_hot); a comb delay one sample short
(decim fails: 24 words); a leg finger of the SCO wired to the DCO's IREF (the pair's
LVS fails).

**Repeatability.**  Magic writes the extracted pair's elements in another order each run (the
same elements and values), so ngspice's rounding differs from run to run: the bang-bang loop
carries that at one count of 128 (rise 28 or 29 at tt over the CI runs of 2026-12-22), the
open-loop periods at a few tenths of a ns.  The model's figures no longer follow it: each noise
term and pole draws from its own stream, so a small change of the periods keeps each term's
draws (failure log); with the former single stream the CI run at eeefb0e gave 8.54 / 8.05 /
8.75 bits, the same circuit 8.55 / 8.52 / 8.78 here.  Over seeds 1-4 with that run's
slow_cold parameters the model gave 8.30-8.53 bits (tb/tb_loop_words.sv through
bench/loop_model.run_words, run by hand): the 8-bit row holds with 0.3-0.5 bit of room, and the
bench's seed is fixed (1).

Bitstream mean over the 128-cycle window, closed loop, with the model's over the same window
from the same start (R2-9) and as implied by the open-loop periods (one ring running at a time),
CI:

| sensor | tt | slow_cold | fast_hot |
|---|---|---|---|
| 1.0 pF | 0.203 / 0.203 (0.199) | 0.102 / 0.102 (0.103) | 0.312 / 0.312 (0.317) |
| 1.25 pF | 0.422 / 0.422 (0.422) | 0.305 / 0.305 (0.307) | 0.562 / 0.562 (0.564) |
| 1.5 pF | 0.648 / 0.641 (0.644) | 0.516 / 0.516 (0.509) | 0.820 / 0.812 (0.810) |

DCO open-loop periods, code 0 / code 1 (CI, the DCO alone): 2.298 / 3.251 us at tt, 3.187 / 4.639 us at slow_cold, 1.488 / 2.025 us at fast_hot.  Power per block at tt,
1.5 pF (CI, DR-1): rings, legs and buffers 1.62 uW, bias 0.27 uW, phase detector 0.018 uW,
level shifters' VDDA side 0.003 uW.  The code switches the reference load while the DCO's loaded
node still rests at VSS for at least 350 / 454 / 237 ns (tt / slow_cold / fast_hot, CI; >= 50 ns asked).
Closed- minus open-loop DCO period (DR-6): +4.2 to +5.8 / +2.4 to +3.1 / +6.0 to +7.2 ns (tt / slow_cold / fast_hot, CI), within the
closed-loop count's quantisation (one count of 128 is 7.4 ns of the period span at tt).

## The loop model (model/cdc_loop.sv; model bench)

Equations and noise terms: model/README.md.  Parameters, written by the model bench at each
corner from block simulations on the extracted pair (periods with one ring running, the other
held) and from .noise of the schematic ring's starving paths and legs (an estimate: ngspice has
no periodic noise analysis), CI:

| parameter | tt | slow_cold | fast_hot |
|---|---|---|---|
| T0 (us) | 1.640 | 2.157 | 1.128 |
| K (us/pF) | 0.8477 | 1.1790 | 0.5301 |
| CB (pF) | 0.7758 | 0.8730 | 0.6783 |
| CR (pF) | 1.1247 | 1.2316 | 1.0140 |
| fit residual, three SCO loads (ns) | 0.30 | 0.62 | 0.15 |
| DUTY | 0.438 | 0.449 | 0.434 |
| SIG_W, white jitter a period (ns) | 0.783 | 1.222 | 0.437 |
| B_OWN, own flicker (S = B/f) | 2.97e-10 | 4.28e-10 | 1.89e-10 |
| A_COM, legs' white floor (1/Hz) | 8.84e-12 | 1.43e-11 | 4.05e-12 |
| B_COM, legs' flicker | 9.65e-10 | 1.30e-09 | 5.83e-10 |
| F_POLE, legs' pole (kHz) | 15.7 | 13.8 | 19.6 |
| span, 1.0 to 1.5 pF (FS) | 0.4446 | 0.4060 | 0.4931 |

Error of the 64 words against the noiseless transfer (Cs - CB)/CR, and each term alone (the same
record with only that term on; DR-2, R2-10), CI:

| record | tt | slow_cold | fast_hot |
|---|---|---|---|
| all terms (the row) | 342 ppm, 8.55 bits | 319 ppm, 8.52 bits | 324 ppm, 8.78 bits |
| quantisation alone | 17 ppm, 12.90 bits, 0.2 % | 14 ppm, 13.06 bits, 0.1 % | 18 ppm, 12.96 bits, 0.3 % |
| stages' white jitter alone | 42 ppm, 11.59 bits, 1.3 % | 47 ppm, 11.29 bits, 1.7 % | 48 ppm, 11.54 bits, 2.2 % |
| stages' own flicker alone | 137 ppm, 9.87 bits, 14.5 % | 141 ppm, 9.70 bits, 15.6 % | 130 ppm, 10.10 bits, 15.9 % |
| legs' common white floor alone (R2-10) | 184 ppm, 9.45 bits, 26.1 % | 173 ppm, 9.40 bits, 23.5 % | 176 ppm, 9.66 bits, 29.2 % |
| legs' common flicker alone | 274 ppm, 8.87 bits, 57.9 % | 275 ppm, 8.74 bits, 59.0 % | 236 ppm, 9.24 bits, 52.4 % |
| all but the legs' common term | 145 ppm, 9.79 bits | 158 ppm, 9.54 bits | 144 ppm, 9.95 bits |

Against DR-2's split (white 60 %, flicker 30 %, quantisation 10 % of the 8-bit variance), the
error is the other way round: the white jitter of the stages is small (0.4-1.2 ns a period
against 4 ns allowed) and quantisation smaller still, while the legs' common term (R2-10, the
plan's second review, case 1) is most of it: it moves every stage of one ring together and does
not cancel between the rings.  Left out, the model reads 9.79 / 9.54 / 9.95 bits (no_common), still short of the 10-bit
stretch row (125 ppm at tt): the stages' own flicker alone is 137 ppm there, so 10 bits would
need both the legs' common term and the stages' own flicker lower, the common term by far the
most (listed: enob_stretch_10_bits).  The
legs' flicker is spread over the bias output stacks (MPS/MPD), the PMOS diodes and the NMOS legs
(a per-device .noise summary of the VBP line at slow_cold, 5 Hz-1 kHz, read once; none of them
dominates), so the remedy is area in all of them.

Agreement (R2-9): started from the transistor run's phase and code, the noiseless model counts
the same ones as the transistor loop at 7 of the nine windows and one count apart at the
others (0.78 % FS); started at a fixed phase (half the SCO's period, code 0), 1-3 counts apart
(0.78-2.34 % FS): the window's start phase alone was most of the difference.

## The decimator (rtl/sinc2.sv; decim and flow benches)

Two 19-bit wrap-around integrators on clk, a phase counter that dumps every 512 cycles, two
combs at the low rate; a 12-bit Gray counter on sco, two flops into clk, the edges per word for
locked.  The bench (tb/tb_decim.sv, run by tb/run_decim.py) runs six cases side by side, each
with its own model and decimator: 1.05, 1.25 and 1.45 pF; an open sensor (0.25 pF); twice the
range (3 pF); a late VDDA (run rising 3 ms after reset).  It keeps the bits it saw at clk's rising
edges and checks every word with its own triangle-weighted sum, valid low for the first two words,
locked high in range and low out of it: 0 failures (RTL, CI).  Out of range the word folds back
as DR-7 said (0.45 for the open sensor, 0.69 at 3 pF) with 1024 and 353 SCO edges a word, and
locked low.  The reset bench (tb/tb_sinc2_reset.sv) starts two decimators with every register
unknown (21 of 21 output bits unknown before reset), resets them with an edge and with rst_n low
from time zero, and again mid-word: 0 unknown output bits in 8,597 samples (RTL, CI).

The flow (flow/run.py, the kit's stock OpenROAD flow on one thread): clk at 1000 ns (the fastest
DCO period, 1.49 us at fast_hot, with a third to spare), sco at 500 ns (twice as fast, out of
range), asynchronous; bs and rst_n with up to half a period of input delay; 1,247 cells (171 flops; 19,915 um2 of cells in a 45,621 um2 core, 44 %, on a 251 x 251 um die, fill without decaps).  Routed
with 0 violations; worst setup slack 496.4 ns (slow corner), hold 0.110 ns (fast corner) with the
5 % derate (flow, CI; 175 s of one thread).

![sinc2 layout](sinc2_layout.png)

## Mismatch and the systematic offset (R2-5, DR-3, DR-4)

- The whole circuit (match, ext, 30 samples, tt): sigma 0.87 %, mean **+1.10 %**; the pair alone
  (pair_match, ext): sigma 0.86 %, mean **+1.84 %**.  Positive: the DCO is slower than the SCO with
  equal nominal loads.  The layout's report (layout/couplings.py) names the cause: the Cb/Cr
  array's own top-plate fringe puts 38 fF on LOAD beyond the 10 fF run that SENS and LOAD share
  alike (15.5 fF of it to Cr's bottom plate); in the whole circuit the pad route's 20 fF on SENS
  makes up part of it.  Both mean rows are the project's own, printed, and missed at their
  +-0.5 % bar; the offset is a shift of the transfer (a count ratio no longer exact), and what it
  must not do is eat the room of DR-3, checked next.  Sized out, it would be one Cb unit made
  smaller by the fringe; not done in this revision.
- **Detuned lock** (`make detuned-lock`, ext, DETUNE = mean 1.097 %, sigma 0.869 % from the match
  run above): 1.0 pF at slow_cold detuned by +3.70 % (equivalent sensor 0.895 pF) locks with 0
  slips, mean 0.023 (3 ones of 128); by -1.51 % (1.043 pF) 0 slips, mean 0.133.  1.5 pF at
  fast_hot detuned by +3.70 % (1.365 pF): 0 slips, mean 0.680; by -1.51 % (1.555 pF): 0 slips,
  mean 0.867.  The loop locks in all four; the room left at slow_cold, 1.0 pF, is 3 counts.
- **Contributors** (`make contributors`, schematic devices, 15 seeded samples a group, tt; each
  group alone with the kit's mismatch switched off, mm_ok = 0, on every other device):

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

## Crossings (outside CI, `make crossings`)

Each block's shortest bench once at the crossings of the specification's ranges (architecture:
Crossings), with the pair and pd extracted; generated by `bench/crossings_report.py` from the runs
of 2026-12-22 (the startup_order post logs at slow_cold and fast_hot were made again by hand
from those runs' waveforms after the script's BS criterion changed; see the failure log).
Every block holds at every crossing; the table is in doc/crossings.md.

## Drawn blocks

| block | size | DRC | LVS | wiring (extracted) | run |
|---|---|---|---|---|---|
| osc_pair | 111.8 x 130.6 um | 0 | match (163 devices, 8 ports) | ring nodes 6-8 fF, equal in both rings within 0.07 fF; SENS 10.1 fF, LOAD 48.7 fF; largest ring-to-ring coupling 0.21 fF | `signoff run signoff/osc_pair.toml --only drc,lvs,pex,faults`, helper runs of 2026-12-22 |
| pd | 19.6 x 4.1 um | 0 | match (40 devices, 6 ports) | latch nodes 2.2-2.6 fF, CK 3.4 fF, 21.9 fF in all | `signoff run signoff/pd.toml`: SIGNOFF PASS, 2026-12-22 |

Layout of the pair: the SCO and the DCO are mirror images about a VSS axis; one row per stage
holds that stage's four devices of both rings (each SCO device and its DCO twin 12-68 um apart,
mirror-symmetric, not interleaved: a departure from the specification's common-centroid stages,
listed); the legs' NMOS diode and mirror leg share a centroid within each ring; the Cb/Cr array is
point-symmetric with Cr's bottom plate one Metal5 plate over its switch.  The planted layout fault
(a leg finger of the SCO wired to the DCO's IREF) fails LVS.

![osc_pair layout](osc_pair_layout.png)
![pd layout](pd_layout.png)

## Phase detector timing (pd_char, ext)

| figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| clock-to-Q, rise / fall | 1.37 / 1.25 ns | 3.31 / 3.01 ns | 0.77 / 0.71 ns |
| setup / hold | 0.48 / -0.15 ns | 0.69 / -0.08 ns | 0.25 / -0.10 ns |
| metastability tau (two decades; from the latch waveform) | 0.14 (0.19) ns | 0.51 (0.85) ns | 0.06 (0.10) ns |
| time constants left in the 50 ns window | 346 | 81 | 798 |
| falling-edge non-overlap (slave shut to master open) | 0.40 ns | 0.74 ns | 0.30 ns |
| power at 400 kHz | 0.018 uW | 0.014 uW | 0.038 uW |

## Simulation budget (R2-4, R2-7)

Thread time of each bench in the CI run (`bench/thread_table.py`: ngspice's own analysis time
for a deck; the CPU time of every tool a command bench ran, ngspice, Icarus and the flow; one
ngspice a signoff job, at most 8 at once on the 8 cores):

| configuration | part | bench | runs | thread s |
|---|---|---|---|---|
| bbpll_cdc | comb_short | decim | 1 | 1 |
| bbpll_cdc | main | cdc | 3 | 5,345 |
| bbpll_cdc | main | decim | 1 | 1 |
| bbpll_cdc | main | flow | 1 | 175 |
| bbpll_cdc | main | match | 30 | 964 |
| bbpll_cdc | main | model | 3 | 466 |
| bbpll_cdc | main | periods | 9 | 2,084 |
| bbpll_cdc | main | startup | 3 | 344 |
| bbpll_cdc | main | startup_dip | 3 | 770 |
| bbpll_cdc | stage1_length | model | 3 | 456 |
| bbpll_cdc | startup_open | startup | 3 | 37 |
| osc_pair | main | pair_match | 30 | 1,048 |
| pd | main | pd_sample | 3 | 38 |
| | | total | | **11,727 s (3.26 h)** |

The unchanged benches took 1.1-1.3 times their thread time in revision 2's CI runs (periods
2,084 s against 1,598 s, match 964 s against 779 s, pair_match 1,048 s against 809 s) and the
closed-loop runs 526-582 s each against 436-518 s; in the CI run at eeefb0e an hour earlier the
same benches took 1.6-1.8 times (closed-loop runs 688-878 s).  The cause is not established (the
machine's speed, or the extracted pair's element order, which changes each run: failure log).
What this revision adds is the model bench (466 s at three corners: five open-loop runs a
corner, about 20 s of .noise and weights and 20 s of Icarus), as much again for its planted
fault, the flow (175 s), the decimator's bench (1 s), and the cdc bench's five one-ring
open-loop runs in place of three (about 75 s a corner): about 1,320 s in all.  On revision 2's
8,674-8,913 s that would be 2.78-2.84 h; this run's 3.26 h misses R2-7's 3 h, and every closed-
loop run misses R2-4's 480 s: both stand in the pending list with these figures.

## Curves

- `transfer.png`: bitstream mean against sensor capacitance at each corner: the closed loop over
  128 DCO cycles, the mean implied by the open-loop periods, and the model over the same window
  from the same start (cdc, CI).
- `lock_tt.png`: the locked loop at 1.25 pF, tt: both rings' buffered outputs, the DCO's loaded
  node, the code and the 1.2 V bitstream (cdc, CI).
- `startup_tt.png`: a 10 us supply ramp from zero, tt: the bias block's supply current and both
  rings starting (startup, CI).
- `mismatch.png`: the 30 seeded samples of the ring-to-ring mismatch with equal loads, tt, with
  their mean and mean +- 3 sigma (match, CI).
- `enob.png`: each word's error against the noiseless transfer over the 64 sensor values, at
  each corner (model, CI).
- `osc_pair_layout.png`, `pd_layout.png` (above) and `sinc2_layout.png` (the routed decimator,
  flow, CI).

Drawn by `doc/plots.py` from the CI run's folders; the analog layouts by `doc/layout_png.py`
(`klayout -zz -r`), the decimator's by `flow/layout_png.py` (KLayout's Python module, 600 px).

![transfer](transfer.png)
![lock](lock_tt.png)
![startup](startup_tt.png)
![mismatch](mismatch.png)
![enob](enob.png)

## Blocks: sizes and their reasons

Derivations moved here from the block files, which keep a short reason beside each device.

### bias (spice/bias.sp)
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

### ring, sco, dco (spice/starved_inv.sp, ring.sp, sco.sp, dco.sp)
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

### pd (spice/pd.sp)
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

### lshift (spice/lshift.sp)
The pull-down must overpower the PMOS it fights at the worst crossing, VDDA 0.8 V against VDDD
1.32 V at ss, 0 C: NMOS 1.0/0.13 at Vgs 0.8 V gives about 57 uA there, PMOS 0.15/1.0 at Vgs
-1.32 V about 6.4 uA, so about 9x (the plan asks 5-10x); the long, narrow PMOS still charges its
few-fF node in 1-2 ns; NMOS at 0.13 um leak least in this kit.  First cut (ls_char): against
VDDD 1.32 V it still switches down to VDDA 0.56 V at slow_cold (0.46 V tt, 0.33 V fast_hot);
delay 1.0-2.3 ns; VDDA side about 1-3 nW at 400 kHz.  The inverting copy is chosen with an
ngspice .if on inv; signoff's schematic reader moves .if/.else/.endif above all devices, so the
cell reaches ngspice as written (signoff: [[cell]] netlist).

## What changed from the published design, and why

The architecture follows the BBPLL capacitive sensor interface reviewed in G. Gielen, J. Van Rethy,
J. Marin et al., "Time-Based Sensor Interface Circuits in CMOS and Carbon Nanotube Technologies",
IEEE TCAS-I 63(5), 2016 (section III).

| item | published (section III.B) | here | why |
|---|---|---|---|
| process | 130 nm CMOS | IHP SG13G2 (130 nm BiCMOS), sg13_lv | the chip's process |
| supply | 0.3 V | 0.8-1.0 V analog, 1.2 V logic | the chip's analog supply; the supply row asks the transfer to hold over 0.8-1.0 V, so the rings are current-starved from a beta-multiplier reference rather than run from the supply |
| power | 270 nW, whole interface | 1.92 uW at tt (cdc, ext) | sized loads of about 1 pF on each ring's stage 1 at 0.9 V, and each ring's own bias legs (DR-6) |
| oscillator frequency | 825 kHz at 0.3 V | 310-440 kHz at tt (DCO 2.30-3.25 us, cdc, ext) | the specification's about 1.1 pJ a loaded stage and cycle and its 2.5 uW |
| conversion | 1 ms, OSR 825 | 512 DCO cycles, 1.39 ms at tt (cdc, ext) | a power-of-two word for the sinc2 decimator |
| ENOB | 6.1 bits | 8.55 / 8.52 / 8.78 bits at tt / slow_cold / fast_hot (model, CI) | the specification's 8 bits: the rings' legs' common noise sets it |
| DCO | extra load switched in one stage | a MIM reference load whose bottom plate an NMOS switches to VSS, moved only while the loaded node rests at VSS; a replica of the pad's ESD pair on the DCO's loaded node | the switch's charge and the ESD junctions then load both rings alike |
| phase detector | a D flip-flop | a static master-slave of two NAND set-reset latches, drawn | no transmission gate (they raced and met NaN gate currents of the kit's PSP in the first cut); the slave shuts before the master opens |
| outputs | bitstream | bitstream, clock and SCO level-shifted to 1.2 V | the decimator runs on the chip's 1.2 V standard cells; the SCO's edges give a range flag (DR-7) |
| decimation | counter | sinc2 with valid and locked, through the kit's stock flow | the specification's 512-cycle words; first-order noise shaping wants a second-order filter |

## Not met, and not built

In signoff/pending, which CI prints: the ENOB stretch row; R2-4's 480 s a closed-loop run and
R2-7's 3 h of thread time in this CI run; the systematic SCO-DCO offset; the stages drawn
mirror-symmetric rather than common-centroid; a VDDA dip through the decimator (DR-8).  Not
built: digital-domain chopping (the specification: later).
