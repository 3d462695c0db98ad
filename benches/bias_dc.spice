bias block dc bench

* select the corner
.param vdd=1.6
.temp 27
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.lib cornerHBT.lib hbt_typ

.include ../build/xschem/bias.spice

.options method=gear reltol=1e-4

* feed the supply through the bond wire
vsup sup 0 dc {vdd} ac 0
lsup sup vdd_wire 0.5n
rsup vdd_wire vdd 0.2

* source the reference current from its own supply
vrefsup refsup 0 {vdd}
iref refsup iref 50u

* step range from low to high at 100 ns
* The dc values of the range-dependent sources hold the high range for the
* ac runs, while tran follows the pwl.
vrange range_drive 0 dc {vdd} pwl(0 0 100n 0 100.1n {vdd})
rrange range_drive range 1k

xbias vdd 0 iref range refd refo vcas bias

* load refd with the driver reference diode and its 39 ohm
vrefd refd refd_load 0
xqd refd_load refd_load refd_emit 0 npn13G2 Nx=1
xrd refd_emit 0 0 rsil w=2u l=9.9u m=1 b=0

* load refo with the output reference diode and two base feeds
vrefo refo refo_load 0
xqo refo_load refo_load 0 0 npn13G2 Nx=1
rbase1 refo_load base1 290
rbase2 refo_load base2 290
ibase1 base1 0 dc 36u pwl(0 13u 100n 13u 100.1n 36u)
ibase2 base2 0 dc 36u pwl(0 13u 100n 13u 100.1n 36u)

* load vcas with four cascode bases
* The emitter currents give 20 uA (high) and 8 uA (low) of base current per
* device at tt, so the base current follows beta at the other corners.
.param iemit_lo=5.5m iemit_hi=10.5m
vcc cc 0 {vdd}
vvcas vcas vcas_load 0
xqc1 cc vcas_load emit1 0 npn13G2 Nx=8
xqc2 cc vcas_load emit2 0 npn13G2 Nx=8
xqc3 cc vcas_load emit3 0 npn13G2 Nx=8
xqc4 cc vcas_load emit4 0 npn13G2 Nx=8
iemit1 emit1 0 dc {iemit_hi} pwl(0 {iemit_lo} 100n {iemit_lo} 100.1n {iemit_hi})
iemit2 emit2 0 dc {iemit_hi} pwl(0 {iemit_lo} 100n {iemit_lo} 100.1n {iemit_hi})
iemit3 emit3 0 dc {iemit_hi} pwl(0 {iemit_lo} 100n {iemit_lo} 100.1n {iemit_hi})
iemit4 emit4 0 dc {iemit_hi} pwl(0 {iemit_lo} 100n {iemit_lo} 100.1n {iemit_hi})

* inject the test current for the vcas impedance
izout 0 vcas dc 0 ac 0

.control
echo "bias_dc: transient, range low then high"
tran 0.1n 200n
let isup = -i(vsup)
let irefd = i(vrefd)
let irefo = i(vrefo)
let iload = i(vvcas)
let overhead = isup - irefd - irefo - iload

* sample each phase 5 ns before its end
meas tran refd_lo find irefd at=95n
meas tran refd_hi find irefd at=195n
meas tran refo_lo find irefo at=95n
meas tran refo_hi find irefo at=195n
meas tran vcas_lo find v(vcas) at=95n
meas tran vcas_hi find v(vcas) at=195n
meas tran isup_lo find isup at=95n
meas tran isup_hi find isup at=195n
meas tran iload_lo find iload at=95n
meas tran iload_hi find iload at=195n
meas tran over_lo find overhead at=95n
meas tran over_hi find overhead at=195n
meas tran vrefd_hi find v(refd) at=195n
meas tran vrefo_hi find v(refo) at=195n
let ratio_refd = refd_lo / refd_hi
let ratio_refo = refo_lo / refo_hi

* time the range step
let refd_target = 0.99 * refd_hi
meas tran refd_settle when irefd=refd_target rise=1 from=100n
let settle_ns = (refd_settle - 100n) * 1e9
meas tran vcas_peak max v(vcas) from=100n to=200n
* take the last entry into a 5 mV band around the final value, from either side
let vcas_error = abs(v(vcas) - vcas_hi)
meas tran vcas_settle when vcas_error=5m fall=last from=100n
let vcas_settle_ns = (vcas_settle - 100n) * 1e9

echo
print refd_lo refd_hi ratio_refd
print refo_lo refo_hi ratio_refo
print vcas_lo vcas_hi
print isup_lo isup_hi
print iload_lo iload_hi
print over_lo over_hi
print vrefd_hi vrefo_hi
print settle_ns vcas_peak vcas_settle_ns

* ripple the supply, high range
* The r3_cmc resistors print vmax warnings while this operating point
* converges. The converged point matches the transient high range.
echo "bias_dc: supply ripple to refd and refo"
set refd_dc = "$&refd_hi"
set refo_dc = "$&refo_hi"
alter @vsup[acmag] = 1
ac dec 10 1meg 30g
let psr_refd = mag(i(vrefd)) / $refd_dc
let psr_refo = mag(i(vrefo)) / $refo_dc
meas ac psr_refd_1meg find psr_refd at=1meg
meas ac psr_refd_100meg find psr_refd at=100meg
meas ac psr_refd_1g find psr_refd at=1g
meas ac psr_refo_1meg find psr_refo at=1meg
meas ac psr_refo_100meg find psr_refo at=100meg
meas ac psr_refo_1g find psr_refo at=1g
echo
print psr_refd_1meg psr_refd_100meg psr_refd_1g
print psr_refo_1meg psr_refo_100meg psr_refo_1g

* drive vcas with 1 A ac, high range
echo "bias_dc: vcas impedance"
alter @vsup[acmag] = 0
alter @izout[acmag] = 1
ac dec 10 1meg 30g
let zvcas = mag(v(vcas))
meas ac zvcas_1meg find zvcas at=1meg
meas ac zvcas_100meg find zvcas at=100meg
meas ac zvcas_1g find zvcas at=1g
meas ac zvcas_25g find zvcas at=25g
meas ac zvcas_max max zvcas
echo
print zvcas_1meg zvcas_100meg zvcas_1g zvcas_25g zvcas_max
.endc

.end
