* idle
.include ../circuits/pa.sp

* supplies and reference up in 20 ns
vvdd vdd 0 dc {vdd} pwl(0 0 20n {vdd})
vvdrv vdrv 0 dc {vdrv} pwl(0 0 20n {vdrv})
iiref 0 iref dc 100u pwl(0 0 20n 100u)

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
tran 50p 126n 0 50p uic
wrdata idle_tran.data all

.endc
.end
