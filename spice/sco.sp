* sco: sensor-controlled oscillator of the BBPLL CDC (IHP SG13G2, sg13_lv, VDDA 0.8-1.0 V, 0-70 C).
*
* Ports: VDDA, VSS; IREF (reference current sunk here, sourced by the bias block's PMOS mirror:
* about 60 nA at tt, 27 C, 35-130 nA over corners and temperature); SENS (the sensor pad, stage
* 1's output); OUT (squared ring output to the phase detector's D and the SCO level shifter).
*
* A 5-stage ring of starved_inv (starved_inv.sp, which osc_pair.sp includes before this file).
* Stage 1 charges and discharges SENS (sensor + pad + ESD, 1.6-2.1 pF) at I_L = 18 x IREF; its
* ramp up to stage 2's threshold is the load-dependent part of the period, T = T0 + K*C. Stage 2
* reads that ramp; stages 3-5 make the rest of the period.
* Rail finisher: once stage 2 has tripped, two series devices (gates N2 and N5) tie SENS to the
* rail it is heading for, until N5 turns stage 1 round. Stage 2 so becomes regenerative (the
* hysteresis the architecture allows for it): the period stays affine in the load (residual of a
* straight-line fit under 0.5 ns over 1.1-2.35 pF, tt), each ramp starts from the rail, and the
* DCO's LOAD rests hard at VSS through the CODE window. The clipping ratio is then 4-10.
* Every starving, inverter, leg and finisher device is the DCO's (dco.sp), one for one: keep
* them equal. "Weight" below is the share of the period that a device's current error moves.
* Ring-to-ring mismatch, equal nominal loads, tt, 30 seeds: sigma 0.92 % (match bench, schematic,
* 2026-12-22).
.subckt sco VDDA VSS IREF SENS OUT
*
* ---- bias legs, this ring's own (DR-6): IREF -> VBN (the IREF node); NMOS leg -> PMOS diode -> VBP
* NMOS diode: 12 x 1.25u/10u in series, W/L 1/96: 60 nA is 5.8 uA/sq, gm/I 10/V at tt, 27 C
* (11/V at ss, 0 C). Weight 1 (every stage current copies it): 150 um2, sigma(VT) 0.32 mV.
XND1  IREF IREF ND1  VSS sg13_lv_nmos w=1.25u l=10u
XND2  ND1  IREF ND2  VSS sg13_lv_nmos w=1.25u l=10u
XND3  ND2  IREF ND3  VSS sg13_lv_nmos w=1.25u l=10u
XND4  ND3  IREF ND4  VSS sg13_lv_nmos w=1.25u l=10u
XND5  ND4  IREF ND5  VSS sg13_lv_nmos w=1.25u l=10u
XND6  ND5  IREF ND6  VSS sg13_lv_nmos w=1.25u l=10u
XND7  ND6  IREF ND7  VSS sg13_lv_nmos w=1.25u l=10u
XND8  ND7  IREF ND8  VSS sg13_lv_nmos w=1.25u l=10u
XND9  ND8  IREF ND9  VSS sg13_lv_nmos w=1.25u l=10u
XND10 ND9  IREF ND10 VSS sg13_lv_nmos w=1.25u l=10u
XND11 ND10 IREF ND11 VSS sg13_lv_nmos w=1.25u l=10u
XND12 ND11 IREF VSS  VSS sg13_lv_nmos w=1.25u l=10u
* NMOS mirror leg: the diode's twin (1:1, its units interleaved with the diode's), 60 nA into
* the PMOS diode. Weight 0.5 (the PMOS starving devices).
XNL1  VBP  IREF NL1  VSS sg13_lv_nmos w=1.25u l=10u
XNL2  NL1  IREF NL2  VSS sg13_lv_nmos w=1.25u l=10u
XNL3  NL2  IREF NL3  VSS sg13_lv_nmos w=1.25u l=10u
XNL4  NL3  IREF NL4  VSS sg13_lv_nmos w=1.25u l=10u
XNL5  NL4  IREF NL5  VSS sg13_lv_nmos w=1.25u l=10u
XNL6  NL5  IREF NL6  VSS sg13_lv_nmos w=1.25u l=10u
XNL7  NL6  IREF NL7  VSS sg13_lv_nmos w=1.25u l=10u
XNL8  NL7  IREF NL8  VSS sg13_lv_nmos w=1.25u l=10u
XNL9  NL8  IREF NL9  VSS sg13_lv_nmos w=1.25u l=10u
XNL10 NL9  IREF NL10 VSS sg13_lv_nmos w=1.25u l=10u
XNL11 NL10 IREF NL11 VSS sg13_lv_nmos w=1.25u l=10u
XNL12 NL11 IREF VSS  VSS sg13_lv_nmos w=1.25u l=10u
* PMOS diode: 4 x 1.55u/10u in series, W/L 0.039: 60 nA is 1.55 uA/sq, gm/I 10/V at tt.
* Weight 0.5: 62 um2, sigma(VT) 0.28 mV.
XPD1 PD1 VBP VDDA VDDA sg13_lv_pmos w=1.55u l=10u
XPD2 PD2 VBP PD1  VDDA sg13_lv_pmos w=1.55u l=10u
XPD3 PD3 VBP PD2  VDDA sg13_lv_pmos w=1.55u l=10u
XPD4 VBP VBP PD3  VDDA sg13_lv_pmos w=1.55u l=10u
* MOS decoupling, 1 pF on VBN (beside 3 pF of leg gates) and 2 pF on VBP: tau = C/gm about 8 us.
* A stage's turn-on moves its starving gate's channel charge (10-20 fC for stage 1), so the
* lines ripple 5-14 mV (ring_char); more cap lowers that only as 1/C and slows the legs. The
* finisher keeps the period affine with this ripple, and no line is shared with the DCO.
XCN VSS  IREF VSS  VSS  sg13_lv_nmos w=10u l=10u
XCP VDDA VBP  VDDA VDDA sg13_lv_pmos w=10u l=10u m=2
*
* ---- ring
* Stage 1 (loaded), I_L = 18 x IREF, 1.08 uA at tt. Starving: PMOS 7.0u/10u (W/L 18x the PMOS
* diode's; 70 um2, sigma(VT) 0.26 mV), NMOS 1.875u/10u (18x; 19 um2, 0.9 mV): each ramp is about
* 0.3 of T at 1.25 pF. Inverter devices 4u/0.5u and 2u/0.5u: they only pass I_L.
X1 VDDA VSS VBP IREF N5 SENS starved_inv wps=7.0u lps=10u wpi=4u lpi=0.5u wni=2u lni=0.5u wns=1.875u lns=10u
* Rail finisher (see above): NMOS pair to VSS while N5 and N2 are high, PMOS pair to VDDA while
* both are low; about 5 kohm, so the node is within 1 mV of the rail about 50 ns after the trip.
* That time does not scale with IREF while the ring's delays do: with half the width the
* CODE window before CLK fell to 20 ns at IREF = 130 nA.
XFN1 SENS N5 FN   VSS  sg13_lv_nmos w=2u l=0.3u
XFN2 FN   N2 VSS  VSS  sg13_lv_nmos w=2u l=0.3u
XFP1 SENS N5 FP   VDDA sg13_lv_pmos w=4u l=0.3u
XFP2 FP   N2 VDDA VDDA sg13_lv_pmos w=4u l=0.3u
* Stage 2 reads the 0.5-0.8 V/us ramp (1 mV of threshold is 1-2 ns of period). Starved at
* 10.8 x IREF (0.65 uA) with only stage 3 and the finisher as load, so its output outruns its
* input (at 3.6 x IREF the transfer bent by 0.3 % FS). Inverter devices 0.6u/6u: weak, so their
* thresholds meet and the crowbar window through which the ramp passes closes (stage 2 drew
* 2.6x less than with 2 um-wide inputs); 3.6 um2 each, sigma(VT) 2.0 mV (NMOS), 1.2 mV (PMOS).
X2 VDDA VSS VBP IREF SENS N2 starved_inv wps=4.2u lps=10u wpi=0.6u lpi=6u wni=0.6u lni=6u wns=1.125u lns=10u
* Stages 3-5: PMOS starving 1.4u/10u (3.6 x IREF, 0.22 uA; 14 um2, 0.6 mV), NMOS 0.42u/10u
* (4.0 x IREF; 4.2 um2, 1.9 mV): with L at the kit's 10 um limit their area follows W/L; each
* transition weighs about 0.07. Inverter devices 1u/2u (NMOS) and 1u/1u (PMOS) read 2-5 V/us
* edges. One 37.5 fF MIM unit per node sets the rest of the period and tracks Cb and Cr over the
* cap corners, so the CODE window and the clipping ratio hold at cap wcs.
X3 VDDA VSS VBP IREF N2 N3 starved_inv wps=1.4u lps=10u wpi=1u lpi=1u wni=1u lni=2u wns=0.42u lns=10u
X4 VDDA VSS VBP IREF N3 N4 starved_inv wps=1.4u lps=10u wpi=1u lpi=1u wni=1u lni=2u wns=0.42u lns=10u
X5 VDDA VSS VBP IREF N4 N5 starved_inv wps=1.4u lps=10u wpi=1u lpi=1u wni=1u lni=2u wns=0.42u lns=10u
XC3 N3 VSS cap_cmim w=5u l=5u
XC4 N4 VSS cap_cmim w=5u l=5u
XC5 N5 VSS cap_cmim w=5u l=5u
*
* ---- replica of the DCO's Cr switch, off, so SENS carries the junction that LOAD sees
XSWR SENS VSS VSS VSS sg13_lv_nmos w=1u l=0.13u
*
* ---- squaring buffer from N3 (N3 falls while SENS rests at VSS; OUT rises then)
* Two starved stages at the rest stages' current take N3's slow edge (their crowbar is bounded
* by their starving current), then a small short-channel inverter gives a fast edge. The 33 fF
* MIM on B1 delays the edge by 35-70 ns (scaling with 1/IREF like the ring), which centres it in
* the window while LOAD rests at VSS (the phase detector's clock-to-Q comes off the later side).
XB1  VDDA VSS VBP IREF N3 B1 starved_inv wps=1.4u lps=10u wpi=0.5u lpi=0.5u wni=0.5u lni=0.5u wns=0.42u lns=10u
XBC  B1 VSS cap_cmim w=4.7u l=4.7u
XB2  VDDA VSS VBP IREF B1 B2 starved_inv wps=1.4u lps=10u wpi=0.5u lpi=0.5u wni=0.5u lni=0.5u wns=0.42u lns=10u
XB3P OUT B2 VDDA VDDA sg13_lv_pmos w=1u   l=0.13u
XB3N OUT B2 VSS  VSS  sg13_lv_nmos w=0.5u l=0.13u
.ends sco
