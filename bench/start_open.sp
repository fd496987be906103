* Defined start of the open-loop benches (periods, match, pair_match and the cdc bench's open-loop
* runs): both rings in the same state, stage 1 held high in each (SENS, and osc_pair's labelled
* LOAD), during the operating point (.ic without uic); the four stages behind settle to the rails
* in turn.  Released at t = 0, each ring's bias lines then move from their held-ring values to
* their running ones (tau about 1.5 cycles, 0.7 % of the period at tt); starting both rings alike
* makes that move the same relative one in both, so it cancels in (f_sco - f_dco)/f_dco and in
* the implied mean (T_sco - T_dco0)/(T_dco1 - T_dco0): at tt those came within 0.05 % FS of their
* settled values from the second edge on, against 0.15 % FS after five edges when the rings
* started half a period apart (failure log).  Only ports and labelled nets are named (R2-6).
.ic v(sens)={vs} v(xdut.xosc.load)={vs}
* The phase detector (instance XPD of cdc_core) starts with both latches at 0, as in
* start_state.sp; open loop its Q drives only its wire and shifter (CODE comes from the bench).
.ic v(xdut.xpd.qm)=0 v(xdut.xpd.qmb)={vs} v(xdut.xpd.qs)=0 v(xdut.xpd.qsb)={vs}
