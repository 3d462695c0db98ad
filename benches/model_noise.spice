* model bench: output noise density at 26 GHz, high range, inputs in 50 ohm
.param range_level={vdd}
.include benches/fixture.spice

* drive differentially from 50 ohm a side
vin drive_p 0 dc 0 ac 0.5
edrive drive_n 0 drive_p 0 -1
rdrive_p drive_p inp 50
rdrive_n drive_n inn 50

* The load is noiseless, so that the density is what the amplifier delivers
* into it, and not the load's own thermal noise as well.
rload out out_ret 50 noisy=0

.control
noise v(out,out_ret) vin lin 3 25.5e9 26.5e9
setplot noise1
write model_noise.raw onoise_spectrum inoise_spectrum
.endc
