Core layout
===========

The core (``xschem/core.sch``) is the only drawn block of thimble. It holds
the driver pair with its nine emitter resistor strips, the output and
cascode units, their two reference diodes, the cascode base line with its
two decoupling capacitors and damping resistors, and the output reference's
base resistor, 111 x 142.8 um in all. The other blocks stay schematic. You
build the layout with ``make layout``, which writes ``build/layout/core.gds``
in five steps:

1. ``layout/pcells.py`` (run under ``$PYTHON_EXE``) writes the kit's KLayout
   PCell npn13G2 for Nx = 1, 4 and 8, one PCell per process.
2. ``layout/core.tcl`` (run by Magic) reads those cells with
   ``gds readonly true``, draws the resistors and capacitors with Magic's
   IHP generators (``bar 0``, no guard ring), places and wires everything,
   writes the GDS and lists the fill-exclusion areas in
   ``build/layout/core.nofill``.
3. ``layout/extblock.py`` adds EXTBlock (111/0) over the rppd, because Magic
   leaves it out of the GDS (Rppd.d).
4. ``layout/nofill.py`` draws those areas on NoMetFiller (160/0), then
   writes ``build/layout/core_release.gds`` with the Activ and GatPoly
   exclusion as well (see Fill exclusion).
5. ``layout/wide_space.py`` checks the wide-metal space rules M1.e and
   Mn.e (SG13G2 Layout Rules, sections 5.16 and 5.17) on Metal1 to Metal5,
   and the build fails on any place under them. The kit's KLayout deck,
   which sign-off runs, measures these from the wide part of the same layer,
   where a wide shape shields its own edge, so it passes two wide lines
   that stand too close.

``layout/plot.py`` draws ``doc/core_layout.png`` from the GDS. The picture
below was drawn on 2026-12-24 from the GDS of ``make layout`` at the commit
that added this text.

.. image:: core_layout.png
   :width: 70%

Floorplan and matching
----------------------

The core is symmetric about the vertical axis, and every device on the
right of the axis is the mirror image of its partner on the left. The
driver is at the bottom with its resistors below it, the output and cascode
rows above the ground bus, and the collectors leave at the top on
TopMetal2 between the two decoupling capacitors.

===============  ==============================================================
Row              Devices, left to right
===============  ==============================================================
capacitors       C1, the cp and cn exits, C2
tie row          substrate contacts above the cascode row
cascode          dummy, Q8 (cp), Q10 (cn), R4, Q11 (cn), Q9 (cp), dummy
base line        vcas_line on Metal4, R11 and R12 at the side edges
common emitter   dummy, Q4 (p), Q6 (n), Q12, Q7 (n), Q5 (p), dummy
tie row          substrate contacts below the common-emitter row
base tracks      two TopMetal2 tracks for bop and bon
ground bus       Metal3 to Metal5, with a row of substrate contacts under it
driver           dummy, Q1, Q3, Q2, dummy
resistors        R7, R6, R5, R1 (edp), R3 (erd), R2, R8, R9, R10 (edn)
===============  ==============================================================

The four common-emitter units form one ABBA row, so both sides share the
same centroid on the axis, and the output reference Q12 sits on that axis.
Each cascode unit is placed directly above its own common-emitter unit. The
driver row holds Q1 and Q2 on either side of their reference Q3. Each row is
closed by an Nx=1 dummy, whose collector, base and emitter are tied to gnd.
LVS drops these shorted dummies.

Each output unit is a common-emitter and cascode stack with its own middle
node (mp and mp2 on the p side, mn and mn2 on the n side). The two stacks of
a side are joined only at their bases and collectors. This keeps every
npn13G2 alone on its nets, which is what lets the extraction keep the
schematic's names Q1 to Q12, so that probes such as
``@q.xdut.xcore.xq4.qnpn13g2[ic]`` work on the extracted core. The
resistors and capacitors are numbered by Magic, by their geometry: the
resistors are ``x0`` to ``x13`` but ``x3`` and ``x7``, which are C1 and C2.
``benches/overdrive.spice`` saves their body currents by those names, so
check them after every change to the drawing.

