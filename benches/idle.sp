* idle
.include ../circuits/pa.sp

* run timeline, edges of 20 ns
* late = 0: supplies and reference up together, settled window, all down together
* late = 1: the reference arrives 10 ns after the supplies and stays while they go down
* ref = 0: the reference never arrives; the supplies stay up for a microsecond
.param late=0 ref=1 tdown=126n
.csparam tstop={tdown+40n}
.csparam vddtop={vdd} vdrvtop={vdrv}
* sweep steps by count, short decimals at every corner supply
.csparam dvdd={vdd/66} dvdrv={vdrv/60}

* supplies
vvdd vdd 0 dc {vdd} pwl(0 0 20n {vdd} {tdown} {vdd} {tdown+20n} 0)
vvdrv vdrv 0 dc {vdrv} pwl(0 0 20n {vdrv} {tdown} {vdrv} {tdown+20n} 0)

* reference with the supplies, or late and held
iiref 0 iref dc {100u*ref*(1-late)} pwl(0 0 20n {100u*ref*(1-late)} {tdown} {100u*ref*(1-late)} {tdown+20n} 0)
iirefl 0 iref dc {100u*ref*late} pwl(0 0 30n 0 50n {100u*ref*late})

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

* power-up from zero, a settled window, ramp-down
* No tone runs here, so a 50 ps step only has to follow the bias and the supply edges.
* Start with uic: at -40 C the operating point with every supply at zero comes out false.
save allv vvdd#branch vvdrv#branch
tran 50p $&tstop 0 50p uic
wrdata idle_tran.data all

* each supply swept, the other at zero and at its top
save allv
alter vvdrv dc = 0
dc vvdd 0 $&vddtop $&dvdd
wrdata idle_dc_vdd_0.data all
alter vvdrv dc = $&vdrvtop
dc vvdd 0 $&vddtop $&dvdd
wrdata idle_dc_vdd_top.data all
alter vvdd dc = 0
dc vvdrv 0 $&vdrvtop $&dvdrv
wrdata idle_dc_vdrv_0.data all
alter vvdd dc = $&vddtop
dc vvdrv 0 $&vdrvtop $&dvdrv
wrdata idle_dc_vdrv_top.data all

* late reference, held while the supplies go down
alterparam late=1
alterparam tdown=110n
reset
save allv
tran 50p $&tstop 0 50p uic
wrdata idle_late.data all

* reference missing, supplies up for a microsecond and down
alterparam late=0
alterparam ref=0
alterparam tdown=1000n
reset
save allv vvdd#branch vvdrv#branch
tran 50p $&tstop 0 50p uic
wrdata idle_noref.data all
.endc
.end
