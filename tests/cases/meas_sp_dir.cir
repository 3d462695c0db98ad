* meas_sp_dir: one-way 3-port

* place the ports
* Ports 1 and 2 see 100 ohm to ground, so S11 = S22 = 1/3 and v1 is 2/3 of
* the source.
V1 n1 0 dc 0 ac 1 portnum 1 z0 50
V2 n2 0 dc 0 ac 1 portnum 2 z0 50
V3 n3 0 dc 0 ac 1 portnum 3 z0 50
R1 n1 0 100
R2 n2 0 100

* drive the output one way
* The output is 3 (v1 - v2) behind 50 ohm, so S31 = 2 and S32 = -2. Nothing
* flows back, so S13 = S23 = S33 = 0, which tells S31 from S13.
E1 x 0 n1 n2 3
Rs x n3 50

.control
sp lin 5 20e9 40e9
write meas_sp_dir.raw
set filetype=ascii
write meas_sp_dir_ascii.raw
.endc
.end
