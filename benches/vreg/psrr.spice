* vreg supply rejection: the ratio of VIN to VOUT at 10 kHz, with the loop closed
* signoff supplies vdd (the corner's input), iload and cload as parameters, and the models, temperature
* and cells. The output capacitor has an ESR of 10 mOhm, and the load is resistive, a current of v(vout)
* times iload / 1.8 V. VSENSE is tied to VOUT.
* The operating point under the AC analysis comes from .nodeset v(vout)=1.8 and is checked against a DC
* sweep as in the loop-gain bench: a point that differs by more than 2 mV at VOUT prints a rejection of
* 0 dB, so that the row fails rather than reads a wrong point.

vstep step 0 dc 2
vin vin vinner dc 0 ac 1
bvin vinner 0 v = v(step) < 1 ? {vdd} * v(step) : {vdd}
vref vref 0 dc 1.2
xdut vin 0 vref vout vout vreg
bload vout 0 i = v(vout) * {iload} / 1.8 * min(max(v(step) - 1, 0), 1)
cout vout esr {cload}
resr esr 0 0.01
.nodeset v(vout)=1.8

.control
set noaskquit
dc vstep 0 2 0.0178571428571
let vout_sweep = v(vout)[length(v(vout)) - 1]
set vout_sweep = "$&vout_sweep"
op
let vout_op = v(vout)
let op_shift_mv = 1000 * abs(vout_op - $vout_sweep)
echo "vout_op_v = $&vout_op"
echo "op_shift_mv = $&op_shift_mv"
set op_shift_mv = "$&op_shift_mv"

* three points a decade apart, with 10 kHz in the middle
ac dec 1 1e3 1e5
let psrr_all = -db(v(vout) / v(vin))
let psrr_1khz_db = psrr_all[0]
let psrr_db = psrr_all[1]
let psrr_100khz_db = psrr_all[2]
let f_mid = real(frequency[1])
echo "f_read_hz = $&f_mid"
if $op_shift_mv > 2
  echo "psrr: the operating point lies $op_shift_mv mV from the sweep's, so no rejection is read"
  let psrr_db = 0
end
echo "psrr_1khz_db = $&psrr_1khz_db"
echo "psrr_db = $&psrr_db"
echo "psrr_100khz_db = $&psrr_100khz_db"
.endc
.end
