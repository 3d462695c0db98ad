Behavioural model
================

thimble's behavioural model is a Wiener model in ``thimble/model.py``: a
linear filter followed by a memoryless compression. It is fitted again at
every corner from the transistors, by the ``model`` bench of
``signoff/thimble.toml``, and it carries the figures that a transistor run
is too slow for: the 64-QAM EVM, the output noise floor and the full-band
curves.

Equations
---------

A complex input envelope ``x`` about ``f0 = 26 GHz``, in square-root watts of
available power, passes first through the linear part

.. math::

   u(f) = \frac{S_{21}(f)}{S_{21}(f_0)}\, x(f)

where S21 is the differential gain of the model's own ``.sp`` run, from 20 to
34 GHz in 0.25 GHz steps. The memoryless part then gives the output

.. math::

   |y| = \frac{g|u|}{\left(1 + (g|u|/a_{sat})^{2p}\right)^{1/2p}}, \qquad
   \arg y = \arg u + \frac{\alpha r^2}{1 + \beta r^2}, \quad r^2 = |u|^2 / 1\,\mathrm{mW}

a Rapp curve with small-signal gain ``g``, saturated output amplitude
``a_sat`` and knee ``p``, and a Saleh phase curve. White noise of the density
that ``.noise`` gives at the output is added to ``y``.

For a tone the linear part is exactly 1 at 26 GHz, so the Rapp and Saleh
curves are the model's AM-AM and AM-PM there. The output 1 dB compression
point is solved on the Rapp curve, as the drive where the gain has fallen
1 dB from its value at the reference level below.

Fitting at each corner
----------------------

The bench is one command, ``python -m thimble.model_bench``, that reads the
corner's ``$SIGNOFF_HEADER`` and the extracted core with the other four
cells from ``$SIGNOFF_NETLIST``, and runs three decks in its run folder, in
this order (``.sp`` first, because ngspice 45 corrupts its memory on ``.sp``
after ``tran``):

============================  ==============================================
Deck                          What it gives
============================  ==============================================
``benches/model_sp.spice``    S21 from 20 to 34 GHz in 0.25 GHz steps, high
                              range
``benches/model_noise.spice`` output noise density at 26 GHz, high range,
                              inputs in 50 ohm a side, noiseless load
``benches/model_step.spice``  a stepped drive at 26 GHz, high range, 19
                              levels of 2.5 ns each (0.3 ns ramp)
============================  ==============================================

The levels are placed about a centre level, the drive 1 dB above the
small-signal input where the output would reach 9.5 dBm at the ``.sp`` gain
at 26 GHz, rounded to whole dBm. In the CI run of 2026-12-22 the
transistors' 1 dB point lay within 0.2 dB of it at every corner, and within
1 dB of it under the planted input-inductor fault. Each level has one of three roles:

===========  ============================  ====================================
Role         Levels from the centre        Use
===========  ============================  ====================================
reference    -15 dB                        the transistors' reference gain
measure      -3 to +3 dB in 1 dB steps     the transistors' 1 dB point
fit          -9, -6 dB, the half-dB        the Rapp and Saleh fits
             levels from -2.5 to +2.5 dB,
             and +5, +8 and +11 dB
===========  ============================  ====================================

The transistors' 1 dB point is interpolated by a monotone cubic through the
measured levels' compression against drive. On a Rapp curve with ``p``
from 1 to 5, at any offset of a 1 dB grid, it lands within 0.01 dB of the
exact point (``tests/test_model.py``). The fit never sees the measured
levels, so the agreement row compares the model's form with the
transistors, not the fit's residual with itself. Each level must settle
within 0.05 dB and 0.5 degrees over its last nanosecond, or the bench fails.

The Rapp curve is fitted by least squares on the output power in dB and the
Saleh curve on the phase in radians, with scipy. The bench prints the fit's
rms residuals (``fit_rms_db``, ``fit_rms_deg``). The AM-PM of the output
stage turns late and sharply above the 1 dB point, which the Saleh form
follows only to within a few degrees (at most 3 degrees rms in the CI run of
2026-12-22).

