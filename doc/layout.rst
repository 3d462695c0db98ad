Core layout
===========

The core (``xschem/core.sch``) is the only drawn block of thimble. It holds
the driver pair, the output and cascode units, their two reference diodes
and four resistors, 108 x 82.5 um in all. The other blocks stay schematic.
You build the layout with ``make layout``, which writes
``build/layout/core.gds`` in four steps:

1. ``layout/pcells.py`` (run under ``$PYTHON_EXE``) writes the kit's KLayout
   PCell npn13G2 for Nx = 1, 4 and 8, one PCell per process.
2. ``layout/core.tcl`` (run by Magic) reads those cells with
   ``gds readonly true``, draws the resistors with Magic's IHP generators
   (``bar 0``, no guard ring), places and wires everything, writes the GDS
   and lists the fill-exclusion areas in ``build/layout/core.nofill``.
3. ``layout/extblock.py`` adds EXTBlock (111/0) over the rppd, because Magic
   leaves it out of the GDS (Rppd.d).
4. ``layout/nofill.py`` draws those areas on NoMetFiller (160/0).

``layout/plot.py`` draws ``doc/core_layout.png`` from the GDS. The picture
below was drawn on 2026-12-22 from the GDS of ``make layout`` of the same
day.

.. image:: core_layout.png
   :width: 100%

Floorplan and matching
----------------------

The core is symmetric about the vertical axis, and every device on the
right of the axis is the mirror image of its partner on the left. The
driver is at the bottom, the output and cascode rows above the ground bus,
and the collectors leave at the top on TopMetal2.

===============  ==============================================================
Row              Devices, left to right
===============  ==============================================================
tie row          substrate contacts above the cascode row
cascode          dummy, Q8 (cp), Q10 (cn), R4, Q11 (cn), Q9 (cp), dummy
common emitter   dummy, Q4 (p), Q6 (n), Q12, Q7 (n), Q5 (p), dummy
tie row          substrate contacts below the common-emitter row
base tracks      two TopMetal1 tracks for bop and bon
ground bus       Metal3 to Metal5, with a row of substrate contacts under it
driver           dummy, Q1, Q3, Q2, dummy
resistors        R1, R3, R2, each below its own driver device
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
``@q.xdut.xcore.xq4.qnpn13g2[ic]`` work on the extracted core. The four
resistors are extracted as ``x0`` to ``x3`` (R1, R4, R2 and R3), whose body
currents ``benches/overdrive.spice`` saves. Magic's numbering follows the
geometry in no simple way, and R4's height in ``layout/core.tcl`` was set
so that it matches the earlier core. Check it after every change to the
drawing.

Ground and substrate ties
-------------------------

The emitters of the output units drop on Metal4 plates as wide as the
device into a ground bus between the driver and output rows. The bus is
Metal3, Metal4 and Metal5 in parallel, 8.4 um high and tied through Via3 and
Via4 arrays, and it carries the ``gnd`` label at both side edges. The
driver's emitter resistors return through a Metal3 line below them and two
risers outside the driver row. Two outer Metal3 risers join the bus to the
dummies of the upper rows and to the upper tie row.

Every npn13G2's p+ ring has contacts on all four sides under a 0.5 um Metal1
strap (160 contacts on an Nx=8 unit). The straps of a row are joined
across the 1 um gaps between the rings, and each row's straps reach ground
through Via1 and Via2 at both ends, into the dummies' plates or the outer
risers. Three rows of substrate
contacts are strapped on Metal1 to gnd:

- under the ground bus, as before,
- below the common-emitter row (299 contacts), tied up into every emitter
  plate,
- above the cascode row (284 contacts, open over R4), tied into the outer
  risers.

Base wiring
-----------

Every output base bar has Via1 along its whole length (36 cuts on an Nx=8
unit) into a Metal2 strip, which runs on past both ends of the unit. From
each end a 1 um Metal2 drop runs down to one of two TopMetal1 tracks below
the row and lands through 16 cuts of Via2, Via3 and Via4 each and two
TopVia1. Each bar is so fed from both ends. bop leaves at the left edge and
bon at the right edge, both on the lower track. At the axis the nets change
tracks, bop on a TopMetal1 jog and bon over it on a TopMetal2 bridge with one
TopVia2 at each end. bop hops over a short piece of TopMetal2 on its upper
track, with one TopVia2 at each end, so that both nets pass two TopVia2 on
the way to their upper unit. Each side then has one unit on the lower track
with long drops (Q4, Q7) and one on the upper track with short drops (Q5,
Q6). The upper bon track runs on past Q6 as far as the bop track reaches
past Q5, so that both nets carry the same metal.

