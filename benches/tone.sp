* tone
.include ../circuits/pa.sp
.param pav=-25 freq=3.5e9 ton=85n
.param vsrc={2*sqrt(2*50*1e-3*10**(pav/10))}

* supplies and reference ramp in 20 ns; dc values set the operating point
vvdd vdd 0 dc {vdd} pwl(0 0 20n {vdd})
vvdrv vdrv 0 dc {vdrv} pwl(0 0 20n {vdrv})
iiref 0 iref dc 100u pwl(0 0 20n 100u)

* 50 ohm source and pad, quiet until ton
vsig src 0 dc 0 sin(0 {vsrc} {freq} {ton})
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
wrdata tone_op.data v(xpa.in) v(xpa.g) v(xpa.d) v(xpa.out) v(xpa.n1) v(xpa.n2) v(xpa.n3) v(xpa.xstack.g2) v(xpa.xstack.g3) v(xpa.xstack.g4) v(xpa.vbs) v(xpa.vg2) v(xpa.vg3) v(xpa.vg4) v(xpa.vbd) v(xpa.vcas) v(xpa.xcompensator.tap) v(xpa.shift)

* power-up from zero, quiet window 75-85 ns, tone from 85 ns
* Start with uic: at -40 C the operating point with every supply at zero comes out false
* (stack sources near -0.5 V), and the run from it stalls in 1e-16 s steps.
save pout xpa.in xpa.g xpa.d xpa.out xpa.n1 xpa.n2 xpa.n3 xpa.xstack.g2 xpa.xstack.g3 xpa.xstack.g4 xpa.vbs xpa.vg2 xpa.vg3 xpa.vg4 xpa.vbd xpa.vcas xpa.xcompensator.tap xpa.shift
tran 5p 118n 0 5p uic
wrdata tone.data v(pout) v(xpa.in) v(xpa.g) v(xpa.d) v(xpa.out) v(xpa.n1) v(xpa.n2) v(xpa.n3) v(xpa.xstack.g2) v(xpa.xstack.g3) v(xpa.xstack.g4) v(xpa.vbs) v(xpa.vg2) v(xpa.vg3) v(xpa.vg4) v(xpa.vbd) v(xpa.vcas) v(xpa.xcompensator.tap) v(xpa.shift)
.endc
.end
