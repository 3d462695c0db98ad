* common-mode kick body, shared by both ranges

* terminate the inputs in 50 ohm
rsource_p inp 0 50
rsource_n inn 0 50

.include benches/load.spice

* Kick both collectors and vdd together with 2 mA for 20 ps (5 ps edges) at
* 0.2 ns. The sources reach the collectors inside xdut by their flattened
* names. 2 mA moves the collectors by about 57 mV, and halving it scales the
* response within 1.2%, so the circuit stays near-linear.
ikick_p 0 xdut.cp dc 0 pulse(0 2m 0.2n 5p 5p 15p 1)
ikick_n 0 xdut.cn dc 0 pulse(0 2m 0.2n 5p 5p 15p 1)
ikick_vdd 0 vdd dc 0 pulse(0 2m 0.2n 5p 5p 15p 1)

* Hold the step at 0.5 ps, because a coarse gear step damps a ring. The run
* ends 6 ns after the kick, which gives twelve 0.5 ns envelope windows.
.options method=gear reltol=1e-4
.control
save v(xdut.cp) v(xdut.cn) v(out) v(out_ret) i(vsupply)
tran 0.5p 6.2n 0 0.5p
meas tran supply_a avg i(vsupply) from=0.05n to=0.2n
meas tran vcol_p_v avg v(xdut.cp) from=0.05n to=0.2n
meas tran vcol_n_v avg v(xdut.cn) from=0.05n to=0.2n
let supply_ma = -supply_a*1000
echo "supply_ma = $&supply_ma"
write kick.raw v(xdut.cp) v(xdut.cn) v(out) v(out_ret) i(vsupply)
.endc
