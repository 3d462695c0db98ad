Design review
=============

The plan was read against its requirements before any circuit was drawn, by
working concrete cases through it at the worst corner and recomputing its
budgets. Each finding below changed the plan. The last column names the run or
test that now shows the case, or what will once it is built.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - R1
     - Every terminal of a 1:4 Guanella is one DC node, so with ``ct`` on vdd
       and ``unbal_ret`` on gnd the supply is shorted through one conductor and
       one collector is pulled to ground.
     - high
     - A cap_cmim in series with each balanced terminal after the 20 pH. The
       collectors have their own centre-tapped choke, ``ct`` goes to ``ring``
       and ``out`` sits at 0 V.
     - idle (supply current and collector voltages), every row;
       ``tests/test_passives.py`` joins all five Guanella terminals at DC
   * - R2
     - An rppd input shunt returned to gnd drains the driver's base feed and
       cuts the driver current about 45 times.
     - high
     - The shunts return to the decoupled driver reference node, which feeds
       the bases, so no DC flows in them.
     - idle supply current, function_tt
   * - R3
     - Plain current scaling loses 10 to 11 dB in the low range, leaving
       gain_low near 4 dB.
     - high
     - 39 ohm rsil emitter resistors on the driver and a high-range target of
       21 dB, with no segment switching.
     - sp_low (gain_low)
   * - R4
     - The slow process at 85 C costs about 4 dB, so a 13 dB band edge at tt
       becomes 8.8 dB.
     - high
     - Gain targets at tt of 19 dB in the band (high range) and 13.5 dB at
       26 GHz (low range).
     - gain and gain_low at -20, 27 and 85 C at every corner
   * - R5
     - The ohmic drops at the current peak raise the collector floor, leaving
       4.8 to 5.6 dBm at slow_cold with one Nx=8 device a side.
     - high
     - Two Nx=8 devices a side for both the common-emitter and the cascode
       device, and the collector capacitance resonated by the choke.
     - psat_22g, psat_26g, psat_30g at slow_cold
   * - R6
     - Benches that ramp vdd and iref from zero stall ngspice with self-heating
       HBTs at zero current.
     - high
     - Transients start from the powered operating point. Only idle ramps the
       supply, from 50 mV and a 1 uA reference.
     - idle and the large-signal benches at slow_cold
   * - R7
     - A ramped source without a DC value puts its t = 0 value into the
       operating point, so ``.sp`` runs unpowered and K passes on a passive
       network.
     - medium
     - Every source has an explicit DC value, every bench prints its supply
       current, and the sp reduction refuses a circuit drawing under half its
       budget.
     - sp_high and sp_low (``--min-current-ma``), ``tests/test_post.py``
   * - R8
     - The driver's diffusion capacitance falls in the low range, so a match
       tuned in the high range moves up and S11 at 22 GHz reaches -2.8 dB.
     - medium
     - A low-Q input network whose 100 ohm rppd shunts set the real part, and
       driver degeneration that shrinks the change.
     - s11_low, s11_high
   * - R9
     - The HBT thermal time constant (about 5 ns) and the supply ring are slow
       against two 10-cycle windows 0.4 ns apart.
     - medium
     - Each drive level is held 25 ns, windows are compared 5 ns apart, and
       the supply decoupling is damped by 3 ohm to a Q of 1.7. The settling
       test rejects a synthetic 5 ns exponential.
     - ``tests/test_tone.py``, the large-signal and compression benches
   * - S1
     - No row held the 22 to 30 GHz band in the low range. The output stage's
       base capacitance falls by about 50 fF in the low range, so the
       interstage tunes upward and a low range with 9 dB at 26 GHz and 4 dB at
       22 GHz would pass every locked row.
     - medium
     - A row of the project's own, gain_band_low, holds the low range's
       minimum gain from 22 to 30 GHz to 8 dB at the corners and temperatures
       of gain_low. The interstage was not retuned, because the low range's
       band minimum at tt is about 18 dB.
     - sp_low (gain_band_low)

The review also recomputed, and found sound, the current split and supply
power, the low-range current ratio, the headroom at slow_cold, the cascode's
peak collector-base voltage, the electrothermal loop gain, the rsil load across
corners, the passive losses and the run time of the limits file.
