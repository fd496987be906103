pd sampling: data edges 1 ns or more either side of the rising clock edge, both polarities
* The phase detector alone (row pd_function of signoff/pd.toml).  CK and D come from 1 ns source
* ramps through inverters of kit devices (NMOS 0.15/0.5, PMOS 0.7/0.5: pin edges 1-2.4 ns, 10-90%,
* rise and fall within 10%, so a data edge keeps its offset to the clock edge at the pins whichever
* way it moves; with 5 ns ramps a falling D edge came 0.15-0.45 ns early), each pin
* loaded as in the converter: the level shifter that taps it and 15 fF of wire (cdc.sp).  Q
* carries the converter's load: the DCO's code buffer (0.6/0.3 at 0.13 um, its output on the
* switch buffer's gates), the BS level shifter and 20 fF of wire.
* Clock: 100 ns period, high 40 ns (the flip-flop is static; the master decides during the high
* phase, and Q is read at 50 ns, after the falling edge).  25 rising edges (sources at 10 ns +
* k x 100 ns); D moves once near each, at these offsets from the clock's source edge (ns), each
* twice in a row so that D rises at one edge and falls at the next:
*   edge 0: none (D = 0: sets both latches; no .ic, so the extracted cell needs no inner names)
*   edges 1-20: -20 -2 -1.25 -1.1 -1.0 +1.0 +1.1 +1.25 +2 +20 (D settled before / moving after)
*   edges 21-24: D moves 1 ns before (21, 22) and 1 ns after (23, 24) the falling clock edge,
*                so a race through the master at the falling edge shows at the 50 ns sample
* bench/pd_sample_post.py reads the pins, takes each sample at the clock's 50% crossing, counts
* the errors (Q at 50 ns not within 10% of VDDA of the rail of D's level at the edge), checks
* that every sample's data edge is at least 1 ns from the clock edge at the pins (the closer ones
* are listed and left out) and that each polarity and side has a sample within 1.0-1.3 ns.
* Largest step an odd value (1.97 ns): no step lands a hair before a source's breakpoint.
.include ../spice/pd.sp
.include ../spice/lshift.sp

.param va={vdd} vd={vddd}
VPD  vpd  0 {va}              ; the cell's own supply
VDRV vdrv 0 {va}              ; drivers and loads on VDDA
VDD1 vdd1 0 {vd}              ; 1.2 V side of the level shifters

* sources (inverted by the drivers): CK pin rises at ~11.5 ns + k x 100 ns
VCKS cks 0 PULSE({va} 0 10n 1n 1n 39n 100n)
VDS  ds  0 PWL(0n {va*1} 90n {va*1} 91n 0 190n 0 191n {va*1} 308n {va*1} 309n 0 408n 0
+ 409n {va*1} 508.75n {va*1} 509.75n 0 608.75n 0 609.75n {va*1} 708.9n {va*1} 709.9n 0 808.9n 0
+ 809.9n {va*1} 909n {va*1} 910n 0 1009n 0 1010n {va*1} 1111n {va*1} 1112n 0 1211n 0
+ 1212n {va*1} 1311.1n {va*1} 1312.1n 0 1411.1n 0 1412.1n {va*1} 1511.25n {va*1} 1512.25n 0
+ 1611.25n 0 1612.25n {va*1} 1712n {va*1} 1713n 0 1812n 0 1813n {va*1} 1930n {va*1} 1931n 0
+ 2030n 0 2031n {va*1} 2149n {va*1} 2150n 0 2249n 0 2250n {va*1} 2351n {va*1} 2352n 0 2451n 0
+ 2452n {va*1})
XCN  ck cks 0    0    sg13_lv_nmos w=0.15u l=0.50u   ; weak: 1-2.4 ns edges at the pins
XCP  ck cks vdrv vdrv sg13_lv_pmos w=0.70u l=0.50u
XDN  d  ds  0    0    sg13_lv_nmos w=0.15u l=0.50u
XDP  d  ds  vdrv vdrv sg13_lv_pmos w=0.70u l=0.50u

XDUT vpd 0 d ck q qb pd

* loads as in the converter (cdc.sp, dco.sp)
XLC  vdrv vdd1 0 ck lsc  lshift inv=1   ; clock shifter on CLK_A
XLD  vdrv vdd1 0 d  lsd  lshift inv=0   ; SCO shifter on SCO_A
XLQ  vdrv vdd1 0 q  lsq  lshift inv=0   ; BS shifter on CODE
XBP  cb  q   vdrv vdrv sg13_lv_pmos w=0.60u l=0.13u  ; DCO code buffer
XBN  cb  q   0    0    sg13_lv_nmos w=0.30u l=0.13u
XSP  csw cb  vdrv vdrv sg13_lv_pmos w=0.60u l=0.13u  ; its switch buffer
XSN  csw cb  0    0    sg13_lv_nmos w=0.30u l=0.13u
XWQ  q   0 cparasitic c=20f
XWC  ck  0 cparasitic c=15f
XWD  d   0 cparasitic c=15f
XWQB qb  0 cparasitic c=2f

.control
set wall0 = `date +%s`
save time v(ck) v(d) v(q) v(vpd)
tran 0.1n 2470n 0 1.97n
rusage time
set wr_singlescale
set wr_vecnames
wrdata pd_sample.txt v(ck) v(d) v(q) v(vpd)
set wall1 = `date +%s`
let wall = $wall1 - $wall0
echo "wall_s = $&wall"
.endc
.end
