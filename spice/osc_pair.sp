* ==============================================================================================
* osc_pair.sp: the matched SCO/DCO ring pair, drawn as one block
* ==============================================================================================
* drawn: its wiring comes from the extraction, no wire estimates
.include starved_inv.sp
.include ring.sp
.include sco.sp
.include dco.sp
.subckt osc_pair VDDA VSS IREF_S IREF_D SENS CODE SCO_OUT CLK
XS    VDDA VSS IREF_S SENS SCO_OUT sco
XD    VDDA VSS IREF_D CODE LOAD CLK dco   $ LOAD labelled: benches start and probe it by name
.ends osc_pair
