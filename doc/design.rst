Circuit design
==============

thimble is two differential stages and an output balun. The driver is a
common-emitter npn13G2 pair with emitter degeneration. It feeds a cascode
output stage through an L-C interstage, and the output stage drives a 1:4
Guanella balun that presents about 200 ohm differential to the collectors and
50 ohm single-ended to the load. The bias block mirrors the 50 uA reference
into the two reference diodes of the core and sets the cascode base.

Operating point
---------------

The table gives the design values at the typical corner (1.6 V, 27 C) in the
high range. The low range scales both reference currents by about 0.35. In
the CI run of 2026-12-23 on the third core, the kick benches read 28.4 mA of
supply current at idle in the high range and 10.4 mA in the low range at
tt.

============================  ================  ==========================
Device                        Size              Bias
============================  ================  ==========================
driver, each side             npn13G2 Nx=4      3.5 mA, 37 ohm rsil emitter, four
                                                strips
output stage, each side       2 x npn13G2 Nx=8  9 mA
cascode, each side            2 x npn13G2 Nx=8  base on vcas_line, about 1.22 V
driver reference              npn13G2 Nx=1      0.9 mA, 148 ohm emitter, one
                                                strip
output reference              npn13G2 Nx=1      0.63 mA, 4.6 kohm base
============================  ================  ==========================

Each RF device takes its base bias from a diode-connected npn13G2 in the core
at the same current density. The reference's emitter and base resistors are
scaled by the emitter ratio, so the drops match. The driver bases are fed
through the 100 ohm rppd input shunts from the decoupled reference node, so no
DC flows in the shunts. The output bases are fed through 290 ohm rsil
resistors from their reference node. Each common-emitter unit has its own
cascode, with its own middle node (``mp``, ``mp2``, ``mn`` and ``mn2``), so
that every device keeps its name in the extracted netlist. The cascode bases
sit on ``vcas_line`` inside the core, decoupled there by 1.66 pF of cap_cmim
and fed from the bias block's ``vcas`` through 10 ohm, so that they see a
few ohms in band whatever the route from the bias block (the layout note).

Passive network
---------------

==================================  ============================================
Element                             Value and purpose
==================================  ============================================
input coupling (cap_cmim)           1.3 pF a side
input series inductor               0.236 nH a side, tunes the base reactance
input shunt (rppd)                  100 ohm a side, sets the real part
interstage inductor                 0.43 nH centre-tapped, k = 0.6
interstage shunt (rsil)             260 ohm across the tank, flattens the band
interstage coupling (cap_cmim)      510 fF a side
driver supply filter                13 ohm rsil and 2.4 pF
collector choke                     0.70 nH centre-tapped, resonates the
                                    collector and the trap
second-harmonic trap                0.4 nH and 24 fF from each collector to
                                    ground, resonant at 52 GHz
series inductor                     20 pH a side
output coupling (cap_cmim)          600 fF a side, blocks the collector DC
Guanella balun                      two 100 ohm lines, 45 degrees at 27 GHz,
                                    Q 15
supply decoupling                   1 pF local, 20 pF damped by 3 ohm
==================================  ============================================

The values were fitted on the extracted core, whose wiring puts about 20 fF
on each collector (see the layout note). The trap shorts the collectors'
second harmonic, which is mostly common mode and which the Guanella lines,
a quarter wave near 54 GHz, do not load. Below its resonance the trap looks
like 32 fF at 26 GHz, which the choke absorbs.

The driver's collector inductor takes its centre tap through its own supply
filter. Without it, the output stage's common-mode current modulates the
shared supply node, and the amplifier oscillated at 21.7 GHz (the design
failures note gives the run).

Large-signal stress
-------------------

At -3 dBm drive the output stage runs into compression and its supply
current rises from about 28 mA to 37 mA (59.0 mW at tt). The resistor
across the interstage tank limits the swing at the output bases, which keeps
that rise smaller than in the first circuit (45 mA). The tables give the
worst of tt, slow_cold and fast_hot, and of the slow process at 85 C where
it is run, with the corner in parentheses. The figures come from the
large-signal benches (large_22g, large_26g and large_30g at -3 dBm,
soa_overdrive_22g, soa_overdrive and soa_overdrive_30g at +3 dBm) of the CI
run of 2026-12-23 at commit 6a91259, on the third core.

=====================================  ===================  ===================  ===================
Figure at -3 dBm drive                 22 GHz               26 GHz               30 GHz
=====================================  ===================  ===================  ===================
lowest output (dBm)                    10.49 (slow, 85 C)   10.27 (slow, 85 C)   8.33 (slow, 85 C)
collector second harmonic, CM (V)      0.35 (fast_hot)      0.12 (slow_cold)     0.15 (fast_hot)
output second harmonic (dBc)           -30.9 (fast_hot)     -35.2 (slow_cold)    -32.6 (slow_cold)
output third harmonic (dBc)            -16.7 (slow_cold)    -17.7 (slow_cold)    -20.4 (tt)
cascode peak Vcb (V)                   2.06 (fast_hot)      1.83 (fast_hot)      1.68 (fast_hot)
cascode peak Vce (V)                   2.76 (fast_hot)      2.45 (fast_hot)      2.40 (fast_hot)
driver peak Vce (V)                    1.77 (fast_hot)      1.78 (fast_hot)      1.71 (fast_hot)
=====================================  ===================  ===================  ===================

