* a stand-in for vreg in the tests of the loop-gain decks, with a loop gain known from its elements: a transconductance
* gm1 from VREF - VSENSE into r1 || c1, then gm2 from that node into VOUT, and 1 MOhm from VSENSE to GND
* for the divider. VIN feeds nothing but a 1 MOhm resistor.
.subckt vreg VIN GND VREF VOUT VSENSE
gfirst GND n1 VREF VSENSE {gm1}
rfirst n1 GND {r1}
cfirst n1 GND {c1}
gsecond GND VOUT n1 GND {gm2}
rsense VSENSE GND 1e6
rin VIN GND 1e6
.ends vreg