``layout/wiring_resistance.py`` adds up each path from the drawing, with
the sheet and cut resistances of the kit's Magic extraction rules (typical
corner): 110 mohm/sq on Metal1, 88 mohm/sq on Metal2 to Metal5, 18 mohm/sq
on TopMetal1, 11 mohm/sq on TopMetal2, 9 ohm a cut of Via1 to Via4,
2.2 ohm a TopVia1 and 1.1 ohm a TopVia2. Run without arguments, it prints
the table below. A unit's figure is its two feeds in parallel (track, hop,
via stack of 2.79 ohm and drop) plus the 36 Via1 of its bar.

========  ==========  ======================  ==========  ===========
Unit      Side        Track to the two drops  Drop        Unit (ohm)
========  ==========  ======================  ==========  ===========
Q4        bop         11.7 and 28.3 um        11.7 um     2.27
Q5        bop         80.2 and 96.8 um, hop   4.0 um      3.42
Q6        bon         51.5 and 68.1 um, hop   4.0 um      3.29
Q7        bon         32.0 and 48.5 um        11.7 um     2.38
========  ==========  ======================  ==========  ===========

Taking the two units of a side in parallel gives 1.36 ohm for bop and
1.38 ohm for bon. On the earlier core bop had about 8 ohm of Metal2 and one
Via1 a tap, and bon about 1 ohm.

Each cascode base bar has five Via1 at each end into a short Metal2 strip
with a 0.4 um Metal2 drop to the ``vcas`` line, 2.48 ohm an end with its
vias. Vias along
the whole bar would need a Metal2 strip under the collector strap of the
unit below, which added 3 fF between ``vcas`` and each middle node. The
``vcas`` line is Metal2, 0.3 um wide, and runs between the two rows from edge
to edge. Each driver base bar has 18 Via1 into a Metal2 strip and leaves at
the bottom edge.

Ports
-----

Every port is labelled on a stub of metal that reaches the cell boundary,
and no label lies under another metal. Positions are in um, with the origin
at the centre of the driver reference Q3.

========  ==========  ============  ===============================
Port      Layer       Edge          Position
========  ==========  ============  ===============================
bdp       Metal2      bottom        x = -13.75 to -12.75
bdn       Metal2      bottom        x = 12.75 to 13.75
dp        TopMetal1   left          y = -1.20 to 0.44
dn        TopMetal1   right         y = -1.20 to 0.44
bop       TopMetal1   left          y = 14.96 to 16.60
bon       TopMetal1   right         y = 14.96 to 16.60
cp        TopMetal2   top           x = -5.4 to -2.6
cn        TopMetal2   top           x = 2.6 to 5.4
vcas      Metal2      left, right   y = 33.45 to 33.75
refd      Metal4      bottom        x = -2.4 to -1.9
refo      Metal5      top           x = -0.4 to 0.4
gnd       Metal5      left, right   y = 2.8 to 11.2 (bus of Metal3 to Metal5)
========  ==========  ============  ===============================

The cell spans x = -54 to 54 and y = -31.63 to 50.9. dp and dn rise from the
collector on a short via stack and run to the edge on TopMetal1 below the
ground bus, where they carry less capacitance than on Metal2.

Fill exclusion
--------------

NoMetFiller (160/0) covers the driver, the dp and dn routes, the base
tracks, the output and cascode rows and the collector exits, 6,180 um2 in
all. The kit's metal and top-metal fillers both keep clear of it. The
per-layer nofill datatypes (8/23 to 134/23) are not drawn: Magic reads them
as obstructions and then extracts far less capacitance under them (67 fF in
all instead of 288 fF on a trial GDS).

Driver resistors
----------------

The driver emitter resistors R1 and R2 are rsil 4 by 20 um and the
reference emitter resistor R3 is rsil 1 by 20 um. They have as many squares
as the 2 by 10 um and 0.5 by 10 um of the first cut, so R3 stays four times
R1, and each end is twice as wide for its contacts. Each end has two rows of
contacts, drawn by the generator with ``end_contact_size 0.5`` and
``res_to_endcont 0.37``, because one row across 4 um holds only 11 contacts
(3.3 mA), less than the driver's average current. Two rows of Via1 in the
parent cell take each end to its Metal2 landing.

The outer row of contacts is fed through 0.34 um more of the resistor's
head, so it carries less than half of the current. Taking each row's
contacts in parallel, with 8 to 20 ohm a contact on poly (SG13G2 Process
Specification, section 2.14), and 7 ohm a square of rsil between the rows,
the inner row carries 57 to 65 % of an end's current.

Collectors
----------

