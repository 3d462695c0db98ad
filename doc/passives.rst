Passive models
==============

The SG13G2 PDK has no inductor or balun model, so the spirals and the output
balun of thimble are subcircuits of ideal R, L, C and K elements. You read
them with ``.include models/spiral.spice`` and ``.include
models/guanella.spice``. No node inside these subcircuits is ground, and every
return is a port, so you must connect ``sub`` and ``ring`` yourself.

The element values on this page follow from the equations, and the measured
figures were printed by ``tests/test_passives.py``, which runs the decks
``tests/cases/passive_spiral.cir`` and ``tests/cases/passive_guanella.cir``.
To repeat them, run::

   build/venv/bin/python -m pytest tests/test_passives.py -v

Spiral inductors
----------------

.. code-block:: spice

   .subckt spiral p n sub l=1e-9 q=12 fq=26e9 rdc=1.5 csub=10e-15
   .subckt spiral_ct p n ct sub l=1e-9 k=0.6 q=12 fq=26e9 rdc=1.5 csub=10e-15

=========  ===========  ==================================================
Parameter  Default      Meaning
=========  ===========  ==================================================
``l``      1 nH         inductance at ``fq``, from p to n
``q``      12           quality factor at ``fq``
``fq``     26 GHz       frequency at which ``l`` and ``q`` hold
``rdc``    1.5          DC resistance in ohm per nH of ``l``
``csub``   10 fF        capacitance to ``sub`` in F per nH of ``l``
``k``      0.6          coupling of the two halves (``spiral_ct`` only)
=========  ===========  ==================================================

The winding resistance :math:`R_w = r_{dc} l` is in series with the
inductance, and a resistor across the inductance supplies the rest of the
loss. With :math:`\omega = 2\pi f_q`, the series resistance that gives ``q``
is :math:`R_s = \omega l / q`, and the remainder is converted to its parallel
form:

.. math::

   Q_p = \frac{\omega l}{R_s - R_w}, \qquad
   L_{coil} = l \left(1 + \frac{1}{Q_p^2}\right), \qquad
   R_{par} = (R_s - R_w)(1 + Q_p^2)

``l`` and ``q`` therefore hold exactly at ``fq``. :math:`Q_p` does not depend
on ``l``, so every element scales with ``l``. For 1 nH at the defaults,
:math:`R_w` is 1.5 ohm, :math:`R_s` is 13.61 ohm, :math:`Q_p` is 13.49,
:math:`L_{coil}` is 1.0055 nH and :math:`R_{par}` is 2.22 kohm. Note that
the parallel resistor makes Q fall with frequency, from 13.6 at 22 GHz to
10.7 at 30 GHz.

``csub`` is a third of the substrate capacitance of a TopMetal2 winding. A
1 nH winding of 5 um width is about 0.7 mm long, which at the SG13G2
extraction figures of 3.2 aF/um2 of area and 31 aF/um of exposed edge comes to
about 30 fF. The same winding at 11 mohm/sq gives the default ``rdc``. Under
antiphase drive the voltage along the winding runs linearly from +v to -v,
and the stored energy then equals that of a third of the capacitance split
between the two ends. Half of ``csub*l`` is placed at p and half at n.

``spiral_ct`` is two coupled halves, p to ``ct`` and ``ct`` to n. Each half
is built as a ``spiral`` of l/2 with the same ``q``, ``rdc`` and ``csub``.
Under differential drive the other half adds ``k`` times the self
inductance, so the self inductance of a half is

.. math::

   L_{self} = \frac{l}{2} \left(1 + \frac{1}{Q_p^2}\right) \frac{1}{1 + k}

and each half has :math:`R_w = r_{dc} l / 2` and the :math:`R_{par}` of an
l/2 spiral. For 1 nH and k = 0.6 this gives 314.2 pH, 0.75 ohm and 1.11 kohm.
From ``ct`` to p and n tied together the halves oppose, and only
:math:`L_{self}(1 - k)/2` (63 pH for 1 nH) remains. The ends carry the same
capacitance as ``spiral``. The tap is at AC ground in use, so it carries none.

