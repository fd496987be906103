* sco: sensor-controlled oscillator of the BBPLL CDC.
* Ports: VDDA VSS IREF (from the bias block's IREF_S) SENS (the sensor pad, stage 1's load) OUT
* The matched ring (ring.sp) with SENS as its stage-1 node, plus what the dco has on LOAD and
* the sensor pad lacks: a replica of the dco's Cr switch, off.  Include starved_inv.sp and ring.sp first.
.subckt sco VDDA VSS IREF SENS OUT
XR    VDDA VSS  IREF SENS OUT ring
XSWR  SENS VSS  VSS  VSS  sg13_lv_nmos w=1u l=0.13u    $ Cr switch replica, off: SENS carries LOAD's junction
.ends sco
