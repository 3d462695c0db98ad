Bias block
==========

The bias block turns the 50 uA reference current into the two reference
currents of the core and the cascode base voltage. The current that enters
``iref`` is sunk in the diode ``MN0``, which is built from 20 NMOS units of
5/2 um, so each unit carries 2.5 uA. Further units of the same size sink the
diode currents of three PMOS mirrors, and the PMOS output devices source
``refd``, ``refo`` and the ``vcas`` reference from ``vdd``. Every NMOS unit
has a 2/0.45 um NMOS in series with its drain. In the legs that the range
adds (``MN2`` and ``MN4``) this device is the switch and its gate is the
``range`` pin. In every other leg, ``MN0`` included, the gate is tied to
``vdd``, so all mirror devices see the same series drop. The range switches
only add legs to mirrors that are already running, and every mirror stays on
in both ranges.

The ``range`` pin is pulled to ``gnd`` by ``R2`` (149 kohm), so an open pin
selects the low range. The pull-down must hold the pin against leakage, which
the range_open bench models on the open pin in two ways. A resistor from vdd
delivers 1 uA while the pin is at 0 V, and a neighbouring node steps from 0
to vdd at 1 ns through 20 fF. A resistor is used rather than a current
source, because a current source into a pin without its pull-down has no
operating point, while real leakage from the supply stops at vdd. With
``R2`` the pin settles at 0.13 to 0.15 V and the open instance draws within
0.16 % of the one driven low. Without it the pin rises to vdd, the high range
is selected and the supply current rises by about 174 %, which the
range_open row (at most 5 %) rejects at every corner
(``signoff sim signoff/thimble.toml range_open --corner CORNER`` at tt,
slow_cold and fast_hot, 2026-12-22, with and without
``tests/faults/bias_no_range_pulldown.patch``).

The step lifts the pin by about 0.3 V, and the mirrors' gate lines take
some 50 ns to recover, so the bench runs to 60 ns and compares the supply
currents over its last 5 ns.

With ``iref`` open the bench leaks 10 nA into the pin, about what a pad
leaks. The diode ``MN0`` then sets the mirrors, and the ``vdd`` pin draws
3.1 to 3.4 uA in the high range and 1.1 to 1.3 uA in the low range against
the 10 uA that the no_iref row allows (no_iref bench, sign-off run named in
doc/datasheet.rst). The bench drives ``range`` from a source of its own and
sums only the supply sources. In the high range ``R2`` draws its current
from the source that holds ``range`` at vdd, on top of the ``vdd`` pin's.

==========  =============================================================
Port        Function
==========  =============================================================
``vdd``     supply, 1.52 to 1.68 V
``gnd``     ground and substrate
``iref``    50 uA reference current, sunk
``range``   high selects the high range, open or low selects the low range
``refd``    current sourced into the driver reference diode
``refo``    current sourced into the output stage reference diode
``vcas``    cascode base voltage, decoupled by 4.8 pF
==========  =============================================================

Mirrors
-------

The ``refd`` and ``refo`` mirrors have a ratio of 18 and the ``vcas`` source a
ratio of 30, all at L = 1 um. The diode currents and hence
the output currents are set by the number of NMOS units.

========  ==========  ==============  ===============  ================
Output    PMOS unit   Low range       High range       Nominal
========  ==========  ==============  ===============  ================
``refd``  40/1 um     7 units         20 units         0.315 / 0.900 mA
``refo``  30/1 um     5 units         14 units         0.225 / 0.630 mA
``vcas``  40/1 um     6 units         16 units         0.45 / 1.20 mA
========  ==========  ==============  ===============  ================

The low to high ratio is 7/20 for ``refd`` and 5/14 for ``refo``, which is
set by unit counts alone and therefore does not depend on the corner. The
PMOS units are wide because the hv PMOS needs about 1.0 V of gate drive at
slow_cold, while the drain of ``MP2`` sits only 0.57 V below ``vdd`` there. A
cascode does not fit into the remaining headroom. All MOS devices use
``ng=1`` with parallel units in ``m``, and the junction areas follow from a
0.34 um diffusion extension (``as = w * 0.34u``, ``ps = 2 * (w + 0.34u)``).

Cascode reference
-----------------

