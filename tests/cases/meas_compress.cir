* meas_compress: stepped tanh limiter

* step the drive every 6 ns
* The EMF is A_k sin(2 pi 26e9 t) behind 50 ohm into 50 ohm, so the available
* power is A_k^2 / 400 W. The steps are -25, -20, -15, -10, -6, -3, 0, 3, 6
* and 9 dBm.
Vamp amp 0 pwl(0 0.035566 6n 0.035566 6.01n 0.063246 12n 0.063246
+ 12.01n 0.112468 18n 0.112468 18.01n 0.2 24n 0.2 24.01n 0.316979 30n 0.316979
+ 30.01n 0.447744 36n 0.447744 36.01n 0.632456 42n 0.632456
+ 42.01n 0.893367 48n 0.893367 48.01n 1.261915 54n 1.261915
+ 54.01n 1.782502 60n 1.782502)
Bdrv e 0 V = v(amp) * sin(163.36281798666924e9 * time)
Rsrc e in 50
Rin in 0 50

* limit into a 50 ohm load
* Vsense reads positive current into the load.
Bout o 0 V = 1.5 * tanh(6 * v(in) / 1.5)
Rout o out 50
Vsense out ld 0
Rload ld 0 50

* draw 64 mW from the supply
Vdd vdd 0 dc 1.6
Rdd vdd 0 40

.control
tran 1p 60n 0 1p
write meas_compress.raw v(out) i(vsense) v(vdd) i(vdd) v(amp)
.endc
.end
