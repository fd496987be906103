* ==============================================================================================
* starved_inv.sp: current-starved inverter, one stage of the ring
* ==============================================================================================
* starving devices at the legs' L (10 um): W/L sets the current; ring.sp gives every size
.subckt starved_inv VDDA VSS VBP VBN IN OUT
+ wps=1.4u lps=10u ngps=1 wpi=1u lpi=1u wni=1u lni=2u wns=0.42u lns=10u ngns=1
XPS   P1   VBP  VDDA VDDA sg13_lv_pmos w={wps} l={lps} ng={ngps}   $ PMOS starving device
XPI   OUT  IN   P1   VDDA sg13_lv_pmos w={wpi} l={lpi}             $ PMOS inverter device
XNI   OUT  IN   N1   VSS  sg13_lv_nmos w={wni} l={lni}             $ NMOS inverter device
XNS   N1   VBN  VSS  VSS  sg13_lv_nmos w={wns} l={lns} ng={ngns}   $ NMOS starving device
.ends starved_inv
