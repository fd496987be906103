* ==============================================================================================
* dco.sp: digitally controlled oscillator, the ring with switched Cr
* ==============================================================================================
* include starved_inv.sp and ring.sp first
.subckt dco VDDA VSS IREF CODE LOAD CLK
XR    VDDA VSS  IREF LOAD CLK ring
XEP   VDDA LOAD VSS  diodevdd_2kv                      $ replica of the sensor pad's ESD pair
XEN   VDDA LOAD VSS  diodevss_2kv
XCB1  LOAD VSS  cap_cmim w=8.6u l=8.6u                 $ Cb: 9 units of 111 fF = 1.00 pF
XCB2  LOAD VSS  cap_cmim w=8.6u l=8.6u
XCB3  LOAD VSS  cap_cmim w=8.6u l=8.6u
XCB4  LOAD VSS  cap_cmim w=8.6u l=8.6u
XCB5  LOAD VSS  cap_cmim w=8.6u l=8.6u
XCB6  LOAD VSS  cap_cmim w=8.6u l=8.6u
XCB7  LOAD VSS  cap_cmim w=8.6u l=8.6u
XCB8  LOAD VSS  cap_cmim w=8.6u l=8.6u
XCB9  LOAD VSS  cap_cmim w=8.6u l=8.6u
XCR1  LOAD CRB  cap_cmim w=8.6u l=8.6u                 $ Cr: 10 units = 1.11 pF, in at CODE = 1
XCR2  LOAD CRB  cap_cmim w=8.6u l=8.6u                 $ a ratio of counts to Cb
XCR3  LOAD CRB  cap_cmim w=8.6u l=8.6u
XCR4  LOAD CRB  cap_cmim w=8.6u l=8.6u
XCR5  LOAD CRB  cap_cmim w=8.6u l=8.6u
XCR6  LOAD CRB  cap_cmim w=8.6u l=8.6u
XCR7  LOAD CRB  cap_cmim w=8.6u l=8.6u
XCR8  LOAD CRB  cap_cmim w=8.6u l=8.6u
XCR9  LOAD CRB  cap_cmim w=8.6u l=8.6u
XCR10 LOAD CRB  cap_cmim w=8.6u l=8.6u
XSW   CRB  CSW  VSS  VSS  sg13_lv_nmos w=1u   l=0.13u  $ Cr switch: 2.2 kohm at slow_cold, least leak
XCIP  CODEB CODE VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u $ code buffer: the switch gate's own fast edge
XCIN  CODEB CODE VSS  VSS  sg13_lv_nmos w=0.3u l=0.13u
XCSP  CSW  CODEB VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u
XCSN  CSW  CODEB VSS  VSS  sg13_lv_nmos w=0.3u l=0.13u
.ends dco
