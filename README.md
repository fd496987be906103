# bbpll-cdc: a bang-bang PLL capacitance-to-digital converter on IHP SG13G2

A capacitance-to-digital converter for an industrial pressure-transmitter chip. It turns a 1.0 to
1.5 pF capacitive pressure sensor into a single-bit oversampled stream, handed to the chip's 1.2 V
logic, on under 2.5 uW from a 0.8 to 1.0 V analog supply, 0 to 70 C. Two matched current-starved
rings run against each other: the sensor-controlled oscillator (SCO) carries the sensor on its
stage 1, the digitally controlled oscillator (DCO) carries a MIM base load and a MIM reference load
whose bottom plate is switched by the code. A static master-slave flip-flop clocked by the DCO
samples the SCO; its output steers the reference load and is the code, so the bitstream mean
tracks where the sensor lies between the DCO's two loads, with first-order noise shaping. A sinc2
decimator on the chip's 1.2 V standard cells makes one word per 512 DCO cycles, about 1.3 ms, and
a real-number SystemVerilog model of the loop serves the chip's simulations.

## Block diagram

```
                       VDDA (0.8-1.0 V)                                 VDDD (1.2 V)
                          |                                                |
   +--------+  IREF_S  +--+-----------------------------------+       +----+-----+
   |  bias  |--------->|  osc_pair (drawn)                    |       | lshift x3|
   | beta   |  IREF_D  |   sco: ring, SENS on stage 1 ------------+--->| SCO  ----+--> SCO (range flag)
   | mult., |--------->|   dco: ring, stage 1 LOAD: ESD       |  |    |          |
   | start- |          |        replica + Cb + Cr (CODE       |  |    |          |
   | up,dip |          |        switches Cr's bottom plate)   |  |    |          |
   | latch  |          +-----------+----------------+---------+  |    |          |
   +--------+                      | CLK_A          ^ CODE       |    |          |
                                   v                |            v    |          |
                              +---------------------+--+  D=SCO_A     |          |
                              | pd (drawn): static     |<----------+  |          |
                              | master-slave, rising   |--- Q -----+->| BS   ----+--> BS (bitstream)
                              | edge of CLK_A          |  (= CODE)    | CLK (inv)+--> CLK (decimator clock)
                              +------------------------+              +----------+
   SENS: pad to the external sensor (bench model: Cs, 1 Gohm, 20 ohm, 0.25 pF pad, kit ESD pair)
```

Top cell `cdc` (spice/cdc.sp), ports VDDA VDDD VSS SENS BS CLK SCO; its core `cdc_core` gives each
block its own supply pin (power per block) and leaves Q and CODE apart (open-loop benches).

## Results

<!-- results: begin -->
Results of the CI run at commit 239d002d4e3fd4537862ad506a99dcdc0c953e1d, command `.ci/run (clean
clone, empty HOME)` (bbpll_cdc SIGNOFF PASS, osc_pair SIGNOFF PASS, pd SIGNOFF PASS), written by
doc/results.py (do not edit this block by hand); the generated results (doc/results.md) hold every
table and say what made each figure.  Each row at each corner, the worst of its conditions:

| row | made by | limit | tt | slow_cold | fast_hot | verdict |
|---|---|---|---|---|---|---|
| power | transistors; bias schematic | <= 2.5 uW | 1.9154 | not run | not run | met |
| lock | transistors; bias schematic | <= 0 cycles | 0 | 0 | 0 | met |
| rise | transistors; bias schematic | >= 1 counts of 128 | 28 | 26 | 32 | met |
| supply | transistors; bias schematic | <= 1 % FS | 0.1011 | 0.2731 | 0.1833 | met |
| mismatch | transistors; bias schematic | <= 2 % | 0.75937 | not run | not run | met |
| startup | transistors; bias schematic | <= 100 us | 44.668 | 65.735 | 39.382 | met |
| enob | model | >= 8 bits | 8.545 | 8.501 | 8.77 | met |
| enob_stretch | model | >= 10 bits | 8.545 | 8.501 | 8.77 | stretch, missed |
| agreement | model and transistors; bias schematic | <= 2 % FS | 0.781 | 0 | 0.781 | met |
| conversion_tt | transistors; bias schematic | >= 1 and <= 1.6 ms | 1.3848 | not run | not run | met |
| handoff | transistors; bias schematic | <= 0 bits | 0 | 0 | 0 | met |
| decim_bench | logic | <= 0 words | 0 | not run | not run | met |
| decim_reset | logic | <= 0 bits | 0 | not run | not run | met |
| flow_route | logic | <= 0 violations | 0 | not run | not run | met |
| flow_setup | logic | >= 0 ns | 496.38 | not run | not run | met |
| flow_hold | logic | >= 0 ns | 0.1102 | not run | not run | met |
| restart | transistors; bias schematic | <= 100 us | 43.224 | 62.178 | 35.627 | met |
| mismatch_mean | transistors; bias schematic | >= -0.5 and <= 0.5 % | 0.91967 | not run | not run | stretch, missed |
| pair_mismatch | extracted layout | <= 2 % | 0.74434 | not run | not run | met |
| pair_mismatch_mean | extracted layout | >= -0.5 and <= 0.5 % | 1.6613 | not run | not run | stretch, missed |
| pd_function | extracted layout | <= 0 samples | 0 | 0 | 0 | met |

