sp_high: S-parameters from 1 to 60 GHz, high range
.param range_level={vdd}
.include benches/fixture.spice
.include benches/sp.spice
.end
