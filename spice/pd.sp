* pd: phase detector of the BBPLL CDC; a static edge-triggered D flip-flop (rising edge).
* D = SCO_OUT, CK = CLK (DCO), Q = CODE.  VDDA 0.8-1.0 V, sg13_lv, 0-70 C, tt/ss/ff.
*
* Six NAND gates in the classic edge-triggered arrangement (three set-reset latches):
*   N1 = nand(N4, N2)    N2 = nand(N1, CK)    N3 = nand(N2, CK, N4)    N4 = nand(N3, D)
*   QI = nand(N2, QBI)   QBI = nand(QI, N3)   Q = not QBI, QB = not QI
* While CK is low N2 = N3 = 1 and the output latch holds; on the rising edge one of N2, N3 falls
* and sets the output latch; while CK is high, or as it falls, D no longer reaches the output.
* Why not a master-slave with transmission gates: locked, the SCO's other edge lands near the
* falling edge of CK, and a master-slave whose clock phases overlap for an inverter delay let
* that edge race through to Q (the code then moved while the DCO's loaded node was up).  Here no
* clock phase is derived, so there is no overlap, and every node is driven at all times.
* Near lock D lands on the rising edge every cycle; N1/N2 or N3/N4 may start metastable, and
* they resolve as cross-coupled NAND pairs within the 50 ns window.
*
* Sizing: speed is of no concern at 400 kHz; what counts is regeneration at ss, 0 C, 0.8 V, where
* the gates sit near threshold.  In this kit an NMOS at L = 0.35 um carries far more current near
* threshold than at 0.13 um (reverse short-channel effect), so the latch devices use NMOS 0.6/0.35
* (two or three in series) and PMOS 0.8/0.25; the output inverters are minimum length, where the
* NMOS leaks least.  Power is the gates' C V^2 f: about 0.01 uW at 400 kHz.
* Ports: VDDA VSS D CK Q QB
.subckt pd VDDA VSS D CK Q QB
* --- N1 = nand(N4, N2)
XP1A N1 N4 VDDA VDDA sg13_lv_pmos w=0.8u l=0.25u   ; latch PMOS: wide, L=0.25 for current near VT
XP1B N1 N2 VDDA VDDA sg13_lv_pmos w=0.8u l=0.25u
XN1A N1 N4 S1   VSS  sg13_lv_nmos w=0.6u l=0.35u   ; latch NMOS: L=0.35 (reverse short-channel effect)
XN1B S1 N2 VSS  VSS  sg13_lv_nmos w=0.6u l=0.35u
* --- N2 = nand(N1, CK)
XP2A N2 N1 VDDA VDDA sg13_lv_pmos w=0.8u l=0.25u
XP2B N2 CK VDDA VDDA sg13_lv_pmos w=0.8u l=0.25u
XN2A N2 N1 S2   VSS  sg13_lv_nmos w=0.6u l=0.35u
XN2B S2 CK VSS  VSS  sg13_lv_nmos w=0.6u l=0.35u   ; clock device at the rail: N2 falls as CK rises
* --- N3 = nand(N2, CK, N4)
XP3A N3 N2 VDDA VDDA sg13_lv_pmos w=0.8u l=0.25u
XP3B N3 CK VDDA VDDA sg13_lv_pmos w=0.8u l=0.25u
XP3C N3 N4 VDDA VDDA sg13_lv_pmos w=0.8u l=0.25u
XN3A N3 N2 S3A  VSS  sg13_lv_nmos w=0.9u l=0.35u   ; three in series: 1.5x wider
XN3B S3A N4 S3B VSS  sg13_lv_nmos w=0.9u l=0.35u
XN3C S3B CK VSS VSS  sg13_lv_nmos w=0.9u l=0.35u
* --- N4 = nand(N3, D)
XP4A N4 N3 VDDA VDDA sg13_lv_pmos w=0.8u l=0.25u
XP4B N4 D  VDDA VDDA sg13_lv_pmos w=0.8u l=0.25u
XN4A N4 N3 S4   VSS  sg13_lv_nmos w=0.6u l=0.35u
XN4B S4 D  VSS  VSS  sg13_lv_nmos w=0.6u l=0.35u   ; D sees two gates only
* --- output latch: QI = nand(N2, QBI), QBI = nand(QI, N3)
XP5A QI  N2  VDDA VDDA sg13_lv_pmos w=0.8u l=0.25u
XP5B QI  QBI VDDA VDDA sg13_lv_pmos w=0.8u l=0.25u
XN5A QI  N2  S5   VSS  sg13_lv_nmos w=0.6u l=0.35u
XN5B S5  QBI VSS  VSS  sg13_lv_nmos w=0.6u l=0.35u
XP6A QBI QI  VDDA VDDA sg13_lv_pmos w=0.8u l=0.25u
XP6B QBI N3  VDDA VDDA sg13_lv_pmos w=0.8u l=0.25u
XN6A QBI QI  S6   VSS  sg13_lv_nmos w=0.6u l=0.35u
XN6B S6  N3  VSS  VSS  sg13_lv_nmos w=0.6u l=0.35u
* --- outputs: inverters keep the code's load (CODE buffer, level shifter, wire) off the latch
XMQN Q   QBI VSS  VSS  sg13_lv_nmos w=0.40u l=0.13u  ; ~30 fF on Q: edges ~1-2 ns at ss 0.8 V
XMQP Q   QBI VDDA VDDA sg13_lv_pmos w=0.80u l=0.13u
XMBN QB  QI  VSS  VSS  sg13_lv_nmos w=0.30u l=0.13u  ; QB: spare complement, light load expected
XMBP QB  QI  VDDA VDDA sg13_lv_pmos w=0.60u l=0.13u
* --- estimated wire loads inside the cell (removed once drawn)
XCW1 N1  VSS cparasitic c=0.5f
XCW2 N2  VSS cparasitic c=1.0f   ; N2 and N3 run to the output latch
XCW3 N3  VSS cparasitic c=1.0f
XCW4 N4  VSS cparasitic c=0.5f
XCW5 QI  VSS cparasitic c=0.5f
XCW6 QBI VSS cparasitic c=0.5f
XCW7 CK  VSS cparasitic c=1.0f   ; the clock line runs the cell's length
.ends pd
