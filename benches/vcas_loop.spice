vcas_loop: loop gain of the vcas shunt regulator by Tian injection, high range
.param range_level={vdd}
.include benches/fixture.spice
.include benches/load.spice

* terminate the inputs in 50 ohm
rsource_p inp 0 50
rsource_n inn 0 50

* inject current at vcas, the forward side of the loop break Vloop in the bias block
iinject 0 xdut.vcas dc 0 ac 0

* push the cascodes' reversed base current into vcas (set in the control block)
ireversed 0 xdut.vcas dc 0

.options method=gear reltol=1e-4
.control
save v(xdut.vcas) v(xdut.xbias.q1c) i(v.xdut.xbias.vloop) i(vsupply) v(xdut.cp) v(xdut.cn)

* read the cascodes' forward base current and Q1's current at idle
op
let base_ua = 1e6*(@q.xdut.xcore.xq8.qnpn13g2[ib] + @q.xdut.xcore.xq9.qnpn13g2[ib] + @q.xdut.xcore.xq10.qnpn13g2[ib] + @q.xdut.xcore.xq11.qnpn13g2[ib])
let q1_idle_ua = -1e6*i(v.xdut.xbias.vloop)
let vcas_idle_v = v(xdut.vcas)
echo "base_ua = $&base_ua"
echo "q1_idle_ua = $&q1_idle_ua"
echo "vcas_idle_v = $&vcas_idle_v"

* Push the idle base current plus 5 uA for each of the four cascode units, so
* that the bases' net current flows into vcas as under overdrive.
let push_ua = base_ua + 20
let push_a = 1e-6*push_ua
echo "push_ua = $&push_ua"
set push_a = $&push_a

* inject voltage, then current, with the cascodes at idle
alter @v.xdut.xbias.vloop[acmag] = 1
ac dec 40 1k 100g
write loop_idle_voltage.raw v(xdut.vcas) v(xdut.xbias.q1c) i(v.xdut.xbias.vloop)
alter @v.xdut.xbias.vloop[acmag] = 0
alter @iinject[acmag] = 1
ac dec 40 1k 100g
write loop_idle_current.raw v(xdut.vcas) v(xdut.xbias.q1c) i(v.xdut.xbias.vloop)
alter @iinject[acmag] = 0

* hold the push through the next op and both ac runs
alter ireversed dc = $push_a
op
let q1_reversed_ua = -1e6*i(v.xdut.xbias.vloop)
let vcas_reversed_v = v(xdut.vcas)
echo "q1_reversed_ua = $&q1_reversed_ua"
echo "vcas_reversed_v = $&vcas_reversed_v"

* inject voltage, then current, with the reversed base current
alter @v.xdut.xbias.vloop[acmag] = 1
ac dec 40 1k 100g
write loop_reversed_voltage.raw v(xdut.vcas) v(xdut.xbias.q1c) i(v.xdut.xbias.vloop)
alter @v.xdut.xbias.vloop[acmag] = 0
alter @iinject[acmag] = 1
ac dec 40 1k 100g
write loop_reversed_current.raw v(xdut.vcas) v(xdut.xbias.q1c) i(v.xdut.xbias.vloop)
alter @iinject[acmag] = 0
alter ireversed dc = 0

* take the idle current and collector voltages from a short transient, after the ac runs
tran 5p 2n
meas tran supply_a avg i(vsupply) from=1n to=2n
meas tran vcol_p_v avg v(xdut.cp) from=1n to=2n
meas tran vcol_n_v avg v(xdut.cn) from=1n to=2n
let supply_ma = -supply_a*1000
write idle.raw i(vsupply)

echo "supply_ma = $&supply_ma"
.endc
.end
