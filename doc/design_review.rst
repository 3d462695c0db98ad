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
     - The large-signal drive is held 26 ns and each compress_low level
       8 ns, windows are compared 5 ns apart, and the supply decoupling is
       damped by 3 ohm to a Q of 1.7. The settling test rejects a synthetic
       5 ns exponential. The model bench's levels are held 2.2 ns and
       compared 1 ns apart. Its output at -3 dBm, interpolated between its
       levels, lies within 0.01 dB of large_26g's at every corner in the CI
       run of 2026-12-22, so the
       short levels leave no thermal error that the rows could see.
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

Second cut
----------

The first circuit was then probed at the corners and at crossings of them,
and the revised plan was read again by working cases through it. V1 to V6
come from the probes and V7 to V11 from the reading. V8, V10 and V11 were
closed with the model.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - V1
     - At -3 dBm drive the collectors carried 0.79 to 0.91 V of second
       harmonic, mostly common mode, and peaked near 3.9 V, because the
       Guanella lines and the choke present a high common-mode impedance near
       52 GHz.
     - high
     - A 0.4 nH, 24 fF series trap from each collector to ground, resonant at
       52 GHz, absorbed into a 0.70 nH choke. The common-mode second harmonic
       is now 0.10 to 0.13 V and the output's -33 to -39 dBc.
     - large_26g post step (col_h2_cm_v, out_h2_dbc), soa_vcb
   * - V2
     - No row held any junction to the kit's limits, and the first cut's
       cascode ran at 2.2 times BVCEO.
     - high
     - Rows of the project's own at -3 and +3 dBm drive and every corner:
       peak Vcb at most 3.8 V, reverse Veb at most 1.0 V, cycle-average
       collector current at most 3.5 mA per emitter unit. The worst peak Vcb
       is now 1.93 V.
     - soa_vcb, soa_veb, soa_ic (large_26g); soa_vcb_overdrive,
       soa_veb_overdrive, soa_ic_overdrive (soa_overdrive)
   * - V3
     - The first circuit oscillated at 21.7 GHz in common mode through the
       supply while K stayed above 6.
     - high
     - A kick testbench: a 2 mA, 20 ps current pulse into both collectors and
       vdd, both ranges, every corner. With the driver's supply filter
       bypassed in a copy, it reads 0.3 dB, a sustained ring near 23 GHz.
       The ring's envelope must also fall from each 0.5 ns window to the
       next over the 6 ns after the kick.
     - kick_high, kick_low (at least 40 dB); kick_high_envelope,
       kick_low_envelope (at least 0 dB)
   * - V4
     - The ``vcas`` shunt regulator is a feedback loop whose stability was
       not shown.
     - medium
     - Tian injection at ``Vloop``, a 0 V source in the collector lead of
       ``Q1``, in the whole circuit, at idle and with the cascode bases
       loaded by 0.6 mS, their avalanche conductance under +3 dBm drive.
     - vcas_loop (at least 45 degrees)
   * - V5
     - Supply power was 71.6 mW at tt against 75, Psat 12 dBm against 5, and
       the gain fell 7 dB from its 24 GHz peak to 30 GHz.
     - medium
     - Three recorded attempts (design failures note). Supply power is now
       59.8 mW at tt and the output at -3 dBm drive at least 10.3 dBm from 22
       to 30 GHz at every corner. The gain ripple at tt is 3.3 dB, above the
       3 dB target, and stays printed.
     - supply_power, psat rows; stretch rows gain_ripple, psat_22g_target,
       psat_30g_target, supply_power_target
   * - V6
     - The crossings that the specification's ranges allow had not been run.
     - medium
     - The short testbenches and the large-signal testbenches run at fast and
       hot at 1.52 V, and with slow transistors and fast passives and the
       reverse (``make crossings``), once, outside CI.
     - the crossings note
   * - V7
     - A row requiring a positive cascode base current fails at fast_hot, so
       it would be BVCEO in disguise. Under +3 dBm drive the first regulator
       also let ``vcas`` move 33 to 37 mV as the cascodes' base current rose.
     - high
     - Peak Vcb stays the hard limit. The hold of the base network is a row:
       ``vcas`` moves at most 20 mV at +3 dBm drive. ``Q1`` is now an Nx=4
       device near 1.1 mA, which gives 2.4 to 8.4 mV at the corners and at
       most 12.2 mV at the crossings.
     - vcas_hold, vcas_loop
   * - V8
     - A circuit slip that moves the model's fit moves the transistors with
       it, so the agreement row cannot catch it.
     - high
     - The input series inductors entered as 2.36 nH instead of 0.236 nH. One
       fault entry is caught by the transistors' gain on sp_high, and a second
       by the model's own gain from 22 to 30 GHz, a row of the project's own at
       the specification's 10 dB. The slip leaves the agreement row met, as
       this case predicts.
     - [[fault]] entries input_inductor_gain and input_inductor_model_gain
   * - V9
     - The first planned layout fault coupled about 0.5 fF and moved no row.
     - medium
     - The planted slip draws both collector buses on Metal1 beside the
       substrate-tie strap instead of on TopMetal2. DRC and LVS pass, one
       extraction shows 37 fF more on each collector, and the detuned output
       leaves the low range 7.1 dB at slow_cold and 85 C (9.6 dB without it).
     - the [[fault]] entry on gain_band_low
   * - V10
     - Levels 3 to 4 dB apart misplace the transistors' 1 dB point by up to
       0.7 dB on a Rapp curve.
     - medium
     - The model bench measures the transistors' 1 dB point at seven levels
       1 dB apart about a centre placed from the small-signal gain, against
       a reference 15 dB lower, by a monotone cubic. The fit takes only the
       levels in between, below and above. On Rapp curves with p from 1 to 5
       the measurement lands within 0.01 dB of the exact point.
     - the model bench; tests/test_model.py
   * - V11
     - The planned runs added up to about 225 CPU-minutes, past the 30-minute
       aim.
     - medium
     - The -3 dBm SOA figures come from large_26g's post step, the kick,
       loop and pin testbenches run in seconds, every transistor fault is
       aimed at a short testbench, the model bench has one stepped run of 19
       levels of 2.5 ns, timed at fast_hot before its time-out was set, and
       compress_low holds each level 8 ns instead of 25 ns.
     - the CI run's time

