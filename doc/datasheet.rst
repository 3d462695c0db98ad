thimble datasheet
=================

thimble is a 22 to 30 GHz power-amplifier driver for IHP SG13G2, made for the
transmitter of a 24 GHz radar sensor. A differential npn13G2 driver feeds a
cascode output stage, and a Guanella transmission-line balun turns the
collectors' 200 ohm differential load into a single-ended 50 ohm output.
You feed it a differential signal from a 100 ohm source, a 50 uA bias
reference and a static range level, and it runs from one 1.6 V supply. In
the high range it delivers 10.2 to 12.4 dBm into 50 ohm at -3 dBm of drive
from 22 to 30 GHz at its three corners, and at least 8.33 dBm with the slow
process at 85 C. The low range cuts the supply current to about 37% for
short-range use and keeps the match, the band and unconditional stability.
These figures, like every other here, come from the CI run named under
"Where the figures come from".

The IP holds no logic. The range pin is a static level that the bias block's
switches take directly, and nothing in the IP holds state or has a clock.
There is therefore no logic testbench, reset test, OpenROAD flow or logic
fault, because each of those checks a digital block that this IP does not
have.

Ports
-----

=========  ===============  ==================================================
Port       Kind             Level
=========  ===============  ==================================================
inp, inn   RF input         differential, 100 ohm, AC coupled inside
out        RF output        single-ended, 50 ohm, at 0 V DC
out_ret    output return    the load's return, joined to gnd inside
vdd        supply           1.6 V +- 5%
gnd        ground           0 V
iref       bias reference   50 uA into the pin
range      static control   vdd for the high range, 0 V or open for the low
=========  ===============  ==================================================

Operating conditions
--------------------

===============================  =============================================
Condition                        Range
===============================  =============================================
supply                           1.52 to 1.68 V
temperature                      -20 to 85 C
reference current                50 uA, sourced into ``iref``
RF source                        100 ohm differential
load                             50 ohm, single-ended, returned to ``out_ret``
supply feed in every testbench   0.5 nH bond wire and 0.2 ohm
===============================  =============================================

Using thimble
-------------

Drive ``inp`` and ``inn`` in antiphase from a 100 ohm differential source.
The inputs are AC coupled, so no DC path to your driver is needed. Return the
load to ``out_ret``, not to a distant ground: the balun's return and the
load's return are separate nodes that join gnd inside the IP through a
return strap, so the output current closes its loop locally.

Tie ``range`` to vdd for the high range and to 0 V for the low range. A
floating ``range`` is pulled into the low range, and the supply current then
differs from a driven low by far less than 5%. Change the range only as a
static setting: after each change the output settles with no drive to less
than 5 mV peak.

Source 50 uA into ``iref``. With ``iref`` open and ``range`` low or open,
the IP draws at most 10 uA, so the reference doubles as an enable. With
``range`` held at vdd, the pull-down on ``range`` draws its own current from
that supply, which takes the total above 10 uA. No block is self-biased, so
there is no start-up circuit to wait for.

The supply is decoupled on chip, 1 pF local and 20 pF damped by 3 ohm. The
figures assume a supply feed no worse than a 0.5 nH bond wire.

Where the figures come from
---------------------------

Every figure below comes from one sign-off run: ``bash .ci/run`` in a clean
clone of the project with an empty ``HOME`` on 2026-12-24, at commit
6a10ef9, on the core's third drawing, which runs
``signoff run signoff/thimble.toml`` and ``signoff run signoff/core.toml``.
The tables below and the plots are generated from that run's folder by
``make datasheet RUN=FOLDER``. The drawn core's own configuration ends in
SIGNOFF PASS: zero DRC errors, an LVS match, and the output power at 26 GHz
on the extracted core at least 10.9 dBm at every corner. The whole circuit's
configuration also ends in SIGNOFF PASS, with all five planted faults
caught.

Each figure names its source:

- *extracted core*: the drawn core (driver, output stage and their
  reference devices) extracted by Magic with its wiring capacitance, and
  the input match, interstage, output network and bias block as schematics
  with their estimated wire loads. The sign-off tool writes "on the
  schematic" for these rows because four of the five blocks are
  schematics.
- *model*: the Wiener model of doc/model.rst, fitted at the same corner
  from that run's own transistor simulations.
- *output network schematic*: the output network (choke, traps, coupling
  capacitors and Guanella balun) simulated alone, for its balance.

