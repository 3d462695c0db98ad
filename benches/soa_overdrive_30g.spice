soa_overdrive_30g: +3 dBm available drive at 30 GHz, high range
.param range_level={vdd}
.param freq=30e9
.include benches/fixture.spice
.include benches/overdrive.spice
.end