.. list-table::
   :header-rows: 1

   * - Figure
     - 20 pH
     - 0.3 nH
     - 1 nH
   * - ``spiral`` L at 26 GHz, series branch
     - 20.00 pH
     - 0.3000 nH
     - 1.0000 nH
   * - ``spiral`` Q at 22, 26, 30 GHz
     - 13.59, 12.00, 10.69
     - 13.59, 12.00, 10.69
     - 13.59, 12.00, 10.69
   * - ``spiral`` DC resistance
     - 0.030 ohm
     - 0.450 ohm
     - 1.500 ohm

.. list-table::
   :header-rows: 1

   * - Figure
     - 0.6 nH
     - 1 nH
   * - ``spiral_ct`` L from p to n at 26 GHz
     - 0.6000 nH
     - 1.0000 nH
   * - ``spiral_ct`` Q from p to n at 26 GHz
     - 12.00
     - 12.00

These come from ``test_spiral_inductance_and_q``,
``test_spiral_dc_resistance`` and ``test_spiral_ct_inductance``.

The DC resistance of the 1 nH ``spiral_ct`` is 0.750 ohm from ``ct`` to p
and 0.750 ohm from ``ct`` to n (``test_spiral_ct_dc_path``).

The inductance and Q above are of the series branch (p driven, current
measured into a grounded n), which leaves out the capacitance to ``sub``.
Seen as a one-port with n and ``sub`` grounded, the 1 nH spiral reads
1.153 nH and Q 10.4 at 26 GHz, because the 5 fF at p is in parallel
(``test_spiral_one_port``).

Guanella balun
--------------

.. code-block:: spice

   .subckt guanella bal_p bal_n ct unbal unbal_ret ring z0=100 f0=27e9 q=15
   + k=0.8 zeven=300 qsub=10

The balun is a 1:4 Guanella transformer of two coupled 100 ohm lines. The
lines are in parallel on the unbalanced side and in series on the balanced
side, so a 50 ohm load between ``unbal`` and ``unbal_ret`` appears as 200 ohm
between ``bal_p`` and ``bal_n``.

=============  =====================================================
Port           Use
=============  =====================================================
``bal_p``      balanced side, 200 ohm to ``bal_n``
``bal_n``      balanced side
``ct``         centre tap, tied to ``ring`` outside the balun
``unbal``      unbalanced side, 50 ohm to ``unbal_ret``
``unbal_ret``  return of the unbalanced side
``ring``       local return of the even-mode capacitance
=============  =====================================================

=====  =========  ===============  ============
Line   Conductor  From             To
=====  =========  ===============  ============
a      a1         ``unbal``        ``bal_p``
a      a2         ``unbal_ret``    ``ct``
b      b1         ``unbal``        ``ct``
b      b2         ``unbal_ret``    ``bal_n``
=====  =========  ===============  ============

At DC all five terminals are joined through the conductors, while ``ring``
is isolated. The collectors therefore need their own choke and series
capacitors.

Each line (``guanella_line``) is a ladder of N = 8 symmetric pi sections
(``guanella_section``). The odd-mode delay of a line is an eighth wave at
``f0``, :math:`\tau = 1/(8 f_0)` = 4.630 ps. The line inductance
:math:`z_0 \tau` and capacitance :math:`\tau / z_0` between the two conductors
are split over the sections. Each conductor of a section has the self
inductance :math:`L_s` and a series resistance, the two are coupled by
``k``, and :math:`C_m` lies between them and :math:`C_g` from each to
``ring``. In the odd mode a section has the loop inductance
:math:`2 L_s (1 - k)` and the capacitance :math:`C_m + C_g/2`, and in the even
mode each conductor sees :math:`L_s (1 + k)` and :math:`C_g`:

.. math::

   L_s = \frac{z_0 \tau}{2 N (1 - k)}, \qquad
   C_g = \frac{L_s (1 + k)}{z_{even}^2}, \qquad
   C_m = \frac{\tau}{z_0 N} - \frac{C_g}{2}

The line Q at ``f0`` is shared between the conductor resistance and the
substrate loss of :math:`C_g`, which has a Q of ``qsub``. The substrate loss
reaches the odd mode only through the share of :math:`C_g` in the odd-mode
capacitance of a conductor:

.. math::

   s = \frac{C_g}{C_g + 2 C_m}, \qquad
   \frac{1}{q_{wire}} = \frac{1}{q} - \frac{s}{q_{sub}}, \qquad
   R = \frac{\omega_0 z_0 \tau}{2 N q_{wire}}

