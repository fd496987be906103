# bbpll-cdc datasheet (revision 2: drawn core, corners and mismatch)

Capacitance-to-digital converter for a 1.0 to 1.5 pF capacitive pressure sensor, IHP SG13G2,
sg13_lv devices, analog supply 0.8 to 1.0 V, 0 to 70 C, bitstream and clock handed to the chip's
1.2 V logic supply.  Status: every analog block on transistors; the ring pair (osc_pair) and the
phase detector (pd) are drawn in Magic from the kit's device generators, and every whole-circuit
bench runs them extracted (capacitance only); the bias block and the level shifters run as
schematic with estimated wire loads.  The loop model, the sinc2 decimator and its flow are not
built yet (signoff/pending).

**Runs.**  Every figure names its run.  *First cut* is the whole `signoff run` of CI on a clean
clone at commit 1e39dfe (2026-12-22, all schematic).  *CI* is the whole `.ci/run` of this revision
on a clean clone with an empty HOME at commit 67e61b2 (2026-12-22, 8 cores, exit 0: bbpll_cdc
SIGNOFF OPEN, osc_pair and pd SIGNOFF PASS, 1681 s), with the pair and pd extracted.  *ext* is a
single-bench run of the same revision, `signoff sim signoff/bbpll_cdc.toml BENCH --corner C` (or
signoff/osc_pair.toml, signoff/pd.toml), 2026-12-22, pair and pd extracted, other runs sharing
the machine's cores; it gave the CI run's figures wherever both exist, but for the supply row,
where the CI run's are used.  *sch* is the same command with every block as schematic, made
before the layout keys went in.  None of these figures comes from the model (not built yet).

## Pins

| pin | domain | function |
|---|---|---|
| VDDA | 0.8-1.0 V | analog supply of bias, rings, phase detector and the shifters' low side |
| VDDD | 1.08-1.32 V | the chip's logic supply: the shifters' high side |
| VSS | 0 V | one ground for both domains |
| SENS | analog | pad to the sensor; stage 1 of the SCO charges it (sensor, pad and ESD pair) |
| BS | VDDD | the bitstream, the phase detector's output (the code), level-shifted |
| CLK | VDDD | the decimator's clock: the inverted DCO clock, so it rises half a DCO period after BS moves |
| SCO | VDDD | the SCO's squared output, level-shifted: the decimator counts its edges per word (range flag, DR-7) |

## Operating conditions of the runs

| corner | process | VDDA | VDDD | temperature | passives |
|---|---|---|---|---|---|
| tt | tt | 0.9 V | 1.2 V | 27 C | typical |
| slow_cold | ss | 0.8 V | 1.08 V | 0 C | res, cap wcs |
| fast_hot | ff | 1.0 V | 1.32 V | 70 C | res, cap bcs |

Sensor bench model: Cs with 1 Gohm leakage and 20 ohm series, a 0.25 pF estimate of pad metal and
package, and the kit's ESD pair diodevdd_2kv / diodevss_2kv on the pad; 20 fF of estimated route
from the pad to the pair's SENS pin (cdc_core).

## Rows: first cut (schematic) against this revision (extracted core, the CI run)

