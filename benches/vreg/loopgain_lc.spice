* vreg loop gain by a second method: the loop broken between VOUT and VSENSE by an inductor
vstep step 0 dc 2
vin vin vinner dc 0
bvin vinner 0 v = v(step) < 1 ? {vdd} * v(step) : {vdd}
vref vref 0 dc 1.2
xdut vin 0 vref vout vsense vreg
bload vout 0 i = v(vout) * {iload} / 1.8 * min(max(v(step) - 1, 0), 1)
cout vout esr {cload}
resr esr 0 0.01
* the break
lbreak vout vsense 1e9
cinject vsense inject 1
vinject inject 0 dc 0 ac 1
.nodeset v(vout)=1.8 v(vsense)=1.8

.control
set noaskquit
* the operating point is checked against a DC sweep, not a settled transient, because 1 GH closes the loop
* for DC only over hours; pomgen runs this deck outside signoff's ngbehavior=hsa, where the sweep is sound
dc vstep 0 2 0.0178571428571
let vout_sweep = v(vout)[length(v(vout)) - 1]
set vout_sweep = "$&vout_sweep"
op
let vout_op = v(vout)
let op_shift_mv = 1000 * abs(vout_op - $vout_sweep)
echo "vout_op_v = $&vout_op"
echo "op_shift_mv = $&op_shift_mv"
set op_shift_mv = "$&op_shift_mv"

ac dec 40 0.1 1e9
let t = -v(vout) / v(vsense)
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
let phase_low_deg = tph[0]
if abs(phase_low_deg) > 90
  echo "loopgain_lc: the loop's phase at 0.1 Hz is $&phase_low_deg degrees, not negative feedback"
  let pm_deg = 0
end

* op can step to another solution of the res_xhigh_po body, so its VOUT must lie within 2 mV of the sweep's
if $op_shift_mv > 2
  echo "loopgain_lc: the operating point lies $op_shift_mv mV from the sweep's, so no margin is read"
  let pm_deg = 0
end
echo "phase_low_deg = $&phase_low_deg"
echo "ugf_hz = $&ugf_hz"
echo "pm_deg = $&pm_deg"
.endc
.end
