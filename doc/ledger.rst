CPU ledger
==========

Every testbench that CI runs is listed here with the number of runs that one
``signoff run`` makes of it and the CPU time of one run. A new testbench gets
its line, with an estimate, before it is written, and the estimate is replaced
by the measured time once the testbench runs. The whole of ``.ci/run`` must
stay under 45 minutes on 8 cores.

One run is one ngspice process on one thread, so its CPU time is close to its
wall time. The times were measured with ``signoff sim signoff/thimble.toml
BENCH --corner tt --samples 0`` on 2026-12-22 (short testbenches and idle),
with ``signoff sim signoff/thimble.toml large_22g --corner fast_hot`` and
``soa_overdrive_22g --corner fast_hot`` of the same day (the transients at
-3 and +3 dBm), or are taken from the CI run of 2026-12-22 recorded in the
README (compress_low, the model bench and its fault).

Runs of one sign-off
--------------------

==================  ====================================  ======  ==========  ============
Testbench           Runs                                  Count   Min a run   CPU-minutes
==================  ====================================  ======  ==========  ============
sp_high             3 corners x 3 temperatures, 10         19      0.05        1.0
                    mismatch samples
sp_low              3 corners x 3 temperatures             9       0.05        0.5
idle                3 corners, 10 mismatch samples         13      0.8         10.4
large_22g           3 corners, slow process at 85 C       4       1.5         6.0
large_26g           3 corners, 5 mismatch samples, slow    9       1.5         13.5
                    process at 85 C
large_30g           3 corners, slow process at 85 C       4       1.5         6.0
compress_low        3 corners                             3       4.5         13.5
soa_overdrive       3 corners                             3       1.6         4.8
soa_overdrive_22g   3 corners                             3       1.6         4.8
soa_overdrive_30g   3 corners                             3       1.6         4.8
kick_high           3 corners                             3       0.13        0.4
kick_low            3 corners                             3       0.13        0.4
vcas_loop           3 corners                             3       0.05        0.2
range_open          3 corners                             3       0.1         0.3
no_iref             3 corners                             3       0.1         0.3
output_balance      3 corners                             3       0.05        0.2
model               3 corners                             3       6.8         20.4
==================  ====================================  ======  ==========  ============

Planted faults
--------------

Each fault rebuilds what its patch touches and reruns its row at every
corner and temperature that the row names.

=============================  ==================  ======  ============
Fault                          Reruns              Count   CPU-minutes
=============================  ==================  ======  ============
interstage_cap_um              large_26g at tt     1       1.5
core_collector_m1              sp_low              9       0.5
input_inductor_gain            sp_high             9       0.5
input_inductor_model_gain      model               3       20.4
range pull-down removed        range_open          3       0.3
=============================  ==================  ======  ============

The drawn core's configuration, ``signoff/core.toml``, adds DRC, LVS and
extraction (about 1 minute) and three runs of large_26g (4.5 CPU-minutes).

Totals
------

The testbenches above add up to about 108 CPU-minutes, the faults to about
23 and the core's configuration to about 6, so about 137 CPU-minutes in all.
The longest chain is the model bench followed by its fault, about 14
minutes, so CI is expected to take about 25 minutes on 8 cores.