| row (limit) | tt | slow_cold | fast_hot | bench |
|---|---|---|---|---|
| power, worst of 1.0/1.25/1.5 pF (< 2.5 uW, tt) | 1.95 first cut; **1.92** ext | 1.03; 1.01 ext (not judged) | 4.22; 4.25 ext (not judged) | cdc |
| lock: cycle slips over the 128-cycle windows (0) | 0; **0** ext | 0; **0** ext | 0; **0** ext | cdc |
| rise: least rise of the ones count (>= 1 of 128) | 28; **29** ext | 26; **26** ext | 32; **32** ext | cdc |
| handoff: 1.2 V bitstream errors (0) | 0; **0** ext | 0; **0** ext | 0; **0** ext | cdc |
| conversion: 512 DCO cycles at 1.25 pF (1.0-1.6 ms, tt) | 1.315; **1.385 ms** ext | 1.766; 1.860 ext (not judged) | 0.879; 0.920 ext (not judged) | cdc |
| supply: shift of the implied mean, 0.8 to 1.0 V, worst of 0/27/70 C (< 1 % FS) | 0.129; **0.129 %** CI | 0.207; **0.247 %** CI | 0.128; **0.178 %** CI | periods |
| mismatch: sigma of 30 seeded samples (< 2 %) | 0.92; **0.87 %** CI | (tt only) | (tt only) | match |
| mismatch_mean (project's, printed; +-0.5 %) | -0.21 % sch; **+1.10 %** CI, missed | | | match |
| startup (< 100 us) | 43.7; **44.7 us** ext | 66.0; **65.7 us** ext | 39.6; **39.4 us** ext | startup |
| restart after a dip (project's, < 100 us) | **43.2 us** ext | **62.2 us** ext | **35.6 us** ext | startup_dip |
| pair_mismatch (osc_pair alone, < 2 %) | **0.86 %** ext | (tt only) | (tt only) | pair_match |
| pair_mismatch_mean (project's, printed; +-0.5 %) | **+1.84 %** ext, missed | | | pair_match |
| pd_function (pd alone, 0 errors) | **0** CI | **0** CI | **0** CI | pd_sample |
| enob, agreement; decimator bench, reset, flow | not built (the model and the RTL come next) | | | model, decim, flow |

**Repeatability.**  A second CI run on a clean clone at commit bbef7cd (2026-12-22, only the
docs changed; exit 0, the same three verdicts, 1737 s, 8,913 thread-s) gave rise 28 at tt
(29 here) and supply 0.161 / 0.242 / 0.173 % FS (0.129 / 0.247 / 0.178 here); every other row
the same to the third digit.  Magic writes the extracted pair's elements in another order each
run (the same 609 capacitors and devices with the same values: compared), so ngspice orders its
matrix otherwise and the rounding differs: the bang-bang loop carries that at one count of 128,
the open-loop periods at a few tenths of a ns.  Failure log.

Bitstream mean over the 128-cycle window, closed loop (and as implied by the open-loop periods),
ext:

| sensor | tt | slow_cold | fast_hot |
|---|---|---|---|
| 1.0 pF | 0.195 (0.199) | 0.102 (0.104) | 0.313 (0.319) |
| 1.25 pF | 0.422 (0.422) | 0.305 (0.307) | 0.563 (0.565) |
| 1.5 pF | 0.648 (0.644) | 0.516 (0.509) | 0.820 (0.810) |

DCO open-loop periods, code 0 / code 1 (ext): 2.298 / 3.251 us at tt, 3.186 / 4.639 us at
slow_cold, 1.488 / 2.026 us at fast_hot (the first cut's schematic: 2.16 / 3.10, 2.99 / 4.42,
1.41 / 1.94 us; the drawn wiring adds 6-8 fF to each ring node).  Power per block at tt, 1.5 pF
(ext, DR-1): rings, legs and buffers 1.62 uW, bias 0.27 uW, phase detector 0.018 uW, level
shifters' VDDA side 0.003 uW.  The code switches the reference load while the DCO's loaded node
still rests at VSS for at least 350 ns (tt), 454 ns (slow_cold) and 237 ns (fast_hot) after each
code edge (ext; >= 50 ns asked).  Closed- minus open-loop DCO period (DR-6): +3.9 to +5.5 ns at
tt, +2.7 to +3.6 ns at slow_cold, +5.1 to +6.4 ns at fast_hot (ext), within the closed-loop
count's quantisation (one count of 128 is 7.4 ns of the period span at tt).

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

ngspice thread time of each bench in the CI run (`bench/thread_table.py`, ngspice's own analysis
time; one ngspice a signoff job, at most 8 at once on the 8 cores):

| configuration | part | bench | runs | thread s |
|---|---|---|---|---|
| bbpll_cdc | main | cdc (3 corners: 3 open-loop runs of 8 edges and 3 closed-loop runs of 134 cycles each) | 3 | 4,448 |
| bbpll_cdc | main | periods (3 corners x 3 temperatures, 6 runs of 8 edges each) | 9 | 1,598 |
| bbpll_cdc | main | match (30 samples, tt) | 30 | 779 |
| bbpll_cdc | main | startup (3 corners) | 3 | 269 |
| bbpll_cdc | main | startup_dip (3 corners) | 3 | 703 |
| bbpll_cdc | startup_open fault | startup (3 corners; the reference never starts) | 3 | 33 |
| osc_pair | main | pair_match (30 samples, tt) | 30 | 809 |
| pd | main | pd_sample (3 corners) | 3 | 35 |
| | | total | | **8,674 s (2.41 h)** |

The closed-loop runs took 436-489 s of one thread each (tt 455 / 469 / 463, slow_cold 460 / 474 /
489, fast_hot 451 / 475 / 436 s at 1.0 / 1.25 / 1.5 pF): eight of nine within R2-4's 480 s, one
9 s over; the second CI run (Repeatability, above) took 454-518 s, three over, and 8,913 s in all.  The summed 2.41 h is within R2-7's 2.5 h for what is built; under the issue's 3 h that
leaves 0.59 h for the model bench, the decimator's bench and the flow, not shown yet.  Both stand
in the pending list.  With more runs than cores the same figures grow: single-bench runs made
beside each other (10-14 at once on 8 cores) took 524-600 s a closed-loop run (failure log).
The cuts made, at their causes: the tolerances (25-30 %), open-loop records in cycles from a
start with both rings alike (a third of each open-loop run), one ngspice a job, four settling
cycles instead of eight; what costs remains is the device count (236 PSP instances) and the
edges of the phase detector and the three level shifters, about half of every run's time points.

## Curves

- `transfer.png`: bitstream mean against sensor capacitance, closed loop over 128 DCO cycles and as
  implied by the open-loop periods, at each corner (cdc, ext).
- `lock_tt.png`: the locked loop at 1.25 pF, tt: both rings' buffered outputs, the DCO's loaded
  node, the code and the 1.2 V bitstream (cdc, ext).
- `startup_tt.png`: a 10 us supply ramp from zero, tt: the bias block's supply current and both
  rings starting (startup, ext).

Drawn by `doc/plots.py` from those run folders; the layouts by `doc/layout_png.py`
(`klayout -zz -r`).

![transfer](transfer.png)
![lock](lock_tt.png)
![startup](startup_tt.png)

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
| ENOB | 6.1 bits | at least 8 bits required (model, not built yet) | the specification |
| DCO | extra load switched in one stage | a MIM reference load whose bottom plate an NMOS switches to VSS, moved only while the loaded node rests at VSS; a replica of the pad's ESD pair on the DCO's loaded node | the switch's charge and the ESD junctions then load both rings alike |
| phase detector | a D flip-flop | a static master-slave of two NAND set-reset latches, drawn | no transmission gate (they raced and met NaN gate currents of the kit's PSP in the first cut); the slave shuts before the master opens |
| outputs | bitstream | bitstream, clock and SCO level-shifted to 1.2 V | the decimator runs on the chip's 1.2 V standard cells; the SCO's edges give a range flag (DR-7) |

## Not built yet

The loop model (ENOB, agreement, R2-9, R2-10, the plan review's case 1), the sinc2 decimator and
its flow, the model's and the logic's planted faults; the common-centroid stages of the pair; the
simulation budget as asked.  All stand in signoff/pending.
