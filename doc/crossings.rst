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
``make crossings`` of 2026-12-21 on the extracted core, after the ``vcas``
regulator's ``Q1`` was widened to Nx=4. Every binding row and every row of
the project's own is met. The stretch row gain_ripple is missed at two
crossings, as it is at the typical corner.

=========================================================  =============  ======  ======  ====
Row (limit)                                                fast_hot_lowv  ss_bcs  ff_wcs  Unit
=========================================================  =============  ======  ======  ====
gain, 22 to 30 GHz, high range (at least 10)               19.54          16.63   20.32   dB
gain_band_low, 22 to 30 GHz, low range (at least 8)        10.22          8.76    11.09   dB
gain_low, 26 GHz, low range (at least 8)                   14.45          11.82   15.81   dB
s11_high (at most -7)                                      -10.79         -11.51  -9.16   dB
s11_low (at most -7)                                       -10.79         -11.46  -9.21   dB
k_high (at least 1)                                        33.9           32.4    25.3
psat_22g (at least 5)                                      11.04          9.39    12.59   dBm
psat_26g (at least 5)                                      11.76          10.61   12.27   dBm
psat_30g (at least 5)                                      10.95          10.45   11.23   dBm
pae_26g (at least 6)                                       27.1           20.3    25.4    %
supply_power (at most 75)                                  53.5           54.3    64.6    mW
supply_ratio (at most 40)                                  36.8           36.5    36.8    %
kick_high (at least 40)                                    81.9           86.5    89.8    dB
kick_low (at least 40)                                     88.2           81.1    90.4    dB
vcas_loop (at least 45)                                    93.8           92.2    92.7    deg
vcas_hold (at most 20)                                     6.25           1.36    12.16   mV
soa_vcb_overdrive (at most 3.8)                            1.66           1.52    1.79    V
gain_ripple, stretch (at most 3)                           4.03           2.62    4.24    dB
=========================================================  =============  ======  ======  ====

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
