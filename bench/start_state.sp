* Defined start of the benches that run the rings from an operating point (not startup.sp):
* the stage outputs of each ring alternate, stage 1 of the SCO high and of the DCO low, so the
* two rings start half a period apart, near the locked phase.  The operating point is solved
* with these nodes held (.ic without uic), which settles the bias and the legs; the transient
* then starts from it.  {vs} is the run's analog supply.  Nodes follow spice/sco.sp, dco.sp and
* osc_pair.sp (instances XS, XD) inside cdc_core's XOSC; the instance of cdc_core is XDUT.
.ic v(sens)={vs}             v(xdut.xosc.xs.n2)=0     v(xdut.xosc.xs.n3)={vs}
+   v(xdut.xosc.xs.n4)=0     v(xdut.xosc.xs.n5)={vs}
.ic v(xdut.xosc.xd.load)=0   v(xdut.xosc.xd.n2)={vs}  v(xdut.xosc.xd.n3)=0
+   v(xdut.xosc.xd.n4)={vs}  v(xdut.xosc.xd.n5)=0
