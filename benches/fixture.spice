* bench fixture around thimble

* feed vdd through the bond wire
vsupply vdd_bench 0 dc {vdd}
lbond vdd_bench vdd_wire 0.5n
rbond vdd_wire vdd 0.2

* push the reference current into iref
iref 0 iref dc 50u

* hold range through 1 kohm
vrange range_bench 0 dc {range_level}
rrange range_bench range 1k

xdut inp inn out out_ret vdd 0 iref range thimble
.include spice/thimble.spice
