* model bench: S-parameters of the linear part, 20 to 34 GHz in 0.25 GHz steps, high range
.param range_level={vdd}
.include benches/fixture.spice

* terminate both inputs and the output in 50 ohm ports
vport1 inp 0 dc 0 ac 1 portnum 1 z0 50
vport2 inn 0 dc 0 ac 1 portnum 2 z0 50
vport3 out out_ret dc 0 ac 1 portnum 3 z0 50

.control
sp lin 57 20e9 34e9
write model_sp.raw s_1_1 s_1_2 s_1_3 s_2_1 s_2_2 s_2_3 s_3_1 s_3_2 s_3_3
.endc
