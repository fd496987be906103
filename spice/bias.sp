* ==============================================================================================
* bias.sp: PTAT current reference, one mirrored output per ring
* ==============================================================================================
.subckt bias VDDA VSS IREF_S IREF_D
* -- core ----------------------------------------------------------------------------------------
XMP1    VBP    VBP  VDDA VDDA sg13_lv_pmos w=4u    l=10u         $ unit diode: W/L 0.4, low off-state leak
XMP2    VN     VBP  NR   VDDA sg13_lv_pmos w=32u   l=10u ng=8    $ 8 units, weak inversion: VR = UT ln 8 + ...
XR      VDDA   NR   VSS  rhigh w=0.5u l=34u b=9                  $ 1.13 Mohm: 68 mV over it sets 60 nA
XMN1T   VN     VN   N1M  VSS  sg13_lv_nmos w=8u    l=10u ng=2    $ mirror diode, top: saturated (self-cascode)
XMN1B   N1M    VN   VSS  VSS  sg13_lv_nmos w=0.25u l=10u         $ mirror diode, bottom: W/L 0.025, near triode
XMN2T   VBP    VN   N2M  VSS  sg13_lv_nmos w=8u    l=10u ng=2    $ mirror output, top: shields the bottom from VBP
XMN2B   N2M    VN   VSS  VSS  sg13_lv_nmos w=0.25u l=10u         $ mirror output, bottom: copy of MN1B
XCP     VBP    VDDA cap_cmim w=50u l=50u                         $ 3.75 pF: VBP held at VDDA while off; filter
XCN     VN     VSS  cap_cmim w=20u l=20u                         $ 0.6 pF: VN held at VSS through the ramp
XWBP    VBP    VSS  cparasitic c=5f                              $ wire estimate, about 50 um (until drawn)
XWN     VN     VSS  cparasitic c=5f                              $ wire estimate, about 50 um (until drawn)
* -- output leg and outputs, all at I ------------------------------------------------------------
XMN3T   VPO    VN   N3M  VSS  sg13_lv_nmos w=8u    l=10u ng=2    $ output leg, top: shields the bottom from VPO
XMN3B   N3M    VN   VSS  VSS  sg13_lv_nmos w=0.25u l=10u         $ output leg, bottom: copy of MN1B, I
XMPO1   PO1    VPO  VDDA VDDA sg13_lv_pmos w=6u    l=10u ng=2    $ output diode: the outputs' units, ratio 1
XMPO2   PO2    VPO  PO1  VDDA sg13_lv_pmos w=6u    l=10u ng=2    $ in geometry (one 1u/10u of equal W/L: 54 nA)
XMPO3   PO3    VPO  PO2  VDDA sg13_lv_pmos w=6u    l=10u ng=2
XMPO4   PO4    VPO  PO3  VDDA sg13_lv_pmos w=6u    l=10u ng=2
XMPO5   PO5    VPO  PO4  VDDA sg13_lv_pmos w=6u    l=10u ng=2
XMPO6   VPO    VPO  PO5  VDDA sg13_lv_pmos w=6u    l=10u ng=2
XMPS1   PS1    VPO  VDDA VDDA sg13_lv_pmos w=6u    l=10u ng=2    $ SCO output: 6 in series, W/L 0.1, 360 um2
XMPS2   PS2    VPO  PS1  VDDA sg13_lv_pmos w=6u    l=10u ng=2    $ the bias's only devices that differ by ring
XMPS3   PS3    VPO  PS2  VDDA sg13_lv_pmos w=6u    l=10u ng=2
XMPS4   PS4    VPO  PS3  VDDA sg13_lv_pmos w=6u    l=10u ng=2
XMPS5   PS5    VPO  PS4  VDDA sg13_lv_pmos w=6u    l=10u ng=2
XMPS6   IREF_S VPO  PS5  VDDA sg13_lv_pmos w=6u    l=10u ng=2
XMPD1   PD1    VPO  VDDA VDDA sg13_lv_pmos w=6u    l=10u ng=2    $ DCO output: as MPS, its own instances
XMPD2   PD2    VPO  PD1  VDDA sg13_lv_pmos w=6u    l=10u ng=2
XMPD3   PD3    VPO  PD2  VDDA sg13_lv_pmos w=6u    l=10u ng=2
XMPD4   PD4    VPO  PD3  VDDA sg13_lv_pmos w=6u    l=10u ng=2
XMPD5   PD5    VPO  PD4  VDDA sg13_lv_pmos w=6u    l=10u ng=2
XMPD6   IREF_D VPO  PD5  VDDA sg13_lv_pmos w=6u    l=10u ng=2
XWPO    VPO    VSS  cparasitic c=5f                              $ wire estimate, about 50 um (until drawn)
* -- start-up: injects into VN while X is low ----------------------------------------------------
XMS1    VN     X    VDDA VDDA sg13_lv_pmos w=0.15u l=10u         $ injector: about 250 nA, kicks 0.6 pF
XMS2    X      VBP  VDDA VDDA sg13_lv_pmos w=2u    l=4u          $ sense: charges CX once the loop conducts
XCX     X      VSS  cap_cmim w=10u l=10u                         $ 0.15 pF: X stays low through the ramp
* -- dip latch (R2-8): pulls X to VSS when VDDA dips; draws nothing while the core runs -----------
XMH1    HM     G    VDDA H    sg13_lv_pmos w=0.15u l=10u         $ holds H at VDDA while G is low; weak and
XMH2    H      G    HM   H    sg13_lv_pmos w=0.15u l=10u         $ in series: H keeps its level as VDDA falls
XCH     H      VSS  cap_cmim w=20u l=20u                         $ 0.6 pF: VDDA's level before the dip
XMD     G      VDDA H    H    sg13_lv_pmos w=10u   l=0.5u        $ dip sense: on once VDDA is 0.3 V below H
XCG     G      VSS  cap_cmim w=10u l=10u                         $ 0.15 pF: G holds 10-20 us after the dip
XMR     X      G    VSS  VSS  sg13_lv_nmos w=1u    l=10u         $ X reset, against MS2 on a recovering core
XMC1    G      VN   GC1  VSS  sg13_lv_nmos w=0.15u l=10u         $ G clear: about I/5 once the core runs,
XMC2    GC1    VN   GC2  VSS  sg13_lv_nmos w=0.15u l=10u         $ 4 in series; a weak core draws less
XMC3    GC2    VN   GC3  VSS  sg13_lv_nmos w=0.15u l=10u
XMC4    GC3    VN   VSS  VSS  sg13_lv_nmos w=0.15u l=10u
.ends bias
