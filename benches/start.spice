* start from the DC point: held taps for the operating point, then a kick into the ring

* The splitter's first node is held low for the operating point only, so the taps and the
* restorer latch start from one state. Left free, it sits at the ring's balance point and
* Newton often fails on the undecided gates behind it.
.ic v(xdut.xring.s)=0

* Round junction-drop starting values for the nodes on the kit's poly resistors. From all
* zeros the first Newton steps drive these resistors' internal nodes far past their
* depletion limit, and the matrix goes singular.
.nodeset v(xdut.xbias.va)=0.6 v(xdut.xbias.vb)=0.6 v(xdut.xbias.xiconst.qb)=0.5
.nodeset v(xdut.xbias.vr)=0.3 v(xdut.xbias.vx)=0.3
.nodeset v(xdut.xbias.xota1.x)=0.7 v(xdut.xbias.xota1.z)=0.7
.nodeset v(xdut.xbias.xota2.x)=0.7 v(xdut.xbias.xota2.z)=0.7

* The period is within 100 ppm of its final value two periods after the kick in the low
* range and six in the high range, at tt, ss and ff. The window holds six whole periods,
* wherever the first edge falls, down to 0.74 MHz and 2.8 MHz.
* a 1 ns charge pulse into one ring node breaks the DC balance point
Ikick 0 xdut.xring.n1 PULSE(0 2u 10n 1n 1n 1n 1)

.csparam tsettle={3u - range*1.5u}
.csparam twindow={9.5u - range*7u}
