* edges
* Every circuit file is included here, so that a configuration that lists only some cells
* (signoff drops the includes of the cells it lists) still finds the others.
.include ../circuits/coil.sp
.include ../circuits/inres.sp
.include ../circuits/driver.sp
.include ../circuits/driver_wells.sp
.include ../circuits/interstage.sp
.include ../circuits/compensator.sp
.include ../circuits/compensator_wells.sp
.include ../circuits/stack.sp
.include ../circuits/wells.sp
.include ../circuits/outnet.sp
.include ../circuits/bias.sp
.include ../circuits/bias_wells.sp
.include ../circuits/pa.sp

* Each supply: from s0 of its top at t = 0, an edge up at u (ue long), one down at d (de long)
* and one up again at w (we long); the PWL times must rise, so the first edge starts at 1 ns.
* An edge that a run does not use lies past its end: up at 10 s, down at 20 s, up at 30 s.
* The reference: r0 of 100 uA at t = 0, up at ra over 20 ns.
.param s0d=0 ud=1n ued=20n dd=20 ded=1 wd=30 wed=1
.param s0r=0 ur=1n uer=20n dr=20 der=1 wr=30 wer=1
.param r0=0 ra=1n
* hc = 1 holds the bias and the compensator in the high-current state that idle's dc sweeps
* found, through the operating point of the transient that starts there: vbs and the stack
* gate near vdrv, the reference top t and the replica's source nr near ground, the
* compensator's follower source and tap near vdrv (tt, schematic: vbs 1.774, t 0.086, nr
* 0.073, shift 1.752, tap 1.755 V, 0.87 W from the supplies, at the end of the vdd sweep with
* vdrv at its top that followed idle's power-up, ramp-down and vdd sweep with vdrv at zero).
.param hc=0
.param tend=150n step=50p
.csparam tstop={tend} tmax={step}

* supplies
vvdd vdd 0 dc {vdd} pwl(0 {s0d*vdd} {ud} {s0d*vdd} {ud+ued} {vdd} {dd} {vdd} {dd+ded} 0 {wd} 0 {wd+wed} {vdd})
vvdrv vdrv 0 dc {vdrv} pwl(0 {s0r*vdrv} {ur} {s0r*vdrv} {ur+uer} {vdrv} {dr} {vdrv} {dr+der} 0 {wr} 0 {wr+wer} {vdrv})

* reference, read through a 0 V source
iiref 0 irefs dc 100u pwl(0 {100u*r0} {ra} {100u*r0} {ra+20n} 100u)
vref irefs iref 0

* 50 ohm source at 0 V and pad
vsig src 0 dc 0
rsrc src pin 50
lpadi pin rfin 70p
cpadi rfin 0 125f

xpa rfin rfout vdd vdrv iref 0 pa

* pad and 50 ohm load
cpado rfout 0 125f
lpado rfout pout 70p
rload pout 0 50

* the high-current state, held through the transient's operating point only when hc = 1
.ic v(xpa.vbs)={hc*(vdrv-0.026)} v(xpa.in)={hc*(vdrv-0.026)} v(xpa.xbias.t)={hc*0.086} v(xpa.nr)={hc*0.073}
+ v(xpa.shift)={hc*(vdrv-0.048)} v(xpa.xcompensator.tap)={hc*(vdrv-0.045)}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=8

* every MOS terminal net, the bias nodes and the supply and reference currents
save vdd vdrv iref vvdd#branch vvdrv#branch vref#branch xpa.d xpa.g xpa.in xpa.n1 xpa.n2 xpa.n3 xpa.out
+ xpa.shift xpa.vbd xpa.vbs xpa.vcas xpa.vg2 xpa.vg3 xpa.vg4 xpa.x xpa.nr xpa.xbias.p xpa.xbias.rep
+ xpa.xbias.t xpa.xcompensator.tap xpa.xstack.g2 xpa.xstack.g3 xpa.xstack.g4

* operating point: the supply power that every settled end is held against
op
wrdata edges_op.data all

* No tone runs here: a 50 ps step follows the bias and the 20 ns supply edges, 100 ps the
* microsecond ramps. Every run from zero starts with uic: at -40 C the operating point with
* every supply at zero comes out false.

* together: both supplies and the reference up over 20 ns, held
tran 50p $&tstop 0 $&tmax uic
wrdata edges_together.data all

