# Layout (not drawn yet)

`layout/osc_pair.tcl` and `layout/pd.tcl` will draw the matched ring pair and the phase detector
with Magic's IHP device generators: every matched device of the two rings interleaved
common-centroid with dummies, MIM unit arrays for Cb, Cr and the replica, guard rings;
capacitance-only extraction. Nothing is drawn yet; both layouts stand in the pending list.

Rule carried from the second review of the plan (case 2): interleaving puts the two rings' nodes
side by side, and ring-to-ring wire capacitance pulls the locked rings by an amount that depends
on their phase, hence on the code. Once drawn, the closed-loop `cdc` bench also runs with the
extracted `osc_pair` and `pd` and is held to the same lock, rise and agreement limits; the model's
periods are taken with one ring running at a time.
