* bias: PTAT current reference of the BBPLL CDC (IHP SG13G2, sg13_lv, VDDA 0.8-1.0 V, 0-70 C).
*
* Ports: VDDA, VSS, IREF_S and IREF_D (one PMOS mirror output per ring; each sources about 60 nA
* at tt, 27 C, 0.9 V into the ring's NMOS diode, compliant to 0.6 V at VDDA = 0.8 V).
*
* Core: a weak-inversion beta multiplier.  MP1 (1 unit, diode) and MP2 (8 units, source on R)
* share VBP; with both n-wells on VDDA the source shift of MP2 would be VR = UT*ln(8) = 54 mV in
* pure weak inversion (the body effect cancels the slope factor), so I = VR/R, PTAT over R.  MP1
* sits in moderate inversion, which adds to VR: 68 mV simulated at tt.  An NMOS 1:1 mirror (MN1
* diode on MP2's drain, MN2 back into VBP) closes the loop.  Its gain at the operating point is
* Gm(MP2)/gm(MP1) = 1/(1 + ln 8) = 0.32 in ideal weak inversion, 0.39-0.43 simulated (bias_char
* prints loop_gain).  That is below 1, and |T| only falls with frequency, so the loop settles.
* The spread over the corners is 39 nA (ss, 0.8 V, 0 C, rhigh wcs) to 109 nA (ff, 1.0 V, 70 C,
* bcs): rhigh +-25 %, its -2300 ppm/K and the PTAT term add up.
*
* Why the 1:K pair is PMOS, not NMOS: the loop has no true zero-current state; leakage walks it
* out of the off state.  sg13_lv_nmos leaks about 12 nA per square at VGS = 0 at ff, 70 C (0.8 nA
* at tt), so a first NMOS 1:8 pair (W/L 1 units) started by itself within 10 us at ff, 70 C and
* within 50 us at tt, and a missing start-up branch could not be told.  The PMOS leaks 140-400x
* less; with a W/L 0.4 unit and 3.75 pF on VBP the loop stays off with the branch open for more
* than 1 ms at tt and at ss, 0 C, and about 370 us at ff, 70 C, 1.0 V.  With the branch it is up
* (within 10 %) in 23-47 us at the three corners, 63 us at worst at the crossings.
*
* NMOS mirror and output leg: this kit's NMOS output conductance is high even at L = 40 um
* (about 16 %/V in moderate inversion), so every NMOS whose drain follows VDDA (MN2 on VBP, MN3 on
* VPO) is a self-cascode pair: a long bottom device (w=0.5/finger, l=40) in or near triode under
* a wide top device (w=4/finger, l=10) in saturation, both on VN; MN1 is the same pair as a diode
* so the bottoms of MN1 and MN2 see nearly the same VDS.  That takes the supply sensitivity from
* about 24 %/V to 4.5 %/V.  The PMOS mirror outputs are plain long devices (their output
* conductance is about 2 %/V), as is the output diode MPO.
*
* Outputs: MPS and MPD are long PMOS at W/L 0.1 (gm/I about 14/V at tt): strong enough
* inversion that their VT noise and mismatch move the current little, yet saturated down to
* VSD = 0.2 V (IREF_S falls 0.4 % from 0.3 to 0.6 V at VDDA 0.8 V, ss, 0 C).  Their own noise
* (flicker and thermal) is the only bias noise that differs between the rings, so they get the
* area (360 um2 each).
* The output leg (MN3, MPO) runs at the full current so that VPO, with about 1000 um2 of gate on
* it, settles within the start-up time: core 3 x I, 0.16 uW at tt.
*
* Start-up: MS1 (PMOS, gate X) injects from VDDA into VN while X is low.  MS2, on VBP like MP1,
* charges CX once the loop conducts, which turns MS1 off hard (VSG = 0); after that MS2
* carries only the leakage of MSL (under 0.5 nA).  MSL, an off NMOS, lets X decay when the
* reference stops (brown-out), so the branch injects again.  X starts at VSS from a discharged
* state (power-up from zero).
*
* Sizes are first-cut, schematic-level; no layout yet.  Matching intent: MP1 and the 8 units of
* MP2 as a 3x3 common-centroid array (MP1 in the centre) with dummies; MPS, MPD and MPO
* interdigitated (finger order S D O O D S) on one well; MN1, MN2, MN3 bottoms and tops
* each in one row.  The MIM capacitors sit over the devices.
*
.subckt bias VDDA VSS IREF_S IREF_D
* -- core: 1:8 weak-inversion PMOS pair, rhigh, NMOS self-cascode mirror --
XMP1  VBP    VBP  VDDA VDDA sg13_lv_pmos w=4u  l=10u         $ unit, diode; W/L 0.4: moderate inversion (gm/I 21/V at tt) and a low off-state leak; L=10 for flicker and matching
XMP2  VN     VBP  NR   VDDA sg13_lv_pmos w=32u l=10u ng=8    $ 8 units of MP1, weak inversion (gm/I 30/V); K=8 so VR is large against the pair's offset (sigma about 0.4 mV, 0.6 % of VR)
XR    VDDA   NR   VSS  rhigh w=0.5u l=34u b=9                $ 1.13 Mohm at tt (68 mV at 60 nA simulated; the model trims 0.08 um of width): sets 60 nA; 10 segments of 34 um
XMN1B N1M    VN   VSS  VSS  sg13_lv_nmos w=1u  l=40u ng=2    $ mirror diode, bottom: long, W/L 0.025, near triode under MN1T; low leak
XMN1T VN     VN   N1M  VSS  sg13_lv_nmos w=8u  l=10u ng=2    $ mirror diode, top: wide so it saturates with the bottom near triode (self-cascode)
XMN2B N2M    VN   VSS  VSS  sg13_lv_nmos w=1u  l=40u ng=2    $ mirror output, bottom: copy of MN1B
XMN2T VBP    VN   N2M  VSS  sg13_lv_nmos w=8u  l=10u ng=2    $ mirror output, top: copy of MN1T; shields MN2B from VBP, which follows VDDA
XCP   VBP    VDDA cap_cmim w=50u l=50u                      $ 3.75 pF: holds VBP at VDDA through the ramp while the loop is off (the off state lasts > 300 us at ff, 70 C with the start-up branch open), filters the core's noise
XCN   VN     VSS  cap_cmim w=20u l=20u                      $ 0.6 pF: holds VN at VSS through the ramp; smaller than CP so that the kick charges VN fast
XWBP  VBP    VSS  cparasitic c=5f                           $ VBP wiring to MP2, MN2 and MS2, about 50 um
XWN   VN     VSS  cparasitic c=5f                           $ VN wiring to MN1, MN2, MN3 and MS1, about 50 um
* -- output leg: NMOS self-cascode copy, PMOS diode, two PMOS outputs, all at I --
XMN3B N3M    VN   VSS  VSS  sg13_lv_nmos w=1u  l=40u ng=2    $ copy of MN1B: I
XMN3T VPO    VN   N3M  VSS  sg13_lv_nmos w=8u  l=10u ng=2    $ copy of MN1T; shields MN3B from VPO, which follows VDDA
XMPO  VPO    VPO  VDDA VDDA sg13_lv_pmos w=6u  l=60u ng=2   $ output diode: same as the outputs (2 fingers of 3u, W/L 0.1)
XMPS  IREF_S VPO  VDDA VDDA sg13_lv_pmos w=6u  l=60u ng=2   $ SCO output: W/L 0.1, 360 um2: sigma(IREF_S/IREF_D) 0.20 % at tt, 0.24 % at ss, 0 C, lower flicker (see the header)
XMPD  IREF_D VPO  VDDA VDDA sg13_lv_pmos w=6u  l=60u ng=2   $ DCO output: same as MPS, its own instance (own mismatch)
XWPO  VPO    VSS  cparasitic c=5f                           $ VPO wiring across the interdigitated output devices, about 50 um
* -- start-up: injects into VN only while X is low --
XMS1  VN     X    VDDA VDDA sg13_lv_pmos w=0.15u l=10u      $ injector: about 250 nA at VSG = VDDA (tt), enough to kick 0.6 pF; off (VSG = 0) once X is at VDDA
XMS2  X      VBP  VDDA VDDA sg13_lv_pmos w=2u  l=4u         $ sense: on VBP like MP1 (W/L 0.5 against 0.4), charges CX as soon as the loop conducts
XCX   X      VSS  cap_cmim w=10u l=10u                      $ 0.15 pF: X stays near VSS through the ramp (MS1's gate and MS2's drain couple about 5 % of VDDA)
XMSL  X      VSS  VSS  VSS  sg13_lv_nmos w=0.15u l=40u      $ off NMOS: leaks under 1 pA (ss, 0 C) to 0.4 nA (ff, 70 C, 1.0 V), so X falls again if the loop stops; MS2 outruns it by 100x when running
.ends bias
