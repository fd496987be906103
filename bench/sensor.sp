* ==============================================================================================
* sensor.sp: bench model of the external capacitive pressure sensor
* ==============================================================================================
* an open sensor is cs=1f (a lead stub)
.subckt sensor PAD VDDA VSS cs=1.25p
XDP  VDDA PAD VSS diodevdd_2kv   $ the kit's 2 kV ESD pair, about 60 fF together
XDN  VDDA PAD VSS diodevss_2kv
CPAD PAD VSS 0.25p               $ pad and package: an estimate (the kit's bondpad is empty)
RS   PAD SX 20                   $ bond wire and sensor lead
CS   SX VSS {cs}                 $ an external part: plain C, no cap corners
RL   SX VSS 1G                   $ leakage across Cs
.ends sensor
