output_balance: output network alone, S-parameters from 16 to 40 GHz

* feed vdd through the bond wire of the fixture
vsupply vdd_bench 0 dc {vdd}
lbond vdd_bench vdd_wire 0.5n
rbond vdd_wire vdd 0.2

* tie ring to gnd, as the top level does
xdut cp cn out out_ret vdd 0 0 output_match

* hold the collector ports at vdd, so that no DC current flows in the choke
vport1 cp 0 dc {vdd} ac 1 portnum 1 z0 50
vport2 cn 0 dc {vdd} ac 1 portnum 2 z0 50
vport3 out out_ret dc 0 ac 1 portnum 3 z0 50

.control
sp lin 97 16e9 40e9
write balance.raw s_1_1 s_1_2 s_1_3 s_2_1 s_2_2 s_2_3 s_3_1 s_3_2 s_3_3
.endc
.end
