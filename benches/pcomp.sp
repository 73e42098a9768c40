* pcomp
.include ../circuits/pa.sp
.param freq=3.5e9 nper=40 tstep={nper/freq} tedge=5p
.csparam tstop={19*tstep}

* supplies and reference
vvdd vdd 0 dc {vdd}
vvdrv vdrv 0 dc {vdrv}
iiref 0 iref dc 100u

* available power in dBm, one level a step of nper periods
* The first level, the reference of every compression figure, lasts three steps.
* Each level changes at a zero crossing of the tone, so the source never jumps.
vpav pav 0 dc -25 pwl(
+ 0 -25 {3*tstep} -25 {3*tstep+tedge} -19
+ {4*tstep} -19 {4*tstep+tedge} -15 {5*tstep} -15 {5*tstep+tedge} -12 {6*tstep} -12 {6*tstep+tedge} -10
+ {7*tstep} -10 {7*tstep+tedge} -9 {8*tstep} -9 {8*tstep+tedge} -8 {9*tstep} -8 {9*tstep+tedge} -7
+ {10*tstep} -7 {10*tstep+tedge} -6 {11*tstep} -6 {11*tstep+tedge} -5 {12*tstep} -5 {12*tstep+tedge} -4
+ {13*tstep} -4 {13*tstep+tedge} -3 {14*tstep} -3 {14*tstep+tedge} -2 {15*tstep} -2 {15*tstep+tedge} -1
+ {16*tstep} -1 {16*tstep+tedge} 0 {17*tstep} 0 {17*tstep+tedge} 1 {18*tstep} 1 {18*tstep+tedge} 2
+ {19*tstep} 2)

* open-circuit tone of the 50 ohm source: twice the matched amplitude
bsig src 0 v = 2*sqrt(2*50*1e-3*pwr(10, v(pav)/10))*sin(2*pi*freq*time)
rsrc src pin 50
lpadi pin rfin 70p
cpadi rfin 0 125f

xpa rfin rfout vdd vdrv iref 0 pa

* pad and 50 ohm load
cpado rfout 0 125f
lpado rfout pout 70p
rload pout 0 50

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=8

* A failed operating point must stop the run: turn off the transient fallback.
set strict_errorhandling
optran 1 1 1 0 0 0
op
wrdata pcomp_op.data v(vdd) v(vdrv) v(iref) v(xpa.g) v(xpa.d) v(xpa.vcas) v(xpa.x) v(xpa.in) v(xpa.n1) v(xpa.n2) v(xpa.n3) v(xpa.out) v(xpa.xstack.g2) v(xpa.xstack.g3) v(xpa.xstack.g4) v(xpa.vbs) v(xpa.vbd) v(xpa.vg2) v(xpa.vg3) v(xpa.vg4) v(xpa.xbias.p) v(xpa.xbias.rep) v(xpa.xbias.t) v(xpa.nr) v(xpa.dnw) v(xpa.xcompensator.tap) v(xpa.shift)

* 19 steps from the operating point
save pav pout vvdd#branch vvdrv#branch vdd vdrv iref xpa.g xpa.d xpa.vcas xpa.x xpa.in xpa.n1 xpa.n2 xpa.n3 xpa.out xpa.xstack.g2 xpa.xstack.g3 xpa.xstack.g4 xpa.vbs xpa.vbd xpa.vg2 xpa.vg3 xpa.vg4 xpa.xbias.p xpa.xbias.rep xpa.xbias.t xpa.nr xpa.dnw xpa.xcompensator.tap xpa.shift
tran 5p $&tstop 0 5p
wrdata pcomp.data v(pav) v(pout) i(vvdd) i(vvdrv) v(vdd) v(vdrv) v(iref) v(xpa.g) v(xpa.d) v(xpa.vcas) v(xpa.x) v(xpa.in) v(xpa.n1) v(xpa.n2) v(xpa.n3) v(xpa.out) v(xpa.xstack.g2) v(xpa.xstack.g3) v(xpa.xstack.g4) v(xpa.vbs) v(xpa.vbd) v(xpa.vg2) v(xpa.vg3) v(xpa.vg4) v(xpa.xbias.p) v(xpa.xbias.rep) v(xpa.xbias.t) v(xpa.nr) v(xpa.dnw) v(xpa.xcompensator.tap) v(xpa.shift)
rusage time
.endc
.end
