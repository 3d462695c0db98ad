Design failures
===============

Each entry gives what failed, the cause and the fix, with the run that showed
it.

Oscillation at 21.7 GHz through the supply
------------------------------------------

The first whole circuit oscillated with no drive. The short transient of
sp_high at tt showed 2.1 V peak to peak at the output and 38 mA of supply
current against 27 mA at the operating point, with both collectors swinging
together and apart. The S-parameters of the differential two-port still gave K
above 6, because the loop was not in that two-port.

The cause was the shared supply node. The output stage's common-mode current
flowed through the collector choke's centre tap into vdd, whose impedance at
21.7 GHz was a few ohms (1 pF local and the damped 20 pF bank behind 3 ohm),
and the driver's collector inductor took its centre tap from the same node.
Swapping the passive models and the bias block for ideal ones one at a time
did not stop it, and an ideal 20 pF on vdd did.

The driver's centre tap now has its own supply filter in the interstage, a
13 ohm rsil resistor from vdd and 2.4 pF to gnd. A current kick into the
output base and collector then decays by 60 dB within 2 ns, and the idle bench
reads an output peak of about 0.2 nV at tt.

ngspice corrupts its memory on sp after tran
---------------------------------------------

The small-signal benches first ran a short transient for the idle current and
then the ``.sp`` analysis. With this circuit ngspice 45 then either stopped
with ``malloc_consolidate(): unaligned fastbin chunk detected`` or returned
S-parameters about 50 dB low, with no error. The same deck with the two
analyses swapped gives the expected S-parameters, so the benches now run
``.sp`` first and the transient after it.

Low-range compression not reached
---------------------------------

The first compress_low run at tt stepped the drive from -34 to -14 dBm and
failed with "compression never reached". The gain had fallen only 0.45 dB at
-14 dBm, where the output was already 7.7 dBm, because the output stage moves
into class AB and its current rises with the drive. The levels now run from
-30 to -5 dBm, and the same run finds an OP1dB of 8.2 dBm.

Second harmonic at the collectors
---------------------------------

At -3 dBm drive and 26 GHz the first circuit's collectors carried 0.79 V of
second harmonic in common mode against 1.37 V of fundamental, and peaked at
3.9 V (large_26g at tt, 2026-12-21). The common mode of the collectors saw
the centre-tapped choke's common-mode inductance (about 63 pH) in parallel
with the collector capacitance, a resonance near 60 GHz, so the second
harmonic met 40 to 75 ohm from 44 to 60 GHz.

A series capacitor from the choke's centre tap to ground, tuned with that
inductance to 52 GHz, was tried first in a hand-edited copy of the deck. The
centre tap needs a DC feed, and the feed sits at the midpoint of the series
resonance, where it shunts the trap. The common-mode impedance stayed near
20 ohm and 0.32 V of second harmonic remained.

The fix is a series trap from each collector to ground, 0.4 nH and 24 fF,
resonant at 52 GHz. Below resonance the trap looks like 32 fF, which the
smaller choke (0.70 nH) absorbs. The common-mode impedance at 44 to 60 GHz
falls to 7 to 20 ohm. The small trap capacitance was chosen over a 0.2 nH,
47 fF trap, which shorted the harmonic better but raised the tank Q so much
that the load at 22 GHz fell to 18 + 35j ohm a side.

Supply power, ripple and band-edge power
----------------------------------------

The targets were at most 67.5 mW of supply power at tt, at least 7 dBm at
-3 dBm drive from 22 to 30 GHz at every corner, and at most 3 dB of gain
ripple from 22 to 30 GHz at tt. Each attempt was run with hand-edited copies
of the sp and large decks, with the figures below.

Attempt 1 flattened the gain by a least-squares fit of the choke, interstage
and input values on the schematic core. The fit reached 1.2 dB of ripple by
moving the output resonance to 31 GHz and peaking the interstage at the band
edges. The collectors then saw 18 + 35j ohm at 22 GHz, the output at 22 GHz
and slow_cold fell to 6.3 dBm, and the supply power stayed at 70.5 mW. The
output stage's supply current doubles under drive whatever its idle current,
because its bases are held at a fixed DC voltage and the current is set by
the swing.

Attempt 2 held the output resonance at 26 GHz and flattened the band with a
260 ohm resistor across the interstage tank. The lower interstage Q cut the
drive into the output stage, and with it the current under drive. On the
schematic core this gave 59 mW, 11.7 dBm and 3.2 dB of ripple at tt.

