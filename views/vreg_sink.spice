* vreg_sink
* written by pomgen from design/vreg.toml and views/vreg.sizes.toml; make views rewrites it
.subckt vreg_sink OUT NM TAIL NB GND
Xmsinkd NM NM GND GND sky130_fd_pr__nfet_g5v0d10v5 W=17.42 L=0.75 m=1
Xmsinko OUT NM GND GND sky130_fd_pr__nfet_g5v0d10v5 W=17.42 L=0.75 m=1
Xmtail TAIL NB GND GND sky130_fd_pr__nfet_g5v0d10v5 W=2 L=2 m=36
.ends vreg_sink