The cascode bases draw about 26 uA at idle in the high range at tt, and up
to 170 uA at +3 dBm drive at slow_cold, which is too much for a diode and
resistor fed from a small source. The reference is therefore a shunt
regulator. ``MP6`` sources about 1.2 mA into ``vcas`` in the high range and
0.45 mA in the low range, because its diode ``MP5`` is fed by 6 NMOS units
and ``MS7`` adds 10 more with ``range``. ``R1`` (rppd, 3.8 kohm) connects
``vcas`` to the base of ``Q1`` (npn13G2, Nx=4), and ``MN6`` sinks a fixed
100 uA from that base. The collector of ``Q1`` reaches ``vcas`` through
``Vloop``, a 0 V source where the vcas_loop testbench injects, so ``Q1``
takes the part of the source current that the load and ``R1`` leave. This
gives

.. math::

   V_{cas} = V_{BE}(Q_1) + 100\,\mu A \cdot R_1 \approx V_{BE} + 0.38\,V

which tracks the temperature of a diode. The output resistance is about
1/gm of ``Q1`` plus ``R1`` over beta. With ``Q1`` near 1 mA it is about
60 ohm in the whole circuit, so the 170 uA of base current under overdrive
moves ``vcas`` by less than 20 mV (the vcas_hold row). The earlier
regulator, with 250 uA in ``Q1`` and 15.6 kohm in ``R1``, moved it by 33 to
37 mV (see the design failures note). ``C4`` (0.94 pF) bypasses ``R1``.
Without it the base resistance makes the regulator inductive. ``C1`` holds
the impedance at RF.

``Q1`` is Nx=4 because it carries about 1 mA. With Nx=1 its self-heating
made its Vbe fall as its current rose below the thermal corner, so the
measured loop gain turned to positive feedback below about 100 kHz at the
hot corners (see the design failures note).

Regulator loop
--------------

The vcas_loop testbench breaks the regulator's loop at ``Vloop`` and measures
its loop gain by Tian's double injection in the whole circuit, high range.
It runs two cases. In the idle case the cascodes carry their idle bias. In
the loaded case a conductance of 0.6 mS from the core's ``vcas_line`` to
ground, taken about the line's idle voltage so that the operating point does
not move, stands for the cascode bases under +3 dBm drive. Since the third
drawing of the core the bases sit on ``vcas_line``, which the core decouples
with 1.66 pF and feeds from ``vcas`` through 10 ohm (the layout note). The vcas_loop row (at least 45 degrees)
takes the smaller margin of the two.

The conductance comes from avalanche in the cascodes. At a fixed emitter
current, a rise of Vcb makes more holes leave through the base, so dIb/dVcb
is negative. In the circuit the emitters are fed by the output stage and the
collectors are held at vdd by their chokes, so a rise of ``vcas`` lowers Vcb
and the bases draw more current from ``vcas``. Seen from ``vcas`` the element
is therefore positive, and it damps the loop. A lone Nx=8 device at 2.4 V of
Vcb and 2 mA of emitter current gives dIb/dVcb = -0.456 mS with its base
held and dIb/dVb = +0.456 mS with its collector held, at fast_hot.

``python -m thimble.avalanche`` reads the last 10 cycles of an overdrive run
(``soa.raw`` and ``run.sp`` in its run folder), builds a grid of a lone Nx=8
npn13G2's dIb/dVcb against Vcb and emitter current at the run's HBT corner
and temperature, and looks each cascode up at its own Vcb and collector
current. Below 0.5 V of Vcb the base-collector junction conducts forward,
which is saturation and is left out. Run it after
``signoff sim signoff/thimble.toml soa_overdrive_22g --corner fast_hot``:

.. code-block:: sh

   build/venv/bin/python -m thimble.avalanche --freq 22e9 --end 27e-9 \
       --run-dir build/signoff/thimble.sim.soa_overdrive_22g/spec/soa_overdrive_22g/fast_hot

It takes about 4 s. The loaded case's 0.6 mS was set from its run on the
earlier core, and its run on the soa_overdrive_22g folder of the CI run of
2026-12-22 at commit 2ed05e8, on the redrawn core, gives less:

==========================================================  ===========  ===========
Figure (soa_overdrive_22g, fast_hot)                        Earlier      Redrawn
==========================================================  ===========  ===========
peak Vcb of the worst cascode (``xq10``)                    2.400 V      2.373 V
its collector current at that instant                       0.542 mA     0.488 mA
its dIb/dVcb at that instant                                -0.122 mS    -0.107 mS
four cascodes' summed dIb/dVcb, most negative instant       -0.574 mS    -0.532 mS
four cascodes' summed dIb/dVcb, cycle average               -0.096 mS    -0.087 mS
==========================================================  ===========  ===========

The most negative instant falls near 2.07 V of Vcb and 1.8 mA in each
device, not at the peak Vcb, where the collector current is smallest. The
loop crosses over near 0.6 to 0.7 GHz, far below the drive, so it sees the
cycle average. The testbench takes the most negative instant, rounded up to
0.6 mS, because no average over the cycle can exceed it. The slope of the
transient's own base current against Vcb is no measure of it, because the
base current there swings by about 8 mA a cycle through the junction
capacitances.