Each common-emitter collector bar is widened on Metal1 and taken to a
Metal3 strap, as wide as the device, that lands on the emitter of the
cascode above it. Each cascode collector bar is widened on Metal1 and taken
up by eight small via towers, one per emitter finger, with three cuts on
each level up to Metal5 and one TopVia1, to a TopMetal1 plate over the
device. Towers are used rather than strips along the whole device, because
the edges of those strips carried most of the collector's capacitance.

- cp: two TopVia2 at the inner end of each cp unit, TopMetal2 risers and a
  TopMetal2 bus just above the row.
- cn: the TopMetal1 plates of its two units are joined across the centre. cn
  rises on TopMetal1 under the cp bus and changes to TopMetal2 through two
  TopVia2 just above it. A 40 um TopMetal2 stub along the top edge stands in
  for the longer cp bus.

Both exits are 2.8 um wide and leave at the top edge.

Current density
---------------

The limits are those of the SG13G2 Process Specification, section 2.15
(maximum current densities, 11 years at 105 C): 1 mA/um on Metal1, 2 mA/um
on Metal2 to Metal5, 15 mA/um on TopMetal1, 16 mA/um on TopMetal2, 0.3 mA
per contact, 0.4 mA per Via1 to Via4, 1.4 mA per TopVia1 and 10 mA per
TopVia2. The rsil itself is limited only by its contacts (section 2.7).

The design currents are below, as averages over whole cycles. Those at
-3 dBm drive and 26 GHz come from ``signoff run signoff/core.toml`` of
2026-12-22 (the figures ``ic_unit_core_qN_ma`` of its ``large_26g`` runs at
tt, slow_cold and fast_hot, times Nx), those at +3 dBm and 26 GHz from
``signoff sim signoff/thimble.toml soa_overdrive --corner CORNER`` of
2026-12-22 at the same three corners.

=======================  ==================  ==================
Device                   -3 dBm drive        +3 dBm drive
=======================  ==================  ==================
driver Q1, Q2            3.7 to 3.9 mA       4.6 to 4.7 mA
driver reference Q3      0.87 to 0.90 mA     0.86 to 0.89 mA
output unit, each        7.2 to 7.5 mA       8.6 to 9.4 mA
=======================  ==================  ==================

Every path is held to the larger average, because the limits are
electromigration limits. Lines and straps are also at least as wide as
design peaks of 12 mA a driver and 20 mA an output unit need. The cut counts
were counted in ``build/layout/core.gds`` of 2026-12-22 and are those of
the earlier core, whose collector, emitter and resistor paths were kept.

==========================================  ====================  =============  =============
Path                                        Drawn                 Holds          Must carry
==========================================  ====================  =============  =============
R1, R2 contacts, each end                   2 rows of 11          5.1 mA         4.7 mA
R1, R2 Via1, each end                       18                    7.2 mA         4.7 mA
R1, R2 Metal2 landing and its Via2          6 um, 42              12 mA          4.7 mA
driver emitter Via2 on the device           36                    14.4 mA        4.7 mA
driver emitter strap (Metal3)               6.1 um                12.2 mA        4.7 mA
driver return line and risers (Metal3)      6.2 um                12.4 mA        4.7 mA
R3 contacts, each end                       2 rows of 3           1.4 mA         0.9 mA
R3 Via1 and Via2, each end                  4, 9                  1.6 mA         0.9 mA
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
one end. "Holds" for the contacts is the end's current at which the busiest
contact of the inner row reaches 0.3 mA, with the inner row's share at 65 %.
The base, ``vcas`` and substrate paths carry base currents of tens of
microamperes, far below every limit.

Extracted wiring capacitance
----------------------------

``signoff extract signoff/core.toml core`` of 2026-12-22 gives the table
below, each net's figure being the sum of the capacitors in
``build/extracted/core.spice`` that name the net. The figures include the
metal inside the npn13G2 PCells, which Magic extracts as wiring too. Every
partner pair matches within 0.5 fF.

=======  ==========  ==========  =======================================
Net      Total (fF)  To gnd      Largest coupling
=======  ==========  ==========  =======================================
bdp      7.36        3.98        edp 2.97
bdn      7.36        3.98        edn 2.97
dp       9.38        7.02        edp 2.23
dn       9.38        7.03        edn 2.23
bop      36.64       32.61       bon 3.60
bon      36.15       32.14       bop 3.60
mp       17.16       9.60        vcas 4.36, cp 2.95
mn       17.25       9.55        vcas 4.36, cn 2.88
mp2      17.16       9.60        vcas 4.36, cp 2.95
mn2      17.22       9.55        vcas 4.36, cn 2.88
cp       20.62       11.65       mp and mp2 2.95 each, cn 2.42
cn       20.88       11.81       mn and mn2 2.88 each, cp 2.42
vcas     32.00       13.61       mp, mp2, mn, mn2 4.36 each
refd     4.13        3.41        erd 0.50
refo     3.89        2.58        bro 0.44, cn 0.39
bro      3.16        2.29        refo 0.44, cn 0.20
=======  ==========  ==========  =======================================