Ground and substrate ties
-------------------------

The emitters of the output units drop on Metal4 plates as wide as the
device into a ground bus between the driver and output rows. The bus is
Metal3, Metal4 and Metal5 in parallel, 8.4 um high and tied through Via3 and
Via4 arrays, and it carries the ``gnd`` label at both side edges. The
driver's emitter resistors return through a Metal3 line below them and two
risers outside the driver row. Two outer Metal3 risers join the bus to the
dummies of the upper rows, the upper tie row and the capacitors' top
plates.

Every npn13G2's p+ ring has contacts on all four sides under a 0.5 um Metal1
strap (160 contacts on an Nx=8 unit). The straps of a row are joined
across the 1 um gaps between the rings, and each row's straps reach ground
through Via1 and Via2 at both ends, into the dummies' plates or the outer
risers. Rows of substrate contacts are strapped on Metal1 to gnd:

- under the ground bus,
- below the common-emitter row (299 contacts), tied up into every emitter
  plate,
- above the cascode row (284 contacts, open over R4), tied into the outer
  risers,
- on three sides of the driver resistors (193 contacts a side and a row
  along the bottom), tied into their return line,
- beside each damping resistor, tied into the outer riser.

The kit's rsil and rppd models carry each resistor's capacitance to its
third terminal, which the netlist ties to gnd, so these ties make that
terminal the grounded substrate it stands for. Magic extracts the resistor
body as a node of its own with the same capacitance to the substrate (a
4 by 20 um rsil gives 8.78 fF there, and 8.75 fF from its terminals to its
body in ngspice), and signoff leaves that node floating (Rfloat). That is
right: tying it would count the capacitance twice.

Base wiring
-----------

Each output base bar is carried out on Metal1 past both ends of the unit to
a pad of nine Via1, so no base Metal2 lies under the grounded emitter
plates. From each pad a 0.6 um Metal2 drop runs down to one of two
TopMetal2 tracks below the row, where it lands on a pad with nine cuts each
of Via2, Via3 and Via4, four TopVia1 and one TopVia2. Each bar is so fed
from both ends. bop leaves at the left edge and bon at the right edge, both
on the lower track. At the axis bop jogs up to the upper track on TopMetal2,
and bon crosses under the jog on a TopMetal1 bridge from Q7's inner pad to
Q6's. bop reaches Q5's inner pad over a TopMetal1 hop of its own, which
mirrors bon's bridge: each net's inner feed of its upper unit passes one
TopVia2, and the outer feed three. Each side has one unit on the lower
track with long drops (Q4, Q7) and one on the upper track with short drops
(Q5, Q6). bon's upper track runs on past Q6, which trims its capacitance to
bop's.

``layout/wiring_resistance.py`` nets this wiring as a resistor ladder, with
the cut counts read from the GDS and the sheet and cut resistances of the
kit's Magic extraction rules (typical corner, SG13G2 Process
Specification, sections 2.13 and 2.14): 110 mohm/sq on Metal1, 88 mohm/sq
on Metal2 to Metal5, 18 mohm/sq on TopMetal1, 11 mohm/sq on TopMetal2,
9 ohm a cut of Via1 to Via4, 2.2 ohm a TopVia1 and 1.1 ohm a TopVia2. Each
bar is 6.83 ohm end to end, and its eight fingers each draw from it, so
each half counts as 1.19 ohm. Run without arguments, the script prints:

========  =========  ===========
Unit      Track      Port to bar
========  =========  ===========
Q4, bop   lower      4.25 ohm
Q5, bop   upper      5.14 ohm
Q6, bon   upper      4.95 ohm
Q7, bon   lower      4.36 ohm
========  =========  ===========

