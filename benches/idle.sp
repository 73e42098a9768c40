* idle
.include ../circuits/pa.sp

* run timeline, edges of 20 ns
* ref = 1: supplies and reference up together, held to tup; the settled window ends there
* ref = 0: the reference never arrives; the supplies stay up to tnoref, a microsecond
* Supply edges, late references and slow ramps are the edges bench's.
.param ref=1 tup=126n tnoref=1000n
.csparam tstop={tup} tstopnoref={tnoref}

* supplies
vvdd vdd 0 dc {vdd} pwl(0 0 20n {vdd})
vvdrv vdrv 0 dc {vdrv} pwl(0 0 20n {vdrv})

* reference with the supplies, or missing
iiref 0 iref dc {100u*ref} pwl(0 0 20n {100u*ref})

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

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=8

* operating point for the settling check
op
wrdata idle_op.data all

* power-up from zero and a settled window
* No tone runs here, so a 50 ps step only has to follow the bias and the supply edges.
* Start with uic: at -40 C the operating point with every supply at zero comes out false.
save allv vvdd#branch vvdrv#branch
tran 50p $&tstop 0 50p uic
wrdata idle_tran.data all

* reference missing, supplies up for a microsecond
alterparam ref=0
reset
save vdd vdrv vvdd#branch vvdrv#branch
tran 50p $&tstopnoref 0 50p uic
wrdata idle_noref.data all
.endc
.end
