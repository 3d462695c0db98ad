no_iref: iref left open, one instance in each range

* feed each instance through its own bond wire
vsupply_high vdd_bench_high 0 dc {vdd}
lbond_high vdd_bench_high vdd_wire_high 0.5n
rbond_high vdd_wire_high vdd_high 0.2
vsupply_low vdd_bench_low 0 dc {vdd}
lbond_low vdd_bench_low vdd_wire_low 0.5n
rbond_low vdd_wire_low vdd_low 0.2

* drive range through 1 kohm, high on one instance and low on the other
vrange_high range_bench_high 0 dc {vdd}
rrange_high range_bench_high range_high 1k
vrange_low range_bench_low 0 dc 0
rrange_low range_bench_low range_low 1k

* terminate the inputs in 50 ohm and load each output
rsource_p_high inp_high 0 50
rsource_n_high inn_high 0 50
rsource_p_low inp_low 0 50
rsource_n_low inn_low 0 50
xload_high out_high out_ret_high 0 rsil w=4e-6 l=27.4e-6 m=1 b=0
xload_low out_low out_ret_low 0 rsil w=4e-6 l=27.4e-6 m=1 b=0

* leave iref unconnected on both, but for a pad's leakage of 10 nA into it
ileak_high 0 iref_high dc 10n
ileak_low 0 iref_low dc 10n
xhigh inp_high inn_high out_high out_ret_high vdd_high 0 iref_high range_high thimble
xlow inp_low inn_low out_low out_ret_low vdd_low 0 iref_low range_low thimble
.include spice/thimble.spice

.options method=gear reltol=1e-4
.control
save i(vsupply_high) i(vsupply_low) v(iref_high) v(iref_low)
tran 10p 20n
meas tran iref_high_v avg v(iref_high) from=15n to=20n
meas tran iref_low_v avg v(iref_low) from=15n to=20n
write no_iref.raw i(vsupply_high) i(vsupply_low)
.endc
.end
