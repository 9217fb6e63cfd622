* a stand-in for vreg in the tests of the regulation, dropout, supply-rejection and load-step decks, with an
* output known from its elements: a source of 1.8 V + lift + slope (VIN - 3 V) + kload times the output
* current, through a low pass of tslow, behind rout. The output current that the source sees passes a low pass
* of tsense, so that a positive kload, which raises the output with the load, cannot ring with the output
* capacitor. The input current is 40 uA + 2 uA/V times VIN, plus the output current. In a transient the
* source grows by drift per second and by shift over the shift_rise seconds from shift_start. An operating
* point holds neither, so that VOUT moves at the end of a hold or, with shift_start at 0, settles away from
* the operating point; a shift that starts after a hold moves VOUT between the hold and what follows it. The
* source also holds latch times (1 + h) / 2 of a latch h = tanh(3 h + u) with u = -8 max(1 V - VIN, 0), and
* 8 kick more from 0.5 to 0.6 ms of a transient: VIN under 0.8 V clears it, a kick of 1 sets it, and with
* VIN over 1 V it keeps its state, so that a transient that raises VIN from 0 V and then kicks it leaves it
* set.
.subckt vreg VIN GND VREF VOUT VSENSE
bsource vx GND v = 1.8 + {slope} * (v(VIN, GND) - 3) + {kload} * v(sensed, GND) + {lift} + {drift} * time + {shift} * min(max(time - {shift_start}, 0) / {shift_rise}, 1) + {latch} * (v(h, GND) + 1) / 2
blatch GND h i = tanh(3 * v(h, GND) - 8 * max(1 - v(VIN, GND), 0) + (time > 5e-4 && time < 6e-4 ? 8 * {kick} : 0))
rlatch h GND 1
rslow vx vy 1
cslow vy GND {tslow}
eslow vz GND vy GND 1
rout vz vo {rout}
vfeed vo VOUT dc 0
bsense GND sensed i = i(vfeed)
rsensed sensed GND 1
csensed sensed GND {tsense}
rsense VSENSE GND 1e12
bquiet VIN GND i = 40e-6 + 2e-6 * v(VIN, GND) + i(vfeed)
.ends vreg
