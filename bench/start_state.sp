* Defined start of the closed-loop runs (the cdc bench; not startup.sp, not the open-loop benches).
* Only nets that are ports or labelled nets of the drawn cells are named, so one file serves
* the schematic and the extracted netlists (R2-6): SENS (a port) and the osc_pair's labelled
* LOAD.  Held during the operating point (.ic without uic), each forces its ring's stage 1, and
* the four stages behind it settle to the rails in turn (an odd ring with one node held has one
* consistent state), so the two rings start half a period apart, near the locked phase.  The
* bias and the legs settle with them.  {vs} is the run's analog supply; XDUT is the cdc_core
* instance, XOSC its osc_pair.
.ic v(sens)={vs} v(xdut.xosc.load)=0
* The phase detector (pd, instance XPD of cdc_core): both latches hold 0, so Q = CODE = 0 at
* t = 0 whatever the levels of CK and D; QM, QMB, QS and QSB are labelled nets of the drawn pd.
.ic v(xdut.xpd.qm)=0 v(xdut.xpd.qmb)={vs} v(xdut.xpd.qs)=0 v(xdut.xpd.qsb)={vs}