* vdd first: vdd up, vdrv 100 ns later; vdd down first, vdrv 100 ns later; 100 ns at zero;
* up again vdd first; held. The reference arrives with vdd and stays.
alterparam ud=1n
alterparam dd=300n
alterparam ded=20n
alterparam wd=540n
alterparam wed=20n
alterparam ur=120n
alterparam dr=420n
alterparam der=20n
alterparam wr=660n
alterparam wer=20n
alterparam tend=800n
reset
save vdd vdrv iref vvdd#branch vvdrv#branch vref#branch xpa.d xpa.g xpa.in xpa.n1 xpa.n2 xpa.n3 xpa.out
+ xpa.shift xpa.vbd xpa.vbs xpa.vcas xpa.vg2 xpa.vg3 xpa.vg4 xpa.x xpa.nr xpa.xbias.p xpa.xbias.rep
+ xpa.xbias.t xpa.xcompensator.tap xpa.xstack.g2 xpa.xstack.g3 xpa.xstack.g4
tran 50p $&tstop 0 $&tmax uic
wrdata edges_vdd_first.data all

* vdrv first: the same with the supplies swapped
alterparam ud=120n
alterparam dd=420n
alterparam wd=660n
alterparam ur=1n
alterparam dr=300n
alterparam wr=540n
reset
save vdd vdrv iref vvdd#branch vvdrv#branch vref#branch xpa.d xpa.g xpa.in xpa.n1 xpa.n2 xpa.n3 xpa.out
+ xpa.shift xpa.vbd xpa.vbs xpa.vcas xpa.vg2 xpa.vg3 xpa.vg4 xpa.x xpa.nr xpa.xbias.p xpa.xbias.rep
+ xpa.xbias.t xpa.xcompensator.tap xpa.xstack.g2 xpa.xstack.g3 xpa.xstack.g4
tran 50p $&tstop 0 $&tmax uic
wrdata edges_vdrv_first.data all

* late reference: both supplies up together, the reference 10 ns after them
alterparam ud=1n
alterparam dd=20
alterparam ded=1
alterparam wd=30
alterparam wed=1
alterparam ur=1n
alterparam dr=20
alterparam der=1
alterparam wr=30
alterparam wer=1
alterparam ra=30n
alterparam tend=200n
reset
save vdd vdrv iref vvdd#branch vvdrv#branch vref#branch xpa.d xpa.g xpa.in xpa.n1 xpa.n2 xpa.n3 xpa.out
+ xpa.shift xpa.vbd xpa.vbs xpa.vcas xpa.vg2 xpa.vg3 xpa.vg4 xpa.x xpa.nr xpa.xbias.p xpa.xbias.rep
+ xpa.xbias.t xpa.xcompensator.tap xpa.xstack.g2 xpa.xstack.g3 xpa.xstack.g4
tran 50p $&tstop 0 $&tmax uic
wrdata edges_late.data all

* missing reference: both supplies up, down together at 600 ns and up again at 700 ns with no
* reference; the reference arrives at 1 us
alterparam dd=600n
alterparam ded=20n
alterparam wd=700n
alterparam wed=20n
alterparam dr=600n
alterparam der=20n
alterparam wr=700n
alterparam wer=20n
alterparam ra=1000n
alterparam tend=1200n
reset
save vdd vdrv iref vvdd#branch vvdrv#branch vref#branch xpa.d xpa.g xpa.in xpa.n1 xpa.n2 xpa.n3 xpa.out
+ xpa.shift xpa.vbd xpa.vbs xpa.vcas xpa.vg2 xpa.vg3 xpa.vg4 xpa.x xpa.nr xpa.xbias.p xpa.xbias.rep
+ xpa.xbias.t xpa.xcompensator.tap xpa.xstack.g2 xpa.xstack.g3 xpa.xstack.g4
tran 50p $&tstop 0 $&tmax uic
wrdata edges_missing.data all

* vdd slow, vdrv at zero: vdd up over 2 us, 100 ns at its top, down over 2 us, 100 ns at zero
* (the rise that the dc sweep of vdd covered, and the fall)
alterparam ra=1n
alterparam ued=2u
alterparam dd=2.1u
alterparam ded=2u
alterparam wd=30
alterparam wed=1
alterparam ur=10
alterparam uer=1
alterparam dr=20
alterparam der=1
alterparam wr=30
alterparam wer=1
alterparam tend=4.2u
alterparam step=100p
reset
save vdd vdrv iref vvdd#branch vvdrv#branch vref#branch xpa.d xpa.g xpa.in xpa.n1 xpa.n2 xpa.n3 xpa.out
+ xpa.shift xpa.vbd xpa.vbs xpa.vcas xpa.vg2 xpa.vg3 xpa.vg4 xpa.x xpa.nr xpa.xbias.p xpa.xbias.rep
+ xpa.xbias.t xpa.xcompensator.tap xpa.xstack.g2 xpa.xstack.g3 xpa.xstack.g4
tran 100p $&tstop 0 $&tmax uic
wrdata edges_vdd_slow_0.data all

