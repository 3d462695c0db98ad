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
``signoff sim signoff/thimble.toml sp_high sp_low idle`` of 2026-12-21 on the
extracted core, the idle bench reads 28.3 mA of supply current in the high
range and 10.4 mA in the low range at tt.

============================  ================  ==========================
Device                        Size              Bias
============================  ================  ==========================
driver, each side             npn13G2 Nx=4      3.5 mA, 37 ohm rsil emitter
output stage, each side       2 x npn13G2 Nx=8  9 mA
cascode, each side            2 x npn13G2 Nx=8  base at vcas, about 1.22 V
driver reference              npn13G2 Nx=1      0.9 mA, 146 ohm emitter
output reference              npn13G2 Nx=1      0.63 mA, 4.6 kohm base
============================  ================  ==========================

Each RF device takes its base bias from a diode-connected npn13G2 in the core
at the same current density. The reference's emitter and base resistors are
scaled by the emitter ratio, so the drops match. The driver bases are fed
through the 100 ohm rppd input shunts from the decoupled reference node, so no
DC flows in the shunts. The output bases are fed through 290 ohm rsil
resistors from their reference node. Each common-emitter unit has its own
cascode, with its own middle node (``mp``, ``mp2``, ``mn`` and ``mn2``), so
that every device keeps its name in the extracted netlist.

Passive network
---------------

==================================  ============================================
Element                             Value and purpose
==================================  ============================================
input coupling (cap_cmim)           1.3 pF a side
input series inductor               0.236 nH a side, tunes the base reactance
input shunt (rppd)                  100 ohm a side, sets the real part
interstage inductor                 0.45 nH centre-tapped, k = 0.6
interstage shunt (rsil)             260 ohm across the tank, flattens the band
interstage coupling (cap_cmim)      430 fF a side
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
current rises from about 28 mA to 37 mA (59.8 mW at tt). The resistor
across the interstage tank limits the swing at the output bases, which keeps
that rise smaller than in the first circuit (45 mA). The table gives the
figures of large_26g and soa_overdrive from ``signoff sim
signoff/thimble.toml large_22g large_26g large_30g soa_overdrive --corner
tt,slow_cold,fast_hot`` of 2026-12-21, on the extracted core of the first
layout. The ``vcas`` move comes from a later run of soa_overdrive, after
``Q1`` of the regulator was widened to Nx=4.

====================================  ==========  ==========  ==========
Figure at 26 GHz                      tt          slow_cold   fast_hot
====================================  ==========  ==========  ==========
output at -3 dBm drive (dBm)          11.80       10.92       12.62
collector second harmonic, CM (V)     0.10        0.13        0.10
output second harmonic (dBc)          -36.8       -33.2       -38.7
peak Vcb, -3 dBm drive (V)            1.58        1.37        1.86
peak Vce, -3 dBm drive (V)            2.24        2.10        2.45
peak Vcb, +3 dBm drive (V)            1.65        1.54        1.93
``vcas`` move, +3 dBm drive (mV)      4.6         8.4         2.4
====================================  ==========  ==========  ==========

In the first circuit the collectors carried 0.79 V of common-mode second
harmonic and peaked at 3.9 V, with 2.7 V across the cascode's collector-base
junction. The peak Vcb now stays under half of the 3.8 V BVCBO minimum of the
SG13G2 Process Specification, section 3.1. The cascode's Vce still exceeds
the 1.4 V BVCEO minimum for part of each cycle, which is safe because its
base is held at a low impedance by ``vcas``.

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

On 2026-12-22 (``signoff sim signoff/thimble.toml kick_high --corner CORNER``
and the same for kick_low) the figures were:

===========  ==============  ==============  ==============  ==============
Corner       High ring-down  High envelope   Low ring-down   Low envelope
===========  ==============  ==============  ==============  ==============
tt           82.7 dB         7.8 dB          91.2 dB         13.2 dB
slow_cold    83.8 dB         9.0 dB          85.0 dB         12.3 dB
fast_hot     81.5 dB         3.7 dB          87.7 dB         11.6 dB
===========  ==============  ==============  ==============  ==============

The smallest envelope fall lies 2 to 2.5 ns after the kick, in the high
range's common mode. A kick run takes about 7.5 s.

The ``vcas`` regulator's loop is described in the bias block note.

The spiral and Guanella models are described in the passive models note.
