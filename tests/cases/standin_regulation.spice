* a stand-in for vreg in the tests of the regulation, dropout, supply-rejection and load-step decks, with an
* output known from its elements: a source of 1.8 V + slope (VIN - 3 V) + kload times the output current,
* through a low pass of tslow, behind rout. The output current that the source sees passes a low pass of
* tsense, so that a positive kload, which raises the output with the load, cannot ring with the output
* capacitor. The input current is 40 uA + 2 uA/V times VIN, plus the output current. In a transient the
* source grows by drift per second and by shift over the first millisecond, which the operating point does
* not hold, so that VOUT moves at the end of a hold or settles away from the operating point.
.subckt vreg VIN GND VREF VOUT VSENSE
bsource vx GND v = 1.8 + {slope} * (v(VIN, GND) - 3) + {kload} * v(sensed, GND) + {drift} * time + {shift} * min(time / 1e-3, 1)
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
