* reference kick
.include ../circuits/pa.sp
.param tend=80n
.csparam tstop={tend}

* supplies and reference
vvdd vdd 0 dc {vdd}
vvdrv vdrv 0 dc {vdrv}
iiref 0 iref dc 100u

* 50 ohm source, quiet, and load through the pads
vsrc src 0 dc 0
rsrc src pin 50
lpadi pin rfin 70p
cpadi rfin 0 125f

xpa rfin rfout vdd vdrv iref 0 pa

cpado rfout 0 125f
lpado rfout pout 70p
rload pout 0 50

* The netlist that reference_kick.py gives this deck adds ikick in the bias: 10 uA into t,
* the cascode top, from 20 ns with a 20 ps edge.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=8

* A failed operating point must stop the run: turn off the transient fallback.
set strict_errorhandling
optran 1 1 1 0 0 0
op
wrdata kick_op.data v(xpa.vbs) v(xpa.xbias.t) v(xpa.nr) v(xpa.xbias.p) v(xpa.in) v(xpa.vg2) v(xpa.vbd) v(iref)

* 2 ps steps at most, 500 a period at 1 GHz
save xpa.vbs xpa.xbias.t xpa.nr xpa.xbias.p xpa.in xpa.vg2 xpa.vbd iref
tran 2p $&tstop 0 2p
wrdata kick.data v(xpa.vbs) v(xpa.xbias.t) v(xpa.nr) v(xpa.xbias.p) v(xpa.in) v(xpa.vg2) v(xpa.vbd) v(iref)
rusage time
.endc
.end
