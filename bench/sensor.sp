* Sensor bench model (not part of the IP): the external capacitive pressure sensor on the SENS pad.
*   Cs   1.0 to 1.5 pF, an external part: it does not move with the kit's cap corners (plain C)
*   RL   1 Gohm leakage across Cs
*   RS   20 ohm series (bond wire and sensor lead)
*   CPAD 0.25 pF of pad metal and package: an estimate, not a kit device (the kit's bondpad is empty)
*   the kit's 2 kV ESD pair on the pad, to VDDA and to VSS (about 60 fF together)
* Ports: PAD (the IP's SENS), VDDA, VSS. Parameter cs; an open sensor is cs=1f (a lead stub).
.subckt sensor PAD VDDA VSS cs=1.25p
XDP  VDDA PAD VSS diodevdd_2kv
XDN  VDDA PAD VSS diodevss_2kv
CPAD PAD VSS 0.25p
RS   PAD SX 20
CS   SX VSS {cs}
RL   SX VSS 1G
.ends sensor
