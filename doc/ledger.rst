CPU ledger
==========

Every testbench that CI runs is listed here with the number of runs that one
``signoff run`` makes of it and the CPU time of one run. A new testbench gets
its line, with an estimate, before it is written, and the estimate is replaced
by the measured time once the testbench runs. The whole of ``.ci/run`` must
stay under 45 minutes on 8 cores.

One run is one ngspice process on one thread. The times below were
measured in the clean-clone run of ``.ci/run`` of 2026-12-23 at commit
6a91259, on the core's third drawing, each run's time being the span from
the writing of its netlist to the last write of its log. Two other
simulation jobs shared the machine's 8 cores during that run, so these
times are wall times that overstate the CPU time: the idle testbench at tt,
run alone afterwards, took 65 s of CPU time against 2.1 minutes a run
here. Alone, a run of the third core takes about 1.5 times as long as one
of the second (idle 1.09 against 0.72 minutes), because the extracted core
now has 150 wiring capacitors and 14 resistors and capacitors more.

Runs of one sign-off
--------------------

==================  ====================================  ======  ==========  ============
Testbench           Runs                                  Count   Min a run   Minutes
==================  ====================================  ======  ==========  ============
sp_high             3 corners x 3 temperatures, 10         20      0.04        0.9
                    mismatch samples
sp_low              3 corners x 3 temperatures             9       0.05        0.5
idle                3 corners, 10 mismatch samples         13      2.1         27.4
large_22g           3 corners, slow process at 85 C       4       5.1         20.2
large_26g           3 corners, 5 mismatch samples, slow    9       4.3         38.3
                    process at 85 C
large_30g           3 corners, slow process at 85 C       4       5.0         20.1
compress_low        3 corners                             3       5.7         17.2
soa_overdrive       3 corners                             3       5.3         16.0
soa_overdrive_22g   3 corners                             3       5.0         14.9
soa_overdrive_30g   3 corners                             3       4.9         14.7
kick_high           3 corners                             3       0.26        0.8
kick_low            3 corners                             3       0.22        0.6
vcas_loop           3 corners                             3       0.05        0.1
range_open          3 corners                             3       0.37        1.1
no_iref             3 corners                             3       0.08        0.2
output_balance      3 corners                             3       0.01        0.0
model               3 corners                             3       4.7         14
==================  ====================================  ======  ==========  ============

Planted faults
--------------

Each fault rebuilds what its patch touches and reruns its row at every
corner and temperature that the row names. The faults step took 564 s of
wall time in that run.

=============================  ==================  ======
Fault                          Reruns              Count
=============================  ==================  ======
interstage_cap_um              large_26g           2
core_collector_m1              sp_low              10
input_inductor_gain            sp_high             10
input_inductor_model_gain      model               4
range pull-down removed        range_open          4
=============================  ==================  ======

The drawn core's configuration, ``signoff/core.toml``, adds DRC, LVS and
extraction (about 20 seconds) and three runs of large_26g.

Totals
------

The whole of ``.ci/run`` took 37.0 minutes on 8 cores, with 164 minutes of
user and 4 minutes of system CPU time (``time``), against the 45-minute
ceiling, while two other simulation jobs ran beside it. The second core's
run took 15.2 minutes and 77 CPU-minutes on a quiet machine. The largest
testbenches are the large-signal and overdrive transients and the idle
ramps; the model bench's fault is the longest single step.

Outside CI, ``layout/wiring_resistance.py`` and ``layout/vcas_route.py``
each rerun a run folder in 20 to 40 s for an S-parameter or kick testbench.
