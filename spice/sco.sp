* ==============================================================================================
* sco.sp: sensor-controlled oscillator, the ring on SENS
* ==============================================================================================
* include starved_inv.sp and ring.sp first
.subckt sco VDDA VSS IREF SENS OUT
XR    VDDA VSS  IREF SENS OUT ring
XSWR  SENS VSS  VSS  VSS  sg13_lv_nmos w=1u l=0.13u    $ Cr switch replica, off: SENS carries LOAD's junction
.ends sco
