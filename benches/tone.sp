* tone
.include ../circuits/pa.sp
.param pav=-25 freq=3.5e9
.param vsrc={2*sqrt(2*50*1e-3*10**(pav/10))}

* supplies ramp in 100 ns
vvdd vdd 0 pwl(0 0 100n {vdd})
vvdrv vdrv 0 pwl(0 0 100n {vdrv})
iiref vdrv iref pwl(0 0 100n 100u)

* 50 ohm source and pad
vsig src 0 sin(0 {vsrc} {freq} 150n)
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
tran 2p 170n 150n
meas tran vo_pk max v(pout) from=165n to=170n
meas tran vo_min min v(pout) from=165n to=170n
let vout = (vo_pk - vo_min)/2
let pout_dbm = 10*log10(vout^2/2/50/1e-3)
let gain_db = pout_dbm - (-25)
print gain_db
.endc
.end
