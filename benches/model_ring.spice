* model fit: the ring and the restorer on a fed current
* The model bench (tools/model_bench.py) includes this after the corner's models, the extracted
* cells and .param lines for vdd, range, ifeed and ilim, and writes the control section.
Vsupply vdd 0 {vdd}

* ring current and ILIM from ideal sources, with the mirror's 2 pF decoupling on VRING
Iring 0 vring {ifeed}
Xdecap vring 0 cap_cmim w=36u l=36u m=1
Iilim 0 ilim {ilim}

* RANGE_S through the range driver's output resistance
Vrange rangesrc 0 {range*vdd}
Rrange rangesrc range_s 10k

xring vring 0 range_s tap tapb kumosc_ring
xrestorer vdd 0 tap tapb ilim clk kumosc_restorer
Cload clk 0 50f

* started as the whole circuit is (benches/start.spice)
.ic v(xring.n4)=0 v(xrestorer.q)=0 v(xrestorer.qb)={vdd}
.ic v(xrestorer.a)={vdd} v(xrestorer.b)=0

* tolerances come from the configuration ([spice] options)
.options method=gear
