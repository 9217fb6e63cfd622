* a stand-in for vreg in the tests of the regulation bench, with an output known from its elements: a source of
* 1.8 V + 0.01 (VIN - 3 V) behind rout, and an input current of 40 uA + 2 uA/V times VIN
.subckt vreg VIN GND VREF VOUT VSENSE
bsource vx GND v = 1.8 + 0.01 * (v(VIN, GND) - 3)
rout vx VOUT {rout}
rsense VSENSE GND 1e12
bquiet VIN GND i = 40e-6 + 2e-6 * v(VIN, GND)
.ends vreg
