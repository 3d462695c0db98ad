* meas_kick: decaying and steady rings after a kick at 0.2 ns

* set the rings
* A ring falls by 50 dB in 2 ns with tau50 and by 70 dB with tau70. It runs at
* 21.7 GHz, the frequency of the first circuit's oscillation.
.param f=21.7e9 kick=0.2n
.param tau50={2n/(2.5*ln(10))} tau70={2n/(3.5*ln(10))}
.func ring(amp, tau, deg) {amp*u(time-kick)*exp(-(time-kick)/tau)*sin(2*pi*f*(time-kick) + deg*pi/180)}
.func steady(amp, deg) {amp*u(time-kick)*sin(2*pi*f*(time-kick) + deg*pi/180)}

* A mode at 9.3 GHz grows by 5 dB/ns. turn() falls by 30 dB/ns for 2.5 ns
* and then grows by 3 dB/ns.
.param g=9.3e9 rise5={5*ln(10)/20*1e9} fall30={30*ln(10)/20*1e9} rise3={3*ln(10)/20*1e9}
.func grow(amp, deg) {amp*u(time-kick)*exp(rise5*(time-kick))*sin(2*pi*g*(time-kick) + deg*pi/180)}
.func turn(amp, deg) {amp*u(time-kick)*exp(-fall30*min(time-kick, 2.5n) + rise3*max(time-kick-2.5n, 0))*sin(2*pi*f*(time-kick) + deg*pi/180)}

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

* set D: a mode 90 dB below the kick grows under a common mode that falls 50 dB
bcp_d cp_d 0 v = 1.5 + ring(0.05, tau50, 30) + grow(1.581e-6, 0)
bcn_d cn_d 0 v = 1.5 + ring(0.05, tau50, 30) + grow(1.581e-6, 0)

* set E: the common mode falls 75 dB, then grows
bcp_e cp_e 0 v = 1.5 + turn(0.05, 45)
bcn_e cn_e 0 v = 1.5 + turn(0.05, 45)

* set F: the kick moves the common mode by 0.5 mV
bcp_f cp_f 0 v = 1.5 + ring(0.5m, tau50, 30)
bcn_f cn_f 0 v = 1.5 + ring(0.5m, tau50, 30)

* draw 27 mA from the supply
vdd vdd 0 dc 1.6
rdd vdd 0 59.26

.control
tran 0.5p 6.2n 0 0.5p
write meas_kick.raw v(cp_a) v(cn_a) v(out_a) v(cp_b) v(cn_b) v(out_b) v(cp_c) v(cn_c)
+ v(cp_d) v(cn_d) v(cp_e) v(cn_e) v(cp_f) v(cn_f) i(vdd)
.endc
.end
