<!--
==============================================================================================
model/README.md: the loop model and its parameters
==============================================================================================
-->
# Loop model

A real-number SystemVerilog model of the converter's loop, for the chip's simulations and for
the resolution row: `cdc_loop` drives BS, CLK and SCO as the converter's 1.2 V outputs do, from
a sensor value `cs` (farads, a `real` input) while `run` (the analog supply present) is high.
Icarus Verilog 12 and 13 run it (`iverilog -g2012`); its parameters are those printed by the
`model` bench at each corner (`model_*` figures), and none is typed into the benches.

## Equations
Each ring is a period generator; its period is affine in its stage-1 load:

    T_sco[n] = (T0 + K*cs) / (1 + MIS) * (1 + y_sco[n]) + SIG_W * w_sco[n]
    T_dco[n] = (T0 + K*(CB + code[n]*CR)) * (1 + y_dco[n]) + SIG_W * w_dco[n]
    code[n]  = sco(t_dco[n])          the phase detector samples the SCO at each DCO rising edge

so that, locked (the DCO's rising edges at the SCO's falling edges), mean(code) = (cs - CB)/CR.
T0 and K come from the SCO's open-loop periods at 1.0, 1.25 and 1.5 pF (least squares), CB and
CR from the DCO's at code 0 and 1, expressed in the sensor's farads (the rings are one cell);
all four from runs with one ring running and the other held (the plan's second review, case 2),
on the extracted pair.  DUTY is the SCO's measured high share.  MIS (default 0) offsets the SCO
alone, for a chip simulation of a mismatched part (the match bench's sigma, 0.87 % at tt, extracted pair, CI run at 968393b).
The 1.2 V clock is the inverted DCO (it rises half a DCO period after BS moves); BS follows the
code TCQ after the DCO edge.

## Noise terms (an estimate from .noise: ngspice has no periodic noise analysis)
From `bench/noise.py` at the corner's bias point, on the schematic ring (the drawn pair
has no inner names to probe); turned into the model's terms by `noise_params` (model/loop_model.py, which also fits the periods and runs the model):
- `SIG_W`, the stages' own white noise as period jitter: sum over stages and sides of
  (weight x T) x S_own,white / 2, the weight being the share of the period over which that
  stage's starving current integrates (a transient of the schematic SCO);
- `B_OWN`, the stages' own flicker as relative frequency noise S = B_OWN/f: sum of weight^2 x
  S_own,flicker (independent devices);
- `A_COM`, `B_COM`, `F_POLE`, the term common to all stages of one ring and independent between
  the rings: each ring's own legs (NMOS diode, mirror leg, PMOS diode) and its own bias output
  stack, through both gate lines with their correlation: S = (A_COM + B_COM/f)/(1 + (f/F_POLE)^2)
  (the plan's second review, case 1; R2-10).  The bias core's noise reaches both rings alike
  and cancels in the ratio, so it is left out.
Each 1/f term is a sum of first-order terms, two poles a decade from F_MIN (the record's
length) to the period's Nyquist rate (the common term: to F_POLE); the white floor of the common
term is the legs' low pass, taken as its mean over each period.  The noiseless transfer is the
model with every noise term at zero: (cs - CB)/CR.

## Benches
- `model` (bench/model_bench.py): ENOB over 64 sensor values, one word each through the sinc2
  RTL, and the error split; see the datasheet.
- `cdc` (bench/cdc_bench.py): agreement with the transistor loop, the model started from the
  transistor run's phase and code (R2-9) over the same 128 DCO periods.
- `decim` (tb/run_decim.py): the model drives the decimator's self-checking bench.
- tests/test_loop_model.py: the parameter fit, the start state, the model against an
  independent bang-bang loop from two start phases, and each noise term's spectrum.
