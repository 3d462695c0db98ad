kick_low: common-mode current kick into both collectors and vdd, low range
.param range_level=0
.include benches/fixture.spice
.include benches/kick.spice
.end
