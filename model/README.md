# The loop model (not built yet)

`model/cdc_loop.sv` will be a real-number SystemVerilog model of the converter's loop for the chip's
simulations, and the `model` bench's engine for the resolution row (ENOB over 64 sensor values).
Nothing of it exists yet; its rows (`enob`, `agreement`) stand in the pending list. This page is its
description, so that the first cut carries the rules below.

## Equations
Each ring is a phase accumulator; its period is affine in its stage-1 load:

    T_sco = T0_s + K_s * (Cs + Cpad)
    T_dco = T0_d + K_d * (Cb + code * Cr)

with T0, K taken at the corner from the open-loop periods of the `periods` bench (three SCO
loads, the DCO at both codes), and the relative mismatch of the two rings from the `match` bench.
The phase detector samples the SCO's phase at each DCO rising edge; its output is the code of the
next DCO cycle. The sinc2 decimator is the RTL itself.

## Noise terms (estimates from .noise: ngspice has no periodic noise analysis)
Each ring gets, per period:
- a white period jitter from .noise of its starving devices at their bias (thermal and flicker
  above the corner), per stage, weighted by each stage's share of the period;
- a 1/f relative frequency term per ring, integrated from the 64-word record length up;
- **a frequency term common to all stages of that ring and independent between the two rings,
  from .noise of the ring's own bias legs (its NMOS and PMOS leg diodes and the mirror leg) and
  of the `bias` block's output device that feeds it** (second review of the plan, case 1). The legs'
  diodes are much smaller than the sum of the starving devices they drive, so their relative
  flicker power is larger, and it moves every stage of that ring together: it does not cancel
  between the rings and must not be left out of the model.

The noiseless transfer is the model with every noise term set to zero.
