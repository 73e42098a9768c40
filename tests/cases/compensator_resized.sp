* compensator resized: the layout follows every size (xmc 4 um fingers at l=0.6, xf 4 um, xra 5 um long, the MIM 30 x 40 um)
.subckt compensator in vbs vdrv shift gnd
xmc tap in tap gnd sky130_fd_pr__nfet_01v8 l=0.6 w=760 nf=190
xf vdrv vbs shift shift sky130_fd_pr__nfet_01v8_lvt l=0.15 w=800 nf=200
xrs shift gnd gnd sky130_fd_pr__res_high_po w=1.41 l=2.63
xra vdrv tap gnd sky130_fd_pr__res_high_po w=0.69 l=5
xrb tap shift gnd sky130_fd_pr__res_high_po w=1.41 l=0.7
xctap tap gnd sky130_fd_pr__cap_mim_m3_1 w=30 l=40
.ends compensator
