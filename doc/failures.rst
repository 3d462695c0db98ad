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
