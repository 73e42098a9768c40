* model driver block
.include ../circuits/coil.sp
.include ../circuits/inres.sp
.include ../circuits/driver.sp
.include ../circuits/driver_wells.sp
.include ../circuits/interstage.sp
.include ../circuits/compensator.sp
.include ../circuits/compensator_wells.sp
.include ../circuits/stack.sp
.include ../circuits/wells.sp
.include ../circuits/bias.sp
.include ../circuits/bias_wells.sp
.param freq=3.5e9 nper=40 tstep={nper/freq} tedge=5p nstep=26
* ten picoseconds past the last step, so that its last period is whole
.csparam tstop={nstep*tstep+2*tedge}

* supplies and reference
vvdd vdd 0 dc {vdd}
vvdrv vdrv 0 dc {vdrv}
iiref 0 iref dc 100u

* available power in dBm, one level a step of nper periods
* The first level, the small-signal reference, lasts three steps. The top lies past the
* highest input peak of the OFDM record at 6 dB output back-off.
vpav pav 0 dc -25 pwl(
+ 0 -25 {3*tstep} -25
+ {3*tstep+tedge} -19 {4*tstep} -19 {4*tstep+tedge} -15 {5*tstep} -15 {5*tstep+tedge} -12 {6*tstep} -12
+ {6*tstep+tedge} -11 {7*tstep} -11 {7*tstep+tedge} -10 {8*tstep} -10 {8*tstep+tedge} -9 {9*tstep} -9
+ {9*tstep+tedge} -8 {10*tstep} -8 {10*tstep+tedge} -7 {11*tstep} -7 {11*tstep+tedge} -6 {12*tstep} -6
+ {12*tstep+tedge} -5 {13*tstep} -5 {13*tstep+tedge} -4 {14*tstep} -4 {14*tstep+tedge} -3 {15*tstep} -3
+ {15*tstep+tedge} -2 {16*tstep} -2 {16*tstep+tedge} -1 {17*tstep} -1 {17*tstep+tedge} 0 {18*tstep} 0
+ {18*tstep+tedge} 1 {19*tstep} 1 {19*tstep+tedge} 2 {20*tstep} 2 {20*tstep+tedge} 3 {21*tstep} 3
+ {21*tstep+tedge} 4 {22*tstep} 4 {22*tstep+tedge} 5 {23*tstep} 5 {23*tstep+tedge} 6 {24*tstep} 6
+ {24*tstep+tedge} 7 {25*tstep} 7 {25*tstep+tedge} 8 {26*tstep} 8)

* 50 ohm source and input pad, as pcomp has them
bsig src 0 v = 2*sqrt(2*50*1e-3*pwr(10, v(pav)/10))*sin(2*pi*freq*time)
rsrc src pin 50
lpadi pin rfin 70p
cpadi rfin 0 125f

xinres rfin g vbd 0 inres
xdriver g d vcas x dnw 0 driver
xdriver_wells x dnw 0 driver_wells
xinterstage d in vdrv 0 interstage
* the compensator on the stack gate, as in the amplifier
xcompensator in vbs vdrv shift 0 compensator
xcompensator_wells shift vdrv 0 compensator_wells
xbias iref vbd vbs vg2 vg3 vg4 vcas vdd vdrv nr 0 bias
xbias_wells nr vbs vdrv 0 bias_wells

* load: the stack at its own bias, drain held at vdd
* It draws its bias current and presents its drawn gate with M1's Miller capacitance,
* but its output makes no swing, so the stack stage stays out of this block.
xstack in n1 n2 n3 vdd vbs vg2 vg3 vg4 0 stack
xwells n1 n2 n3 vdd 0 wells

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=8

* A failed operating point must stop the run: turn off the transient fallback.
set strict_errorhandling
optran 1 1 1 0 0 0
op
wrdata model_driver_op.data v(g) v(d) v(vcas) v(in) v(n1) v(vbs) v(vbd) v(vg2) v(vg3) v(vg4)

* 26 steps from the operating point
save pav src g d vcas in n1 vbs vbd vg2 vg3 vg4
tran 5p $&tstop 0 5p
wrdata model_driver.data v(pav) v(src) v(g) v(d) v(vcas) v(in) v(n1) v(vbs) v(vbd) v(vg2) v(vg3) v(vg4)
rusage time
.endc
.end
