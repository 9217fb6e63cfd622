* vreg dropout: the output at the lowest input, 2.7 V, with the full load
* signoff supplies vdd (the row's input), iload and cload as parameters, and the models, temperature and cells.
* The load is a resistor of 1.8 V / iload. The operating point is reached by sweeping VIN up from 0 V in
* 50 mV steps, as in the regulation bench.

vin vin 0 dc 0
vref vref 0 dc 1.2
xdut vin 0 vref vout vout vreg
rload vout 0 {1.8 / iload}
cout vout esr {cload}
resr esr 0 0.01
.csparam vdd={vdd}

.control
set noaskquit
dc vin 0 $&vdd 0.05
let vout_v = v(vout)[length(v(vout)) - 1]
let vin_end = v(vin)[length(v(vin)) - 1]
echo "vin_v = $&vin_end"
echo "vout_v = $&vout_v"
.endc
.end
