* meas_sp_dir: a one-way 3-port, to tell S31 from S13
* Ports 1 and 2 see 100 ohm to ground, so S11 = S22 = 1/3 and v1 = 2/3 of the
* source.  The output is 3 (v1 - v2) behind 50 ohm: S31 = 2, S32 = -2, and
* nothing flows back: S13 = S23 = 0, S33 = 0.
V1 n1 0 dc 0 ac 1 portnum 1 z0 50
V2 n2 0 dc 0 ac 1 portnum 2 z0 50
V3 n3 0 dc 0 ac 1 portnum 3 z0 50
R1 n1 0 100
R2 n2 0 100
E1 x 0 n1 n2 3
Rs x n3 50
.control
sp lin 5 20e9 40e9
write meas_sp_dir.raw
set filetype=ascii
write meas_sp_dir_ascii.raw
.endc
.end
