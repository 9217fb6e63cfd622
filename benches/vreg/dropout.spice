* vreg dropout: the output at the lowest input, 2.7 V, with the full load
* signoff supplies vdd (the row's input), iload and cload as parameters, and the models, temperature and cells.
* One DC sweep of the control source vstep, each point starting from the last, raises VIN from 0 V to vdd
* with no load (vstep 0 to 1), then raises the load to full (vstep 1 to 2), in 56 steps each. The load is
* resistive, a current of v(vout) times iload / 1.8 V, as in the regulation bench.

vstep step 0 dc 0
vin vin vinner dc 0
bvin vinner 0 v = v(step) < 1 ? {vdd} * v(step) : {vdd}
vref vref 0 dc 1.2
xdut vin 0 vref vout vout vreg
bload vout 0 i = v(vout) * {iload} / 1.8 * min(max(v(step) - 1, 0), 1)
cout vout esr {cload}
resr esr 0 0.01
.csparam iload={iload}

.control
set noaskquit
dc vstep 0 2 0.0178571428571
let vout_v = v(vout)[length(v(vout)) - 1]
let vin_end = v(vin)[length(v(vin)) - 1]
let iload_ma = 1000 * vout_v * iload / 1.8
echo "vin_v = $&vin_end"
echo "iload_ma = $&iload_ma"
echo "vout_v = $&vout_v"
.endc
.end