With ``signoff sim signoff/thimble.toml vcas_loop --corner CORNER`` on
2026-12-22, on the redrawn core, the margins are as below. The CI run of
the same day at commit 2ed05e8 gives the same to within 0.06 degree.

===========  ============  ==============  ============  ==============
Corner       Idle (deg)    Loaded (deg)    Idle UGF      Loaded UGF
===========  ============  ==============  ============  ==============
tt           93.20         94.59           708 MHz       707 MHz
slow_cold    93.08         94.34           714 MHz       714 MHz
fast_hot     92.42         94.25           580 MHz       579 MHz
===========  ============  ==============  ============  ==============

The conductance lowers the loop gain at low frequency (from 54 to 31 dB at
tt) and leaves the crossover where it was. A negative element of the same
size is described in the design failures note.

Results
-------

All figures in this section were printed by ``benches/bias_dc.spice``. The
bench loads ``refd`` with a diode-connected npn13G2 and 39 ohm of rsil,
``refo`` with a diode-connected npn13G2 and two 290 ohm feeds that draw 36 uA
each (13 uA in the low range), and ``vcas`` with the bases of four npn13G2
Nx=8 devices. Their emitter currents give 20 uA (high) and 8 uA (low) of base
current per device at tt, so the load follows beta at the other corners. The
range is low for the first 100 ns and high for the second, and each value is
taken 5 ns before the end of its phase.

===========  ======  ===========  ===========  ========  ===========  ==========
Corner       Range   refd (mA)    refo (mA)    vcas (V)  Supply (mA)  Overhead
===========  ======  ===========  ===========  ========  ===========  ==========
tt           low     0.316        0.226        1.162     1.036        461 uA
tt           high    0.895        0.627        1.201     2.832        1232 uA
slow_cold    low     0.313        0.224        1.248     1.025        449 uA
slow_cold    high    0.884        0.620        1.283     2.785        1188 uA
fast_hot     low     0.321        0.230        1.063     1.053        480 uA
fast_hot     high    0.911        0.639        1.106     2.885        1277 uA
slow_hot     low     0.315        0.225        1.148     1.031        408 uA
slow_hot     high    0.891        0.625        1.200     2.810        1099 uA
fast_cold    low     0.315        0.225        1.164     1.033        481 uA
fast_cold    high    0.891        0.625        1.194     2.820        1276 uA
===========  ======  ===========  ===========  ========  ===========  ==========

The corners are tt (mos_tt, typical, 1.6 V, 27 C), slow_cold (mos_ss, wcs,
1.52 V, -20 C), fast_hot (mos_ff, bcs, 1.68 V, 85 C), slow_hot (mos_ss, wcs,
1.52 V, 85 C) and fast_cold (mos_ff, bcs, 1.52 V, -20 C). The supply current
includes ``refd``, ``refo`` and the ``vcas`` load. The overhead is the supply
current less these three, and it contains the PMOS diodes and the spare
current of the ``vcas`` source. The 50 uA of ``iref`` comes from a separate
bench supply and must be added to get the overhead of the block in the chip,
which is then at most 1.33 mA (fast_hot, high range). Most of it is the
current of ``Q1``, which holds ``vcas`` under drive. The bench drives
``range`` from a source of its own, so in the high range the current of
``R2`` comes on top, from the pin's source.

===========  ==========  ==========  ============  ============  ================
Corner       refd ratio  refo ratio  refd settles  vcas settles  ``refd`` node
===========  ==========  ==========  ============  ============  ================
tt           0.353       0.360       31 ns         16 ns         0.906 V
slow_cold    0.354       0.361       30 ns         16 ns         0.954 V
fast_hot     0.353       0.359       32 ns         16 ns         0.849 V
slow_hot     0.353       0.360       37 ns         37 ns         0.887 V
fast_cold    0.354       0.360       28 ns         16 ns         0.921 V
===========  ==========  ==========  ============  ============  ================

The ratio is the low range current over the high range current. The settling
time of ``refd`` runs from the range step to 1% of the final value, and that
of ``vcas`` to its last entry into a 5 mV band around its final value. The
high range raises ``vcas`` by 30 to 50 mV, because ``Q1`` then carries more
current. At slow_hot ``vcas`` rises to its final value without overshoot and
takes longer. The ``refd`` node voltage is
taken in the high range. With the bench diode it stays below 0.96 V, which
leaves more headroom for ``MP2`` than the 1.0 V it is sized for.

