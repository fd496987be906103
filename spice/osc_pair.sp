* osc_pair: the matched SCO/DCO ring pair of the BBPLL CDC, drawn as one block.
* Ports: VDDA VSS IREF_S IREF_D (the bias block's two reference currents, one per ring's legs)
*        SENS (sensor pad) CODE (phase detector Q) SCO_OUT CLK (squared ring outputs)
* sco + dco, each on one copy of the matched ring; LOAD (the dco's stage-1 node) is a net of
* this cell, labelled in the layout, so benches start and probe it by one name.  Drawn
* (layout/osc_pair.tcl): its wiring comes from the extraction, so it carries no wire estimate.
.include starved_inv.sp
.include ring.sp
.include sco.sp
.include dco.sp
.subckt osc_pair VDDA VSS IREF_S IREF_D SENS CODE SCO_OUT CLK
XS    VDDA VSS IREF_S SENS SCO_OUT sco
XD    VDDA VSS IREF_D CODE LOAD CLK dco
.ends osc_pair
