* starved_inv: current-starved inverter, one stage of the SCO and DCO rings (IHP SG13G2, sg13_lv).
*
* Ports: VDDA, VSS, VBP (gate of the PMOS starving device, from the ring's PMOS leg diode),
* VBN (gate of the NMOS starving device, the ring's NMOS diode), IN, OUT.
* The starving devices copy the leg diodes (same L per unit, 10 um), so their W/L against the
* diodes' sets the stage current and their area its matching; the inverter devices only pass
* that current and set the stage's threshold. Each instance states all four sizes with its
* reasons (sco.sp, dco.sp); the defaults are those of a slow stage of the rest of the ring.
* Junction areas are left to the kit (computed from w, l, ng).
.subckt starved_inv VDDA VSS VBP VBN IN OUT
+ wps=1.4u lps=10u ngps=1 wpi=1u lpi=1u wni=1u lni=2u wns=0.42u lns=10u ngns=1
XPS P1  VBP VDDA VDDA sg13_lv_pmos w={wps} l={lps} ng={ngps}    $ PMOS starving device
XPI OUT IN  P1   VDDA sg13_lv_pmos w={wpi} l={lpi}              $ PMOS inverter device
XNI OUT IN  N1   VSS  sg13_lv_nmos w={wni} l={lni}              $ NMOS inverter device
XNS N1  VBN VSS  VSS  sg13_lv_nmos w={wns} l={lns} ng={ngns}    $ NMOS starving device
.ends starved_inv
