* osc_pair: the matched SCO/DCO ring pair of the BBPLL CDC as it will be drawn (IHP SG13G2).
*
* Ports: VDDA, VSS; IREF_S, IREF_D (the bias block's two mirrored reference currents, about
* 60 nA each, sunk by each ring's own legs); SENS (sensor pad); CODE (phase detector Q);
* SCO_OUT, CLK (squared ring outputs to the phase detector and the level shifters).
*
* sco + dco. Every starving, inverter, leg and finisher device of the two rings is the same
* size; in layout they are interleaved common-centroid with dummies, and the MIM units of Cb,
* Cr and the rest-of-ring loads form one array. Until the layout exists the long nets carry
* estimated wire loads (the kit's parasitic capacitor), dropped when the block is extracted.
.include starved_inv.sp
.include sco.sp
.include dco.sp
.subckt osc_pair VDDA VSS IREF_S IREF_D SENS CODE SCO_OUT CLK
XS VDDA VSS IREF_S SENS SCO_OUT sco
XD VDDA VSS IREF_D CODE CLK dco
* Estimated wire loads: SENS from the pad (about 150 um), the two outputs to the phase detector
* and level shifters inside the block (about 40 um each; cdc adds the runs between blocks).
XWS SENS    VSS cparasitic c=20f
XWO SCO_OUT VSS cparasitic c=5f
XWC CLK     VSS cparasitic c=5f
.ends osc_pair
