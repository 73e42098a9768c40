* model stack block
.include ../circuits/coil.sp
.include ../circuits/stack.sp
.include ../circuits/wells.sp
.include ../circuits/outnet.sp
.include ../circuits/bias.sp
.include ../circuits/bias_wells.sp
.param freq=3.5e9 nper=40 tstep={nper/freq} tedge=5p nstep=27
* ten picoseconds past the last step, so that its last period is whole
.csparam tstop={nstep*tstep+2*tedge}

* supplies and reference
vvdd vdd 0 dc {vdd}
vvdrv vdrv 0 dc {vdrv}
iiref 0 iref dc 100u

* gate level in dB of a volt peak, one level a step of nper periods
* These are the gate amplitudes that the driver block reached at tt, and 1 dB past its top.
* The model bench writes each corner's own levels here before it runs the deck.
vlvl lvl 0 dc -24.73 pwl(
+ 0 -24.73 {3*tstep} -24.73 {3*tstep+tedge} -18.79 {4*tstep} -18.79 {4*tstep+tedge} -14.81 {5*tstep} -14.81
+ {5*tstep+tedge} -11.82 {6*tstep} -11.82 {6*tstep+tedge} -10.83 {7*tstep} -10.83 {7*tstep+tedge} -9.85 {8*tstep} -9.85
+ {8*tstep+tedge} -8.87 {9*tstep} -8.87 {9*tstep+tedge} -7.92 {10*tstep} -7.92 {10*tstep+tedge} -6.97 {11*tstep} -6.97
+ {11*tstep+tedge} -6.04 {12*tstep} -6.04 {12*tstep+tedge} -5.14 {13*tstep} -5.14 {13*tstep+tedge} -4.26 {14*tstep} -4.26
+ {14*tstep+tedge} -3.41 {15*tstep} -3.41 {15*tstep+tedge} -2.61 {16*tstep} -2.61 {16*tstep+tedge} -1.86 {17*tstep} -1.86
+ {17*tstep+tedge} -1.19 {18*tstep} -1.19 {18*tstep+tedge} -0.61 {19*tstep} -0.61 {19*tstep+tedge} -0.14 {20*tstep} -0.14
+ {20*tstep+tedge} 0.25 {21*tstep} 0.25 {21*tstep+tedge} 0.58 {22*tstep} 0.58 {22*tstep+tedge} 0.86 {23*tstep} 0.86
+ {23*tstep+tedge} 1.1 {24*tstep} 1.1 {24*tstep+tedge} 1.31 {25*tstep} 1.31 {25*tstep+tedge} 1.49 {26*tstep} 1.49
+ {26*tstep+tedge} 2.49 {27*tstep} 2.49)

* gate drive from 1 ohm through 100 pF
* The gate's own phasor is the stage's input, so the source only has to hold it; the
* capacitor blocks dc, so the gate takes its bias from vbs through the stack's own feed.
bsig src 0 v = pwr(10, v(lvl)/20)*sin(2*pi*freq*time)
rsrc src drv 1
cblk drv in 100p

xstack in n1 n2 n3 out vbs vg2 vg3 vg4 0 stack
xwells n1 n2 n3 out 0 wells
xoutnet out rfout vdd 0 outnet
xbias iref vbd vbs vg2 vg3 vg4 vcas vdd vdrv nr 0 bias
xbias_wells nr vbs vdrv 0 bias_wells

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
wrdata model_stack_op.data v(in) v(n1) v(n2) v(n3) v(out) v(vbs) v(vg2) v(vg3) v(vg4)

* one step a gate level from the operating point
save lvl in pout out n1 n2 n3 vbs vg2 vg3 vg4
tran 5p $&tstop 0 5p
wrdata model_stack.data v(lvl) v(in) v(pout) v(out) v(n1) v(n2) v(n3) v(vbs) v(vg2) v(vg3) v(vg4)
rusage time
.endc
.end
