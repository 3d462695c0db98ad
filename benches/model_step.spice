* model bench: stepped drive at 26 GHz, high range
* The command defines envelope(t), the available drive amplitude a side, and
* the stop time in the control block.
.param range_level={vdd}
.include benches/fixture.spice

* drive from 50 ohm a side
bdrive_p drive_p 0 v = envelope(time)*sin(2*pi*26e9*time)
bdrive_n drive_n 0 v = -envelope(time)*sin(2*pi*26e9*time)
rdrive_p drive_p inp 50
rdrive_n drive_n inn 50

.include benches/load.spice
.options method=gear reltol=1e-4
