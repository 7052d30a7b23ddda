* Starting guess for the regulating state, set from the deck's vin_op
* Without it ngspice's own operating point misses the running bias on most points and falls back to
* its 100 us transient, which costs most of a short run. A guess only steers Newton's first step, so
* the point found is still a true operating point. pbias sits about 0.92 V below VIN.
.nodeset v(xdut.xloop.xcore.nbias)=0.58 v(xdut.xloop.xcore.pbias)={vin_op - 0.92}
+ v(xdut.xloop.xcore.vref)=1.2 v(xdut.xloop.xcore.hold)=0 v(xdut.xloop.xcore.start)=0 v(vout)=1.8
