* vreg supply rejection: the ratio of VIN to VOUT at 10 kHz, with the loop closed
.param t_rise = 100u
.param t_none = {t_rise + 1m + 3e3 * cload}
.param t_full = {t_none + 100u + 500u}

* op takes the dc values, VIN at vdd and the full load, and the transient the pwl's, VIN at 0 V and no load
vin vin 0 dc {vdd} ac 1 pwl(0 0 {t_rise} {vdd})
vref vref 0 dc 1.2
xdut vin 0 vref vout vout vreg
* the load rises only after the no-load hold; the flat corners put a time point where each settling check
* starts
vctl ctl 0 dc 1 pwl(0 0 {t_none - 200u} 0 {t_none} 0 {t_none + 100u} 1 {t_full - 200u} 1)
bload vout 0 i = v(vout) * {iload} / 1.8 * v(ctl)
cout vout esr {cload}
resr esr 0 0.01
* with the default itl1 of 100, op at ff_cold with no load turned to gmin stepping and landed on FB at
* -188 V and VOUT at 5.47 V
.option itl1=5000
* at the default trtol of 7 a run at tt overshot by 48 mV at power-up where finer steps do not, and the
* trapezoidal rule rings on the loaded output's fast pole at a hold's long steps
.option trtol=1 method=gear
* the ac run keeps its operating point in a plot of its own, which the guard reads
.option keepopinfo
.csparam iload={iload} t_none={t_none} t_full={t_full}

.control
set noaskquit
* settled transient, saved over the read hold only; its time step is the one that the whole run would take
let t_end = t_none
if iload > 0
  let t_end = t_full
end
let t_before = t_end - 200u
let t_max = t_end / 50
if t_max > 100u
  let t_max = 100u
end
tran 100u $&t_end $&t_before $&t_max
set filetype=ascii
write settled.raw
* the last time point can fall a rounding step short of the stop time, where a measure at that time
* fails, so the values at the end are read at the last point
let last = length(time) - 1
meas tran span_end pp v(vout) from=$&t_before to=$&t_end
let vout_end = v(vout)[last]
let span_mv = 1e3 * span_end
echo "vout_settled_v = $&vout_end"
echo "span_mv = $&span_mv"
set vout_settled = "$&vout_end"
set span_mv = "$&span_mv"

* the circuit again, with a nodeset of every node at the transient's last point
listing r > listing.cir
shell sh $ROOT/benches/vreg/linearise.sh settled.raw listing.cir $temp linear.cir
source linear.cir

* 1 kHz, 10 kHz and 100 kHz
ac dec 1 1e3 1e5
let psrr_all = -db(v(vout) / v(vin))
let psrr_1khz_db = psrr_all[0]
let psrr_db = psrr_all[1]
let psrr_100khz_db = psrr_all[2]
let f_mid = real(frequency[1])
echo "f_read_hz = $&f_mid"
set acplot = "$curplot"
setplot previous
let op_shift_mv = 1e3
if length(v(vout)) = 1
  let op_shift_mv = 1000 * abs(v(vout) - $vout_settled)
end
echo "vout_op_v = $&v(vout)"
echo "op_shift_mv = $&op_shift_mv"
set op_shift_mv = "$&op_shift_mv"
setplot $acplot

if $span_mv >= 0.05
  echo "psrr: VOUT spans $span_mv mV over the last 200 us of the hold, so it has not settled and no rejection is read"
  let psrr_db = 0
end
* the ac run is linearised from a nodeset of the settled transient, so its VOUT must lie within 2 mV of it
if $op_shift_mv > 2
  echo "psrr: the operating point lies $op_shift_mv mV from the settled transient's, so no rejection is read"
  let psrr_db = 0
end
* a transient that ends in the protected state or away from regulation gives a rejection of no working loop
if $vout_settled < 1.746 | $vout_settled > 1.854
  echo "psrr: VOUT settles at $vout_settled V, outside 1.746 to 1.854 V, so no rejection is read"
  let psrr_db = 0
end
echo "psrr_1khz_db = $&psrr_1khz_db"
echo "psrr_db = $&psrr_db"
echo "psrr_100khz_db = $&psrr_100khz_db"
.endc
.end
