* outnet
.subckt outnet out rfout vdd gnd
* choke chosen by its series resistance: 2.2 nH is 4 ohm at Q 12
xchoke vdd out coil l=2.2n
* shunt capacitor resonates what the choke leaves of the output capacitance
xcsh out gnd sky130_fd_pr__cap_mim_m3_1 w=12 l=12
* dc block, 4.5 ohm at 3.5 GHz
xcdc out rfout sky130_fd_pr__cap_mim_m3_1 w=70 l=70
.ends outnet
