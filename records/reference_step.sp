* reference step
.include ../circuits/pa.sp
.param tstep=20n tback=220n tedge=1n tend=420n
.csparam tstop={tend}

* supplies, and the reference stepped 10% up at tstep and back at tback, each over 1 ns
vvdd vdd 0 dc {vdd}
vvdrv vdrv 0 dc {vdrv}
iiref 0 iref dc 100u pwl(0 100u {tstep} 100u {tstep+tedge} 110u {tback} 110u {tback+tedge} 100u {tend} 100u)

* 50 ohm source, quiet, and load through the pads
vsrc src 0 dc 0
rsrc src pin 50
lpadi pin rfin 70p
cpadi rfin 0 125f

xpa rfin rfout vdd vdrv iref 0 pa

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
wrdata step_op.data v(xpa.vbs) v(xpa.xbias.t) v(xpa.nr) v(xpa.xbias.p) v(xpa.in) v(xpa.vg2) v(xpa.vbd) v(iref)

* 10 ps steps at most: the loop crosses unity near 0.4-1.6 GHz
save iref xpa.vbs xpa.xbias.t xpa.nr xpa.xbias.p xpa.in xpa.vg2 xpa.vbd vvdd#branch
tran 10p $&tstop 0 10p
wrdata step.data v(iref) v(xpa.vbs) v(xpa.xbias.t) v(xpa.nr) v(xpa.xbias.p) v(xpa.in) v(xpa.vg2) v(xpa.vbd) i(vvdd)
rusage time
.endc
.end
