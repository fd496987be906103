# bbpll-cdc datasheet (first cut, schematic)

Capacitance-to-digital converter for a 1.0 to 1.5 pF capacitive pressure sensor, IHP SG13G2,
sg13_lv devices, analog supply 0.8 to 1.0 V, 0 to 70 C, bitstream and clock handed to the chip's
1.2 V logic supply. Status: every analog block on transistors, simulated as schematic; not drawn,
not extracted; the loop model and the sinc2 decimator are not built yet. Every figure below names
the run that made it; all are schematic runs: the whole `signoff run` of CI on a clean clone,
2026-12-22 (single-bench `signoff sim` runs of that day gave the same figures for cdc at slow_cold
and fast_hot, periods, match and startup), and the reference current from the block bench
bias_char at tt (2026-12-21, after the bias block's last edit); none comes from the model or an
extracted layout.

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
package (an estimate, not extracted), and the kit's ESD pair diodevdd_2kv / diodevss_2kv on the pad.

## Characteristics

| characteristic | tt | slow_cold | fast_hot | limit | bench |
|---|---|---|---|---|---|
| analog supply power, worst of 1.0/1.25/1.5 pF | 1.95 uW | 1.03 uW | 4.22 uW | < 2.5 uW at tt | cdc |
| of which rings, legs and buffers (at 1.5 pF) | 1.66 uW | 0.86 uW | 3.60 uW | budget 1.9 uW | cdc |
| of which bias | 0.27 uW | 0.16 uW | 0.55 uW | | cdc |
| of which phase detector (at 1.5 pF) | 0.018 uW | 0.010 uW | 0.057 uW | budget 0.08 uW | cdc |
| DCO period, code 0 / code 1, open loop | 2.16 / 3.10 us | 2.99 / 4.42 us | 1.41 / 1.94 us | | cdc |
| bitstream mean at 1.0 / 1.25 / 1.5 pF, 128 cycles | 0.211 / 0.438 / 0.656 | 0.117 / 0.320 / 0.523 | 0.336 / 0.586 / 0.836 | rising | cdc |
| cycle slips, three sensor values | 0 | 0 | 0 | 0 | cdc |
| 1.2 V bitstream errors | 0 | 0 | 0 | 0 | cdc |
| conversion, 512 cycles at 1.25 pF | 1.31 ms | 1.77 ms | 0.88 ms | 1.0-1.6 ms at tt | cdc |
| code edge to the DCO's loaded node leaving VSS, least | 325 ns | 423 ns | 221 ns | >= 50 ns (architecture) | cdc |
| closed- minus open-loop DCO period (DR-6) | -1.2 to -1.8 ns | -2.8 to -3.4 ns | -0.5 to -0.9 ns | | cdc |
| supply shift of the implied mean, 0.8 to 1.0 V, worst of 0/27/70 C | 0.129 % FS | 0.207 % FS | 0.128 % FS | < 1 % FS | periods |
| ring-to-ring frequency mismatch, sigma of 30 seeded samples | 0.92 % | | | < 2 % | match |
| start-up from a 10 us ramp | 43.7 us | 66.0 us | 39.6 us | < 100 us | startup |
| reference current (bias block output, each) | 60.2 nA | | | | bias_char, 2026-12-21 |
| ENOB, 512-cycle conversion | not built (model) | | | >= 8 bits | model |

Power at slow_cold and fast_hot is printed, not judged: the power row holds at tt. No noise
figure is given yet: the resolution comes with the model, from .noise estimates.

## Curves

- `transfer.png`: bitstream mean against sensor capacitance, closed loop over 128 DCO cycles and as
  implied by the open-loop periods, at each corner (cdc bench).
- `lock_tt.png`: the locked loop at 1.25 pF, tt: both rings' buffered outputs, the DCO's loaded
  node, the code and the 1.2 V bitstream (cdc bench).
- `startup_tt.png`: a 10 us supply ramp from zero, tt: the bias block's supply current and both
  rings starting (startup bench).

They are drawn by `doc/plots.py` from the run folders of a whole `signoff run`.

![transfer](transfer.png)
![lock](lock_tt.png)
![startup](startup_tt.png)

## What changed from the published design, and why

The architecture follows the BBPLL capacitive sensor interface reviewed in G. Gielen, J. Van Rethy,
J. Marin et al., "Time-Based Sensor Interface Circuits in CMOS and Carbon Nanotube Technologies",
IEEE TCAS-I 63(5), 2016 (section III).

| item | published (section III.B) | here | why |
|---|---|---|---|
| process | 130 nm CMOS | IHP SG13G2 (130 nm BiCMOS), sg13_lv | the chip's process |
| supply | 0.3 V | 0.8-1.0 V analog, 1.2 V logic | the chip's analog supply; the supply row asks the transfer to hold over 0.8-1.0 V, so the rings are current-starved from a beta-multiplier reference rather than run from the supply |
| power | 270 nW, whole interface | 1.95 uW at tt, schematic (cdc bench) | sized loads of about 1 pF on each ring's stage 1 at 0.9 V, and each ring's own bias legs (DR-6) |
| oscillator frequency | 825 kHz at 0.3 V | 320-460 kHz at tt (DCO 2.16-3.10 us), schematic (cdc bench) | the specification's about 1.1 pJ a loaded stage and cycle and its 2.5 uW |
| conversion | 1 ms, OSR 825 | 512 DCO cycles, 1.31 ms at tt | a power-of-two word for the sinc2 decimator |
| ENOB | 6.1 bits | at least 8 bits required (model, not built yet) | the specification |
| DCO | extra load switched in one stage | a MIM reference load whose bottom plate an NMOS switches to VSS, moved only while the loaded node rests at VSS; a replica of the pad's ESD pair on the DCO's loaded node | the switch's charge and the ESD junctions then load both rings alike |
| outputs | bitstream | bitstream, clock and SCO level-shifted to 1.2 V | the decimator runs on the chip's 1.2 V standard cells; the SCO's edges give a range flag (DR-7) |

## Not built yet

The loop model (ENOB, agreement), the sinc2 decimator and its flow, the layouts of osc_pair and
pd, and three planted faults; the phase detector is a six-NAND edge-triggered flip-flop rather
than the specification's transmission-gate master-slave (failure log). All stand in
signoff/pending.
