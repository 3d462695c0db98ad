Crossings
=========

The sign-off corners pair the slow process with slow passives, the low
supply and the cold end, and the fast process with fast passives, the high
supply and the hot end. The specification's ranges also allow the other
pairings, so every testbench of the short and the large-signal sets is run
once more, outside CI, at three crossings:

=================  =============  =========  =========  =======  =====
Crossing           Transistors    Passives   HBT card   Supply   Temp
=================  =============  =========  =========  =======  =====
``fast_hot_lowv``  ff             bcs        bcs        1.52 V   85 C
``ss_bcs``         ss             bcs        wcs        1.52 V   -20 C
``ff_wcs``         ff             wcs        bcs        1.68 V   85 C
=================  =============  =========  =========  =======  =====

The crossings are corners of ``signoff/crossings/thimble_crossings.toml``,
which includes ``signoff/thimble.toml`` and adds them. You run them with
``make crossings``, which writes ``build/crossings/spec/table.md``. The
S-parameter rows also run at -20, 27 and 85 C at each crossing.

Results
-------

The figures below are the worst of each row at each crossing, from
``make crossings`` of 2026-12-22 at commit 2ed05e8, on the redrawn core.
It took 6.4 minutes on 8 cores. Every binding row and every row of the
project's own is met. The stretch row gain_ripple is missed at two
crossings, as it is at the typical corner.

=========================================================  =============  ======  ======  ====
Row (limit)                                                fast_hot_lowv  ss_bcs  ff_wcs  Unit
=========================================================  =============  ======  ======  ====
gain, 22 to 30 GHz, high range (at least 10)               18.85          15.97   19.62   dB
gain_band_low, 22 to 30 GHz, low range (at least 8)        9.52           8.09    10.40   dB
gain_low, 26 GHz, low range (at least 8)                   13.96          11.32   15.33   dB
s11_high (at most -7)                                      -10.84         -11.53  -9.21   dB
s11_low (at most -7)                                       -10.89         -11.54  -9.29   dB
k_high (at least 1)                                        39.4           36.1    29.9
psat_22g (at least 5)                                      10.94          9.33    12.55   dBm
psat_26g (at least 5)                                      11.73          10.62   12.25   dBm
psat_30g (at least 5)                                      10.92          10.40   11.20   dBm
pae_26g (at least 6)                                       27.3           20.7    25.6    %
supply_power (at most 75)                                  52.8           53.3    63.7    mW
supply_ratio (at most 40)                                  36.8           36.5    36.8    %
kick_high (at least 40)                                    83.5           95.1    98.7    dB
kick_high_envelope (at least 0)                            10.4           11.2    4.3     dB
kick_low (at least 40)                                     90.9           84.2    92.5    dB
kick_low_envelope (at least 0)                             11.6           11.4    7.1     dB
vcas_loop (at least 45)                                    93.8           92.2    92.8    deg
vcas_hold (at most 20)                                     6.37           1.24    11.89   mV
soa_vcb_overdrive (at most 3.8)                            1.64           1.50    1.78    V
resistor_current (at most 100)                             91.2           99.0    85.4    %
gain_ripple, stretch (at most 3)                           4.15           2.74    4.39    dB
=========================================================  =============  ======  ======  ====

The low range's gain at ss_bcs and 85 C was 7.92 dB with the interstage at
0.45 nH and 430 fF, and it set the interstage's present tuning (the design
failures note, "Low-range gain at a crossing"). The driver's emitter
resistors carry 99.0 % of their rating at ss_bcs under +3 dBm, the closest
that any resistor comes to its limit at any crossing or corner.

The slow transistors with fast passives (``ss_bcs``) give the least gain,
because the tuning that the fast passives shift upward meets the
transistors' lower fT. The fast transistors with slow passives (``ff_wcs``)
give the worst input match and the largest ``vcas`` move, because the
cascodes then draw the most base current under drive against the higher
``R1``.

Cases mended
------------

The first ``make crossings`` run, on the same day, could not measure the
vcas_loop margin at ``fast_hot_lowv`` and ``ff_wcs`` and gave 20.6 mV of
vcas_hold at ``ff_wcs``. Both came from self-heating in the regulator's
``Q1``, and both are mended by widening it to Nx=4 (see the design failures
note). The loop case is held by the vcas_loop row at the fast_hot corner,
which has the same transistors and temperature. The ``ff_wcs`` pairing of
vcas_hold is not a sign-off corner, because the corners are fixed by the
specification's limits, so it is kept here and rerun with
``make crossings``.
