# bbpll-cdc: a bang-bang PLL capacitance-to-digital converter on IHP SG13G2

A capacitance-to-digital converter for an industrial pressure-transmitter chip. It turns a 1.0 to
1.5 pF capacitive pressure sensor into a single-bit oversampled stream, handed to the chip's 1.2 V
logic, on under 2.5 uW from a 0.8 to 1.0 V analog supply, 0 to 70 C. Two matched current-starved
rings run against each other: the sensor-controlled oscillator (SCO) carries the sensor on its
stage 1, the digitally controlled oscillator (DCO) carries a MIM base load and a MIM reference load
whose bottom plate is switched by the code. A flip-flop clocked by the DCO samples the SCO; its
output steers the reference load and is the code, so the bitstream mean tracks where the sensor
lies between the DCO's two loads, with first-order noise shaping. A sinc2 decimator (later) makes
one word per 512 DCO cycles, about 1.3 ms.

This is a first cut on transistors (schematic): every analog block is built and the whole circuit
converts at every corner; the loop model, the decimator, the layouts and the planted faults that
come with them are not built yet and stand in `signoff/pending`. The phase detector is a static
edge-triggered flip-flop of six NAND gates, not the specification's transmission-gate master-slave
(why: the failure log); that departure stands in the pending list too.

## Block diagram

```
                       VDDA (0.8-1.0 V)                                 VDDD (1.2 V)
                          |                                                |
   +--------+  IREF_S  +--+-----------------------------------+       +----+-----+
   |  bias  |--------->|  osc_pair                            |       | lshift x3|
   | beta   |  IREF_D  |   sco: 5-stage starved ring,         |SCO_A  |          |
   | mult., |--------->|        SENS on stage 1 ----------------+---->| SCO  ----+--> SCO (range flag)
   | rhigh, |          |   dco: the same ring, stage 1 LOAD:  |  |    |          |
   | start- |          |        ESD replica + Cb + Cr (CODE   |  |    |          |
   | up     |          |        switches Cr's bottom plate)   |  |    |          |
   +--------+          +-----------+----------------+---------+  |    |          |
                                   | CLK_A          ^ CODE       |    |          |
                                   v                |            v    |          |
                              +---------------------+--+  D=SCO_A     |          |
                              | pd: static flip-flop, |<-----------+  |          |
                              | rising edge of CLK_A  |--- Q ------+->| BS   ----+--> BS (bitstream)
                              +-----------------------+  (= CODE)     | CLK (inv)+--> CLK (decimator clock)
                                                                      +----------+
   SENS: pad to the external sensor (bench model: Cs, 1 Gohm, 20 ohm, 0.25 pF pad, kit ESD pair)
```

Top cell `cdc` (spice/cdc.sp), ports VDDA VDDD VSS SENS BS CLK SCO; its core `cdc_core` gives each
block its own supply pin (for the per-block power of DR-1) and leaves Q and CODE apart (for the
open-loop benches); `cdc` joins them.

## Results (schematic)

Every figure is from a schematic run with the kit's ngspice models; nothing is drawn or extracted
yet. Run: the whole `signoff run` of CI (`.ci/run`) on a clean clone, 2026-12-22, verdict SIGNOFF
OPEN (the open items are the parts not built yet); its logs are under build/signoff/bbpll_cdc/.
Single-bench runs of that day (`signoff sim signoff/bbpll_cdc.toml BENCH --corner C`) gave the same
figures for cdc at slow_cold and fast_hot, periods, match and startup; a single-bench cdc run at
tt was started before the rings' last edit and is not used. Corners: tt (0.9 V, 27 C), slow_cold (ss, 0.8 V,
0 C, cap/res wcs), fast_hot (ff, 1.0 V, 70 C, cap/res bcs).

| row (limit) | tt | slow_cold | fast_hot | bench |
|---|---|---|---|---|
| power, analog supply, worst of 1.0/1.25/1.5 pF (< 2.5 uW, tt) | **1.95 uW** met | 1.03 uW (not judged: the row is at tt) | 4.22 uW (not judged: the row is at tt) | cdc |
| lock: cycle slips over the 128-cycle windows (0) | **0** met | **0** met | **0** met | cdc |
| rise: least rise of the ones count over 128 cycles (>= 1) | **28** met | **26** met | **32** met | cdc |
| handoff: 1.2 V bitstream errors against the code (0) | **0** met | **0** met | **0** met | cdc |
| conversion: 512 DCO cycles at 1.25 pF (1.0-1.6 ms, tt) | **1.315 ms** met | 1.766 ms (not judged) | 0.879 ms (not judged) | cdc |
| supply: shift of the implied mean, 0.8 to 1.0 V, worst of 0/27/70 C (< 1 % FS) | **0.129 %** met | **0.207 %** met | **0.128 %** met | periods |
| mismatch: sigma of (f_sco - f_dco)/f_dco, 30 seeded samples (< 2 %) | **0.92 %** met | (tt only) | (tt only) | match |
| startup: reference within 10 % and both rings three cycles (< 100 us) | **43.7 us** met | **66.0 us** met | **39.6 us** met | startup |
| enob (>= 8 bits, model) | not built (the model comes later) | | | model |
| agreement, model against transistors (< 2 % FS) | not built (needs the model) | | | cdc |
| decimator bench, reset test, flow (route, setup, hold) | not built (the RTL comes later) | | | decim, flow |

