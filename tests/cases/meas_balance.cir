* meas_balance: two unequal paths into port 3

* place the ports
* Port 1 sees a matched 1 ps line and port 2 a 50 ohm resistor, so v(d1)
* is 0.5 exp(-j w 1ps) and v(n2) is 0.5.
V1 n1 0 dc 0 ac 1 portnum 1 z0 50
V2 n2 0 dc 0 ac 1 portnum 2 z0 50
V3 n3 0 dc 0 ac 1 portnum 3 z0 50
T1 n1 0 d1 0 z0=50 td=1p
Rd1 d1 0 50
R2 n2 0 50

* sum the paths behind 50 ohm
* v(x) is 4 v(d1) - 2 v(n2), so S31 = 2 exp(-j w 1ps) and S32 = -1, and
* S31/S32 is 6.02 dB with a phase 10.8 degrees short of 180 at 30 GHz.
E1 x m d1 0 4
E2 m 0 n2 0 -2
Rs x n3 50

.control
sp lin 41 20e9 40e9
write meas_balance.raw
write meas_balance_part.raw s_1_1 s_3_1
.endc
.end
