Core layout
===========

The core (``xschem/core.sch``) is the only drawn block of thimble. It holds
the driver pair, the output and cascode units, their two reference diodes
and four resistors, 108 x 76.5 um in all. The other blocks stay schematic.
You build the layout with ``make layout``, which writes
``build/layout/core.gds`` in three steps:

1. ``layout/pcells.py`` (run under ``$PYTHON_EXE``) writes the kit's KLayout
   PCell npn13G2 for Nx = 1, 4 and 8, one PCell per process.
2. ``layout/core.tcl`` (run by Magic) reads those cells with
   ``gds readonly true``, draws the resistors with Magic's IHP generators
   (``bar 0``, no guard ring), places and wires everything, and writes the
   GDS.
3. ``layout/extblock.py`` adds EXTBlock (111/0) over the rppd, because Magic
   leaves it out of the GDS (Rppd.d).

``layout/plot.py`` draws ``doc/core_layout.png`` from the GDS. The picture
below was drawn on 2026-12-21 from the GDS of ``make layout`` of the same
day.

.. image:: core_layout.png
   :width: 100%

Floorplan and matching
----------------------

The core is symmetric about the vertical axis, and every device on the
right of the axis is the mirror image of its partner on the left. Inputs
enter at the bottom and the collectors leave at the top on TopMetal2.

===============  ==============================================================
Row              Devices, left to right
===============  ==============================================================
cascode          dummy, Q8 (cp), Q10 (cn), R4, Q11 (cn), Q9 (cp), dummy
common emitter   dummy, Q4 (p), Q6 (n), Q12, Q7 (n), Q5 (p), dummy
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
``@q.xdut.xcore.xq4.qnpn13g2[ic]`` work on the extracted core.

The ABBA row puts the p units outside the n units, so every p-side
connection is longer than its n-side partner. Two lines are added to make
the partners carry the same capacitance:

- The base line bon runs on past its own taps as far as the taps of bop and
  is drawn 0.8 um wide against 0.3 um, which makes up for the longer taps of
  bop.
- The cn exit carries a 40 um TopMetal2 stub along the top edge, which
  stands in for the cp bus across the row.

Ground
------

The emitters of the output units drop on Metal4 plates as wide as the
device into a ground bus between the driver and output rows. The bus is
Metal3, Metal4 and Metal5 in parallel, 8.4 um high and tied through Via3 and
Via4 arrays. A row of substrate ties runs under the bus, and the bus
carries the ``gnd`` label at both ends. The driver's emitter resistors
return through a Metal3 line below them and two risers outside the driver
row. The cascode dummies reach the bus through risers at the outer edges.

Driver resistors
----------------

The driver emitter resistors R1 and R2 are rsil 4 by 20 um and the
reference emitter resistor R3 is rsil 1 by 20 um. They have as many squares
as the 2 by 10 um and 0.5 by 10 um of the first cut, so R3 stays four times
R1, and each end is twice as wide for its contacts. Each end has two rows of
contacts, drawn by
the generator with ``end_contact_size 0.5`` and ``res_to_endcont 0.37``,
because one row across 4 um holds only 11 contacts (3.3 mA), less than the
driver's average current. Two rows of Via1 in the parent cell take each end
to its Metal2 landing (the generator's own Via1 are turned off with
``vias 0``).

The outer row of contacts is fed through 0.34 um more of the resistor's
head, so it carries less than half of the current. Taking each row's
contacts in parallel, with 8 to 20 ohm a contact on poly (SG13G2 Process
Specification, section 2.14), and 7 ohm a square of rsil between the rows,
the inner row carries 57 to 65 % of an end's current.

Wiring of the output stage
--------------------------

Each common-emitter collector bar is widened on Metal1 and taken to a
Metal3 strap, as wide as the device, that lands on the emitter of the
cascode above it. The cascode bases are fed from the ``vcas`` line, which
runs between the two rows and is labelled at both ends, where the bias
block's decoupling joins it. The output bases are fed by two Metal2 lines
below the output row, bop 2.1 um below bon.

Each cascode collector bar is widened on Metal1 and taken up by eight small
via towers, one per emitter finger, with three cuts on each level up to
Metal5 and one TopVia1, to a TopMetal1 plate over the device. Towers are
used rather than strips along the whole device on every level, because the
edges of those strips carried most of the collector's capacitance.

The collectors are joined as follows:

- cp: two TopVia2 at the inner end of each cp unit, TopMetal2 risers and a
  TopMetal2 bus just above the row.
- cn: the TopMetal1 plates of its two units are joined across the centre. cn
  rises on TopMetal1 under the cp bus and changes to TopMetal2 through two
  TopVia2 just above it.

Both exits are 2.8 um wide and leave at the top edge, cp left of the axis
and cn right of it.

Current density
---------------

The limits are those of the SG13G2 Process Specification, section 2.15
(maximum current densities, 11 years at 105 C): 1 mA/um on Metal1, 2 mA/um
on Metal2 to Metal5, 15 mA/um on TopMetal1, 16 mA/um on TopMetal2, 0.3 mA
per contact, 0.4 mA per Via1 to Via4, 1.4 mA per TopVia1 and 10 mA per
TopVia2. The rsil itself is limited only by its contacts (section 2.7).

The design currents are below, as averages over whole cycles at 26 GHz.
Those at -3 dBm drive come from ``signoff run signoff/core.toml`` of
2026-12-21 (the figures ``ic_unit_core_qN_ma`` of its ``large_26g`` runs,
times Nx), those at +3 dBm from ``signoff sim signoff/thimble.toml
soa_overdrive --samples 0`` of 2026-12-21 at slow_cold and fast_hot.

