soa_overdrive: +3 dBm available drive at 26 GHz, high range
.param range_level={vdd}
.param freq=26e9
.include benches/fixture.spice
.include benches/overdrive.spice
.end
