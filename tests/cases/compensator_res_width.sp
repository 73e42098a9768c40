* compensator with xrs 0.3 um wide, under the narrowest res_high_po (0.35 um)
.subckt compensator in vbs vdrv shift gnd
xmc tap in tap gnd sky130_fd_pr__nfet_01v8 l=0.5 w=950 nf=190
xf vdrv vbs shift shift sky130_fd_pr__nfet_01v8_lvt l=0.15 w=1000 nf=200
xrs shift gnd gnd sky130_fd_pr__res_high_po w=0.3 l=2.63
xra vdrv tap gnd sky130_fd_pr__res_high_po w=0.69 l=10.07
xrb tap shift gnd sky130_fd_pr__res_high_po w=1.41 l=0.7
xctap tap gnd sky130_fd_pr__cap_mim_m3_1 w=50 l=50
.ends compensator