Attempt 3 repeated the fit on the extracted core, whose collectors carry
24 fF of wiring instead of the 10 fF estimate. The fit reached 3.3 dB of
ripple at tt. A fit that reached 2.95 dB left the low range only 8.66 dB at
slow_cold and 85 C against the 8 dB of gain_band_low, so the values that keep
1.3 dB there were taken instead. The ripple target stays missed and is
printed as the stretch row gain_ripple.

vcas moved under overdrive
--------------------------

The first soa_overdrive runs (+3 dBm drive, 26 GHz) moved ``vcas`` by 36.5,
33.2 and 35.5 mV at tt, fast_hot and slow_cold against the 20 mV of
vcas_hold (signoff sim, 2026-12-21). Under drive the four cascodes draw up to
about 180 uA more base current, which the shunt regulator gives up from its
own collector current. Its output resistance is about 1/gm plus R1 over beta,
and at 250 uA in Q1 that is about 100 ohm.

The regulator now runs Q1 at about 1.1 mA in the high range (``MP6`` doubled
and fed from 16 units) and sets the drop with 100 uA in ``R1``. A DC load of
100 uA moved ``vcas`` by 6 mV at tt. The added units are switched by
``range``, so the low range keeps its current share.

Self-heating turned the vcas loop over
--------------------------------------

The first ``make crossings`` run after that change could not measure the
vcas_loop phase margin at fast_hot_lowv and ff_wcs: the loop gain read 55 dB
at a phase of -180 degrees at 1 kHz, and turned to a normal -70 to -90
degrees only above 1 MHz. The same run moved ``vcas`` by 20.6 mV at ff_wcs
against the 20 mV of vcas_hold. The CI corner fast_hot has the same
transistors and temperature and would have failed the same way.

The cause was ``Q1`` itself, an Nx=1 device at 1 mA and 85 C. Below its
thermal corner, its own heating lowered its Vbe as its current rose, which
reversed the sign of the loop gain at low frequency. ``Q1`` is now Nx=4, and
``R1`` went from 3.4 to 3.8 kohm to keep ``vcas`` near 1.2 V at tt. A hand
copy of the vcas_loop deck at fast_hot_lowv then gave 62 dB of loop gain at
0 degrees and 93.6 degrees of margin, and ``signoff sim`` of vcas_loop and
soa_overdrive at fast_hot_lowv, ff_wcs, fast_hot, tt and slow_cold gave at
least 92.4 degrees and at most 12.2 mV (2026-12-21).

Tuning moved on the extracted core
----------------------------------

With the drawn core in place of the schematic, the output resonance fell
from 26 to about 24.5 GHz and the gain ripple at tt rose from 3.2 to 5 dB.
The first layout put 24 fF of wiring on each collector against the 10 fF
estimate (20 fF in the second layout), because each
cascode unit's stack up to TopMetal2 adds about 9 fF. The choke, interstage
and input values were fitted again on the extracted netlist.

Parallel devices lost their names
---------------------------------

The first extraction merged the two parallel stacks of each side, and the
devices came out as X10 to X21. The probes of the large-signal benches
(``@q.xdut.xcore.xq4.qnpn13g2[ic]``) then named no device, and ngspice
stopped. Each side's two stacks now have their own middle node (``mp`` and
``mp2``, ``mn`` and ``mn2``), so every device is alone on its nets and keeps
its name. The two nodes sit at the same voltage, so the circuit is unchanged
at nominal.

Resistor contacts under the current rule
----------------------------------------

The first layout drew the driver emitter resistors as rsil 2 by 10 um. Their
contacts are rated 1.8 mA by the kit's contact current rule, against 3.5 mA
of average emitter current. The emitter resistors are now 4 by 20 um, with
the same resistance and twice the contact width, and the reference emitter
resistor 1 by 20 um.

Low-range compression out of reach at fast_hot
----------------------------------------------

The first CI run of this circuit (2026-12-22) could not measure op1db_low at
fast_hot: the gain fell only 0.53 dB up to the top level of -5 dBm. The
flatter interstage lowers the drive at the output bases, so the low range
compresses later than in the first circuit. The stepped drive now runs from
-30 to +1 dBm (-30, -20, -12, -7, -3 and +1 dBm) in the same 157 ns, and
``signoff sim`` of compress_low gives an OP1dB of 8.89, 7.11 and 9.22 dBm at
tt, slow_cold and fast_hot (2026-12-22).

The planted interstage fault no longer applied after the coupling
capacitors were resized, and its patch was written again against the new
sizes (1.68 um drawn where 16.8 um was meant).

Model fault run too slow
------------------------

