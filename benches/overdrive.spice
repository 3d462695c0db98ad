* overdrive body at +3 dBm available drive, shared by the three frequencies

* drive 0.632 V a side from 50 ohm, ramped in 1 ns from 1 ns
bdrive_p drive_p 0 v = 0.6317*min(max((time-1n)/1n, 0), 1)*sin(2*pi*{freq}*time)
bdrive_n drive_n 0 v = -0.6317*min(max((time-1n)/1n, 0), 1)*sin(2*pi*{freq}*time)
rdrive_p drive_p inp 50
rdrive_n drive_n inn 50

.include benches/load.spice

.options method=gear reltol=1e-4
.control
* save the load, the supply, every HBT's terminals, the cascodes' base currents
* and every resistor's body current
* The drawn core's resistors carry the names that its extraction gives them
* (x0 to x13 but x3 and x7, which are the vcas capacitors), so this deck
* does not run on the core's schematic. Magic renumbers them whenever the
* drawing changes, and the resistor post step fails on a missing current.
save v(out) v(out_ret) i(vsense) i(vsupply) v(vdd_bench)
+ v(xdut.dp) v(xdut.bdp) v(xdut.xcore.edp) v(xdut.dn) v(xdut.bdn) v(xdut.xcore.edn)
+ v(xdut.refd) v(xdut.xcore.erd) v(xdut.xcore.mp) v(xdut.xcore.mp2) v(xdut.bop)
+ v(xdut.xcore.mn) v(xdut.xcore.mn2) v(xdut.bon)
+ v(xdut.cp) v(xdut.cn) v(xdut.vcas) v(xdut.xcore.vcas_line) v(xdut.refo) v(xdut.xcore.bro) v(xdut.xbias.vbase)
+ @q.xdut.xcore.xq1.qnpn13g2[ic] @q.xdut.xcore.xq2.qnpn13g2[ic] @q.xdut.xcore.xq3.qnpn13g2[ic]
+ @q.xdut.xcore.xq4.qnpn13g2[ic] @q.xdut.xcore.xq5.qnpn13g2[ic] @q.xdut.xcore.xq6.qnpn13g2[ic]
+ @q.xdut.xcore.xq7.qnpn13g2[ic] @q.xdut.xcore.xq8.qnpn13g2[ic] @q.xdut.xcore.xq9.qnpn13g2[ic]
+ @q.xdut.xcore.xq10.qnpn13g2[ic] @q.xdut.xcore.xq11.qnpn13g2[ic] @q.xdut.xcore.xq12.qnpn13g2[ic]
+ @q.xdut.xbias.xq1.qnpn13g2[ic]
+ @q.xdut.xcore.xq8.qnpn13g2[ib] @q.xdut.xcore.xq9.qnpn13g2[ib]
+ @q.xdut.xcore.xq10.qnpn13g2[ib] @q.xdut.xcore.xq11.qnpn13g2[ib]
+ @n.xdut.xinput.xr1.nr1[ibody] @n.xdut.xinput.xr2.nr1[ibody]
+ @n.xdut.xcore.x0.nr1[ibody] @n.xdut.xcore.x1.nr1[ibody] @n.xdut.xcore.x2.nr1[ibody]
+ @n.xdut.xcore.x4.nr1[ibody] @n.xdut.xcore.x5.nr1[ibody] @n.xdut.xcore.x6.nr1[ibody]
+ @n.xdut.xcore.x8.nr1[ibody] @n.xdut.xcore.x9.nr1[ibody] @n.xdut.xcore.x10.nr1[ibody]
+ @n.xdut.xcore.x11.nr1[ibody] @n.xdut.xcore.x12.nr1[ibody] @n.xdut.xcore.x13.nr1[ibody]
+ @n.xdut.xinter.xr1.nr1[ibody] @n.xdut.xinter.xr2.nr1[ibody]
+ @n.xdut.xinter.xr3.nr1[ibody] @n.xdut.xinter.xr4.nr1[ibody]
+ @n.xdut.xoutput.xr1.nr1[ibody] @n.xdut.xoutput.xr2.nr1[ibody]
+ @n.xdut.xbias.xr1.nr1[ibody] @n.xdut.xbias.xr2.nr1[ibody]
tran 1p 27n 0 1p

