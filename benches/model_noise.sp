* model noise
.include ../circuits/pa.sp

* supplies and reference
vvdd vdd 0 dc {vdd}
vvdrv vdrv 0 dc {vdrv}
iiref 0 iref dc 100u

* 50 ohm source and input pad, as pcomp has them
vsig src 0 dc 0 ac 1
rsrc src pin 50
lpadi pin rfin 70p
cpadi rfin 0 125f

xpa rfin rfout vdd vdrv iref 0 pa

* pad and 50 ohm load
* The load is noiseless: its own thermal noise is not the amplifier's output.
cpado rfout 0 125f
lpado rfout pout 70p
rload pout 0 50 noisy=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=8

* A failed operating point must stop the run: turn off the transient fallback.
set strict_errorhandling
optran 1 1 1 0 0 0
op
wrdata model_noise_op.data v(xpa.g) v(xpa.d) v(xpa.in) v(xpa.n1) v(xpa.n2) v(xpa.n3) v(xpa.out) v(xpa.vbs) v(xpa.vg2) v(xpa.vg3) v(xpa.vg4)

* output noise at 3.5 GHz, with each device's share
* ngspice's default sparse solver: KLU breaks .noise.
noise v(pout) vsig lin 1 3.5e9 3.5e9 1
setplot noise1
wrdata model_noise.data onoise_spectrum inoise_spectrum
wrdata model_noise_devices.data all
rusage time
.endc
.end