The first model bench stepped 25 levels of 2.5 ns, up to 13 dB above its
centre level. The CI run of 2026-12-22 took 27.5 minutes, and the last
step of the whole circuit's sign-off, the input-inductor fault's rerun of the
model bench at the three corners, took 8 minutes on its own. Under the slip
the centre level moves up by 9 dB, so the top level is +9 dBm of drive. The bench now steps 19 levels, seven measured and eleven fitted
plus the reference, with the top level 11 dB above the centre. The next CI
run took 24.5 minutes, its fault step 6.8 minutes, and the model's
agreement improved from 0.13 to 0.04 dB at worst.

Driver supply filter over its contact rating
--------------------------------------------

The interstage's 13 ohm supply filter R3 was an rsil 2 um wide and 2.6 um
long. It carried 7.2 mA at idle and about 9.4 mA at +3 dBm drive, and
ngspice warned in every run that its body current passed the model's jmax.
An rsil is limited by its contacts, 0.3 mA a contact (SG13G2 Process
Specification, sections 2.7 and 2.15), and a 2 um head holds 6, so the
resistor was rated 1.8 mA. No row checked resistor currents.

R3 is now 12.5 um wide, with 36 contacts at each end (10.8 mA), and 21.95 um
long, which gives 12.99 ohm at tt with the contact resistance of both ends.
It carries 9.3 mA at +3 dBm, 86 % of its rating, and the gain, Psat and PAE
rows moved by less than 0.03 dB and 0.03 points (``signoff sim`` of
sp_high at tt and large_26g at slow_cold, 2026-12-22, against the same
runs before the change). The resistor_current rows now hold every resistor
to its rating.

Open range pin check that could not fail
----------------------------------------

range_open read 2.3e-10 % with the range pull-down removed from the bias
netlist, because gmin held the floating pin at 0 V, so the bench could not
tell a pull-down from none. The bench now leaks 1 uA into the open pin from
vdd and couples a step from a neighbouring node onto it (doc/bias.rst). With
the pull-down removed by ``tests/faults/bias_no_range_pulldown.patch`` the
pin rises to vdd and the row reads 173 to 174 %, and with the pull-down it
reads 0.07 to 0.16 %, at tt, slow_cold and fast_hot. The no_iref bench had
the same blind spot and now leaks 10 nA into ``iref``.


Negative base conductance turned the loop break over
----------------------------------------------------

The first loaded case of vcas_loop took the cascodes' avalanche slope
(dIb/dVcb, -0.574 mS at its most negative) as a conductance of -0.6 mS from
``vcas`` to ground, so that a rise of ``vcas`` pushed more current into it.
The loop post step refused it at tt, slow_cold and fast_hot, because the loop
gain's phase was -180 degrees at 1 kHz. At -0.1 mS, the cycle average, it
refused it at tt and fast_hot as well. At -0.01 mS it measured 93.18 degrees
at tt and 92.39 degrees at fast_hot.

The cause is the break itself. With ``Q1``'s collector cut at ``Vloop``, the
``vcas`` node keeps only about 47 uS of its own (tt) and 12 uS (fast_hot),
read from how far -0.01 mS raised the low-frequency loop gain. A larger
negative element makes the node a negative resistance, so the broken loop
has a right-half-plane pole and a phase margin no longer judges it. At
fast_hot with -0.6 mS the loop gain stays at 31.6 dB and -180 degrees up to
about 1 MHz and is at -88 degrees where it crosses 0 dB near 0.58 GHz. That
is one counter-clockwise encirclement of -1 for one open-loop pole in the
right half plane, so the closed loop is stable, and it stays so until the
element nears the regulator's own output conductance, about 20 mS.

The sign was then checked on a lone Nx=8 device at fast_hot, at 2.4 V of Vcb
and 2 mA of emitter current. dIb/dVcb is -0.456 mS with the base held, and
dIb/dVb is +0.456 mS with the collector held. The cascode's collector is
held at vdd by its choke, so ``vcas`` sees the second, a positive
conductance. The loaded case now uses +0.6 mS (doc/bias.rst), and the post
step still refuses a loop that starts at -180 degrees.

Low-range gain after the core's redraw
--------------------------------------

The first redraw for the base wiring, substrate ties and edge ports (W5 to
W7 of the design review) passed DRC, LVS and core_function, but
``signoff sim signoff/thimble.toml sp_low --corner slow_cold`` of 2026-12-22
gave 7.28 dB of gain_band_low at 85 C against the 8 dB limit (9.63 dB on the
earlier core). The gain fell at the top of the band, 7.7 dB at 30 GHz, and
the extraction showed why: the base nets had grown from 11.2 to 48.8 fF,
with 6.8 fF between bop and bon, and dp and dn from 3.9 to 12.4 fF. The
TopMetal1 base tracks and the routes of dp and dn to the side edges had
lowered the interstage's resonance.

