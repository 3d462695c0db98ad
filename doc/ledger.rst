CPU ledger
==========

Every testbench that CI runs is listed here with the number of runs that one
``signoff run`` makes of it and the CPU time of one run. A new testbench gets
its line, with an estimate, before it is written, and the estimate is replaced
by the measured time once the testbench runs. The whole of ``.ci/run`` must
stay under 45 minutes on 8 cores.

One run is one ngspice process on one thread, so its CPU time is close to its
wall time. The times below were measured in the CI run of 2026-12-22 at
commit 2ed05e8, each run's time being the span from the start of its log to
its last write.

Runs of one sign-off
--------------------

==================  ====================================  ======  ==========  ============
Testbench           Runs                                  Count   Min a run   CPU-minutes
==================  ====================================  ======  ==========  ============
sp_high             3 corners x 3 temperatures, 10         20      0.01        0.3
                    mismatch samples
sp_low              3 corners x 3 temperatures             9       0.02        0.2
idle                3 corners, 10 mismatch samples         13      0.72        9.5
large_22g           3 corners, slow process at 85 C       4       2.0         8.0
large_26g           3 corners, 5 mismatch samples, slow    9       1.8         15.9
                    process at 85 C
large_30g           3 corners, slow process at 85 C       4       1.8         7.2
compress_low        3 corners                             3       1.6         4.8
soa_overdrive       3 corners                             3       1.9         5.7
soa_overdrive_22g   3 corners                             3       1.8         5.4
soa_overdrive_30g   3 corners                             3       2.0         6.1
kick_high           3 corners                             3       0.11        0.3
kick_low            3 corners                             3       0.09        0.3
vcas_loop           3 corners                             3       0.02        0.1
range_open          3 corners                             3       0.13        0.4
no_iref             3 corners                             3       0.03        0.1
output_balance      3 corners                             3       0.01        0.0
model               3 corners                             3       1.6         4.8
==================  ====================================  ======  ==========  ============

Planted faults
--------------

Each fault rebuilds what its patch touches and reruns its row at every
corner and temperature that the row names.

=============================  ==================  ======  ============
Fault                          Reruns              Count   CPU-minutes
=============================  ==================  ======  ============
interstage_cap_um              large_26g           2       1.1
core_collector_m1              sp_low              10      0.5
input_inductor_gain            sp_high             10      0.6
input_inductor_model_gain      model               4       12.7
range pull-down removed        range_open          4       1.1
=============================  ==================  ======  ============

The drawn core's configuration, ``signoff/core.toml``, adds DRC, LVS and
extraction (about 15 seconds) and three runs of large_26g (7.1
CPU-minutes).

Totals
------

The testbenches above add up to about 69 CPU-minutes, the faults to about
16 and the core's configuration to about 7, so about 92 CPU-minutes in all.
The whole of ``.ci/run`` took 15.2 minutes on 8 cores, with 77 minutes of
user and 3 minutes of system CPU time (``time``), against the 45-minute
ceiling. The model bench's fault is the longest single step.
