compress_low: stepped drive at 26 GHz, low range
.param range_level=0
.include benches/fixture.spice

* step the available drive from -30 to +1 dBm, each level ramped in 1 ns and held 8 ns
* The lowest two levels set the small-signal gain, and the top levels reach
* compression at fast_hot, where the low range compresses latest. A level
* settles within 0.03 dB 2 ns after its ramp, and the settling test compares
* the windows 5 ns apart at the end of each hold.
.func envelope(t) {pwl(t, 0, 0, 1n, 0, 2n, 0.01414, 10n, 0.01414, 11n, 0.04472,
+ 19n, 0.04472, 20n, 0.11233, 28n, 0.11233, 29n, 0.19976, 37n, 0.19976, 38n,
+ 0.31660, 46n, 0.31660, 47n, 0.50178, 55n, 0.50178)}
bdrive_p drive_p 0 v = envelope(time)*sin(2*pi*26e9*time)
bdrive_n drive_n 0 v = -envelope(time)*sin(2*pi*26e9*time)
rdrive_p drive_p inp 50
rdrive_n drive_n inn 50

.include benches/load.spice

.options method=gear reltol=1e-4
.control
tran 1p 55n 0 1p
meas tran supply_a avg i(vsupply) from=0.2n to=1n
meas tran vcol_p_v avg v(xdut.cp) from=0.2n to=1n
meas tran vcol_n_v avg v(xdut.cn) from=0.2n to=1n
let supply_ma = -supply_a*1000
echo "supply_ma = $&supply_ma"
write compress.raw v(out) v(out_ret) i(vsense) i(vsupply) v(vdd_bench)
.endc
.end