The substrate loss is placed as a resistance in series with :math:`C_g`
(with the same admittance at ``f0`` as a conductance of
:math:`\omega_0 C_g / q_{sub}` across it), so that ``ring`` stays isolated at
DC as it is through the oxide.

.. list-table::
   :header-rows: 1

   * - Element
     - Per section
     - Per conductor (8 sections)
   * - :math:`L_s`
     - 144.7 pH
     - 1.157 nH
   * - mutual :math:`k L_s`
     - 115.7 pH
     - 0.926 nH
   * - :math:`C_m`
     - 4.34 fF
     - 34.7 fF
   * - :math:`C_g` to ``ring``
     - 2.89 fF
     - 23.1 fF
   * - :math:`R` (:math:`q_{wire}` = 24)
     - 0.205 ohm
     - 1.64 ohm
   * - substrate resistance in series with :math:`C_g`
     - 202 ohm
     - 25 ohm (sections in parallel)

The even-mode impedance ``zeven`` is 300 ohm for one conductor to ``ring``,
six times the 50 ohm odd-mode impedance of one conductor. The bandwidth and
balance of a Guanella transformer improve as the even-mode impedance rises.
Broadside coupled lines with a coplanar ring and no ground plane beneath
allow a high value, but the exposed substrate still closes part of the
return, so it cannot be raised at will (Transmission Line Transformers for
Broadband K/Ka Power Amplifiers in Bulk CMOS, sections 2.3.2, 3.2 and 3.3).
With k = 0.8 the even mode is 1.5 times slower than the odd mode, an
effective permittivity ratio of 2.25, below the silicon to oxide ratio of
about 2.9. At 30 GHz the even-mode line is then 75 degrees long, well short
of the half wave at which it would short the balanced side. ``qsub`` = 10 is
an estimate, since the PDK gives no substrate loss figure.

.. list-table::
   :header-rows: 1

   * - Figure
     - 22 GHz
     - 26 GHz
     - 30 GHz
   * - Zdiff, 50 ohm on ``unbal``
     - 215.3 ohm, +8.6 deg
     - 208.7 ohm, +5.0 deg
     - 201.5 ohm, +3.1 deg
   * - insertion loss
     - 0.291 dB
     - 0.315 dB
     - 0.367 dB
   * - Z at ``unbal``, 200 ohm across the balanced side
     - 54.8+7.1j ohm
     - 53.5+3.1j ohm
     - 51.7+0.6j ohm
   * - common-mode Z, ``bal_p`` and ``bal_n`` tied
     - 2.5+34.6j ohm
     - 3.5+44.5j ohm
     - 5.3+57.1j ohm
   * - Vcm/Vdiff at the balanced side, floating drive
     - 0.065
     - 0.076
     - 0.093
   * - balance from ``unbal``, 100 ohm on each side
     - +2.12 dB, -0.8 deg
     - +2.20 dB, -0.8 deg
     - +2.30 dB, -0.9 deg

At 27 GHz one line measures Z0 = 100.1 ohm, a delay of 4.632 ps and Q = 15.0
in the odd mode, and 300.1 ohm per conductor, 6.96 ps and Q = 9.6 in the even
mode. The DC resistance is 1.64 ohm from ``bal_p`` to ``unbal`` and 6.55 ohm
from ``bal_p`` to ``bal_n``, the worst pair.

In every case ``ct``, ``unbal_ret`` and ``ring`` are grounded. Zdiff comes
from ``test_guanella_differential_impedance``, with a floating current source
between ``bal_p`` and ``bal_n``. The insertion loss comes from
``test_guanella_insertion_loss``, with a floating 200 ohm source in the same
place, and is the transducer loss into the 50 ohm load.
The port, line and DC figures come from ``test_guanella_port_figures``,
``test_guanella_line_constants`` and ``test_guanella_dc_joined``.

Note that the insertion loss of about 0.3 dB is below the 0.6 dB design
target, because a line Q of 15 sets only about 0.25 dB of loss. The amplitude
imbalance of about 2.2 dB when the balun is driven from ``unbal`` is the
common-mode current that flows into ``ct``, since the Guanella transformer
alone does not enforce current balance (same reference, section 3.3). You
can move both figures with the parameters. With ``q=7`` set on the guanella
instances of ``passive_guanella.cir``, the insertion loss is 0.56 to 0.64 dB
across the band. With ``zeven=600 k=0.9`` the imbalance falls to about
1.1 dB.
