* kumosc_restorer alone: CLK frequency, duty cycle, swing and supply current from complementary taps
.param vdd=3.3 vtap=0.59

Vdd vdd 0 {vdd}
Vring vring 0 {vtap}
Iilim 0 ilim 0.13u

* complementary 1 MHz taps, each through a small inverter on the ring's supply
Va ina 0 pulse(0 {vtap} 0 20n 20n 480n 1u)
Vb inb 0 pulse({vtap} 0 0 20n 20n 480n 1u)
XNA tap ina 0 0 sg13_hv_nmos w=3u l=0.45u ng=1 m=1
XPA tap ina vring vring sg13_hv_pmos w=7u l=0.45u ng=1 m=1
XNB tapb inb 0 0 sg13_hv_nmos w=3u l=0.45u ng=1 m=1
XPB tapb inb vring vring sg13_hv_pmos w=7u l=0.45u ng=1 m=1

Xdut vdd 0 tap tapb ilim clk kumosc_restorer
Cload clk 0 50f

* the latch held in the state that TAP high gives, for the operating point only
.ic v(xdut.q)={vdd} v(xdut.qb)=0

.control
set num_threads=1
tran 1n 13u
let supply = v(vdd)[0]
let vh = supply / 2
meas tran t1 when v(clk)=$&vh rise=1 td=2u
meas tran t11 when v(clk)=$&vh rise=11 td=2u
meas tran vmax max v(clk) from=$&t1 to=$&t11
meas tran vmin min v(clk) from=$&t1 to=$&t11
meas tran iavg avg i(vdd) from=$&t1 to=$&t11
let freq = 10 / (t11 - t1) / 1e6
let swing = 100 * (vmax - vmin) / supply
let idd = -iavg * 1e6

* duty cycle as high time over ten whole periods
let high = 0
foreach k 1 2 3 4 5 6 7 8 9 10
  meas tran tr when v(clk)=$&vh rise=$k td=2u
  meas tran tf when v(clk)=$&vh fall=$k td=$&t1
  let high = high + tf - tr
end
let duty = 100 * high / (t11 - t1)

echo "freq_mhz = $&freq"
echo "duty_pct = $&duty"
echo "swing_pct = $&swing"
echo "idd_ua = $&idd"
.endc
.end
