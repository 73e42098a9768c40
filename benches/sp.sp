* sp
.include ../circuits/pa.sp
.csparam rbase=50

* supplies and reference
vvdd vdd 0 dc {vdd}
vvdrv vdrv 0 dc {vdrv}
iiref 0 iref dc 100u

* port 1 and input pad
vport1 pin 0 dc 0 ac 1 portnum 1 z0 50
lpadi pin rfin 70p
cpadi rfin 0 125f

xpa rfin rfout vdd vdrv iref 0 pa

* output pad and port 2
cpado rfout 0 125f
lpado rfout pout 70p
vport2 pout 0 dc 0 ac 0 portnum 2 z0 50

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=8

* A failed operating point must stop the run: turn off the transient fallback.
set strict_errorhandling
optran 1 1 1 0 0 0
op

* 5 MHz steps from 0.1 to 12 GHz
sp lin 2381 0.1g 12g
wrs2p sp.s2p

* same netlist in ac: port 2 is the 50 ohm load, so S21 = 2 v(pout)
ac lin 3 3.4g 3.6g
let s21re = 2*real(v(pout))
let s21im = 2*imag(v(pout))
wrdata sp_ac.data s21re s21im
.endc
.end
