* meas_loop: a two-pole loop with a known loop gain, broken as vcas_loop breaks its own

* set the loop
* The forward side x and the return side y meet at the break vbreak (+ on y).
* With x and y joined, T = gm1 gm2 Zm (Zx || Zy): 100 at DC in case a, with
* poles at 1 MHz and 100 MHz, and 400 in case b, where gm2 is four times larger.
* The two sides load the break unequally, so a voltage injection alone reads
* a different loop gain.
rx x 0 2k
cx x 0 159.1549p
g1 0 m x 0 12.24745m
rm m 0 1k
cm m 0 1.591549p
g2 y 0 m 0 12.24745m
ry y 0 1k
cy y 0 79.57747p
vbreak y x dc 0 ac 0
iinject 0 x dc 0 ac 0

* draw 27 mA from the supply
vsupply vdd 0 dc 1.6
rdd vdd 0 59.26

.control
* run each case's voltage and current injection
alter @vbreak[acmag] = 1
ac dec 40 1k 10g
write loop_a_voltage.raw v(x) v(y) i(vbreak)
alter @vbreak[acmag] = 0
alter @iinject[acmag] = 1
ac dec 40 1k 10g
write loop_a_current.raw v(x) v(y) i(vbreak)
alter @iinject[acmag] = 0
alter @g2[gain] = 48.9898m
alter @vbreak[acmag] = 1
ac dec 40 1k 10g
write loop_b_voltage.raw v(x) v(y) i(vbreak)
alter @vbreak[acmag] = 0
alter @iinject[acmag] = 1
ac dec 40 1k 10g
write loop_b_current.raw v(x) v(y) i(vbreak)

* take the supply current
tran 10p 1n
write idle.raw i(vsupply)
.endc
.end
