* ==============================================================================================
* start_state.sp: defined start of the closed-loop runs, near lock
* ==============================================================================================
* SENS held high, LOAD low during the operating point (.ic without uic): an odd ring with one
* node held has one state, so the rings start half a period apart, near the locked phase.
* R2-6: ports and labelled nets only, for the schematic and the extracted netlists alike.
.ic v(sens)={vs} v(xdut.xosc.load)=0
* the phase detector (XPD): both latches hold 0, so Q = CODE = 0 at t = 0 whatever CK and D
.ic v(xdut.xpd.qm)=0 v(xdut.xpd.qmb)={vs} v(xdut.xpd.qs)=0 v(xdut.xpd.qsb)={vs}