``signoff run signoff/core.toml`` in the CI run of 2026-12-22 at commit
2ed05e8 ends in SIGNOFF PASS with ``core.wiring_fF`` = 250.75 fF, the sum of
every wiring capacitor in the extracted core, and ``core.area_um2`` =
8913.2. The whole circuit with the extracted core gives 11.73 dBm at tt,
10.91 dBm at slow_cold and 12.42 dBm at fast_hot at -3 dBm drive and 26 GHz
(row ``core_function``, at least 5 dBm).

Wiring resistance
-----------------

The extraction gives the core's wiring capacitance but not its resistance,
so ``layout/wiring_resistance.py`` adds the drawn resistance to a copy of a
sign-off run folder and runs it again: the base paths above, the emitter
plates and ground bus of the output units (0.42 to 0.45 ohm), the middle
nodes' straps (0.19 ohm at the collector, 0.17 ohm at the cascode's
emitter), the driver's bases and emitters (3.19 and 0.52 ohm), and the
``vcas`` line as a ladder between its two edge ports with each cascode bar
tapping it at both ends. It then runs the bench's own post step. You run
it on a folder of ``signoff sim``, for example:

.. code-block:: sh

   signoff sim signoff/thimble.toml sp_low --corner slow_cold
   build/venv/bin/python layout/wiring_resistance.py \
       build/signoff/thimble.sim.sp_low/spec/sp_low/slow_cold_temp_85

With the interstage at 0.43 nH, 510 fF of coupling and a 260 ohm shunt,
the runs of the CI run of 2026-12-22 at commit 2ed05e8 at slow_cold and
85 C give:

==============================  ==========  ===============  ==========
Figure                          Drawn       With resistance  Limit
==============================  ==========  ===============  ==========
gain, high range (dB)           15.15       14.50            10
gain, low range (dB)            8.74        8.15             8
s11, high range (dB)            -10.07      -10.08           -7
s11, low range (dB)             -10.07      -10.11           -7
Rollett K, high range           26.2        19.1             1
output at 26 GHz (dBm)          10.26       10.02            5
PAE at 26 GHz (%)               21.8        20.9             6
==============================  ==========  ===============  ==========

Every row holds with the resistance. The low range's gain loses 0.59 dB,
about equally to the output bases and to the emitters, and it has the least
margin. With the interstage at its earlier 0.5 nH the same runs gave
8.12 dB drawn and 7.59 dB with resistance, which is why the interstage was
retuned (the design failures note, "Low-range gain with the wiring
resistance", "EVM after the redraw" and "Low-range gain at a crossing").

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
on Metal1 just inside the edge, clear of the ring straps and tie rows. DRC
and LVS still pass. ``signoff extract signoff/core.toml core`` on a patched
copy of the tree, of 2026-12-22, gives cp 69.18 fF and cn 82.41 fF, 48.6
and 61.5 fF more than the table above. On that copy, ``signoff sim
signoff/thimble.toml sp_low --corner slow_cold`` gives ``gain_min_db`` =
4.33 dB at 85 C with the interstage at 0.45 nH and its shunt at 280 ohm,
against 8.84 dB on the unpatched tree, so the row ``gain_band_low`` (at least 8 dB) fails.

Known limits
------------

The cascode collector towers hold 9.6 mA against 9.4 mA at +3 dBm and
fast_hot, 2 % of margin (it was 10 % on the earlier core, whose output units
drew 8.7 mA at most under the same drive). Every extra cut there adds
collector capacitance.

The redraw costs base capacitance. Bringing bop and bon to the side edges
with equal resistance takes about 100 um of TopMetal1 a net, and the base
nets carry 36 fF against 11.2 fF on the earlier core, dp and dn 9.4 fF
against 3.9 fF. The interstage was retuned for it, and ``gain_band_low`` at
slow_cold and 85 C keeps 0.74 dB of margin, 0.15 dB with the wiring
resistance.

Within a side, the unit on the upper track sees about 1 ohm more than the
unit on the lower track, because of its longer track and the two TopVia2.
The sides match, because each has one of each.

The ``vcas`` line is 0.3 um of Metal2 from edge to edge, about 16 ohm from
an edge to the axis, which the wiring-resistance run includes. It carries only base currents and relies on the bias
block's decoupling at both edges.

The outer contact row at each resistor end carries less than the inner row,
so the ends hold less than the 6.6 mA that 22 contacts would hold if they
shared the current evenly. The kit's DRC deck refuses Magic's bar contacts,
so more contact rows or a wider resistor is the remedy.
