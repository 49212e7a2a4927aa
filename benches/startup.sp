* kumosc start-up from a supply ramp of 0 to 2.7 V in 10 us, low range
.param vdd=2.7 range=0
.include benches/fixture.spice
Vsupply vsrc 0 PWL(0 0 10u {vdd})

.control
set num_threads=1
tran 2n 60u
wrdata startup.txt v(clk) v(vdd)
meas tran vring_peak max v(xdut.vring)
echo "vring_peak_v = $&vring_peak"
.endc
.end
