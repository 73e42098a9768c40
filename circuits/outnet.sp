* outnet
.subckt outnet out rfout vdd gnd
* choke chosen by its series resistance: 2 nH is 3.7 ohm at Q 12
* It resonates the stack's own output capacitance, about 0.9 pF, so no shunt capacitor is needed.
xchoke vdd out coil l=2.0n

* dc block, 4.5 ohm at 3.5 GHz
xcdc out rfout sky130_fd_pr__cap_mim_m3_1 w=70 l=70
.ends outnet
