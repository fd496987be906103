* ==============================================================================================
* start_open.sp: defined start of the open-loop runs, both rings alike
* ==============================================================================================
* stage 1 held high in both rings during the operating point (.ic without uic).  Alike, the bias
* lines' settling cancels in the ratios: within 0.05 % FS from the second edge at tt, against
* 0.15 % FS after five edges with the rings half a period apart (failure log).  R2-6: ports and
* labelled nets only.
.ic v(sens)={vs} v(xdut.xosc.load)={vs}
* the phase detector (XPD) with both latches at 0; open loop, Q drives only its wire and shifter
.ic v(xdut.xpd.qm)=0 v(xdut.xpd.qmb)={vs} v(xdut.xpd.qs)=0 v(xdut.xpd.qsb)={vs}
