vcas_loop: loop gain of the vcas shunt regulator by Tian injection, high range
.param range_level={vdd}
.include benches/fixture.spice
.include benches/load.spice

* terminate the inputs in 50 ohm
rsource_p inp 0 50
rsource_n inn 0 50

* inject current at vcas, the forward side of the loop break Vloop in the bias block
iinject 0 xdut.vcas dc 0 ac 0

* Load the cascode bases with their avalanche conductance under +3 dBm drive,
* 0.6 mS from the cascode base line to ground about its idle voltage (set in
* the control block).
* The four cascodes' summed dIb/dVcb reached -0.574 mS at its most negative
* instant in soa_overdrive_22g at fast_hot on the first drawn core, and
* -0.532 mS on the redrawn one (python -m thimble.avalanche). The
* emitters are fed by the output stage and the collectors are held at vdd by
* their chokes, so a rise of vcas lowers Vcb and the bases then draw more
* current from vcas: seen from vcas the element is positive. A negative
* element of the same size makes the broken loop's vcas node a negative
* resistance, which a phase margin cannot judge (doc/failures.rst).
vload_ref load_ref 0 dc 0
gloaded xdut.xcore.vcas_line 0 xdut.xcore.vcas_line load_ref 0

.options method=gear reltol=1e-4
.control
save v(xdut.vcas) v(xdut.xcore.vcas_line) v(xdut.xbias.q1c) i(v.xdut.xbias.vloop) i(vsupply) v(xdut.cp) v(xdut.cn)

* read the cascodes' forward base current and Q1's current at idle
op
let base_ua = 1e6*(@q.xdut.xcore.xq8.qnpn13g2[ib] + @q.xdut.xcore.xq9.qnpn13g2[ib] + @q.xdut.xcore.xq10.qnpn13g2[ib] + @q.xdut.xcore.xq11.qnpn13g2[ib])
let q1_idle_ua = -1e6*i(v.xdut.xbias.vloop)
let vcas_idle_v = v(xdut.vcas)
echo "base_ua = $&base_ua"
echo "q1_idle_ua = $&q1_idle_ua"
let line_idle_v = v(xdut.xcore.vcas_line)
echo "vcas_idle_v = $&vcas_idle_v"
set line_idle = $&line_idle_v

* inject voltage, then current, with the cascodes at idle
alter @v.xdut.xbias.vloop[acmag] = 1
ac dec 40 1k 100g
write loop_idle_voltage.raw v(xdut.vcas) v(xdut.xbias.q1c) i(v.xdut.xbias.vloop)
alter @v.xdut.xbias.vloop[acmag] = 0
alter @iinject[acmag] = 1
ac dec 40 1k 100g
write loop_idle_current.raw v(xdut.vcas) v(xdut.xbias.q1c) i(v.xdut.xbias.vloop)
alter @iinject[acmag] = 0

* turn the conductance on about the line's idle voltage, so that the operating
* point stays
alter vload_ref dc = $line_idle
alter @gloaded[gain] = 0.6m
op
let q1_loaded_ua = -1e6*i(v.xdut.xbias.vloop)
let vcas_loaded_v = v(xdut.vcas)
echo "q1_loaded_ua = $&q1_loaded_ua"
echo "vcas_loaded_v = $&vcas_loaded_v"

* inject voltage, then current, with the cascode bases loaded
alter @v.xdut.xbias.vloop[acmag] = 1
ac dec 40 1k 100g
write loop_loaded_voltage.raw v(xdut.vcas) v(xdut.xbias.q1c) i(v.xdut.xbias.vloop)
alter @v.xdut.xbias.vloop[acmag] = 0
alter @iinject[acmag] = 1
ac dec 40 1k 100g
write loop_loaded_current.raw v(xdut.vcas) v(xdut.xbias.q1c) i(v.xdut.xbias.vloop)
alter @iinject[acmag] = 0
alter @gloaded[gain] = 0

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