The two units of a side in parallel give 2.33 ohm for bop and 2.32 ohm for
bon. Two paths were added up by hand as a check. One feed of Q5 from its
track is a TopVia2 (1.1), a TopVia1 (2.2/4), three levels of nine cuts
(3 ohm), the drop (0.088 x 1.54/0.6 = 0.23), the Via1 pad (1.0), the
Metal1 to the bar's end (0.07) and half the bar (1.19), 6.34 ohm. For a
cascode, each end of Q8's bar is a Via1 group of ten (0.9), a Metal2 strip
(0.088 x 2.5/0.2 = 1.1), fifteen cuts each of Via2 and Via3 (1.2) and half
the bar (0.5), 3.70 ohm, and the inner end has 0.24 ohm more of line; the
two ends in parallel, 0.07 ohm of line and the two capacitor straps in
parallel (0.20 ohm) give 2.17 ohm, which the script gives too.

The cascodes see 2.17 ohm (Q8, Q9) and 2.42 ohm (Q10, Q11) from the
capacitors, the two sides alike.

Cascode base line
-----------------

The cascode bases sit on their own line, ``vcas_line``, which is decoupled
inside the core. Each cascode base bar has Via1 over 4 um at each end into a
Metal2 strip that runs out past the unit to a pad with Via2 and Via3 up to a
Metal4 line 6.6 um wide between the common-emitter and cascode rows; the
pads between two units are shared. The line is split at the axis, where the
output reference's base rises on Metal4, and a Metal2 link joins its
halves. At each side the line rises on a Metal4 strap to the bottom plate
of a cap_cmim of 30 by 18 um above the cascode row (C1, C2, 1.66 pF in all,
3.7 ohm at 26 GHz), whose top plate is grounded on the outer riser through
TopVia1, and meets a 20 ohm rsil (R11, R12) to the ``vcas`` port at the
side edge. The two rsil give 10 ohm between the bias block's decoupling
and the core's.

A common-base stage with an inductive base can oscillate, and the route
from the bias block to the core is not drawn here. ``layout/vcas_route.py``
puts a route inductance (with 1 ohm per nH) between the core's ``vcas``
port and the bias block in a copy of a sign-off run folder and runs it
again. At tt on the extracted core, the runs of ``signoff sim signoff/thimble.toml BENCH --corner tt`` rerun
by the script give:

==============================  ==========  ==========  ==========  ==========
Figure                          0 nH        0.1 nH      0.2 nH      0.3 nH
==============================  ==========  ==========  ==========  ==========
sp_high gain, 22 to 30 GHz      20.38 dB    20.38 dB    20.38 dB    20.38 dB
sp_high Rollett K               31.39       31.39       31.39       31.39
kick_high ring-down             85.53 dB    85.53 dB    85.52 dB    85.52 dB
kick_high envelope fall         3.51 dB     3.51 dB     3.51 dB     3.51 dB
kick_low ring-down              95.55 dB    95.55 dB    95.54 dB    95.54 dB
kick_low envelope fall          16.45 dB    16.45 dB    16.44 dB    16.43 dB
vcas_loop phase margin          93.95 deg   93.95 deg   93.97 deg   93.98 deg
\|Z\| at vcas_line, 26 GHz      3.17 ohm    4.07 ohm    3.83 ohm    3.70 ohm
\|Z\| at vcas_line, peak        none        8.3 ohm     12.4 ohm    16.5 ohm
                                            at 9.7 GHz  at 9.1 GHz  at 7.8 GHz
==============================  ==========  ==========  ==========  ==========

The only resonance is the route's with the line's 1.66 pF, below the band
and damped by the 10 ohm, and from 22 to 30 GHz the bases see 2.8 to
5.0 ohm. On the earlier core, which had no decoupling inside, 25 pH of route
already let the cascodes oscillate in common mode (the design failures
note, "Common-mode oscillation through the vcas route"). Changing the
damping to 5 or 15 ohm, in a trial on the schematic core, moved no figure
of these benches by more than 0.4 degrees, and raised or lowered the
0.3 nH peak to 26.6 or 14.9 ohm.

Ports
-----

