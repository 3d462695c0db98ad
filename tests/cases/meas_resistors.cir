* meas_resistors: known DC currents through kit resistors
.lib cornerRES.lib res_typ

* the 13 ohm filter, rated 10.8 mA by its 36 contacts an end
.subckt filter a gnd
XR3 a gnd gnd rsil w=12.5e-6 l=21.95e-6 m=1 b=0
.ends filter

* a short rppd, rated 0.3 mA by its one contact an end
.subckt pulldown p gnd
XR2 p gnd gnd rppd w=0.5u l=1u m=1 b=0
.ends pulldown

.subckt top s p gnd
xinter s gnd filter
xbias p gnd pulldown
.ends top

xdut s p 0 top

* filter: 5.4 mA until 1 ns, then 9.18 mA under a 3 mA ripple at 26 GHz
ifilter 0 s pwl(0 5.4m 1n 5.4m 1.1n 9.18m)
iripple 0 s sin(0 3m 26e9 1.2n)

* pull-down: 0.27 mA until 1 ns, then 0.03 mA the other way
ipull 0 p pwl(0 0.27m 1n 0.27m 1.1n -0.03m)

* a bench load outside the instance, 20 mA through a 2 um rsil
xload l 0 0 rsil w=2e-6 l=2.6e-6 m=1 b=0
iload 0 l dc 20m

.control
save @n.xdut.xinter.xr3.nr1[ibody] @n.xdut.xbias.xr2.nr1[ibody]
tran 1p 12n 0 1p
write meas_resistors.raw @n.xdut.xinter.xr3.nr1[ibody] @n.xdut.xbias.xr2.nr1[ibody]
.endc
.end
