* vreg loop gain: Tian's probe between VOUT and VSENSE, the only place where the loop can be opened
* signoff supplies vdd (the corner's input), iload and cload as parameters, and the models, temperature
* and cells. The output capacitor has an ESR of 10 mOhm, and the load is resistive, a current of v(vout)
* times iload / 1.8 V, none when iload is 0.
* The operating point under the AC analyses comes from .nodeset v(vout)=1.8 v(vsense)=1.8. It is checked
* against a DC sweep of the control source vstep, which raises VIN from 0 V to vdd with no load and then
* the load to full, in 56 steps each, every point starting from the last: where VOUT of the two differs
* by more than 2 mV, the bench prints a phase margin of 0, so that the row fails rather than reads a loop
* at a wrong operating point.
* Tian's probe: vprobe in series from VOUT to VSENSE, and iprobe into VOUT. With Tv = -v(vout)/v(vsense)
* under the voltage injection and Ti = (1 + i(vprobe)) / -i(vprobe) under the current injection, the loop
* gain is T = (Tv Ti - 1) / (Tv + Ti + 2) (Tian and others, Striving for small-signal stability).
* pm_deg is the least margin over every crossing of |T| through 1, in either direction, and 0 where the
* loop's gain at 0.1 Hz is not negative feedback (its phase further than 90 degrees from 0) or |T| never
* crosses 1. ugf_hz is the first crossing, and gm_db the gain margin where the phase first falls through
* -180 degrees above it.

vstep step 0 dc 2
vin vin vinner dc 0
bvin vinner 0 v = v(step) < 1 ? {vdd} * v(step) : {vdd}
vref vref 0 dc 1.2
xdut vin 0 vref vout vsense vreg
bload vout 0 i = v(vout) * {iload} / 1.8 * min(max(v(step) - 1, 0), 1)
cout vout esr {cload}
resr esr 0 0.01
vprobe vsense vout dc 0 ac 0
iprobe 0 vout dc 0 ac 0
.nodeset v(vout)=1.8 v(vsense)=1.8

.control
set noaskquit
* the operating point that the sweep reaches
dc vstep 0 2 0.0178571428571
let vout_sweep = v(vout)[length(v(vout)) - 1]
set vout_sweep = "$&vout_sweep"
op
let vout_op = v(vout)
let op_shift_mv = 1000 * abs(vout_op - $vout_sweep)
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
if $op_shift_mv > 2
  echo "loopgain: the operating point lies $op_shift_mv mV from the sweep's, so no margin is read"
  let pm_deg = 0
end
echo "gain_low_db = $&gain_low_db"
echo "phase_low_deg = $&phase_low_deg"
echo "ugf_hz = $&ugf_hz"
echo "pm_deg = $&pm_deg"
echo "gm_db = $&gm_db"
.endc
.end
