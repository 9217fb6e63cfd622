* vreg_pair
* test copy of views/vreg_pair.spice for tests/copies.rs, with one change: mref at 1.1 times its finger width (W=10.291 for W=9.355)
.subckt vreg_pair REF FB DREF DFB TAIL GND
*.matched pair ring=ptap rail=GND devices=mref,mfb dummies=dummy_left,dummy_right
Xmref DREF REF TAIL GND sky130_fd_pr__nfet_g5v0d10v5 W=10.291 L=2 mult=4 m=4
Xmfb DFB FB TAIL GND sky130_fd_pr__nfet_g5v0d10v5 W=9.355 L=2 mult=4 m=4
* dummy fingers, gate and source on the rail
Xdummy_left TAIL GND GND GND sky130_fd_pr__nfet_g5v0d10v5 W=9.355 L=2 mult=1 m=1
* dummy fingers, gate and source on the rail
Xdummy_right TAIL GND GND GND sky130_fd_pr__nfet_g5v0d10v5 W=9.355 L=2 mult=1 m=1
.ends vreg_pair
