* meas_idle: three range phases (high, low, high), ending at 10, 20 and 30 ns
* Each supply is 1.6 V with a stepped current sink:
*   vdd1 draws 30, 9, 31 mA; vdd2 draws 31, 9, 30 mA (the two high phases in
*   both orders); vdd3 draws 30, 9, 33 mA (high range does not return, 10%).
* The output bumps to -4 mV at 8 ns and 3 mV at 27 ns, inside the last 5 ns of
* phases 1 and 3, and to 10 mV at 12 ns, outside every window: peak 4 mV.
Vdd1 s1 0 dc 1.6
I1 s1 0 pwl(0 30m 10n 30m 10.1n 9m 20n 9m 20.1n 31m 30n 31m)
Vdd2 s2 0 dc 1.6
I2 s2 0 pwl(0 31m 10n 31m 10.1n 9m 20n 9m 20.1n 30m 30n 30m)
Vdd3 s3 0 dc 1.6
I3 s3 0 pwl(0 30m 10n 30m 10.1n 9m 20n 9m 20.1n 33m 30n 33m)
Vout out 0 pwl(0 0 7n 0 8n -4m 9n 0 11n 0 12n 10m 13n 0 26n 0 27n 3m 28n 0 30n 0)
Rout out 0 50
.control
tran 10p 30n
write meas_idle.raw i(vdd1) i(vdd2) i(vdd3) v(out)
.endc
.end
