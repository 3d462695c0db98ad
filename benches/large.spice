* large-signal body at -3 dBm available drive, shared by the three frequencies

* drive 0.317 V a side from 50 ohm, ramped in 1 ns from 1 ns
bdrive_p drive_p 0 v = 0.3166*min(max((time-1n)/1n, 0), 1)*sin(2*pi*{freq}*time)
bdrive_n drive_n 0 v = -0.3166*min(max((time-1n)/1n, 0), 1)*sin(2*pi*{freq}*time)
rdrive_p drive_p inp 50
rdrive_n drive_n inn 50

.include benches/load.spice

.options method=gear reltol=1e-4
.control
* save the load, the supply and every HBT's terminals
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
tran 1p 27n 0 1p
meas tran supply_a avg i(vsupply) from=0.2n to=1n
meas tran vcol_p_v avg v(xdut.cp) from=0.2n to=1n
meas tran vcol_n_v avg v(xdut.cn) from=0.2n to=1n
meas tran vcol_min_v min v(xdut.cp) from=20n to=27n
meas tran vcol_max_v max v(xdut.cp) from=20n to=27n
let supply_ma = -supply_a*1000
echo "supply_ma = $&supply_ma"
write large.raw v(out) v(out_ret) i(vsense) i(vsupply) v(vdd_bench)
+ v(xdut.dp) v(xdut.bdp) v(xdut.xcore.edp) v(xdut.dn) v(xdut.bdn) v(xdut.xcore.edn)
+ v(xdut.refd) v(xdut.xcore.erd) v(xdut.xcore.mp) v(xdut.xcore.mp2) v(xdut.bop)
+ v(xdut.xcore.mn) v(xdut.xcore.mn2) v(xdut.bon)
+ v(xdut.cp) v(xdut.cn) v(xdut.vcas) v(xdut.xcore.vcas_line) v(xdut.refo) v(xdut.xcore.bro) v(xdut.xbias.vbase)
+ @q.xdut.xcore.xq1.qnpn13g2[ic] @q.xdut.xcore.xq2.qnpn13g2[ic] @q.xdut.xcore.xq3.qnpn13g2[ic]
+ @q.xdut.xcore.xq4.qnpn13g2[ic] @q.xdut.xcore.xq5.qnpn13g2[ic] @q.xdut.xcore.xq6.qnpn13g2[ic]
+ @q.xdut.xcore.xq7.qnpn13g2[ic] @q.xdut.xcore.xq8.qnpn13g2[ic] @q.xdut.xcore.xq9.qnpn13g2[ic]
+ @q.xdut.xcore.xq10.qnpn13g2[ic] @q.xdut.xcore.xq11.qnpn13g2[ic] @q.xdut.xcore.xq12.qnpn13g2[ic]
+ @q.xdut.xbias.xq1.qnpn13g2[ic]
.endc
