* inres
.subckt inres rfin g vbd gnd
* dc block
xcin rfin g sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* shunt coil and loading to a bypassed bias node
* 8 nH resonates the driver gate and pad near 3.5 GHz
xlin g bias coil l=8n
* Re(Zin) is set by this shunt resistor, so the loaded Q stays below 2
xrin g bias gnd sky130_fd_pr__res_high_po w=5.73 l=1.1
xcbias bias gnd sky130_fd_pr__cap_mim_m3_1 w=40 l=40
xrfeed vbd bias gnd sky130_fd_pr__res_high_po w=0.35 l=10
.ends inres