Every port is labelled on a stub of metal that reaches the cell boundary,
and no port label lies under another metal. Positions are in um, with the
origin at the centre of the driver reference Q3.

========  ==========  ============  ===============================
Port      Layer       Edge          Position
========  ==========  ============  ===============================
bdp       Metal2      left          y = -4.5 to -3.5
bdn       Metal2      right         y = -4.5 to -3.5
dp        TopMetal1   left          y = -1.20 to 0.44
dn        TopMetal1   right         y = -1.20 to 0.44
bop       TopMetal2   left          y = 16.96 to 18.96
bon       TopMetal2   right         y = 16.96 to 18.96
cp        TopMetal2   top           x = -5.4 to -2.6
cn        TopMetal2   top           x = 2.6 to 5.4
vcas      Metal2      left, right   y = 28.7 to 29.5
refd      Metal4      bottom        x = -2.4 to -1.9
refo      Metal5      top           x = -0.4 to 0.4
gnd       Metal5      left, right   y = 2.8 to 11.2 (bus of Metal3 to Metal5)
========  ==========  ============  ===============================

The cell spans x = -55.5 to 55.5 and y = -76.34 to 66.5. The two ``vcas``
labels sit on separate pieces, each behind its own damping resistor, which
the level above joins (``joined = ["vcas"]`` in both sign-off
configurations): the bias block's route must reach both side edges. dp and
dn rise from the collector on a short via stack and run to the edge on
TopMetal1 below the ground bus, and bdp and bdn run to the edges on a
Metal2 channel between the driver row and its resistors.

Fill exclusion
--------------

NoMetFiller (160/0) covers the driver and its resistors, the dp and dn
routes, the base tracks, the output and cascode rows, the capacitors and
the collector exits, 10,522 um2 in all. The kit's metal and top-metal
fillers both keep clear of it. Its Activ and GatPoly fillers read only
their own nofill datatypes (1/23 and 5/23), which Magic takes for
obstructions: with them, Magic finds no npn13G2 under the RF wiring and LVS
fails. ``layout/nofill.py`` therefore draws 1/23 and 5/23 over the same
areas in ``build/layout/core_release.gds``, written after
``build/layout/core.gds``, and checks that the two files differ in those
two layers alone. Sign-off judges ``core.gds``. ``core_release.gds`` is the
file to hand over, and no signoff check runs on it, because its extraction
fails; the comparison stands in (``signoff/pending``, ``core_release``).

Driver resistors
----------------

The driver's emitter resistors are nine identical rsil strips, 3 by
62.7 um, 148 ohm each: four in parallel for each driver (R1, R5, R6, R7 on
edp and R2, R8, R9, R10 on edn, 37.1 ohm) and one for the reference (R3
on erd), which keeps the 1:4 ratio by construction. Each end has two rows
of eight contacts, drawn by the generator with ``end_contact_size 0.5`` and
``res_to_endcont 0.37``, and two rows of Via1 in the parent cell take it to
a Metal2 landing that joins the four strips of a driver. The strips sit
below the driver row, R1's four on the left under Q1, R3 on the axis and
R2's four on the right, and return through a Metal3 line under them.

