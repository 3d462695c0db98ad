* meas_sp: a resistive star 3-port (frequency flat, reciprocal) and a supply
* Ports: 1 = inp, 2 = inn, 3 = out, all 50 ohm.  Arms R1, R2, R3 from each
* port to the centre c, Rg from c to ground, so Z_ij = Rg + (i == j) R_i.
* The supply, 1.6 V into 80 ohm, draws 20 mA; the short transient before the sp
* is the idle run.
V1 n1 0 dc 0 ac 1 portnum 1 z0 50
V2 n2 0 dc 0 ac 1 portnum 2 z0 50
V3 n3 0 dc 0 ac 1 portnum 3 z0 50
R1 n1 c 20
R2 n2 c 80
R3 n3 c 30
Rg c 0 40
Vdd vdd 0 dc 1.6
Rdd vdd 0 80
.control
tran 10p 2n
write meas_sp_idle.raw v(vdd) i(vdd)
sp lin 60 1e9 60e9
write meas_sp.raw
.endc
.end
