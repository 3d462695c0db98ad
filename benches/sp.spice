* S-parameter body, shared by both ranges

* terminate both inputs and the output in 50 ohm ports
vport1 inp 0 dc 0 ac 1 portnum 1 z0 50
vport2 inn 0 dc 0 ac 1 portnum 2 z0 50
vport3 out out_ret dc 0 ac 1 portnum 3 z0 50

* run sp before tran, because ngspice 45 corrupts its memory on sp after tran here
.control
sp lin 60 1e9 60e9
write sp.raw s_1_1 s_1_2 s_1_3 s_2_1 s_2_2 s_2_3 s_3_1 s_3_2 s_3_3

* take the idle current and collector voltages from a short transient
tran 5p 3n
meas tran supply_a avg i(vsupply) from=2n to=3n
meas tran vcol_p_v avg v(xdut.cp) from=2n to=3n
meas tran vcol_n_v avg v(xdut.cn) from=2n to=3n
meas tran vdrv_p_v avg v(xdut.dp) from=2n to=3n
let supply_ma = -supply_a*1000
echo "supply_ma = $&supply_ma"
write idle.raw i(vsupply)
.endc