The strips are sized for the mean current against their contacts and the
RMS current against their width, the tighter of the two kit figures
counting for rsil's contacts: 0.3 mA a contact in the SG13G2 Process
Specification (section 2.15), 0.11 mA a contact in the kit's PCell
parameters. The outer row of contacts is fed through 0.34 um more of the
head, so the inner row carries up to 65 % of an end's current, and a strip
holds 8 x 0.11 mA / 0.65 = 1.35 mA. At +3 dBm drive, 22 GHz and fast_hot
(``signoff sim signoff/thimble.toml soa_overdrive_22g --corner
fast_hot``, from the strips' body currents in ``soa.raw``) each driver
strip carries 1.21 mA mean and 1.68 mA RMS, and R3 0.89 mA, against
1.35 mA by contacts and 6 mA by width (2 mA/um, the kit's PCell parameter
for rsil). The earlier 4 by 20 um resistors carried 4.74 mA against 2.4 mA
by the same reckoning.

Collectors
----------

Each common-emitter collector bar is widened on Metal1 and taken to a
Metal3 strap, as wide as the device, that lands on the emitter of the
cascode above it. Each cascode collector bar is widened on Metal1 and taken
up by eight small via towers, one per emitter finger, with three cuts on
each level up to Metal5 and one TopVia1, to a TopMetal1 plate over the
device.

- cp: two TopVia2 at the inner end of each cp unit, TopMetal2 risers and a
  TopMetal2 bus just above the row, and an exit straight up to the top edge.
- cn: the TopMetal1 plates of its two units are joined across the centre.
  cn rises on TopMetal1 under the cp bus, changes to TopMetal2 through two
  TopVia2 just above it, and makes a detour of 21 um over C2 on its way to
  the top edge, with an 18 um stub along the edge.

The cp bus reaches further than the cn join, so the detour gives cn the
same length of path: from each unit's centre to the top edge, cp's two units
average 59.6 um and cn's 61.5 um. The stub trims cn's capacitance to cp's
(table below). Both exits are 2.8 um wide.

Current density
---------------

The limits are those of the SG13G2 Process Specification, section 2.15
(maximum current densities, 11 years at 105 C): 1 mA/um on Metal1, 2 mA/um
on Metal2 to Metal5, 15 mA/um on TopMetal1, 16 mA/um on TopMetal2, 0.4 mA
per Via1 to Via4, 1.4 mA per TopVia1 and 10 mA per TopVia2, and 0.3 mA per
contact, or 0.11 mA for rsil's contacts (the kit's PCell parameters).

The design currents are averages over whole cycles at +3 dBm drive, from
``signoff sim signoff/thimble.toml soa_overdrive_22g --corner fast_hot``
on the drawn core. The output units and cascodes carry the currents of the
earlier core within 3 %. The cut counts were counted in
``build/layout/core.gds``.

==========================================  ====================  =============  =============
Path                                        Drawn                 Holds          Must carry
==========================================  ====================  =============  =============
driver strip contacts, each end             2 rows of 8           1.35 mA        1.21 mA
driver strip Via1, each end                 14                    5.6 mA         1.21 mA
driver Metal2 landing and its Via2          15 um, 108            43 mA          4.84 mA
driver emitter Via2 on the device           36                    14.4 mA        4.84 mA
driver emitter strap (Metal3)               15 um                 30 mA          4.84 mA
driver return line and risers (Metal3)      6.2 um                12.4 mA        4.84 mA
R3 contacts, each end                       2 rows of 8           1.35 mA        0.89 mA
R3 Via1 and Via2, each end                  14, 21                5.6 mA         0.89 mA
output emitter plate (Metal4), each unit    14.8 um               29.6 mA        9.4 mA
output emitter Via2 and Via3, each unit     72 + 72               28.8 mA        9.4 mA
ground bus, Metal3 to Metal5 in parallel    3 x 8.4 um            50 mA          18.8 mA
collector strap to cascode (Metal3)         14.8 um               29.6 mA        9.4 mA
its Via1 and Via2 on the collector bar      93 + 93               37 mA          9.4 mA
its Via2 on the cascode emitter             72                    28.8 mA        9.4 mA
cascode collector Via1 to Via4, each level  24 (8 towers of 3)    9.6 mA         9.4 mA
cascode collector TopVia1                   8                     11.2 mA        9.4 mA
cascode collector plate (TopMetal1)         1.64 um               24.6 mA        9.4 mA
cp TopVia2, each unit                       2                     20 mA          9.4 mA
cp risers and bus (TopMetal2)               2 um                  32 mA          9.4 mA
cn join (TopMetal1)                         1.64 um               24.6 mA        9.4 mA
cn TopVia2 at the exit                      2                     20 mA          18.8 mA
exits (TopMetal2, cn riser TopMetal1)       2.8 um                42 mA          18.8 mA
==========================================  ====================  =============  =============

