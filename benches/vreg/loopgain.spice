* vreg loop gain: Tian's probe between VOUT and VSENSE, the only place where the loop can be opened
.param t_rise = 100u
.param t_none = {t_rise + 1m + 3e3 * cload}
.param t_full = {t_none + 100u + 500u}

* op takes the dc values, VIN at vdd and the full load, and the transient the pwl's, VIN at 0 V and no load
vin vin 0 dc {vdd} pwl(0 0 {t_rise} {vdd})
vref vref 0 dc 1.2
xdut vin 0 vref vout vsense vreg
* the load rises only after the no-load hold; the flat corners put a time point where each settling check
* starts
vctl ctl 0 dc 1 pwl(0 0 {t_none - 200u} 0 {t_none} 0 {t_none + 100u} 1 {t_full - 200u} 1)
bload vout 0 i = v(vout) * {iload} / 1.8 * v(ctl)
cout vout esr {cload}
resr esr 0 0.01
* Tian's probe
vprobe vsense vout dc 0 ac 0
iprobe 0 vout dc 0 ac 0
* with the default itl1 of 100, op at ff_cold with no load turned to gmin stepping and landed on FB at
* -188 V and VOUT at 5.47 V
.option itl1=5000
* at the default trtol of 7 a run at tt overshot by 48 mV at power-up where finer steps do not, and the
* trapezoidal rule rings on the loaded output's fast pole at a hold's long steps
.option trtol=1 method=gear
* each ac run keeps its operating point in a plot of its own, which the guard reads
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

* voltage injection
alter @vprobe[acmag] = 1
alter @iprobe[acmag] = 0
ac dec 40 0.1 1e9
let tv = -v(vout) / v(vsense)
set vplot = "$curplot"
setplot previous
let op_shift_mv = 1e3
if length(v(vout)) = 1
  let op_shift_mv = 1000 * abs(v(vout) - $vout_settled)
end
echo "vout_op_v = $&v(vout)"
set op_shift_v = "$&op_shift_mv"
setplot $vplot

* current injection
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 40 0.1 1e9
let ti = (1 + i(vprobe)) / (-i(vprobe))
set iplot = "$curplot"
setplot previous
let op_shift_mv = 1e3
if length(v(vout)) = 1
  let op_shift_mv = 1000 * abs(v(vout) - $vout_settled)
end
set op_shift_i = "$&op_shift_mv"
setplot $iplot

* the larger distance of the two operating points
let op_shift_mv = $op_shift_v
if $op_shift_i > $op_shift_v
  let op_shift_mv = $op_shift_i
end
echo "op_shift_mv = $&op_shift_mv"
set op_shift_mv = "$&op_shift_mv"

* Tian and others, Striving for small-signal stability
let t = ({$vplot}.tv * ti - 1) / ({$vplot}.tv + ti + 2)
let tdb = db(t)
let tph = 180 / pi * cph(t)
let f = real(frequency)
let n = length(tdb)

* every crossing of |T| through 1
let ugf_hz = 0
let pm_deg = 1e3
let first = 0
let k = 1
while k < n
  if tdb[k - 1] * tdb[k] <= 0
    if tdb[k - 1] <> tdb[k]
      let w = tdb[k - 1] / (tdb[k - 1] - tdb[k])
      let margin = 180 + tph[k - 1] + w * (tph[k] - tph[k - 1])
      if margin < pm_deg
        let pm_deg = margin
      end
      if first = 0
        let first = k
        let ugf_hz = exp(ln(f[k - 1]) + w * (ln(f[k]) - ln(f[k - 1])))
      end
    end
  end
  let k = k + 1
end
if first = 0
  let pm_deg = 0
end
* least margin before the checks
let margin_deg = pm_deg
let phase_low_deg = tph[0]
if abs(phase_low_deg) > 90
  echo "loopgain: the loop's phase at 0.1 Hz is $&phase_low_deg degrees, not negative feedback"
  let pm_deg = 0
end

* gain margin above the first crossing
let gm_db = -tdb[n - 1]
let k = first + 1
let found = 0
while k < n
  if found = 0
    if tph[k - 1] > -180
      if tph[k] <= -180
        let w = (tph[k - 1] + 180) / (tph[k - 1] - tph[k])
        let gm_db = -(tdb[k - 1] + w * (tdb[k] - tdb[k - 1]))
        let found = 1
      end
    end
  end
  let k = k + 1
end
let gain_low_db = tdb[0]
if $span_mv >= 0.05
  echo "loopgain: VOUT spans $span_mv mV over the last 200 us of the hold, so it has not settled and no margin is read"
  let pm_deg = 0
end
* each ac run is linearised from a nodeset of the settled transient, so its VOUT must lie within 2 mV of it
if $op_shift_mv > 2
  echo "loopgain: an operating point lies $op_shift_mv mV from the settled transient's, so no margin is read"
  let pm_deg = 0
end
* a transient that ends in the protected state or away from regulation gives a margin of no working loop
if $vout_settled < 1.746 | $vout_settled > 1.854
  echo "loopgain: VOUT settles at $vout_settled V, outside 1.746 to 1.854 V, so no margin is read"
  let pm_deg = 0
end
echo "gain_low_db = $&gain_low_db"
echo "phase_low_deg = $&phase_low_deg"
echo "ugf_hz = $&ugf_hz"
echo "margin_deg = $&margin_deg"
echo "pm_deg = $&pm_deg"
echo "gm_db = $&gm_db"
.endc
.end