The drawing was retuned without changing a limit or another cell. The base
tracks were narrowed to the TopMetal1 minimum and moved further from the
ground bus and from each other, each drop became a single Metal2 line, the
cascode bases took their Via1 at the ends of the bar instead of along a
strip under the collector strap, and dp and dn were lifted to TopMetal1 and
moved away from the ground bus. The base nets now carry 35.8 and 36.1 fF,
dp and dn 9.4 fF, and the same command gives 8.14 dB. The stretch row
gain_ripple, already missed, moved from 3.3 to 3.58 dB at tt
(``signoff sim signoff/thimble.toml sp_high --corner tt`` of 2026-12-22).


Low-range gain with the wiring resistance
-----------------------------------------

After the redraw, ``layout/wiring_resistance.py`` added the drawn base,
emitter and ``vcas`` resistance to copies of the runs of ``signoff sim
signoff/thimble.toml sp_low --corner slow_cold`` of 2026-12-22. At 85 C the
low range's gain from 22 to 30 GHz fell from 8.12 to 7.59 dB, under the
8 dB of gain_band_low. Taking the paths in groups, the output bases cost
0.22 dB, the emitters 0.21 dB, the driver's bases 0.05 dB and the ``vcas``
line 0.04 dB. The gain was lowest at 30 GHz, because the base tracks' 36 fF
a side had pulled the interstage's resonance down.

The interstage inductor was cut from 0.5 to 0.45 nH, which brings the
resonance back up. The same runs then give 8.84 dB drawn and 8.26 dB with
the resistance, and the gain ripple at tt falls from 3.59 to 3.50 dB. With
the shunt later cut to 260 ohm for the EVM (next note) they give 8.65 and
8.07 dB. Every
other row held on the benches that were rerun (sp_high and sp_low at every
corner, large_22g and large_30g at slow_cold and fast_hot, large_26g and
compress_low at slow_cold, soa_overdrive_22g at slow_cold and fast_hot).


EVM after the redraw
--------------------

The CI run of 2026-12-22 on the redrawn core, with the interstage at
0.45 nH, met every row but the stretch row evm: -24.76 dB at slow_cold
against -25 dB (tt -26.50 dB, fast_hot -25.20 dB). The equalized EVM was
-29.6 dB, so the loss was the in-band tilt of the gain and phase around
26 GHz, not the compression. The drawn core's larger base and collector
capacitance had moved the interstage and the collector tank apart, and
slow_cold and fast_hot tilt the band in opposite directions.

The model was refitted at slow_cold, fast_hot and tt with only the linear
part simulated again (the stepped drive of the CI run kept), for the
interstage inductor (0.40 to 0.50 nH), its shunt (37 to 40 um of rsil),
its coupling capacitors (16 to 17.5 um) and the collector choke (0.67 to
0.73 nH). Each change that helped one of slow_cold and fast_hot cost the
other about as much, so the best worst case stays near -25.1 dB. The shunt
was cut from 40 to 37 um (280 to 260 ohm), which flattens the tank and
gave -25.12 dB at slow_cold and -25.38 dB at fast_hot in that refit, with
8.07 dB of low-range gain at slow_cold and 85 C with the wiring resistance.
``signoff sim signoff/thimble.toml model`` then gave -25.13 dB at
slow_cold, the worst corner, and the gain ripple at tt fell to 3.38 dB.


Low-range gain at a crossing
----------------------------

``make crossings`` of 2026-12-22, on the redrawn core with the interstage
at 0.45 nH and 430 fF of coupling, gave 7.92 dB of low-range gain from 22
to 30 GHz at the ss_bcs crossing (slow transistors, fast passives) and
85 C, against the 8 dB of gain_band_low. The band had narrowed around its
26 GHz peak: ss_bcs fell short at 22 GHz, while slow_cold at 85 C was
lowest at 30 GHz (8.65 dB), and the EVM pulled the tuning the other way.

