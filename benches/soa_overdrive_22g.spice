soa_overdrive_22g: +3 dBm available drive at 22 GHz, high range
.param range_level={vdd}
.param freq=22e9
.include benches/fixture.spice
.include benches/overdrive.spice
.end