=======================  ==================  ==================
Device                   -3 dBm drive        +3 dBm drive
=======================  ==================  ==================
driver Q1, Q2            3.7 to 3.9 mA       4.6 to 4.7 mA
driver reference Q3      0.87 to 0.90 mA     0.86 to 0.89 mA
output unit, each        6.7 to 7.2 mA       7.6 to 8.7 mA
=======================  ==================  ==================

Every path is held to the larger average, because the limits are
electromigration limits. Lines and straps are also at least as wide as
design peaks of 12 mA a driver and 20 mA an output unit need.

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
output emitter plate (Metal4), each unit    14.8 um               29.6 mA        8.7 mA
output emitter Via2 and Via3, each unit     72 + 72               28.8 mA        8.7 mA
ground bus, Metal3 to Metal5 in parallel    3 x 8.4 um            50 mA          17.5 mA
collector strap to cascode (Metal3)         14.8 um               29.6 mA        8.7 mA
its Via1 and Via2 on the collector bar      93 + 93               37 mA          8.7 mA
its Via2 on the cascode emitter             72                    28.8 mA        8.7 mA
cascode collector Via1 to Via4, each level  24 (8 towers of 3)    9.6 mA         8.7 mA
cascode collector TopVia1                   8                     11.2 mA        8.7 mA
cascode collector plate (TopMetal1)         1.64 um               24.6 mA        8.7 mA
cp TopVia2, each unit                       2                     20 mA          8.7 mA
cp risers and bus (TopMetal2)               2 um                  32 mA          8.7 mA
cn join (TopMetal1)                         1.64 um               24.6 mA        8.7 mA
cn TopVia2 at the exit                      2                     20 mA          17.5 mA
exits (TopMetal2, cn riser TopMetal1)       2.8 um                42 mA          17.5 mA
==========================================  ====================  =============  =============

The ground bus is sized as if the two units of one half of the row left at
one end. "Holds" for the contacts is the end's current at which the busiest
contact of the inner row reaches 0.3 mA, with the inner row's share at 65 %.
The cut counts were counted in ``build/layout/core.gds``. The cascode
collector path has the least margin (10 % at +3 dBm), because every extra
cut and strip there adds capacitance to the collector.

Extracted wiring capacitance
----------------------------

``signoff extract signoff/core.toml core`` of 2026-12-21 gives the table
below, each net's figure being the sum of the capacitors in
``build/extracted/core.spice`` that name the net. The figures include the
metal inside the npn13G2 PCells, which Magic extracts as wiring too (2.3 fF
on the collector of a bare Nx=8 unit). Every partner pair matches within
0.1 fF.

=======  ==========  ==========  =======================================
Net      Total (fF)  To gnd      Largest coupling
=======  ==========  ==========  =======================================
bdp      5.27        3.71        edp 1.21
bdn      5.27        3.71        edn 1.21
dp       3.89        1.86        edp 1.96
dn       3.89        1.86        edn 1.96
bop      11.20       9.62        bon 1.31
bon      11.27       9.41        bop 1.31
mp       15.30       8.46        vcas 3.67, cp 2.95
mn       15.38       8.40        vcas 3.67, cn 2.88
mp2      15.30       8.46        vcas 3.67, cp 2.95
mn2      15.34       8.40        vcas 3.67, cn 2.88
cp       20.43       12.18       mp and mp2 2.95 each, cn 1.79
cn       20.44       12.34       mn and mn2 2.88 each, cp 1.79
vcas     22.96       7.28        mp, mp2, mn, mn2 3.67 each
refo     1.70        1.26        vcas 0.21
bro      2.74        2.07        cn 0.22
=======  ==========  ==========  =======================================

``signoff run signoff/core.toml`` of 2026-12-21 ends in SIGNOFF PASS with
``core.wiring_fF`` = 168.50 fF, the sum of every wiring capacitor in the
extracted core, and ``core.area_um2`` = 8266.3. The whole circuit with the
extracted core gives 11.79 dBm at tt, 10.92 dBm at slow_cold and 12.62 dBm at
fast_hot at -3 dBm drive and 26 GHz (row ``core_function``, at least 5 dBm).

Layout fault
------------

``tests/faults/core_collector_m1.patch`` draws both collector buses on
Metal1 under the ground bus, one on each side of the substrate-tie strap,
instead of on TopMetal2 and TopMetal1 above the cascode row. DRC and LVS
still pass. ``signoff extract signoff/core.toml core`` on a patched copy of
the tree, of 2026-12-21, gives cp 57.66 fF and cn 58.00 fF, 37.2 and 37.6 fF
more than the table above, and no other net moves by more than 0.4 fF. On
that copy, ``signoff sim signoff/thimble.toml sp_low --corner slow_cold
--samples 0`` gives ``gain_min_db`` = 7.08 dB at 85 C, against 9.63 dB on an
unpatched copy, so the row ``gain_band_low`` (at least 8 dB) fails.

Known limits
------------

The collectors cp and cn carry 20.4 fF against the 15 fF that the design
budget allows and the 10 fF that the schematic assumed. Most of it is the
cascode units' own collector metal, the rest the buses, the exits and the cn
stub. The collector choke must therefore be tuned with the extracted
netlist, not with the schematic.

The outer contact row at each resistor end carries less than the inner row,
so the ends hold less than the 6.6 mA that 22 contacts would hold if they
shared the current evenly. The kit's DRC deck refuses Magic's bar contacts,
so more contact rows or a wider resistor is the remedy.
