* loop
.include ../circuits/pa.sp

* supplies and reference
vvdd vdd 0 dc {vdd}
vvdrv vdrv 0 dc {vdrv}
iiref 0 iref dc 100u

* 50 ohm source, quiet, and load through the pads
vsrc src 0 dc 0
rsrc src pin 50
lpadi pin rfin 70p
cpadi rfin 0 125f

xpa rfin rfout vdd vdrv iref 0 pa

cpado rfout 0 125f
lpado rfout pout 70p
rload pout 0 50

* The netlist that loop.py gives this deck holds a Tian probe in the bias: vloop_probe from the
* cut net to the device's gate pin on net loop_probe_gate, and iloop_probe into the cut net.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=8

* A failed operating point must stop the run: turn off the transient fallback.
set strict_errorhandling
optran 1 1 1 0 0 0
op
wrdata loop_op.data v(xpa.vbs) v(xpa.xbias.t) v(xpa.nr) v(xpa.vg2) v(xpa.vg3) v(xpa.vg4) v(xpa.xbias.p) v(xpa.xbias.rep) v(xpa.vbd) v(xpa.vcas) v(xpa.in) v(xpa.n1) v(xpa.xbias.loop_probe_gate) i(vvdd) i(vvdrv)

* voltage run, then current run; 50 points a decade from 1 kHz to 50 GHz
save xpa.xbias.loop_probe_gate v.xpa.xbias.vloop_probe#branch
ac dec 50 1k 50g
wrdata loop_voltage.data v(xpa.xbias.loop_probe_gate) i(v.xpa.xbias.vloop_probe)
alter @v.xpa.xbias.vloop_probe[acmag]=0
alter @i.xpa.xbias.iloop_probe[acmag]=1
ac dec 50 1k 50g
wrdata loop_current.data v(xpa.xbias.loop_probe_gate) i(v.xpa.xbias.vloop_probe)
rusage time
.endc
.end