The ground bus is sized as if the two units of one half of the row left at
one end. The base, ``vcas_line`` and substrate paths carry base currents of
tens of microamperes as their mean. The damping resistors R11 and R12
carry 0.07 mA mean and 1.1 mA RMS under that drive, against 6 x 0.11 /
0.65 = 1.0 mA by their two rows of six contacts and 4 mA by their width.

Extracted wiring capacitance
----------------------------

``signoff extract signoff/core.toml core`` gives the table below, each
net's figure being the sum of the capacitors in
``build/extracted/core.spice`` that name the net, for the core before and
after this drawing (bop and bon extracted again at 1701c52, after the
trim of their Metal1 pads for M1.e). The figures include the metal inside
the npn13G2 PCells, which Magic extracts as wiring too. Every partner pair matches
within 0.5 fF.

==========  ================  ================  =======================================
Net         Before (fF)       Now (fF)          Largest coupling now
==========  ================  ================  =======================================
bdp         7.36              9.92              edp 3.90
bdn         7.36              9.92              edn 3.90
dp          9.38              9.70              edp 2.44
dn          9.38              9.71              edn 2.44
bop         36.64             27.33             bon 3.35
bon         36.15             27.27             bop 3.35
mp          17.16             23.26             vcas_line 11.07, cp 2.39
mn          17.25             23.27             vcas_line 11.05, cn 2.38
mp2         17.16             23.26             vcas_line 11.07, cp 2.39
mn2         17.22             23.27             vcas_line 11.05, cn 2.38
cp          20.62             23.07             vcas_line 2.75, mp and mp2 2.39 each
cn          20.88             23.16             vcas_line 2.46, mn and mn2 2.38 each
vcas        32.00             2.08              R11 and R12 bodies 0.14 each
vcas_line   (none)            120.88            mp, mp2, mn, mn2 about 11.1 each
refd        4.13              7.57              erd 0.70
refo        3.89              4.87              vcas_line 0.77
bro         3.16              3.59              vcas_line 0.74
==========  ================  ================  =======================================

The base nets lost a quarter, not the half that was aimed at (the design
failures note, "Base capacitance of the third core"). The middle nodes gain
11 fF each to ``vcas_line``, the Metal4 line over their Metal3 straps;
both are low-impedance nodes, a cascode's emitter and an AC ground. cp and
cn gain 2.5 fF each, mostly from their longer exits past the capacitors.
``signoff run signoff/core.toml`` in the CI run at 6a10ef9 gives
``core.wiring_fF`` = 514.4 fF, the sum of every wiring capacitor in the
extracted core, and ``core.area_um2`` = 15,855. The whole circuit with the
extracted core gives 11.68 dBm at tt, 10.90 dBm at slow_cold and 12.39 dBm
at fast_hot at -3 dBm drive and 26 GHz (row ``core_function``, at least
5 dBm).

Wiring resistance
-----------------

The extraction gives the core's wiring capacitance but not its resistance,
so ``layout/wiring_resistance.py`` adds the drawn resistance to a copy of a
sign-off run folder and runs it again: the output base ladder above, the
cascode base line from the capacitors' node to each bar, the emitter
plates and ground bus of the output units (0.42 to 0.45 ohm), the middle
nodes' straps (0.22 ohm at the collector, 0.14 ohm at the cascode's
emitter), the driver's bases (4.62 ohm, mostly the Metal2 channel),
collectors (5.14 ohm), emitters (0.53 ohm) and the strips' return
(1.02 ohm), and the damping resistors' heads. It then runs the bench's own
post step. You run it on a folder of ``signoff sim``, for example:

.. code-block:: sh

   signoff sim signoff/thimble.toml sp_low --corner slow_cold
   build/venv/bin/python layout/wiring_resistance.py \
       build/signoff/thimble.sim.sp_low/spec/sp_low/slow_cold_temp_85

