* meas_sp: resistive star 3-port

* place the ports
* Ports 1 (inp), 2 (inn) and 3 (out) are all 50 ohm.
V1 n1 0 dc 0 ac 1 portnum 1 z0 50
V2 n2 0 dc 0 ac 1 portnum 2 z0 50
V3 n3 0 dc 0 ac 1 portnum 3 z0 50

* join the arms at the centre
* Each arm R_i runs from its port to c and Rg from c to ground, so
* Z_ij = Rg + (i == j) R_i.
R1 n1 c 20
R2 n2 c 80
R3 n3 c 30
Rg c 0 40

* draw 20 mA from the supply
Vdd vdd 0 dc 1.6
Rdd vdd 0 80

* run the idle transient before the sp
.control
tran 10p 2n
write meas_sp_idle.raw v(vdd) i(vdd)
sp lin 60 1e9 60e9
write meas_sp.raw
.endc
.end
