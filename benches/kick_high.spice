kick_high: common-mode current kick into both collectors and vdd, high range
.param range_level={vdd}
.include benches/fixture.spice
.include benches/kick.spice
.end
