* meas_kick: decaying and steady rings after a kick at 0.2 ns

* set the rings
* A ring falls by 50 dB in 2 ns with tau50 and by 70 dB with tau70. It runs at
* 21.7 GHz, the frequency of the first circuit's oscillation.
.param f=21.7e9 kick=0.2n
.param tau50={2n/(2.5*ln(10))} tau70={2n/(3.5*ln(10))}
.func ring(amp, tau, deg) {amp*u(time-kick)*exp(-(time-kick)/tau)*sin(2*pi*f*(time-kick) + deg*pi/180)}
.func steady(amp, deg) {amp*u(time-kick)*sin(2*pi*f*(time-kick) + deg*pi/180)}

* set A: common mode falls 50 dB, output 70 dB
* Each collector also carries a steady differential ring that cancels in the
* common mode.
bcp_a cp_a 0 v = 1.5 + ring(0.05, tau50, 30) + steady(0.02, 0)
bcn_a cn_a 0 v = 1.5 + ring(0.05, tau50, 30) - steady(0.02, 0)
bout_a out_a 0 v = ring(0.01, tau70, 100)
rout_a out_a 0 50

* set B: common mode falls 70 dB, output 50 dB
bcp_b cp_b 0 v = 1.5 + ring(0.05, tau70, 200)
bcn_b cn_b 0 v = 1.5 + ring(0.05, tau70, 200)
bout_b out_b 0 v = ring(0.01, tau50, 310)
rout_b out_b 0 50

* set C: the common mode rings on
bcp_c cp_c 0 v = 1.5 + steady(0.05, 0)
bcn_c cn_c 0 v = 1.5 + steady(0.05, 0)

* draw 27 mA from the supply
vdd vdd 0 dc 1.6
rdd vdd 0 59.26

.control
tran 0.5p 3.2n 0 0.5p
write meas_kick.raw v(cp_a) v(cn_a) v(out_a) v(cp_b) v(cn_b) v(out_b) v(cp_c) v(cn_c) i(vdd)
.endc
.end
