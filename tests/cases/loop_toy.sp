* loop toy
* A made-up two-pole loop of linear elements, probed as the loop bench probes a gate: the pin
* loop_probe_gate drives gm1 into a, gm2 drives x, and the probe joins x back to the pin; cf
* bridges the cut.
.param gm1=10m ra=10k ca=1p gm2=1m rx=10k cx=0.2p ci=0.1p cf=10f

.subckt toy
cy loop_probe_gate 0 {ci}
g1 a 0 loop_probe_gate 0 {gm1}
ra a 0 {ra}
ca a 0 {ca}
g2 0 x a 0 {gm2}
rx x 0 {rx}
cx x 0 {cx}
cf x loop_probe_gate {cf}
vloop_probe x loop_probe_gate dc 0 ac 1
iloop_probe 0 x dc 0 ac 0
.ends toy

xloop toy

.control
set wr_singlescale
set wr_vecnames
option numdgt=10
ac dec 20 1k 10g
wrdata loop_voltage.data v(xloop.loop_probe_gate) i(v.xloop.vloop_probe)
alter @v.xloop.vloop_probe[acmag]=0
alter @i.xloop.iloop_probe[acmag]=1
ac dec 20 1k 10g
wrdata loop_current.data v(xloop.loop_probe_gate) i(v.xloop.vloop_probe)
.endc
.end