The corners are tt (1.6 V, 27 C), slow_cold (slow devices and passives,
1.52 V, -20 C) and fast_hot (fast devices and passives, 1.68 V, 85 C). A
row that names temperatures runs at -20, 27 and 85 C at every corner, and
the mismatch rows take ten fixed-seed samples at tt. Crossings of process,
passives, supply and temperature outside these corners are recorded in
doc/crossings.rst.

.. include:: datasheet_tables.rst

Small-signal curves
-------------------

.. image:: plots/gain.png

.. image:: plots/s11.png

.. image:: plots/k.png

The high range runs at about 28 mA and the low range at about 10 mA, with
7 to 9 dB less gain at 26 GHz. Both ranges peak near 26 GHz.

Large-signal curves
-------------------

.. image:: plots/drive_26g.png

Output power and PAE against available drive at 26 GHz. The high range is
the model bench's stepped drive and the low range compress_low's, both on
the transistors.

.. image:: plots/pout_band.png

Output power at -3 dBm drive against frequency. The markers are the
transistors' large-signal testbenches at 22, 26 and 30 GHz, and the lines
the model's full-band sweep, which holds the output saturation at its
26 GHz value (an approximation; see the per-corner table for its error at
22 and 30 GHz).

Model curves
------------

.. image:: plots/am_am.png

.. image:: plots/am_pm.png

The model's AM-AM and AM-PM at 26 GHz against the transistors' levels. The
reference and measured levels set the transistors' 1 dB point, and only
the fit levels set the curves.

.. image:: plots/constellation.png

The 64-QAM constellation at 4 dB below the model's OP1dB, at tt, after the
matched filter and one complex gain.

Output network
--------------

.. image:: plots/balance.png

The output network alone (choke, traps, coupling and Guanella balun),
driven from 50 ohm ports at each collector: the amplitude and phase
imbalance of the two collector paths to the load from 16 to 40 GHz. The
cp path is about 0.75 dB stronger than the cn path across the band.

Drawn core
----------

.. image:: core_layout.png

The core is 108 by 76.5 um. doc/layout.rst describes it.

Files for your simulations
--------------------------

``make touchstone`` writes the three-port S-parameters and the differential
two-port of each corner and range into ``build/touchstone`` from a sign-off
run. They are not committed. The model's parameters at each corner are in
the model bench's ``model.json`` of the run folder
(``build/signoff/thimble/spec/model/CORNER/``), and ``thimble/model.py``
evaluates them.

Limitations
-----------

- The noise floor is an estimate from ``.noise``, because ngspice has no
  periodic noise analysis and its devices are silent in a transient.
- The extraction is capacitance only, so the core's wiring adds no
  resistance or inductance to the figures. Reruns with the drawn
  resistance added (doc/layout.rst) keep every row, with 8.60 dB of
  low-range band gain at slow_cold and 85 C.
- The spiral inductors and the Guanella balun are the project's own lumped
  models (doc/passives.rst), because the kit has no inductor.
- The model's full-band curves scale the 26 GHz curves by the linear part's
  gain, and its OP1dB is the same at every frequency.
- The gain ripple from 22 to 30 GHz at tt is 3.62 dB, above its 3 dB
  design target, after three recorded attempts (doc/failures.rst), and the
  EVM stretch row gives -24.79 dB at fast_hot against its -25 dB.
- Resistor currents are rated from the SG13G2 Process Specification. An
  rsil is limited by its contacts (section 2.7), 0.3 mA a contact at each end
  (section 2.15), and an rppd by 1.2 mA per um of width (section 2.8) or by
  its contacts, whichever is less. The kit's PCells draw one contact bar
  across each head, for which the specification gives no rating, so the
  rating counts the square contacts that the head would hold (6 across 2 um,
  36 across 12.5 um). The drawn core's rsil have two rows of contacts at each
  end, and their rating assumes that the inner row carries 65 % of the
  current (doc/layout.rst). The resistor_current rows hold every resistor to
  its rating at idle and at +3 dBm drive. The 13 ohm driver supply filter
  (rsil, 12.5 um wide) is the tightest, at 88.6, 89.5 and 90.0 % of its
  10.8 mA at 26, 22 and 30 GHz and fast_hot. The core's driver emitter
  strips are sized for the kit's tighter 0.11 mA a contact, and carry 89 %
  of that rating at 22 GHz and fast_hot (32.8 % of the rating that the row
  takes).