The bench also runs two ac analyses in the high range. The supply ripple
reaches ``refd`` as a relative current change of 7 to 11% per volt at 1 MHz,
57 to 75% per volt at 100 MHz and 169 to 192% per volt at 1 GHz. At 1 GHz
this is mostly the drain capacitance of ``MP2`` to its well at ``vdd``. The
``vcas`` impedance is 34 to 65 ohm at 1 MHz (45 ohm at tt), 21 to 26 ohm at
1 GHz and 1.2 to 1.4 ohm at 25 GHz.

The tables in this section come from runs of ``benches/bias_dc.spice`` at the
five corners on 2026-12-21, after the ``vcas`` regulator was strengthened
and its ``Q1`` widened to Nx=4.

Checks outside the bench
------------------------

The following figures come from modified copies of the bench and from small
decks that are not kept in the repository. They were run on the first bias
block, before the ``vcas`` regulator was strengthened. The ``refd`` and
``refo`` mirrors have not changed since, but the ``vcas`` dip in the first
item is that of the earlier regulator.

* With the three range pwl sources reversed (high, then low), ``refd``
  settles to 1% in 64 ns at tt and ``vcas`` dips by 21 mV.
* With ``rrange`` disconnected from the ``range`` pin, both phases give the
  low range currents at tt. This proves little, because gmin alone holds a
  floating pin at 0 V, with or without ``R2``.
* At slow_cold in the high range, with ``refd`` driven by a voltage source,
  the ``refd`` current falls by 1% when the node rises from 0.95 V to 1.2 V,
  so ``MP2`` has about 0.25 V of margin.
* With 155 ohm (rsil 0.5/10 um) in place of the 39 ohm emitter resistor of the
  ``refd`` load, the node reaches 1.05 V at slow_cold and the high range
  current falls from 0.884 mA to 0.882 mA.
* At tt in the high range, the block adds 0.30 pF and 0.31 mS to ``refd`` and
  0.22 pF and 0.22 mS to ``refo`` at 1 GHz.
* A 2 pF cap_cmim from each PMOS gate line to ``vdd`` lowers the 100 MHz
  ripple figure at tt from 67% to 42% per volt but stretches the settling of
  ``refd`` from 36 ns to 63 ns. It is therefore not fitted.

Random mismatch was not simulated.

Running the bench
-----------------

Netlist the cell from the repository root:

.. code-block:: sh

   mkdir -p ~/.xschem build/xschem
   xschem -n -s -q -x --rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/xschem/xschemrc \
       --tcl 'set top_is_subckt 1; set undo_type memory' \
       -o build/xschem xschem/bias.sch

Run ngspice in a folder that contains a ``.spiceinit`` written by the shell,
because ngspice expands no environment variables in it:

.. code-block:: sh

   models=$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice
   cat > .spiceinit <<EOF
   set num_threads=1
   set ng_nomodcheck
   set norefvalue
   osdi $models/osdi/psp103.osdi
   osdi $models/osdi/r3_cmc.osdi
   osdi $models/osdi/mosvar.osdi
   setcs sourcepath = ( \$sourcepath $models/models )
   EOF

The deck resolves ``../build/xschem/bias.spice`` from its own folder, so you
can run the tt corner from ``build/bias`` with
``ngspice -b ../../benches/bias_dc.spice``. The tables above were made by
this loop, which writes one copy of the bench per corner:

.. code-block:: sh

   mkdir -p build/bias && cd build/bias
   while read tag mos set vdd temp; do
     sed -e "s/^\.param vdd=.*/.param vdd=$vdd/" -e "s/^\.temp .*/.temp $temp/" \
         -e "s/mos_tt/$mos/" -e "s/res_typ/res_$set/" -e "s/cap_typ/cap_$set/" \
         -e "s/hbt_typ/hbt_$set/" -e "s#\.\./build/xschem#../xschem#" \
         ../../benches/bias_dc.spice > bias_dc_$tag.spice
     echo "corner $tag"
     ngspice -b bias_dc_$tag.spice > bias_dc_$tag.log 2>&1
     grep -E '^[a-z0-9_]+ = ' bias_dc_$tag.log
   done <<END
   tt        mos_tt typ 1.6  27
   slow_cold mos_ss wcs 1.52 -20
   fast_hot  mos_ff bcs 1.68 85
   slow_hot  mos_ss wcs 1.52 85
   fast_cold mos_ff bcs 1.52 -20
   END

Each corner takes about 2 s. The r3_cmc resistor model prints vmax warnings
while the operating point of the ac runs converges. The converged point
matches the high range of the transient.
