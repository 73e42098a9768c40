* vswr
.include ../circuits/pa.sp

* steps of 42 periods, each starting at a zero crossing of the tone
.param freq=3.5e9 tstep=12n nstep=17 pstart=-16 pstep=1.5
.param vstart={2*sqrt(2*50*1e-3*10**(pstart/10))}
.csparam tstop={nstep*tstep}

* supplies and reference
vvdd vdd 0 dc {vdd}
vvdrv vdrv 0 dc {vdrv}
iiref 0 iref dc 100u

* stepped tone of the 50 ohm source, its open-circuit amplitude twice the matched one
bsig src 0 v={vstart*pow(10, pstep*floor(time/tstep)/20)*sin(2*pi*freq*time)}
rsrc src pin 50
lpadi pin rfin 70p
cpadi rfin 0 125f

xpa rfin rfout vdd vdrv iref 0 pa

* pad and load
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

* stepped tone from the operating point; records/vswr.py lists every MOS terminal's net here
save pout probes
tran 5p $&tstop 0 5p
wrdata vswr.data pout probes
rusage time
.endc
.end