Bitstream mean over the 128-cycle window, closed loop (and as implied by the open-loop periods):

| sensor | tt | slow_cold | fast_hot |
|---|---|---|---|
| 1.0 pF | 0.2109 (0.2098) | 0.1172 (0.1097) | 0.3359 (0.3326) |
| 1.25 pF | 0.4375 (0.4341) | 0.3203 (0.3151) | 0.5859 (0.5819) |
| 1.5 pF | 0.6563 (0.6584) | 0.5234 (0.5200) | 0.8359 (0.8310) |

Power per block at tt, 1.5 pF (DR-1): rings, legs and buffers 1.655 uW, bias 0.272 uW, phase
detector 0.018 uW, level shifters' VDDA side 0.003 uW (the shifters' VDDD side is the logic's and
is not in the row). Closed-loop minus open-loop DCO period (DR-6): -1.2 to -1.8 ns at tt, -2.8 to
-3.4 ns at slow_cold, -0.5 to -0.9 ns at fast_hot, on periods of 1.6 to 3.7 us. The code switches
the reference load while the DCO's loaded node still rests at VSS for at least 325 ns (tt), 423 ns
(slow_cold) and 221 ns (fast_hot) after each code edge.


## Tools this project needs

- **signoff**, the machine's tested sign-off command (`signoff help`): it runs every bench at every
  corner and judges each figure against the locked limits. Its last line is the verdict; **only
  SIGNOFF PASS is signed off**. SIGNOFF OPEN means that everything that failed stands in
  `signoff/pending`.
- ngspice (with the kit's OSDI models, loaded by signoff), the IHP SG13G2 kit under $PDK_ROOT,
  Python 3 with the packages pinned in requirements.txt (numpy, pytest), make.

## Two commands

On a fresh machine with the tools above:

```
make main     # the main job: the whole circuit converting at tt, 1.0/1.25/1.5 pF; prints the means and figures (20-35 min)
make test     # the project's test command: the pytest suite, then `signoff run` whole on each configuration in signoff/
```

Both install the pinned Python packages first (`make setup`). `.ci/run` is CI: it installs what it
uses and calls `make test`, then prints each bench's wall time. `make open-sensor` runs the
converter with the sensor missing (DR-7, outside CI). `make lock` copies the locked limits.

## Layout of the repository

- `spice/`: the blocks, one a file: bias, starved_inv, sco, dco, osc_pair, pd, lshift, cdc.
- `bench/`: the ngspice benches (decks and the cdc command bench), the sensor bench model, the
  start state, the decimator pins' load, and the measurement code (`measure.py`) with its post
  scripts.
- `signoff/`: the configuration, the locked limits (copied, never edited) and the pending list.
- `tests/`: pytest tests of the measurement code (inputs in tests/cases/), the planted faults.
- `docs/`: the datasheet, the review table, the failure log, plots and their generator.
- `doc/`: the design review page (cases of the second review of the plan).
- `model/`, `layout/`: descriptions of the parts to come.

## Run notes

- **DR-5, wall time of the whole-loop transient.** One closed-loop `cdc` run (8 settling + 128
  + 4 DCO cycles, one sensor value a process, started near lock) took 908-1082 s at slow_cold and
  1299-1323 s at fast_hot on one ngspice thread, three side by side with other benches sharing the
  machine's 8 cores (`signoff sim signoff/bbpll_cdc.toml cdc --corner C`, 2026-12-22), and
  1892-2105 s inside the whole CI run, where up to 14 simulations shared the 8 cores. That is over
  the 8 minutes the plan allowed; the options and start states tried are in the failure log, and
  the item stands in signoff/pending. The whole CI run took 2934 s (CI's own print), against the
  30 minutes the specification aims at. In that run `periods` took 922-1564 s a corner and
  temperature, `match` 81-195 s a sample and `startup` 108-243 s a corner.
- **DR-7, the sensor missing** (`make open-sensor`, tt, schematic, outside CI,
  2026-12-22): only a 1 fF lead stub on the pad. The SCO then runs at 1.50 us against the DCO's
  2.16 us at code 0, outside its reach (the open-loop periods imply a mean of -0.70). Closed, the
  code settles into a 0011 beat: 64 ones in 128 cycles, a mean of 0.500, mid-scale, as DR-7
  predicted; 96 cycle slips in the window, and 896 SCO edges per 512 DCO cycles. The 1.2 V
  bitstream follows the code (0 errors). Nothing in the analog circuit flags it: the decimator's
  SCO edge count (locked only for 512 +- 2) is what will, and it is not built yet.