The runs of 2026-12-23 on the third core give (``signoff sim ...
--samples 0`` at slow_cold and 85 C for sp_high and sp_low, and at tt for
the kicks, then the script on each folder; the ss_bcs row comes from
``signoff sim signoff/crossings/thimble_crossings.toml sp_low --corner
ss_bcs``). The two low-range gain rows were run again on 2026-12-24 at
commit 6a10ef9, after the output bases' Metal1 pads were trimmed for M1.e:

=====================================  ==========  ===============  ==========
Figure                                 Drawn       With resistance  Limit
=====================================  ==========  ===============  ==========
gain, high range, slow_cold 85 C       16.02 dB    15.15 dB         10 dB
gain, low range, slow_cold 85 C        9.39 dB     8.60 dB          8 dB
gain, low range, ss_bcs 85 C           8.36 dB     7.86 dB          8 dB
s11, high range, slow_cold 85 C        -9.63 dB    -9.78 dB         -7 dB
s11, low range, slow_cold 85 C         -9.83 dB    -9.95 dB         -7 dB
Rollett K, high range, slow_cold 85 C  24.1        21.7             1
Rollett K, low range, slow_cold 85 C   54.4        52.1             1
kick_high ring-down, tt                85.5 dB     88.2 dB          40 dB
kick_high envelope fall, tt            3.5 dB      8.9 dB           0 dB
kick_low ring-down, tt                 95.5 dB     94.2 dB          40 dB
kick_low envelope fall, tt             16.4 dB     13.5 dB          0 dB
=====================================  ==========  ===============  ==========

Every sign-off row holds with the resistance. The low range's band gain
keeps 0.60 dB at slow_cold and 85 C (0.15 dB on the second core), and
falls 0.14 dB under its limit at the ss_bcs crossing and 85 C (0.35 dB
under on the second core), where 22 GHz is the low end. That crossing is
run outside CI and no row judges it yet, so it stands on the pending list
as ``wired_crossing_low`` until the circuit recovers the margin.

Heat
----

The kit's VBIC cards model each HBT's own heating (``rth`` of about
1.75 kK/W for an Nx=8 unit), but not the heat from its neighbours. The
centre units of the output row sit between more neighbours than the outer
ones, so they run warmer. ``layout/thermal.py`` (under ``$PYTHON_EXE``)
takes each HBT's emitter fingers from the GDS and its power from an
operating point of the run, spreads the power over the fingers as point
sources on a half-space of silicon (148 W/(m K) at 300 K, falling as
T^-1.3), and runs the operating point again with each device's rise from
its neighbours as ``dtemp``. With ``--drive-raw`` it takes the powers as
averages over a driven transient instead. The runs of 2026-12-22 on the
``sp_high`` folders of ``signoff sim`` give:

==============================  ==========  ==========  ===========  ===============
Case                            p units     n units     n over p     output current
==============================  ==========  ==========  ===========  ===============
tt, 27 C, idle                  1.54 K      1.81 K      +0.44 %      -0.34 %
slow_cold, -20 C, idle          1.15 K      1.36 K      +0.29 %      -0.27 %
slow_cold, 85 C, idle           1.67 K      1.97 K      +0.36 %      -0.38 %
fast_hot, 85 C, idle            2.10 K      2.47 K      +0.62 %      -0.40 %
fast_hot, 85 C, +3 dBm, 22 GHz  1.22 K      1.48 K      +0.45 %      -0.48 %
==============================  ==========  ==========  ===========  ===============

The n units (Q6, Q7) run 0.2 to 0.4 K warmer than the p units (Q4, Q5) and
draw up to 0.62 % more current, well under 2 %, so the references stay
where they are. The output reference Q12 on the axis runs 0.2 to 0.3 K
above the units' mean, which lowers the output stage's current by up to
0.48 %. The driver reference Q3 runs about 0.8 K above Q1 and Q2, between
the two. The estimate leaves out the heat that the metal above carries sideways and
takes the substrate as infinitely deep, so it overstates the coupling a
little.

