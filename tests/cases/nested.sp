* nested
.include nested_cells.sp
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_fet.spice
vdd vdd 0 1.8
xtop a b vdd 0 pair w=2
m9 a b 0 0 nmodel
.control
xignored q q q q sky130_fd_pr__nfet_01v8
.endc
.end
