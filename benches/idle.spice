idle: supply ramp, then range high, low and high with no drive

* ramp vdd from 50 mV and iref from 1 uA, so every HBT starts above zero current
vsupply vdd_bench 0 dc 0.05 pwl(0 0.05 0.1n 0.05 2.1n {vdd})
lbond vdd_bench vdd_wire 0.5n
rbond vdd_wire vdd 0.2
iref 0 iref dc 1u pwl(0 1u 0.1n 1u 2.1n 50u)

* switch range with 100 ps edges, high to 100 ns, low to 200 ns, high to 300 ns
vrange range_bench 0 dc {vdd} pwl(0 {vdd} 100n {vdd} 100.1n 0 200n 0 200.1n {vdd})
rrange range_bench range 1k

* terminate the inputs in 50 ohm
rsource_p inp 0 50
rsource_n inn 0 50

xdut inp inn out out_ret vdd 0 iref range thimble
.include spice/thimble.spice
.include benches/load.spice

.options method=gear reltol=1e-4
.control
tran 5p 300n 0 5p
meas tran supply_a avg i(vsupply) from=95n to=100n
meas tran vcol_p_v avg v(xdut.cp) from=95n to=100n
meas tran vcol_n_v avg v(xdut.cn) from=95n to=100n
meas tran vdrv_p_v avg v(xdut.dp) from=95n to=100n
let supply_ma = -supply_a*1000
echo "supply_ma = $&supply_ma"
write idle.raw v(out) v(out_ret) i(vsupply)
.endc
.end
