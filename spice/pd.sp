* ==============================================================================================
* pd.sp: phase detector, static master-slave flip-flop on CK's rise
* ==============================================================================================
.subckt pd VDDA VSS D CK Q QB
* --- inner clock and data inverse
XCKN  CKB CK   VSS  VSS  sg13_lv_nmos w=0.40u l=0.13u   ; CKB: the master's two gates
XCKP  CKB CK   VDDA VDDA sg13_lv_pmos w=0.40u l=0.13u   ; weak PMOS: low trip, CKB rises late
XDN   DB  D    VSS  VSS  sg13_lv_nmos w=0.30u l=0.13u   ; DB: one gate pair (RM); D sees 2 pairs
XDP   DB  D    VDDA VDDA sg13_lv_pmos w=0.60u l=0.13u
* --- master gates SM = nand(D, CKB), RM = nand(DB, CKB): CKB next to the output (it opens them)
XG1PA SM  CKB  VDDA VDDA sg13_lv_pmos w=0.50u l=0.13u   ; gates: drive one latch input pair each
XG1PB SM  D    VDDA VDDA sg13_lv_pmos w=0.50u l=0.13u
XG1NA SM  CKB  G1   VSS  sg13_lv_nmos w=0.50u l=0.13u   ; two in series: wider than the inverters
XG1NB G1  D    VSS  VSS  sg13_lv_nmos w=0.50u l=0.13u
XG2PA RM  CKB  VDDA VDDA sg13_lv_pmos w=0.50u l=0.13u
XG2PB RM  DB   VDDA VDDA sg13_lv_pmos w=0.50u l=0.13u
XG2NA RM  CKB  G2   VSS  sg13_lv_nmos w=0.50u l=0.13u
XG2NB G2  DB   VSS  VSS  sg13_lv_nmos w=0.50u l=0.13u
* --- master latch QM = nand(SM, QMB), QMB = nand(RM, QM): cross-coupled devices at the rail
XM1PA QM  SM   VDDA VDDA sg13_lv_pmos w=0.60u l=0.13u   ; set input: minimum length, fast
XM1PB QM  QMB  VDDA VDDA sg13_lv_pmos w=0.60u l=0.25u   ; cross PMOS: L=0.25, most current at VDD/2
XM1NA QM  SM   M1   VSS  sg13_lv_nmos w=0.60u l=0.13u   ; fully on while the latch holds
XM1NB M1  QMB  VSS  VSS  sg13_lv_nmos w=0.60u l=0.35u   ; cross NMOS: L=0.35 (reverse short-channel)
XM2PA QMB RM   VDDA VDDA sg13_lv_pmos w=0.60u l=0.13u
XM2PB QMB QM   VDDA VDDA sg13_lv_pmos w=0.60u l=0.25u
XM2NA QMB RM   M2   VSS  sg13_lv_nmos w=0.60u l=0.13u
XM2NB M2  QM   VSS  VSS  sg13_lv_nmos w=0.60u l=0.35u
* --- slave gates SS = nand(QM, CK), RS = nand(QMB, CK): small, they load the master's nodes
XG3PA SS  CK   VDDA VDDA sg13_lv_pmos w=0.80u l=0.13u   ; wide: SS, RS rise early as CK falls
XG3PB SS  QM   VDDA VDDA sg13_lv_pmos w=0.40u l=0.13u
XG3NA SS  CK   G3   VSS  sg13_lv_nmos w=0.40u l=0.13u   ; CK next to the output: it opens the slave
XG3NB G3  QM   VSS  VSS  sg13_lv_nmos w=0.40u l=0.13u   ; 0.13 um: off at a metastable QM (0.36 V)
XG4PA RS  CK   VDDA VDDA sg13_lv_pmos w=0.80u l=0.13u
XG4PB RS  QMB  VDDA VDDA sg13_lv_pmos w=0.40u l=0.13u
XG4NA RS  CK   G4   VSS  sg13_lv_nmos w=0.40u l=0.13u
XG4NB G4  QMB  VSS  VSS  sg13_lv_nmos w=0.40u l=0.13u
* --- slave latch QS = nand(SS, QSB), QSB = nand(RS, QS): follows a decided master, no regeneration
XS1PA QS  SS   VDDA VDDA sg13_lv_pmos w=0.50u l=0.13u   ; drives QB's inverter and QSB's gate pair
XS1PB QS  QSB  VDDA VDDA sg13_lv_pmos w=0.50u l=0.13u
XS1NA QS  SS   S1   VSS  sg13_lv_nmos w=0.50u l=0.13u
XS1NB S1  QSB  VSS  VSS  sg13_lv_nmos w=0.50u l=0.13u
XS2PA QSB RS   VDDA VDDA sg13_lv_pmos w=0.50u l=0.13u   ; drives Q's inverter and QS's gate pair
XS2PB QSB QS   VDDA VDDA sg13_lv_pmos w=0.50u l=0.13u
XS2NA QSB RS   S2   VSS  sg13_lv_nmos w=0.50u l=0.13u
XS2NB S2  QS   VSS  VSS  sg13_lv_nmos w=0.50u l=0.13u
* --- outputs: inverters keep the code's load (code buffer, level shifter, wire) off the latch
XQN   Q   QSB  VSS  VSS  sg13_lv_nmos w=0.40u l=0.13u   ; ~30 fF on Q: edges ~1 ns at ss 0.8 V
XQP   Q   QSB  VDDA VDDA sg13_lv_pmos w=0.80u l=0.13u
XBN   QB  QS   VSS  VSS  sg13_lv_nmos w=0.30u l=0.13u   ; QB: spare complement, light load expected
XBP   QB  QS   VDDA VDDA sg13_lv_pmos w=0.60u l=0.13u
.ends pd