Layout fault
------------

``tests/faults/core_collector_m1.patch`` draws both collector buses on
Metal1 under the ground bus, one on each side of the substrate-tie strap,
instead of on TopMetal2 and TopMetal1 above the cascode row. Each unit's
collector leaves on Metal2 toward the nearer side edge and drops to its bus
on Metal1 in the gap between the rings' straps and the damping resistors.
DRC (with ``layout/wide_space.py``) and LVS still pass. ``signoff extract
signoff/core.toml core`` on a copy of 1701c52 with the patch as of 6a10ef9
applied gives cp 72.5 fF and cn 88.5 fF, 49 and 65 fF more than the table
above. On that copy, ``signoff sim
signoff/thimble.toml sp_low --corner slow_cold`` gives ``gain_min_db`` =
4.53 dB at 85 C (7.12 dB at 27 C) against 9.39 dB on the unpatched tree in
the CI run at 6a10ef9, so the row ``gain_band_low`` (at least 8 dB) fails.

Known limits
------------

The cascode collector towers hold 9.6 mA against 9.4 mA at +3 dBm and
fast_hot, 2 % of margin. Every extra cut there adds collector capacitance.

The base nets carry 27.3 fF a side, against the 18 fF aimed at. Shorter
tracks and fewer feeds would need a placement whose units of one side sit
closer together than the ABBA row allows.

The heat estimate above was made on the earlier core, whose output and
cascode rows this drawing keeps.

How the rows moved
------------------

The CI run of 2026-12-22 at commit 2ed05e8 (second core) and the clean-clone
run of 2026-12-23 at commit 6a91259 (third core, with the interstage
unchanged) give these worst figures. Rows not listed moved by less than
their last printed digit.

============================================  ===========  ===========  ==================
Row                                           Second core  Third core   Where (third)
============================================  ===========  ===========  ==================
gain, 22 to 30 GHz, high range                15.1 dB      16.0 dB      slow_cold, 85 C
gain_band_low, 22 to 30 GHz, low range        8.74 dB      9.38 dB      slow_cold, 85 C
gain at 26 GHz, low range                     12.4 dB      12.8 dB      slow_cold, 85 C
s11, high range                               -9.78 dB     -9.47 dB     slow_cold, -20 C
s11, low range                                -9.82 dB     -9.65 dB     slow_cold, -20 C
Rollett K, high range                         26.2         24.1         slow_cold, 85 C
Rollett K, low range                          52.8         52.2         slow_cold, 27 C
PAE at 26 GHz                                 21.0 %       20.6 %       slow_cold
supply power at tt                            58.3 mW      59.0 mW      tt
OP1dB, low range                              7.28 dBm     7.05 dBm     slow_cold
model OP1dB error                             0.077 dB     0.057 dB     fast_hot
EVM (stretch)                                 -25.0 dB     -24.8 dB     fast_hot
output at 30 GHz, slow process at 85 C        8.17 dBm     8.33 dBm     slow_cold, 85 C
kick_high ring-down                           83.1 dB      82.4 dB      fast_hot
kick_high envelope fall                       3.34 dB      3.02 dB      slow_cold
vcas loop phase margin                        92.5 deg     92.8 deg     fast_hot
peak Vcb, +3 dBm, 22 GHz                      2.37 V       2.28 V       fast_hot
resistor current, 30 GHz                      92.8 %       90.0 %       fast_hot
gain ripple at tt (design target)             3.42 dB      3.61 dB      tt
============================================  ===========  ===========  ==================

The lighter base nets raise the output stage's gain at both band edges
and narrow the band around its 26 GHz peak, which costs the ripple and the
EVM's tilt. The resistor row's worst moved from the driver's emitter
resistors (now sized for the tighter contact rating) to the interstage's
supply filter. The vcas_hold rows now measure the cascode base line, 10 ohm
from ``vcas``: 13.8 mV at 22 GHz and slow_cold against 12.1 mV on ``vcas``
before.
