* meas_idle: three range phases

* step the supply sinks
* The phases are high, low and high, ending at 10, 20 and 30 ns. vdd2 swaps
* the two high currents of vdd1, and vdd3 returns 10% high.
Vdd1 s1 0 dc 1.6
I1 s1 0 pwl(0 30m 10n 30m 10.1n 9m 20n 9m 20.1n 31m 30n 31m)
Vdd2 s2 0 dc 1.6
I2 s2 0 pwl(0 31m 10n 31m 10.1n 9m 20n 9m 20.1n 30m 30n 30m)
Vdd3 s3 0 dc 1.6
I3 s3 0 pwl(0 30m 10n 30m 10.1n 9m 20n 9m 20.1n 33m 30n 33m)

* bump the output
* The bumps at 8 ns (-4 mV) and 27 ns (3 mV) fall in the last 5 ns of phases
* 1 and 3. The 10 mV bump at 12 ns lies outside every window, so the peak is
* 4 mV.
Vout out 0 pwl(0 0 7n 0 8n -4m 9n 0 11n 0 12n 10m 13n 0 26n 0 27n 3m 28n 0 30n 0)
Rout out 0 50

.control
tran 10p 30n
write meas_idle.raw i(vdd1) i(vdd2) i(vdd3) v(out)
.endc
.end
