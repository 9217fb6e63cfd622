res_xhigh_po divider of vreg alone over 0 to 6 V

.include kit.spice
.include ../../../views/vreg_divider.spice

vsense vsense 0 dc 0
x1 vsense fb 0 vreg_divider

.control
dc vsense 0.05 6 0.05
let r = v(vsense) / (-i(vsense))
let r_min_kohm = vecmin(r) / 1e3
let r_max_kohm = vecmax(r) / 1e3
* point 35 of the sweep is VSENSE = 1.8 V
let vsense_v = v(vsense)[35]
let fb_v = v(fb)[35]
echo "r_min_kohm = $&r_min_kohm"
echo "r_max_kohm = $&r_max_kohm"
echo "vsense_v = $&vsense_v"
echo "fb_v = $&fb_v"
quit
.endc
.end
