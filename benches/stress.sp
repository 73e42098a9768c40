* stress
.include ../circuits/coil.sp
.include ../circuits/interstage.sp
.include ../circuits/compensator.sp
.include ../circuits/compensator_wells.sp
.include ../circuits/stack.sp
.include ../circuits/wells.sp
.include ../circuits/outnet.sp
.include ../circuits/bias.sp
.include ../circuits/bias_wells.sp

* steps of 42 periods, each starting at a zero crossing of the tone
.param freq=3.5e9 tstep=12n nstep=16 pstart=-10 pstep=1.5
.param vstart={2*sqrt(2*50*1e-3*10**(pstart/10))}

vvdd vdd 0 dc {vdd}
vvdrv vdrv 0 dc {vdrv}
iiref 0 iref dc 100u

* stepped tone from 50 ohm, dc block into the interstage
bsig src 0 v={vstart*pow(10, pstep*floor(time/tstep)/20)*sin(2*pi*freq*time)}
rsrc src pin 50
xcblk pin d sky130_fd_pr__cap_mim_m3_1 w=50 l=50

xinterstage d in vdrv 0 interstage
* the compensator on the stack gate, as in the amplifier
xcompensator in vbs vdrv shift 0 compensator
xcompensator_wells shift vdrv 0 compensator_wells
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

* stepped tone from the operating point
save pout in out n1 n2 n3 xstack.g2 xstack.g3 xstack.g4 vbs vg2 vg3 vg4
tran 5p 192n 0 5p
wrdata stress.data pout in out n1 n2 n3 xstack.g2 xstack.g3 xstack.g4 vbs vg2 vg3 vg4
.endc
.end
