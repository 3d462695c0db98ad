* meas_pins: supply currents of the open-pin benches

* draw 10 mA and 10.3 mA
vlow s_low 0 dc 1.6
rlow s_low 0 160
vopen s_open 0 dc 1.6
ropen s_open 0 155.3398

* draw 0.26 nA and 2 uA
vtiny s_tiny 0 dc 1.6
itiny s_tiny 0 dc 0.26n
vsmall s_small 0 dc 1.6
ismall s_small 0 dc 2u

* push 3 uA back into the supply
vback s_back 0 dc 1.6
iback 0 s_back dc 3u

* ramp from 10 to 11 mA over the run, so it never settles
vramp s_ramp 0 dc 1.6
iramp s_ramp 0 pwl(0 10m 20n 11m)

.control
tran 10p 20n
write meas_pins.raw i(vlow) i(vopen) i(vtiny) i(vsmall) i(vback) i(vramp)
.endc
.end
