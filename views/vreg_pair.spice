* vreg_pair
* written by pomgen from design/vreg.toml and views/vreg.sizes.toml; make views rewrites it
.subckt vreg_pair REF FB DREF DFB TAIL GND
Xmref DREF REF TAIL GND sky130_fd_pr__nfet_g5v0d10v5 W=9.355 L=2 m=4
Xmfb DFB FB TAIL GND sky130_fd_pr__nfet_g5v0d10v5 W=9.355 L=2 m=4
* dummy fingers, every terminal on the rail
Xdummy_left GND GND GND GND sky130_fd_pr__nfet_g5v0d10v5 W=9.355 L=2 m=1
* dummy fingers, every terminal on the rail
Xdummy_right GND GND GND GND sky130_fd_pr__nfet_g5v0d10v5 W=9.355 L=2 m=1
.ends vreg_pair
