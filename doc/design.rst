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
high range. The low range scales both reference currents by about 0.35. In the
sign-off run of 2026-12-21 the idle bench reads 27.4 mA of supply current in
the high range and 10.2 mA in the low range at tt.

============================  ================  ==========================
Device                        Size              Bias
============================  ================  ==========================
driver, each side             npn13G2 Nx=4      3.5 mA, 39 ohm rsil emitter
output stage, each side       2 x npn13G2 Nx=8  9 mA
cascode, each side            2 x npn13G2 Nx=8  base at vcas, about 1.2 V
driver reference              npn13G2 Nx=1      0.9 mA, 155 ohm emitter
output reference              npn13G2 Nx=1      0.63 mA, 4.6 kohm base
============================  ================  ==========================

Each RF device takes its base bias from a diode-connected npn13G2 in the core
at the same current density. The reference's emitter and base resistors are
scaled by the emitter ratio, so the drops match. The driver bases are fed
through the 100 ohm rppd input shunts from the decoupled reference node, so no
DC flows in the shunts. The output bases are fed through 290 ohm rsil
resistors from their reference node.

Passive network
---------------

==================================  ============================================
Element                             Value and purpose
==================================  ============================================
input coupling (cap_cmim)           340 fF a side
input series inductor               0.3 nH a side, tunes the base reactance
input shunt (rppd)                  100 ohm a side, sets the real part
interstage inductor                 0.6 nH centre-tapped, k = 0.6
interstage coupling (cap_cmim)      490 fF a side
driver supply filter                13 ohm rsil and 2.4 pF
collector choke                     1.0 nH centre-tapped, resonates the
                                    collector capacitance
series inductor                     20 pH a side
output coupling (cap_cmim)          600 fF a side, blocks the collector DC
Guanella balun                      two 100 ohm lines, 45 degrees at 27 GHz,
                                    Q 15
supply decoupling                   1 pF local, 20 pF damped by 3 ohm
wire load estimate (cap_cpara)      10 fF on every RF node of the core
==================================  ============================================

The driver's collector inductor takes its centre tap through its own supply
filter. Without it, the output stage's common-mode current modulates the
shared supply node, and the amplifier oscillated at 21.7 GHz (the design
failures note gives the run).

Large-signal stress
-------------------

At -3 dBm drive the output stage runs deep in compression and its supply
current rises from about 27 mA to 45 mA (71.6 mW at tt). The collector swings
from about 0.34 V to 3.96 V at fast_hot, so the cascode's collector-emitter
voltage exceeds BVceo for part of each cycle. This is safe only while its base
is held at a low impedance, which the 4.8 pF on ``vcas`` provides, and the
peak collector-base voltage stays near 2.9 V, below the 4 V that the design
allows. These figures are the ``vcol_min_v`` and ``vcol_max_v`` lines of the
large_26g bench in the sign-off run of 2026-12-21.

The spiral and Guanella models are described in the passive models note.
