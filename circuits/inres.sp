* inres
.subckt inres rfin g vbd gnd
* dc block
xcin rfin g sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* shunt coil and loading to a bypassed bias node
* 3.5 nH with the series block centres the match on 3.55 GHz
xlin g bias coil l=3.5n
* Re(Zin) is set by this shunt resistor, so the loaded Q stays below 2
xrin g bias gnd sky130_fd_pr__res_high_po w=5.73 l=1.1
xcbias bias gnd sky130_fd_pr__cap_mim_m3_1 w=40 l=40
* feed, 1.2 kilohm: settles the blocks within 6 ns
xrfeed vbd bias gnd sky130_fd_pr__res_high_po w=0.69 l=1.4
.ends inres