* vdd slow, vdrv at its top: both up over 20 ns, vdd down over 2 us from 120 ns, 100 ns at
* zero, up over 2 us, held 300 ns
alterparam ued=20n
alterparam dd=120n
alterparam ded=2u
alterparam wd=2.22u
alterparam wed=2u
alterparam ur=1n
alterparam uer=20n
alterparam tend=4.52u
reset
save vdd vdrv iref vvdd#branch vvdrv#branch vref#branch xpa.d xpa.g xpa.in xpa.n1 xpa.n2 xpa.n3 xpa.out
+ xpa.shift xpa.vbd xpa.vbs xpa.vcas xpa.vg2 xpa.vg3 xpa.vg4 xpa.x xpa.nr xpa.xbias.p xpa.xbias.rep
+ xpa.xbias.t xpa.xcompensator.tap xpa.xstack.g2 xpa.xstack.g3 xpa.xstack.g4
tran 100p $&tstop 0 $&tmax uic
wrdata edges_vdd_slow_top.data all

* vdrv slow, vdd at zero: as vdd's, the supplies swapped
alterparam ud=10
alterparam ued=1
alterparam dd=20
alterparam ded=1
alterparam wd=30
alterparam wed=1
alterparam ur=1n
alterparam uer=2u
alterparam dr=2.1u
alterparam der=2u
alterparam wr=30
alterparam wer=1
alterparam tend=4.2u
reset
save vdd vdrv iref vvdd#branch vvdrv#branch vref#branch xpa.d xpa.g xpa.in xpa.n1 xpa.n2 xpa.n3 xpa.out
+ xpa.shift xpa.vbd xpa.vbs xpa.vcas xpa.vg2 xpa.vg3 xpa.vg4 xpa.x xpa.nr xpa.xbias.p xpa.xbias.rep
+ xpa.xbias.t xpa.xcompensator.tap xpa.xstack.g2 xpa.xstack.g3 xpa.xstack.g4
tran 100p $&tstop 0 $&tmax uic
wrdata edges_vdrv_slow_0.data all

* vdrv slow, vdd at its top
alterparam ud=1n
alterparam ued=20n
alterparam uer=20n
alterparam dr=120n
alterparam der=2u
alterparam wr=2.22u
alterparam wer=2u
alterparam tend=4.52u
reset
save vdd vdrv iref vvdd#branch vvdrv#branch vref#branch xpa.d xpa.g xpa.in xpa.n1 xpa.n2 xpa.n3 xpa.out
+ xpa.shift xpa.vbd xpa.vbs xpa.vcas xpa.vg2 xpa.vg3 xpa.vg4 xpa.x xpa.nr xpa.xbias.p xpa.xbias.rep
+ xpa.xbias.t xpa.xcompensator.tap xpa.xstack.g2 xpa.xstack.g3 xpa.xstack.g4
tran 100p $&tstop 0 $&tmax uic
wrdata edges_vdrv_slow_top.data all

* high-current start: supplies and reference at their tops from t = 0, the bias nodes held in
* the high-current state through the operating point and let go
alterparam s0d=1
alterparam s0r=1
alterparam dr=20
alterparam der=1
alterparam wr=30
alterparam wer=1
alterparam r0=1
alterparam hc=1
alterparam tend=400n
alterparam step=50p
reset
save vdd vdrv iref vvdd#branch vvdrv#branch vref#branch xpa.d xpa.g xpa.in xpa.n1 xpa.n2 xpa.n3 xpa.out
+ xpa.shift xpa.vbd xpa.vbs xpa.vcas xpa.vg2 xpa.vg3 xpa.vg4 xpa.x xpa.nr xpa.xbias.p xpa.xbias.rep
+ xpa.xbias.t xpa.xcompensator.tap xpa.xstack.g2 xpa.xstack.g3 xpa.xstack.g4
tran 50p $&tstop 0 $&tmax
wrdata edges_high_current.data all
.endc
.end