Landed design
-------------

The landed design was read and probed in four parts: the drawn core, the
circuit and its waveforms, the model with the EVM and the datasheet, and a
comparison with published amplifiers. W1 to W10 were mended in the circuit,
the testbenches and the drawing. W11 concerns the passives and W12 to W16
the model and the datasheet, which follow as their own work.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - W1
     - The interstage's 13 ohm driver supply filter (rsil, 2 um wide) carried
       7.2 mA at idle and about 9.4 mA at +3 dBm drive, against 1.8 mA for
       the 6 contacts of its head (SG13G2 Process Specification, sections
       2.7 and 2.15).
     - high
     - The filter is now rsil 12.5 by 21.95 um, 36 contacts an end (10.8 mA),
       13.0 ohm with the contact term. Every resistor's cycle-average current
       is measured against its rating, rsil by the square contacts that fit
       across its head (0.3 mA each, two rows where the core draws two) and
       rppd by the smaller of 1.2 mA/um and its contacts.
     - resistor_current, resistor_current_22g, resistor_current_30g (at most
       100 %, idle and +3 dBm, every corner); ``tests/test_resistors.py``
   * - W2
     - range_open read 2.3e-10 % with the range pull-down removed, because
       gmin holds a floating pin at 0 V.
     - high
     - The open range pin now gets 1 uA of leakage from the supply and a
       0 to vdd step through 20 fF, and the open iref pin 10 nA. With the
       pull-down removed the open pin rises to 1.76 V and range_open reads
       173 % at tt.
     - range_open, no_iref; the [[fault]] entry on range_open
       (``tests/faults/bias_no_range_pulldown.patch``)
   * - W3
     - The SOA rows ran at 26 GHz only. At 22 GHz and fast_hot the cascode's
       peak Vcb is 2.40 V and its Vce 3.10 V at +3 dBm, against the 1.93 V
       that the documents gave as the worst.
     - high
     - The SOA figures come from large_22g, large_26g and large_30g, and the
       overdrive runs at 22, 26 and 30 GHz (soa_overdrive_22g, soa_overdrive,
       soa_overdrive_30g), each with its rows. The worst cases are restated
       in the design note, which also gives the driver's Vce above BVCEO its
       own reason.
     - soa_vcb, soa_veb, soa_ic and their _22g, _30g, _overdrive,
       _overdrive_22g and _overdrive_30g rows; vcas_hold, vcas_hold_22g,
       vcas_hold_30g
   * - W4
     - No large-signal row ran the slow process hot, where 26 GHz gives
       10.31 dBm against 10.92 dBm at slow_cold.
     - medium
     - Rows of the project's own at slow_cold and 85 C: output power at 22,
       26 and 30 GHz and PAE at 26 GHz. The README's worst figures include
       them.
     - psat_22g_slow_hot, psat_26g_slow_hot, psat_30g_slow_hot,
       pae_26g_slow_hot
   * - W5
     - Capacitance-only extraction hid the core's base wiring. bop ran about
       27 um of 0.3 um Metal2 (about 8 ohm) and bon about 1 ohm, and every
       output and cascode base tap had one Via1.
     - high
     - Every output base bar has 36 Via1 and is fed from both ends over
       via stacks from two TopMetal1 tracks, and bop and bon are mirror
       images, each with one TopVia2 hop, 1.36 and 1.38 ohm a side. The
       cascode bars have five Via1 at each end. The resistance of every
       base, emitter and ``vcas`` path is added to copies of sp_high, sp_low
       and large_26g at slow_cold and 85 C. The low range's gain fell under
       its limit with it, and the interstage was retuned to 0.43 nH, 510 fF
       of coupling and a 260 ohm shunt (8.74 dB drawn, 8.15 dB with the
       resistance).
     - ``layout/wiring_resistance.py`` and its runs in the layout note;
       gain_band_low on the redrawn core
   * - W6
     - The npn13G2 p+ rings had no contacts or metal, the one tie strip was
       about 22 um from the cascodes, and the resistors had no guard.
     - medium
     - Every HBT's ring has contacts on all four sides under a Metal1 strap
       tied to gnd, and tie rows of 299 and 284 contacts run below the
       output row and above the cascode row. The resistors are drawn
       without a guard ring, and their nearest ties are the ring straps of
       the driver row just above them.
     - DRC and LVS of ``signoff run signoff/core.toml``; every row on the
       redrawn core
   * - W7
     - Six ports were labelled inside the block on low metal, one under a
       Metal4 plate, and no fill exclusion covered the RF nets.
     - medium
     - Every port is labelled on a stub that reaches the cell's edge, with
       its layer and position in the layout note, and NoMetFiller covers
       the driver, the base tracks, the output rows and the collector exits
       (6,179 um2).
     - the redrawn core; LVS of ``signoff run signoff/core.toml``
   * - W8
     - The kick row compared the peak in the 2 ns after the kick with the
       next 1 ns, so a weakly excited mode that grows slowly could pass. The
       vcas_loop case with a +20 uA DC push gave the same margin as idle,
       because a DC push does not model avalanche.
     - medium
     - The kick must excite at least 2 mV, and the ring's peak must fall from
       each 0.5 ns window to the next over 6 ns. The loop's loaded case puts
       0.6 mS on ``vcas``, the cascodes' summed avalanche conductance
       (dIb/dVcb, -0.574 mS at its most negative instant) from
       ``thimble.avalanche`` on soa_overdrive_22g at fast_hot. With the
       collectors held by their chokes it loads ``vcas`` as a positive
       conductance. Margins 93.2 and 94.6 degrees at tt.
     - kick_high_envelope, kick_low_envelope (at least 0 dB), kick_high,
       kick_low; vcas_loop (idle and loaded); ``tests/test_stability.py``
       (a growing ring and a weak excitation fail)
   * - W9
     - The SOA table listed the regulator's Q1 as Nx=1 (it is Nx=4), the
       output's third harmonic was printed nowhere, and the header of the
       sign-off configuration called the transistors schematic.
     - low
     - The SOA post step reads each HBT's Nx from the run's own netlist and
       fails on an HBT it cannot place. The large-signal post steps print
       the output's third harmonic (out_h3_dbc, -17.1 dBc at slow_cold and
       26 GHz). The header is corrected.
     - ``tests/test_soa.py``, ``tests/test_netlist.py``; every soa post step
   * - W10
     - The placement cancelled linear thermal gradients only, and the centre
       units ran about 0.5 K hotter than the outer ones.
     - low
     - ``layout/thermal.py`` adds each HBT's rise from its neighbours' heat
       and reruns the operating point. The n units run 0.2 to 0.4 K above
       the p units and draw at most 0.62 % more (fast_hot, 85 C), under 2 %,
       so the references stay on the axis.
     - ``layout/thermal.py`` and its runs in the layout note

