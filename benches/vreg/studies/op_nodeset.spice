res_xhigh_po divider of vreg at two operating points, and a pmos on a model bin edge

.include kit.spice
.include ../../../views/vreg_divider.spice

* divider from rest
vnear near 0 dc 1.8
xnear near near_fb 0 vreg_divider

* divider from far below ground
* these nodesets put the bottom segment near -480 V, past the 160 V at which a segment's body resistance turns negative
vfar far 0 dc 1.8
xfar far far_fb 0 vreg_divider
.nodeset v(far_fb)=-191 v(xfar.d1)=-94 v(xfar.d3)=-288 v(xfar.d4)=-385 v(xfar.d5)=-481.5

* pmos on a bin edge
* length 4 is the top of one model bin and the bottom of the next, and the hs mode and plain ngspice settle that tie differently
xedge 0 0 0 0 sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=4

.control
op
let near_fb_v = v(near_fb)
let far_fb_v = v(far_fb)
let near_current_ua = -1e6 * i(vnear)
let far_current_ua = -1e6 * i(vfar)
let far_top_body_v = v(xfar.xrdiv0.t1) - v(xfar.xrdiv0.t2)
let far_bottom_body_v = v(xfar.xrdiv5.t1) - v(xfar.xrdiv5.t2)
let far_top_body_kohm = far_top_body_v / (-i(vfar)) / 1e3
let far_bottom_body_kohm = far_bottom_body_v / (-i(vfar)) / 1e3
echo "near_fb_v = $&near_fb_v"
echo "far_fb_v = $&far_fb_v"
echo "near_current_ua = $&near_current_ua"
echo "far_current_ua = $&far_current_ua"
echo "far_top_body_v = $&far_top_body_v"
echo "far_top_body_kohm = $&far_top_body_kohm"
echo "far_bottom_body_v = $&far_bottom_body_v"
echo "far_bottom_body_kohm = $&far_bottom_body_kohm"
* showmod prints the bin limits as a table, so sed turns the lower length limit into a figure
* ngspice drops the spaces around a bare = and strips one backslash, hence the \\x3d; the \\n starts a fresh line after the progress counter
set noglob
showmod m.xedge.msky130_fd_pr__pfet_g5v0d10v5 : lmin > edge_bin.txt
shell sed -n "/lmin/s/ *lmin */\\nedge_bin_lmin_m \\x3d /p" edge_bin.txt
quit
.endc
.end
