* ==============================================================================================
* pd_sample.sp: phase detector sampling, data 1 ns or more from clock
* ==============================================================================================
.include ../spice/pd.sp
.include ../spice/lshift.sp

.param va={vdd} vd={vddd}
VPD  vpd  0 {va}              ; the cell's own supply
VDRV vdrv 0 {va}              ; drivers and loads on VDDA
VDD1 vdd1 0 {vd}              ; 1.2 V side of the level shifters

* sources (inverted by the drivers): CK pin rises at ~11.5 ns + k x 100 ns, high 40 ns; Q is
* read 50 ns after each rise, after the fall (the flip-flop is static)
VCKS cks 0 PULSE({va} 0 10n 1n 1n 39n 100n)
* D's offsets from the clock's source edges (ns), each twice, D rising then falling:
*   edge 0: none (D = 0 sets both latches: no .ic, so no inner names)
*   edges 1-20: -20 -2 -1.25 -1.1 -1.0 +1.0 +1.1 +1.25 +2 +20
*   edges 21-24: 1 ns before, then after the falling edge (a race through the master)
VDS  ds  0 PWL(0n {va*1} 90n {va*1} 91n 0 190n 0 191n {va*1} 308n {va*1} 309n 0 408n 0
+ 409n {va*1} 508.75n {va*1} 509.75n 0 608.75n 0 609.75n {va*1} 708.9n {va*1} 709.9n 0 808.9n 0
+ 809.9n {va*1} 909n {va*1} 910n 0 1009n 0 1010n {va*1} 1111n {va*1} 1112n 0 1211n 0
+ 1212n {va*1} 1311.1n {va*1} 1312.1n 0 1411.1n 0 1412.1n {va*1} 1511.25n {va*1} 1512.25n 0
+ 1611.25n 0 1612.25n {va*1} 1712n {va*1} 1713n 0 1812n 0 1813n {va*1} 1930n {va*1} 1931n 0
+ 2030n 0 2031n {va*1} 2149n {va*1} 2150n 0 2249n 0 2250n {va*1} 2351n {va*1} 2352n 0 2451n 0
+ 2452n {va*1})
* 1 ns ramps, rise and fall within 10 %: with 5 ns ramps a falling D edge came 0.15-0.45 ns early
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
* largest step odd (1.97 ns): no step lands a hair before a breakpoint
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