=====================================  ===================  ===================  ===================
Figure at +3 dBm drive                 22 GHz               26 GHz               30 GHz
=====================================  ===================  ===================  ===================
lowest output (dBm)                    11.5 (slow_cold)     11.0 (slow_cold)     10.1 (slow_cold)
collector second harmonic, CM (V)      0.40 (fast_hot)      0.20 (slow_cold)     0.30 (slow_cold)
output second harmonic (dBc)           -30.5 (fast_hot)     -30.9 (slow_cold)    -26.2 (slow_cold)
output third harmonic (dBc)            -15.8 (fast_hot)     -17.3 (slow_cold)    -20.5 (fast_hot)
cascode peak Vcb (V)                   2.28 (fast_hot)      1.88 (fast_hot)      1.87 (fast_hot)
cascode peak Vce (V)                   2.97 (fast_hot)      2.45 (fast_hot)      2.56 (fast_hot)
driver peak Vce (V)                    1.92 (fast_hot)      1.89 (fast_hot)      1.82 (fast_hot)
driver peak Vcb (V)                    1.37 (fast_hot)      1.32 (fast_hot)      1.18 (fast_hot)
``vcas_line`` move (mV)                13.8 (slow_cold)     9.1 (slow_cold)      6.5 (slow_cold)
=====================================  ===================  ===================  ===================

The worst stress is at 22 GHz, below the second-harmonic trap, which is
tuned for 26 GHz. There the collectors' common-mode second harmonic is three
to four times its value at 26 GHz and adds to the cascode's peak Vcb: 2.28 V
at +3 dBm and fast_hot. That is 60 % of the 3.8 V BVCBO minimum of the
SG13G2 Process Specification, section 3.1. In the first circuit the
collectors carried 0.79 V of common-mode second harmonic and the cascode
2.7 V across its collector-base junction.

Two of the HBTs' peak Vce exceed the 1.4 V BVCEO minimum for part of each
cycle, for different reasons:

- The cascode's Vce reaches 2.97 V. Its base sits on ``vcas_line``, which
  its own decoupling and the regulator behind it hold at a low impedance,
  so the holes that
  avalanche makes in the collector junction leave through the base instead
  of being multiplied by the current gain. The limit that applies is then
  BVCBO, and the peak Vcb above stays under it.
- The driver's Vce reaches 1.92 V. Its base is not held by a regulator but
  returns through the input network: the 100 ohm rppd shunt to the
  reference diode at DC, and the input series inductor to the 50 ohm source
  at the drive frequency. That is a low resistance next to the base's own
  input resistance, so the open-base figure BVCEO does not apply either,
  and the driver's peak Vcb of 1.37 V is 36 % of BVCBO.

Each of these figures is held by a row of the project's own at every corner
(the soa rows of the sign-off configuration, at 22, 26 and 30 GHz and at
both drives).

Stability
---------

Besides K and delta, two testbenches look for oscillation that the two-port
cannot show. The kick testbenches (kick_high, kick_low) push 2 mA for 20 ps
into both collectors and vdd and run 6 ns past the kick. The kick must move
the collectors' common mode and the output by at least 2 mV. The ring-down
is the fall from the peak in the first 2 ns to the largest excursion in the
next 4 ns, at least 40 dB. The envelope is the peak about its own mean in
each 0.5 ns window, and it must fall from every window to the next
(``envelope_fall_db`` at least 0 dB), so that a weak mode that grows slowly
under a decaying ring fails. Windows 120 dB or more below the first are left
out, because the solver's noise (about 0.5 nV on the collectors) wanders
there. A window that rises out of that floor still fails.

The CI run of 2026-12-23 at commit 6a91259, on the third core, gave:

===========  ==============  ==============  ==============  ==============
Corner       High ring-down  High envelope   Low ring-down   Low envelope
===========  ==============  ==============  ==============  ==============
tt           85.5 dB         3.5 dB          95.5 dB         16.4 dB
slow_cold    87.6 dB         3.0 dB          86.6 dB         12.1 dB
fast_hot     82.4 dB         8.1 dB          91.4 dB         11.3 dB
===========  ==============  ==============  ==============  ==============

The smallest envelope fall is in the high range's common mode, 3 ns after
the kick. A kick run takes about 7.5 s.

The ``vcas`` regulator's loop is described in the bias block note.

The spiral and Guanella models are described in the passive models note.
