* vreg_bias
* written by pomgen from design/vreg.toml and views/vreg.sizes.toml; make views rewrites it
.subckt vreg_bias VIN VREF NB PB GND
Xmpr RB PB VIN VIN sky130_fd_pr__pfet_g5v0d10v5 W=2 L=4 m=1
Xmpn NB PB VIN VIN sky130_fd_pr__pfet_g5v0d10v5 W=2 L=4 m=1
Xmnb NB NB GND GND sky130_fd_pr__nfet_g5v0d10v5 W=2 L=2 m=6
Xmbt BT NB GND GND sky130_fd_pr__nfet_g5v0d10v5 W=2 L=2 m=1
Xmba BA RB BT GND sky130_fd_pr__nfet_g5v0d10v5 W=2 L=2 m=1
Xmbb PB VREF BT GND sky130_fd_pr__nfet_g5v0d10v5 W=2 L=2 m=1
Xmla BA BA VIN VIN sky130_fd_pr__pfet_g5v0d10v5 W=2 L=2 m=1
Xmlb PB BA VIN VIN sky130_fd_pr__pfet_g5v0d10v5 W=2 L=2 m=1
Xcpb PB VIN sky130_fd_pr__cap_mim_m3_1 w=34.285 l=34.285
Xrb0 RB RB1 GND sky130_fd_pr__res_high_po w=1.41 l=519.835
Xrb1 RB1 RB2 GND sky130_fd_pr__res_high_po w=1.41 l=519.835
Xrb2 RB2 RB3 GND sky130_fd_pr__res_high_po w=1.41 l=519.835
Xrb3 RB3 GND GND sky130_fd_pr__res_high_po w=1.41 l=519.835
Xrstart0 VIN RSTART1 GND sky130_fd_pr__res_xhigh_po w=0.35 l=400
Xrstart1 RSTART1 RSTART2 GND sky130_fd_pr__res_xhigh_po w=0.35 l=400
Xrstart2 RSTART2 RSTART3 GND sky130_fd_pr__res_xhigh_po w=0.35 l=400
Xrstart3 RSTART3 RSTART4 GND sky130_fd_pr__res_xhigh_po w=0.35 l=400
Xrstart4 RSTART4 NB GND sky130_fd_pr__res_xhigh_po w=0.35 l=400
.ends vreg_bias
