* kumosc through a supply step in 1 us, low range: 3.0 to 2.9 V (step 0) or 3.6 to 2.7 V (step 1)
.param vdd=3.3 range=0 step=0
.param vbefore={step > 0.5 ? 3.6 : 3.0}
.param vafter={step > 0.5 ? 2.7 : 2.9}
.include benches/fixture.spice
.include benches/start.spice
Vsupply vsrc 0 PWL(0 {vbefore} 4u {vbefore} 5u {vafter})

.control
set num_threads=1
tran 2n 30u
wrdata clk.txt v(clk) v(vdd)
wrdata event.txt v(vdd)
.endc
.end