One stepped run was timed at fast_hot on the extracted core before the
bench's ``minutes`` was set: ``signoff sim signoff/thimble.toml model
--corner tt,fast_hot,slow_cold`` of 2026-12-22 took 4.5 minutes for the
stepped deck at fast_hot and 6 minutes at tt and slow_cold, with six
ngspice runs on the eight cores. The bench's time-out is 20 minutes. That
first bench stepped 25 levels, and under the planted input-inductor fault
its runs took 8 minutes in the CI run of 2026-12-22, the last step of that
run. The levels were then cut to the 19 of the table, and the same
``signoff sim`` took 4.4 to 5.3 minutes at the three corners, with and
without the fault, while another sign-off run shared the cores.

Noise
-----

ngspice's devices are silent in a transient, so the noise floor is an
estimate from ``.noise`` and is printed as ``noise_dbm_hz``, the density that
the amplifier delivers into a noiseless 50 ohm load at 26 GHz, with its
inputs terminated in 50 ohm at the corner's temperature. Before the bench
was written, a deck of one kit rsil (4 x 27.4 um) and one rppd (1 x 14.4 um),
each fed through 1 Gohm, was run in ``.noise`` at 26 GHz (ngspice 45,
2026-12-22) and compared with ``4kT Re(Z)``. It gave 49.9 ohm of
thermal noise for the rsil, and 2.62 kohm for the rppd, which is exactly the
real part of its impedance at 26 GHz in ``.ac`` (3.77 kohm at DC, shunted by
the kit model's capacitance to the substrate). The kit's resistors therefore
make thermal noise in ``.noise``.

EVM
---

The EVM run shapes 4096 64-QAM symbols at 4 GBd with a 0.25 root-raised
cosine (seed 2026, 8 samples a symbol, 32 symbols of filter span, padded
cyclically), sets the input so that the average output is 4 dB below the
model's OP1dB, and passes the envelope through the model. A matched filter
samples each symbol where it was sent, and one least-squares complex gain
scales the result. ``evm_db`` is the rms error against the sent symbols
after that gain alone, which is the row. ``evm_equalized_db`` is the error
after a 5-tap symbol-spaced least-squares equalizer, which removes the
linear part's dispersion and leaves the memoryless part's error.

The bulk delay of the linear part, fitted over the signal's band of
26 +- 2.5 GHz, is taken out before the envelope is filtered, as a
receiver's symbol timing would take it out. Left in, 10 ps of delay would
read as about -24.5 dB of EVM. The LS gain must lie within 3 dB and 30
degrees of the model's small-signal gain, so that a constellation scaled by
2 or turned by 90 degrees fails the measurement instead of being absorbed
by the gain (``tests/test_evm.py``).

Full band
---------

The full-band curves apply the same memoryless part behind S21 at each
frequency from 20 to 34 GHz. This is an approximation: the Wiener form holds
the output saturation at its 26 GHz value across the band, so the model's
OP1dB is flat, and its output power at -3 dBm drive is deeply compressed
near that same saturation. The transistors' output network saturates
differently at the band edges. The datasheet sets the model's output power
at 22 and 30 GHz beside the transistors' large-signal benches, so that the
error of the approximation is stated.

The model fault
---------------

A slip in a circuit moves the model's fit and the transistors together, so
the agreement row cannot catch it. The second circuit fault,
``tests/faults/input_inductor_nh.patch``, enters the input series inductors
as 2.36 nH instead of 0.236 nH. Its first entry is caught by the
transistors' ``gain`` row on the short ``sp_high`` bench. Its second entry
is caught by ``model_gain``, the model's own gain from 22 to 30 GHz in
0.25 GHz steps, which must be at least 10 dB, as the specification asks of
the gain. In the CI run of 2026-12-22 the slip moved the model's least
gain from 19.9 to 8.7 dB at slow_cold and from 20.4 to 9.8 dB at tt, and its
EVM from -25.6 to -21.0 dB at slow_cold. The agreement row stayed met
(0.08 dB at worst), as expected.