The linear part was simulated again at both cases for the interstage
inductor (0.425 to 0.47 nH), its coupling capacitors (16.8 to 18.4 um),
its shunt (33 to 37 um) and the collector choke (0.68 to 0.72 nH), and the
EVM refitted as before. A lower inductor with a larger coupling capacitor
widens the band at both ends. The interstage is now 0.43 nH with 18.4 um
capacitors (510 fF). The CI run of 2026-12-22 at commit 2ed05e8 then gives
-25.02 dB of EVM at slow_cold, the worst corner, 8.74 dB of low-range gain
at slow_cold and 85 C (8.15 dB with the wiring resistance), and a gain
ripple of 3.42 dB at tt. ``make crossings`` of the same commit gives
8.09 dB at ss_bcs and 85 C. The EVM keeps only 0.02 dB of margin.


Base capacitance of the third core
----------------------------------

The core's third drawing was to halve the output base nets' capacitance,
36.6 fF a side, toward about 18 fF. Each step was judged by ``signoff
extract signoff/core.toml core``, whose nets are summed in the layout note.

1. The tracks moved from TopMetal1 to TopMetal2, and the Metal2 strip under
   each base bar was cut to 3 um of Via1 at each end. bop gave 30.2 fF and
   bon 29.1 fF, with 3.2 fF between them.
2. bop on a TopMetal2 track below the row and bon on one between the rows,
   so that the nets never cross and every feed is a short jog. The coupling
   between them rose to 6.1 fF, because every bop pad then lies between the
   two tracks, and the totals to 29.0 and 30.3 fF. Dropped.
3. The first drawing again, with each bar carried out on Metal1 past its
   ends to a pad of nine Via1 so that no base Metal2 lies under the emitter
   plate, the track stacks' lower pads cut from 1.9 to 1.4 um, the tracks
   2 um nearer the row, and bop's TopMetal1 hop cut to the length that its
   two TopVia2 need. bop gave 27.1 fF and bon 26.6 fF, with 3.3 fF between
   them. This is the drawing that stands.

Trials on copies measured where the rest goes: 11.5 um less TopMetal2
track took 0.93 fF off, so the tracks' 95 um a net hold about 7.7 fF; taking
one unit's feed away took 2.4 to 3.0 fF, so the four feeds hold about
11 fF; the PCell's own base metal holds 3.8 fF. A half needs shorter tracks
and fewer feeds, which means a placement whose units of one side sit closer
together than the ABBA row allows, for example a two-row common-centroid
quad. That redraw is left for later. The low range's band gain at
slow_cold and 85 C rose from 8.74 to 9.42 dB with the drawing that stands.


Common-mode oscillation through the vcas route
----------------------------------------------

With the cascode bases decoupled only in the bias block, any inductance
between the core's ``vcas`` port and the bias block lets the cascodes
oscillate in common mode. ``layout/vcas_route.py`` on the kick benches of
the second core at tt found a free-running common mode at about 60 GHz with
25 pH of route, 56 GHz with 50 pH and 43 GHz with 100 pH in the high range,
and 49 GHz in the low range, growing to 0.7 to 2.5 V peak to peak. sp_high
and vcas_loop did not show it except in their idle current, which fell to
20 to 24 mA; K stayed at 51.

The third core decouples the bases inside the core with 1.66 pF and feeds
them from ``vcas`` through 10 ohm. The same sweep then moves no figure by
more than 0.05 dB or 0.05 degrees up to 1 nH of route.


Extracted resistor names after a redraw
---------------------------------------

The first soa_overdrive_22g run on the third core failed in ngspice's
``write``, because ``benches/overdrive.spice`` saved the body current of
``x3``, which the new extraction gives to a capacitor. Magic numbers the
extracted devices by their geometry, so every change to the drawing can
move the names. The deck now lists the twelve resistors that the
extraction names, and the resistor post step fails on a missing current,
so a stale list cannot pass unseen.


Wide-metal space beside the output bases' pads
----------------------------------------------

The Metal1 pad at each end of an output unit's base bar stood 0.20 um from
the unit's ring strap over a run of 1.4 um, with both lines wider than
0.3 um, which the wide-metal rule M1.e of the SG13G2 Layout Rules (section
5.16) sets at 0.22 um. The kit's KLayout deck passed all eight places,
because it measures the space from the wide part of the same layer and a
wide shape there shields its own edge. The pads now end 0.06 um past their
Via1 cuts, 0.24 um from the strap, and ``layout/wide_space.py`` checks
M1.e and Mn.e on every ``make layout``. The planted fault
``tests/faults/core_collector_m1.patch`` had drawn its Metal1 collector
drops 0.20 um from the dummies' rings and from each other, so its build
then failed, which sign-off counts as no catch. Its drops now keep 0.22 um,
and gain_band_low catches it as before (CI run at 6a10ef9).
