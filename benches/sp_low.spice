sp_low: S-parameters from 1 to 60 GHz, low range
.param range_level=0
.include benches/fixture.spice
.include benches/sp.spice
.end
