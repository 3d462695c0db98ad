* meas_tone: 26 GHz tone on a reactive load

* drive both ends of the load
* The load voltage v(out) - v(out_ret) is 1 V at 30 deg minus 0.4 V at -60 deg,
* both as sine phases. The 1 ns delay is 26 whole cycles, so the phase is as
* if the tone started at 0.
V1 out 0 sin(0 1 26e9 1n 0 30)
V2 out_ret 0 sin(0 0.4 26e9 1n 0 -60)

* load the tone with 50 - j50 ohm
* Cload is -j50 ohm at 26 GHz. Vsense passes positive current from out into
* the load.
Vsense out mid 0
Rload mid x 50
Cload x out_ret 122.4285f

* add 10 mA of supply current when the tone starts
Vdd vdd 0 dc 1.6
Rdd vdd 0 32
Iextra vdd 0 pwl(0 0 1n 0 1.01n 10m)

.control
tran 0.5p 11n
write meas_tone.raw v(out) v(out_ret) i(vsense) v(vdd) i(vdd)
write meas_tone_rev.raw i(vdd) v(vdd) i(vsense) v(out_ret) v(out)
set filetype=ascii
write meas_tone_ascii.raw v(out) v(out_ret) i(vsense) v(vdd) i(vdd)
.endc
.end
