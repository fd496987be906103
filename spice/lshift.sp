* lshift: VDDA (0.8-1.0 V) to VDDD (1.08-1.32 V) level shifter of the BBPLL CDC, sg13_lv.
* Cross-coupled PMOS loads on VDDD, NMOS pull-downs driven by IN and by its VDDA-side inverse,
* an output inverter on VDDD.  No static path in either state; the VDDA side only switches one
* small inverter and two gates; the crowbar of the pair is drawn from VDDD.
* Instance parameter inv: 0 (default) OUT follows IN; 1 OUT is the inverse of IN.  inv only swaps
* which pull-down gate sees IN, so IN's load and both edges' paths are the same in either copy.
* The choice is an ngspice .if on inv (as the kit's sg13_lv_nmos does with rfmode).  Caution:
* signoff's schematic reader moves .if/.else/.endif above all devices, so a netlist it rewrites
* holds all four pull-downs (both states shorted); the cell must reach ngspice as written
* (signoff: [[cell]] netlist = "spice/lshift.sp").
*
* Sizing rule: the pull-down must overpower the PMOS it fights at the worst crossing,
* VDDA 0.8 V against VDDD 1.32 V at ss 0 C: NMOS 1.0/0.13 at Vgs 0.8 V gives ~57 uA there,
* PMOS 0.15/1.0 at Vgs -1.32 V ~6.4 uA, so ~9x (the plan asks for 5-10x).  The long, narrow PMOS
* still charges its few-fF node in ~1-2 ns.  NMOS at L = 0.13 um leak least in this kit.
* Measured with bench/ls_char.sp: against VDDD 1.32 V it still switches down to VDDA 0.56 V at
* ss 0 C (0.46 V tt, 0.33 V ff 70 C); delay 1.0-2.3 ns; VDDA side ~1-3 nW at 400 kHz.
* Ports: VDDA VDDD VSS IN OUT
.subckt lshift VDDA VDDD VSS IN OUT inv=0
* --- VDDA side: the inverse of IN for the second pull-down
XMAN inb IN  VSS  VSS  sg13_lv_nmos w=0.30u l=0.13u  ; drives one 1.0/0.13 gate only
XMAP inb IN  VDDA VDDA sg13_lv_pmos w=0.60u l=0.13u
* --- pull-downs: IN pulls x low for inv=0 (OUT = IN), y low for inv=1 (OUT = not IN)
.if (inv == 0)
XMDX  x  IN  VSS  VSS  sg13_lv_nmos w=1.00u l=0.13u  ; 5-10x the PMOS at VDDA 0.8 / VDDD 1.32 V
XMDY  y  inb VSS  VSS  sg13_lv_nmos w=1.00u l=0.13u
.else
XMDXI x  inb VSS  VSS  sg13_lv_nmos w=1.00u l=0.13u
XMDYI y  IN  VSS  VSS  sg13_lv_nmos w=1.00u l=0.13u
.endif
* --- cross-coupled loads on VDDD: long and narrow, so the NMOS wins the fight
XMPX  x  y   VDDD VDDD sg13_lv_pmos w=0.15u l=1.00u
XMPY  y  x   VDDD VDDD sg13_lv_pmos w=0.15u l=1.00u
* --- output inverter on VDDD: OUT = not x
XMON OUT x   VSS  VSS  sg13_lv_nmos w=0.50u l=0.13u  ; a standard-cell pin plus ~10 fF of wire:
XMOP OUT x   VDDD VDDD sg13_lv_pmos w=1.00u l=0.13u  ;   ~1 ns edges at 1.08 V
* --- estimated wire loads inside the cell (removed once drawn)
XCWI inb VSS cparasitic c=0.5f
XCWX x   VSS cparasitic c=0.5f
XCWY y   VSS cparasitic c=0.5f
.ends lshift
