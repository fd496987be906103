* ==============================================================================================
* ring.sp: the matched current-starved ring oscillator
* ==============================================================================================
* include starved_inv.sp first
.subckt ring VDDA VSS IREF N1 OUT
* ---- bias legs (DR-6: each ring its own): IREF -> NMOS diode; mirror leg -> PMOS diode -> VBP
XND1  IREF IREF ND1  VSS  sg13_lv_nmos w=1.25u l=10u   $ NMOS diode, 12 in series: W/L 1/96, gm/I 10/V
XND2  ND1  IREF ND2  VSS  sg13_lv_nmos w=1.25u l=10u   $ weight 1 in the period, 150 um2 in all
XND3  ND2  IREF ND3  VSS  sg13_lv_nmos w=1.25u l=10u
XND4  ND3  IREF ND4  VSS  sg13_lv_nmos w=1.25u l=10u
XND5  ND4  IREF ND5  VSS  sg13_lv_nmos w=1.25u l=10u
XND6  ND5  IREF ND6  VSS  sg13_lv_nmos w=1.25u l=10u
XND7  ND6  IREF ND7  VSS  sg13_lv_nmos w=1.25u l=10u
XND8  ND7  IREF ND8  VSS  sg13_lv_nmos w=1.25u l=10u
XND9  ND8  IREF ND9  VSS  sg13_lv_nmos w=1.25u l=10u
XND10 ND9  IREF ND10 VSS  sg13_lv_nmos w=1.25u l=10u
XND11 ND10 IREF ND11 VSS  sg13_lv_nmos w=1.25u l=10u
XND12 ND11 IREF VSS  VSS  sg13_lv_nmos w=1.25u l=10u
XNL1  VBP  IREF NL1  VSS  sg13_lv_nmos w=1.25u l=10u   $ mirror leg: the diode's twin, interleaved
XNL2  NL1  IREF NL2  VSS  sg13_lv_nmos w=1.25u l=10u   $ weight 0.5 (the PMOS starving side)
XNL3  NL2  IREF NL3  VSS  sg13_lv_nmos w=1.25u l=10u
XNL4  NL3  IREF NL4  VSS  sg13_lv_nmos w=1.25u l=10u
XNL5  NL4  IREF NL5  VSS  sg13_lv_nmos w=1.25u l=10u
XNL6  NL5  IREF NL6  VSS  sg13_lv_nmos w=1.25u l=10u
XNL7  NL6  IREF NL7  VSS  sg13_lv_nmos w=1.25u l=10u
XNL8  NL7  IREF NL8  VSS  sg13_lv_nmos w=1.25u l=10u
XNL9  NL8  IREF NL9  VSS  sg13_lv_nmos w=1.25u l=10u
XNL10 NL9  IREF NL10 VSS  sg13_lv_nmos w=1.25u l=10u
XNL11 NL10 IREF NL11 VSS  sg13_lv_nmos w=1.25u l=10u
XNL12 NL11 IREF VSS  VSS  sg13_lv_nmos w=1.25u l=10u
XPD1  PD1  VBP  VDDA VDDA sg13_lv_pmos w=1.55u l=10u   $ PMOS diode, 4 in series: W/L 0.039, gm/I 10/V
XPD2  PD2  VBP  PD1  VDDA sg13_lv_pmos w=1.55u l=10u
XPD3  PD3  VBP  PD2  VDDA sg13_lv_pmos w=1.55u l=10u
XPD4  VBP  VBP  PD3  VDDA sg13_lv_pmos w=1.55u l=10u
XCN   VSS  IREF VSS  VSS  sg13_lv_nmos w=10u l=10u     $ 1 pF on IREF: a stage's kick moves it < 0.1 %
XCP   VDDA VBP  VDDA VDDA sg13_lv_pmos w=10u l=10u m=2 $ 2 pF on VBP
* ---- stage 1            PMOS starving     inverter P        inverter N        NMOS starving
X1 VDDA VSS VBP IREF N5 N1 starved_inv wps=7.0u lps=10u wpi=4u   lpi=0.5u wni=2u   lni=0.5u wns=1.875u lns=10u  $ 18 x IREF into N1
* ---- rail finisher: ties N1 to the rail it heads for once stage 2 has tripped
XFN1  N1   N5   FN   VSS  sg13_lv_nmos w=2u l=0.3u       $ about 5 kohm: N1 within 1 mV of VSS 50 ns on
XFN2  FN   N2   VSS  VSS  sg13_lv_nmos w=2u l=0.3u
XFP1  N1   N5   FP   VDDA sg13_lv_pmos w=4u l=0.3u
XFP2  FP   N2   VDDA VDDA sg13_lv_pmos w=4u l=0.3u
* ---- stages 2-5 and the rest-of-ring MIM units
X2 VDDA VSS VBP IREF N1 N2 starved_inv wps=4.2u lps=10u wpi=0.6u lpi=6u   wni=0.6u lni=6u   wns=1.125u lns=10u  $ 10.8 x; weak inputs read the ramp
X3 VDDA VSS VBP IREF N2 N3 starved_inv wps=1.4u lps=10u wpi=1u   lpi=1u   wni=1u   lni=2u   wns=0.42u  lns=10u  $ 3.6 / 4.0 x IREF
X4 VDDA VSS VBP IREF N3 N4 starved_inv wps=1.4u lps=10u wpi=1u   lpi=1u   wni=1u   lni=2u   wns=0.42u  lns=10u
X5 VDDA VSS VBP IREF N4 N5 starved_inv wps=1.4u lps=10u wpi=1u   lpi=1u   wni=1u   lni=2u   wns=0.42u  lns=10u
XC3   N3   VSS  cap_cmim w=5u l=5u                        $ 37.5 fF: the rest of the period, tracks Cb, Cr
XC4   N4   VSS  cap_cmim w=5u l=5u
XC5   N5   VSS  cap_cmim w=5u l=5u
* ---- squaring buffer from N3 (OUT rises while N1 rests at VSS)
XB1 VDDA VSS VBP IREF N3 B1 starved_inv wps=1.4u lps=10u wpi=0.5u lpi=0.5u wni=0.5u lni=0.5u wns=0.42u lns=10u  $ starved: bounded crowbar
XBC   B1   VSS  cap_cmim w=4.7u l=4.7u                    $ 33 fF: centres OUT in the LOAD-at-VSS window
XB2 VDDA VSS VBP IREF B1 B2 starved_inv wps=1.4u lps=10u wpi=0.5u lpi=0.5u wni=0.5u lni=0.5u wns=0.42u lns=10u
XB3P  OUT  B2   VDDA VDDA sg13_lv_pmos w=1u   l=0.13u     $ fast edge to the phase detector and shifter
XB3N  OUT  B2   VSS  VSS  sg13_lv_nmos w=0.5u l=0.13u
.ends ring
