* vreg loop gain: Tian's probe between VOUT and VSENSE, the only place where the loop can be opened
* signoff supplies vdd (the corner's input), iload and cload as parameters, and the models, temperature
* and cells. The output capacitor has an ESR of 10 mOhm, and the load is resistive, a current of v(vout)
* times iload / 1.8 V, none when iload is 0.
* The operating point under the AC analyses comes from .nodeset and op. It is checked against a transient
* that settles the loop as the regulation bench does: VIN rises from 0 V to vdd in 100 us and holds at no
* load, then, where iload > 0, the load rises to full in 100 us and holds. Where VOUT spans 0.05 mV or
* more over the last 200 us of the last hold, or the operating point's VOUT lies more than 2 mV from its
* end, the bench prints a phase margin of 0, so that the row fails rather than reads a loop at a
* wrong operating point.
* Tian's probe: vprobe in series from VOUT to VSENSE, and iprobe into VOUT. With Tv = -v(vout)/v(vsense)
* under the voltage injection and Ti = (1 + i(vprobe)) / -i(vprobe) under the current injection, the loop
* gain is T = (Tv Ti - 1) / (Tv + Ti + 2) (Tian and others, Striving for small-signal stability).
* margin_deg is the least margin over every crossing of |T| through 1, in either direction, or 0 where |T|
* never crosses 1. pm_deg is margin_deg, and 0 where the loop's gain at 0.1 Hz is not negative feedback (its
* phase further than 90 degrees from 0) or where either check of the operating point fails. ugf_hz is the
* first crossing, and gm_db the gain margin where the phase first falls through -180 degrees above it.

.param t_rise = 100u
* the no-load loop slows with cload, to a time constant near 1 ms at 2.2 uF
.param t_none = {t_rise + 1m + 3e3 * cload}
.param t_full = {t_none + 100u + 500u}

* op takes each source's dc value, VIN at vdd and the full load, and the transient starts from each pwl's
* first value, VIN at 0 V and no load
vin vin 0 dc {vdd} pwl(0 0 {t_rise} {vdd})
vref vref 0 dc 1.2
xdut vin 0 vref vout vsense vreg
* the corners 200 us before each hold's end put a time point where the settling check starts
vctl ctl 0 dc 1 pwl(0 0 {t_none - 200u} 0 {t_none} 0 {t_none + 100u} 1 {t_full - 200u} 1)
bload vout 0 i = v(vout) * {iload} / 1.8 * v(ctl)
cout vout esr {cload}
resr esr 0 0.01
vprobe vsense vout dc 0 ac 0
iprobe 0 vout dc 0 ac 0
* FB at VREF as well: from VOUT and VSENSE alone, op at tt and 20 mA overflowed in the res_xhigh_po
* body's equation on its way to the right point, and any ngspice error voids a run
.nodeset v(vout)=1.8 v(vsense)=1.8 v(xdut.fb)=1.2
* up to 5000 Newton steps before op turns to gmin stepping: with the default of 100, op at ff_cold with no load
* stepped to a solution of the res_xhigh_po body with FB at -188 V and VOUT at 5.47 V
.option itl1=5000
* at the default trtol of 7 the step that brings VOUT into regulation at power-up can be too long, and the
* run then shows an overshoot that finer steps do not; at a hold's long steps the trapezoidal rule rings
* on the loaded output's fast pole, which the settling check would read as a span
.option trtol=1 method=gear
.csparam iload={iload} t_none={t_none} t_full={t_full}

.control
set noaskquit
* the settled transient, which ends with the last hold
let t_end = t_none
if iload > 0
  let t_end = t_full
end
tran 100u $&t_end
let t_before = t_end - 200u
meas tran span_end pp v(vout) from=$&t_before to=$&t_end
meas tran vout_end find v(vout) at=$&t_end
let span_mv = 1e3 * span_end
echo "vout_settled_v = $&vout_end"
echo "span_mv = $&span_mv"
set vout_settled = "$&vout_end"
set span_mv = "$&span_mv"

op
let vout_op = v(vout)
let op_shift_mv = 1000 * abs(vout_op - $vout_settled)
echo "vout_op_v = $&vout_op"
echo "op_shift_mv = $&op_shift_mv"
set op_shift_mv = "$&op_shift_mv"

alter @vprobe[acmag] = 1
alter @iprobe[acmag] = 0
ac dec 40 0.1 1e9
let tv = -v(vout) / v(vsense)
set vplot = "$curplot"
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 40 0.1 1e9
let ti = (1 + i(vprobe)) / (-i(vprobe))
let t = ({$vplot}.tv * ti - 1) / ({$vplot}.tv + ti + 2)
let tdb = db(t)
let tph = 180 / pi * cph(t)
let f = real(frequency)
let n = length(tdb)

* every crossing of |T| through 1, interpolated on the logarithm of frequency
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
* the least margin as read, before the checks below, which an unstable loop fails as well
let margin_deg = pm_deg
let phase_low_deg = tph[0]
if abs(phase_low_deg) > 90
  echo "loopgain: the loop's phase at 0.1 Hz is $&phase_low_deg degrees, not negative feedback"
  let pm_deg = 0
end

* the gain margin where the phase first falls through -180 degrees above the first crossing; where it
* never does inside the sweep, -|T| at the sweep's end, which the true margin exceeds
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
if $op_shift_mv > 2
  echo "loopgain: the operating point lies $op_shift_mv mV from the settled transient's, so no margin is read"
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
