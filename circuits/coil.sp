* coil
* Lumped coil with Q 12 at 3.5 GHz; used for every inductor and the choke.
.subckt coil a b l=1n
L1 a mid {l}
R1 mid b {2*3.14159265*3.5e9*l/12}
.ends coil
