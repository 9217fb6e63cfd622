* a stand-in for vreg in the tests of the loop-gain decks, with a loop gain known from its elements: a
* transconductance gm1 from VREF + offset - VSENSE into r1 || c1, a unity follower into a series lq and rq with
* cq to GND (a second-order low pass, out of the way at lq = 1 pH and cq = 1 fF), then gm2 from that node into
* VOUT, and rsense from VSENSE to GND for the divider, tapped at FB as vreg's is. VIN feeds nothing but a
* 1 MOhm resistor. The offset holds lift, which sets where VOUT settles. In a transient the offset grows by
* drift per second and by shift over the first millisecond, which the operating point does not hold, so that
* VOUT moves at the end of a hold or settles away from the operating point. The offset also holds latch times
* (1 + h) / 2 of a latch h = tanh(3 h + u) with u = 20 max(VOUT - latch_vout, 0) - 8 max(1 V - VIN, 0), and
* 8 kick more from 0.5 to 0.6 ms of a transient: VOUT 0.1 V above latch_vout, held there by a nodeset or by
* the loop, sets it, as does a kick of 1, VIN under 0.8 V clears it, and with VOUT under latch_vout and VIN
* over 1 V it keeps its state. At a latch_vout of 1.4 V and a VOUT that settles under it, an operating point
* found from a nodeset of 1.8 V at full VIN is then set, and a sweep or transient that raises VIN from 0 V
* clear; with latch_vout above VOUT, a transient that raises VIN from 0 V and then kicks the latch leaves it
* set.
.subckt vreg VIN GND VREF VOUT VSENSE
gfirst GND n1 VREF VSENSE {gm1}
goffset GND n1 offset GND {gm1}
boffset offset GND v = {lift} + {drift} * time + {shift} * min(time / 1e-3, 1) + {latch} * (v(h, GND) + 1) / 2
blatch GND h i = tanh(3 * v(h, GND) + 20 * max(v(VOUT, GND) - {latch_vout}, 0) - 8 * max(1 - v(VIN, GND), 0) + (time > 5e-4 && time < 6e-4 ? 8 * {kick} : 0))
rlatch h GND 1
rfirst n1 GND {r1}
cfirst n1 GND {c1}
efollow m GND n1 GND 1
lq m q {lq}
rq q n2 {rq}
cq n2 GND {cq}
gsecond GND VOUT n2 GND {gm2}
rsense_top VSENSE FB {rsense / 3}
rsense_bottom FB GND {2 * rsense / 3}
rin VIN GND 1e6
.ends vreg