* print the idle operating point
meas tran supply_a avg i(vsupply) from=0.2n to=1n
meas tran vcol_p_v avg v(xdut.cp) from=0.2n to=1n
meas tran vcol_n_v avg v(xdut.cn) from=0.2n to=1n
meas tran vcas_v avg v(xdut.vcas) from=0.2n to=1n
let supply_ma = -supply_a*1000
echo "supply_ma = $&supply_ma"

write soa.raw v(out) v(out_ret) i(vsense) i(vsupply) v(vdd_bench)
+ v(xdut.dp) v(xdut.bdp) v(xdut.xcore.edp) v(xdut.dn) v(xdut.bdn) v(xdut.xcore.edn)
+ v(xdut.refd) v(xdut.xcore.erd) v(xdut.xcore.mp) v(xdut.xcore.mp2) v(xdut.bop)
+ v(xdut.xcore.mn) v(xdut.xcore.mn2) v(xdut.bon)
+ v(xdut.cp) v(xdut.cn) v(xdut.vcas) v(xdut.xcore.vcas_line) v(xdut.refo) v(xdut.xcore.bro) v(xdut.xbias.vbase)
+ @q.xdut.xcore.xq1.qnpn13g2[ic] @q.xdut.xcore.xq2.qnpn13g2[ic] @q.xdut.xcore.xq3.qnpn13g2[ic]
+ @q.xdut.xcore.xq4.qnpn13g2[ic] @q.xdut.xcore.xq5.qnpn13g2[ic] @q.xdut.xcore.xq6.qnpn13g2[ic]
+ @q.xdut.xcore.xq7.qnpn13g2[ic] @q.xdut.xcore.xq8.qnpn13g2[ic] @q.xdut.xcore.xq9.qnpn13g2[ic]
+ @q.xdut.xcore.xq10.qnpn13g2[ic] @q.xdut.xcore.xq11.qnpn13g2[ic] @q.xdut.xcore.xq12.qnpn13g2[ic]
+ @q.xdut.xbias.xq1.qnpn13g2[ic]
+ @q.xdut.xcore.xq8.qnpn13g2[ib] @q.xdut.xcore.xq9.qnpn13g2[ib]
+ @q.xdut.xcore.xq10.qnpn13g2[ib] @q.xdut.xcore.xq11.qnpn13g2[ib]
+ @n.xdut.xinput.xr1.nr1[ibody] @n.xdut.xinput.xr2.nr1[ibody]
+ @n.xdut.xcore.x0.nr1[ibody] @n.xdut.xcore.x1.nr1[ibody] @n.xdut.xcore.x2.nr1[ibody]
+ @n.xdut.xcore.x4.nr1[ibody] @n.xdut.xcore.x5.nr1[ibody] @n.xdut.xcore.x6.nr1[ibody]
+ @n.xdut.xcore.x8.nr1[ibody] @n.xdut.xcore.x9.nr1[ibody] @n.xdut.xcore.x10.nr1[ibody]
+ @n.xdut.xcore.x11.nr1[ibody] @n.xdut.xcore.x12.nr1[ibody] @n.xdut.xcore.x13.nr1[ibody]
+ @n.xdut.xinter.xr1.nr1[ibody] @n.xdut.xinter.xr2.nr1[ibody]
+ @n.xdut.xinter.xr3.nr1[ibody] @n.xdut.xinter.xr4.nr1[ibody]
+ @n.xdut.xoutput.xr1.nr1[ibody] @n.xdut.xoutput.xr2.nr1[ibody]
+ @n.xdut.xbias.xr1.nr1[ibody] @n.xdut.xbias.xr2.nr1[ibody]
.endc