Transistors: ngspice on bbpll_cdc's cells as configured, the drawn osc_pair and pd extracted, lshift
from its netlist file; 'bias schematic': bias simulated from its SPICE netlist with no layout
extracted (signoff's report of the run).
<!-- results: end -->

Status: every analog block is built on transistors; the ring pair and the phase detector are drawn
(Magic, from the kit's device generators) and every whole-circuit bench runs them extracted. The
loop model takes its parameters from block simulations at each corner (periods with one ring
running at a time, .noise of the ring's devices and legs) and gives the ENOB; the sinc2 decimator
has its self-checking bench around the model, a reset test and a run through the kit's stock
OpenROAD flow. What is not met stands in `signoff/pending`, which CI prints.

The generated results (`doc/results.md`, written by `doc/results.py` from one CI run's reports
and logs) hold every row at the three corners, the transfer, the loop model's parameters, the
error split, the thread time and the planted faults, each figure with what made it; the datasheet
(`doc/datasheet.md`) holds the rest and cites them; the review table (`doc/design_review.rst`)
answers each finding of the design reviews; the failure log (`doc/failures.md`) keeps each
design failure met, with its cause and fix.

## Tools this project needs

- **signoff**, the machine's tested sign-off command (`signoff help`): it runs every bench at
  every corner, checks the drawn blocks (DRC, LVS, extraction) and judges each figure against the
  locked limits. Its last line is the verdict; **only SIGNOFF PASS is signed off**. SIGNOFF OPEN
  means that everything that failed stands in `signoff/pending`.
- ngspice (with the kit's OSDI models, loaded by signoff), the IHP SG13G2 kit under $PDK_ROOT,
  Magic (drawing and extraction), KLayout and Netgen (signoff's DRC and LVS), Icarus Verilog
  (iverilog, vvp: the model and the decimator's benches; `make tools`, which every target runs,
  installs the Debian package if it is missing), Yosys and OpenROAD-flow-scripts at $FLOW_HOME (the decimator's flow), Python 3 with
  the packages pinned in requirements.txt (numpy, pytest), make.

## Commands

```
make test          # the project's test command (CI): pytest, the layouts, then `signoff run` whole on each configuration in signoff/
make main          # the whole circuit converting at tt, 1.0/1.25/1.5 pF, extracted core (about 12 min on an idle machine: three closed-loop runs side by side)
make tools         # what every target needs: Icarus installed from Debian's packages if missing, the EDA tools, kit and flow checked
make layout        # build/layout/osc_pair.gds (+ its extracted netlist, in one canonical order) and build/layout/pd.gds; fails where N+ Activ lies over 20 um from a tie
make model         # the loop model's parameters and ENOB at tt (the model bench, about 4 min)
make ring-noise    # outside CI: the ring's per-stage .noise figures at the three corners
make decim         # the decimator's Icarus benches (about 2 s)
make flow          # the decimator through the kit's stock OpenROAD flow (about 5 min of one thread)
make flow-png      # a PNG of the routed decimator from the flow's GDS
make detuned-lock  # DR-3, outside CI: the loop locks with the SCO detuned by the mismatch's mean +- 3 sigma
make contributors  # DR-4, outside CI: each device group's share of the ring-to-ring mismatch
make crossings     # outside CI: each block's bench at the crossings of the ranges; power-up in either order
make open-sensor   # DR-7, outside CI: the converter with the sensor missing
make shuffle-check # R3-1, outside CI: pair_match at tt on the extracted pair with its capacitors in six other orders
make results RUN=DIR WALL=S   # the generated results and the README's results block from the CI run in clone DIR
make lock          # copy the locked limits (never edited here)
```

`.ci/run` is CI: it installs make and pip if missing, calls `make test` (whose tools target
installs Icarus if missing and checks the rest), then prints the ngspice thread time of every
bench (`bench/thread_table.py`), the pending list and its own wall time.  `make signoff` runs
the three configurations one after another and fails at the end if any of them failed.

## Layout of the repository

- `spice/`: the blocks, one a file: bias, starved_inv, ring, sco, dco, osc_pair, pd, lshift, cdc.
- `layout/`: Magic Tcl scripts of the drawn blocks (osc_pair, pd), the canonical order of the
  extracted netlist (`canonical.py`), the farthest N+ Activ from a substrate tie (`latchup.py`,
  LU.b, run by `make layout`) and the coupling report.
- `bench/`: the ngspice benches (decks; the cdc, model and ring_noise command benches), the
  sensor bench model, the start states, the open-loop record loop (`record.ctl`), the one module
  that runs ngspice and Icarus (`runner.py`), the whole converter's decks (`decks.py`), the
  ring's noise characterisation (`noise.py`), the measurement code (`measure.py`) and its post
  scripts, the outside-CI targets' scripts and the crossings configuration.  No bench imports
  another.
- `signoff/`: the configurations (bbpll_cdc, osc_pair, pd), the locked limits (copied, never
  edited) and the pending list.
- `tests/`: pytest tests of the measurement and bench code (inputs in tests/cases/), the planted
  faults (tests/faults/).
- `doc/`: the datasheet, the generated results and their generator (`results.py`), the review
  table, the failure log, PNG plots and their generators.
- `model/`: the loop model (`cdc_loop.sv`), its parameters from block simulations and its runs
  (`loop_model.py`), and its description.
- `rtl/`: the sinc2 decimator (`sinc2.sv`). `tb/`: the Icarus benches (the decimator's bench and
  reset test with their runner, the model's window and word benches). `flow/`: the decimator's
  stock-flow script, its configuration and constraints.
