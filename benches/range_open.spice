range_open: one instance with range driven low through 1 kohm, one with range open

* feed each instance through its own bond wire
vsupply_low vdd_bench_low 0 dc {vdd}
lbond_low vdd_bench_low vdd_wire_low 0.5n
rbond_low vdd_wire_low vdd_low 0.2
vsupply_open vdd_bench_open 0 dc {vdd}
lbond_open vdd_bench_open vdd_wire_open 0.5n
rbond_open vdd_wire_open vdd_open 0.2

* push the reference current into each iref
iref_low 0 iref_low dc 50u
iref_open 0 iref_open dc 50u

* drive one range pin low and leave the other unconnected
vrange range_bench 0 dc 0
rrange range_bench range_low 1k

* leak into the open pin and couple a neighbour's step onto it
* gmin alone would hold a floating pin at 0 V, so the leakage decides what the
* pull-down must win against. It is a resistor from vdd that gives 1 uA at 0 V,
* because a pure current source into a pin without its pull-down has no
* operating point, while a leak from the supply stops at vdd. The neighbour
* rises from 0 to vdd at 1 ns through 20 fF. Its kick lifts the pin by about
* 0.3 V, and the mirrors' gate lines take some 50 ns to recover, so the bench
* runs to 60 ns.
vleak leak 0 dc {vdd}
rleak leak range_open {vdd/1u}
vneighbour neighbour 0 pwl(0 0 1n 0 1.1n {vdd})
cneighbour neighbour range_open 20f

* terminate the inputs in 50 ohm and load each output
rsource_p_low inp_low 0 50
rsource_n_low inn_low 0 50
rsource_p_open inp_open 0 50
rsource_n_open inn_open 0 50
xload_low out_low out_ret_low 0 rsil w=4e-6 l=27.4e-6 m=1 b=0
xload_open out_open out_ret_open 0 rsil w=4e-6 l=27.4e-6 m=1 b=0

xlow inp_low inn_low out_low out_ret_low vdd_low 0 iref_low range_low thimble
xopen inp_open inn_open out_open out_ret_open vdd_open 0 iref_open range_open thimble
.include spice/thimble.spice

.options method=gear reltol=1e-4
.control
save i(vsupply_low) i(vsupply_open) v(range_open)
tran 10p 60n
meas tran range_open_v avg v(range_open) from=55n to=60n
write range_open.raw i(vsupply_low) i(vsupply_open)
.endc
.end
