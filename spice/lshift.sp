* ==============================================================================================
* lshift.sp: VDDA to VDDD level shifter, optionally inverting
* ==============================================================================================
.subckt lshift VDDA VDDD VSS IN OUT inv=0
XMAN  inb  IN   VSS  VSS  sg13_lv_nmos w=0.30u l=0.13u   ; IN's inverse: drives one pull-down gate
XMAP  inb  IN   VDDA VDDA sg13_lv_pmos w=0.60u l=0.13u
* .if on inv, as the kit's rfmode: this file must reach ngspice as written
.if (inv == 0)
XMDX  x    IN   VSS  VSS  sg13_lv_nmos w=1.00u l=0.13u   ; pull-downs: 9x the PMOS they fight at
XMDY  y    inb  VSS  VSS  sg13_lv_nmos w=1.00u l=0.13u   ; VDDA 0.8 V against VDDD 1.32 V, ss 0 C
.else
XMDXI x    inb  VSS  VSS  sg13_lv_nmos w=1.00u l=0.13u   ; (inv = 1: the same, inputs swapped)
XMDYI y    IN   VSS  VSS  sg13_lv_nmos w=1.00u l=0.13u
.endif
XMPX  x    y    VDDD VDDD sg13_lv_pmos w=0.15u l=1.00u   ; cross-coupled loads: long and narrow,
XMPY  y    x    VDDD VDDD sg13_lv_pmos w=0.15u l=1.00u   ; so the NMOS wins the fight
XMON  OUT  x    VSS  VSS  sg13_lv_nmos w=0.50u l=0.13u   ; output inverter: a standard-cell pin and
XMOP  OUT  x    VDDD VDDD sg13_lv_pmos w=1.00u l=0.13u   ; ~10 fF of wire, ~1 ns edges at 1.08 V
XCWI  inb  VSS  cparasitic c=0.5f                        ; wire estimates inside the cell (until drawn)
XCWX  x    VSS  cparasitic c=0.5f
XCWY  y    VSS  cparasitic c=0.5f
.ends lshift