Redrawn core
------------

The core as redrawn for W5 to W7 was read again from its GDS and scripts,
with re-extractions of edited copies, and its circuit and testbenches from
the sign-off run's raw files. Y8, Y9 and Y11 concern the drawing and were
mended in the core's next drawing. Z4 came from the review of the plan for
that drawing.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - Y8
     - The output base nets carried about 36 fF a side plus 3.6 fF between
       bop and bon. Their TopMetal1 tracks ran 1.9 um above the grounded
       Metal4 emitter plates, and a Metal2 strip under each whole base bar
       lay beside the emitter's Metal2 and under its plate.
     - high
     - The tracks are on TopMetal2, each bar is carried out on Metal1 past
       its ends to a pad of nine Via1, so no base Metal2 lies under a plate,
       the stacks at the tracks are smaller, and bop's hop is shorter. The
       extraction gives bop 27.1 fF and bon 26.6 fF, with 3.3 fF between
       them (36.6 and 36.2 fF before). That is a quarter off, not the half
       aimed at: the tracks' 95 um of TopMetal2 alone take 7.7 fF and each
       of the four feeds 2.4 to 3 fF (the design failures note, "Base
       capacitance of the third core").
     - the extraction table of the layout note; gain_band_low, 9.42 dB at
       slow_cold and 85 C (8.74 dB before)
   * - Y9
     - ``vcas`` had no AC ground inside the core. The cascode bases tapped
       a 0.3 um Metal2 line of about 32 ohm and 50 pH, decoupled only in the
       bias block, and the inner cascodes saw about 4.9 ohm.
     - high
     - The bases sit on their own line, ``vcas_line``: a Metal4 line 6.6 um
       wide between the rows, each bar tapped at both ends with Via1 over
       4 um and a Via2 and Via3 pad, decoupled by two cap_cmim of 30 by
       18 um (1.66 pF, 3.7 ohm at 26 GHz) above the cascode row, and fed
       from the ``vcas`` ports at the side edges through two 20 ohm rsil
       (10 ohm). The two sides are mirror images.
     - the route sweep and the wiring-resistance runs in the layout note;
       vcas_loop, kick_high, kick_low, k_high
   * - Y11
     - The extraction ties the resistor-body nets to nothing (Rfloat),
       which looked like a loss of 9.1 fF a driver emitter resistor. The
       cp and cn collector paths were matched in capacitance only, cp
       running about 20 um more TopMetal2 a unit. No Activ or GatPoly fill
       exclusion covered the RF wiring.
     - low
     - The kit's rsil and rppd models carry the body capacitance to their
       third terminal, which the extracted netlist ties to gnd: a 4 by
       20 um rsil reads 8.75 fF from its terminals to its body in ngspice,
       and Magic's floating body node holds 8.78 fF, so the extraction is
       right to leave that node out and tying it would count the
       capacitance twice. Substrate ties now surround the driver resistors
       on three sides and stand beside the damping resistors, so the body
       terminal is the grounded substrate. cn's exit makes a detour so
       that both collectors' paths are 60 um, and a short stub trims its
       capacitance to cp's. The Activ and GatPoly nofill layers (1/23,
       5/23) are written into ``build/layout/core_release.gds`` after the
       GDS that sign-off extracts, because Magic reads them as
       obstructions and then finds no device under them.
     - ``layout/nofill.py`` (the release GDS differs only by those two
       layers); the extraction table of the layout note
   * - Z4
     - 150 fF on ``vcas`` in the core would not ground the bases in band
       (-j41 ohm at 26 GHz) and would resonate with the line and the route
       to the bias block near 22 to 30 GHz or 54 GHz.
     - high
     - 1.66 pF with 10 ohm of damping to the bias block's 4.8 pF. With a
       route of 0 to 0.3 nH the bases see at most 17 ohm, at 8 GHz, and
       3.3 to 4.7 ohm from 22 to 30 GHz. The core before this drawing
       oscillated in common mode at 43 to 60 GHz with 25 pH or more of
       route.
     - ``layout/vcas_route.py`` and its runs in the layout note
   * - D1
     - With ``iref`` open the IP was said to draw at most 10 uA, but ``R2``
       draws from ``range`` held at vdd; 10.2 to 12.4 dBm named no corners.
     - low
     - Both statements name their conditions.
     - no_iref; psat_30g_slow_hot
