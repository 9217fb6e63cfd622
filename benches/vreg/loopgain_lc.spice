* vreg loop gain by a second method: the loop broken between VOUT and VSENSE by an inductor and driven
* through a capacitor, for the comparison with Tian's probe in the loop-gain bench
* pomgen size runs this deck beside benches/vreg/loopgain.spice at the typical corner, full load and the
* nominal capacitor, and reports both (doc/sizing/vreg.md, "Loop gain by a second method"). No row reads it.
* Its parameters vdd, iload and cload come from the run, as in the loop-gain bench.
* lbreak, 1 GH, closes the loop for DC and opens it for AC: at 1 Hz it is 6.3 GOhm against the divider's
* few hundred kOhm. cinject, 1 F, carries the AC source onto VSENSE. VOUT then sees its own load, not the
* divider's, which at the output's few ohms changes nothing that shows. The loop gain is
* T = -v(vout) / v(vsense). The operating point is checked against a DC sweep as in the loop-gain bench.

vin vin 0 dc {vdd}
vref vref 0 dc 1.2
xdut vin 0 vref vout vsense vreg
rload vout 0 {iload > 0 ? 1.8 / iload : 1e12}
cout vout esr {cload}
resr esr 0 0.01
lbreak vout vsense 1e9
cinject vsense inject 1
vinject inject 0 dc 0 ac 1
.nodeset v(vout)=1.8 v(vsense)=1.8
.csparam vdd={vdd}

.control
set noaskquit
dc vin 0 $&vdd 0.05
let vout_sweep = v(vout)[length(v(vout)) - 1]
set vout_sweep = "$&vout_sweep"
op
let vout_op = v(vout)
let op_shift_mv = 1000 * abs(vout_op - $vout_sweep)
echo "vout_op_v = $&vout_op"
echo "op_shift_mv = $&op_shift_mv"
set op_shift_mv = "$&op_shift_mv"

ac dec 40 1 1e9
let t = -v(vout) / v(vsense)
let tdb = db(t)
let tph = 180 / pi * cph(t)
let f = real(frequency)
let n = length(tdb)
let ugf_hz = 0
let pm_deg = 0
let k = 1
let found = 0
while k < n
  if found = 0
    if tdb[k - 1] >= 0
      if tdb[k] < 0
        let w = tdb[k - 1] / (tdb[k - 1] - tdb[k])
        let ugf_hz = exp(ln(f[k - 1]) + w * (ln(f[k]) - ln(f[k - 1])))
        let pm_deg = 180 + tph[k - 1] + w * (tph[k] - tph[k - 1])
        let found = 1
      end
    end
  end
  let k = k + 1
end
if $op_shift_mv > 2
  echo "loopgain_lc: the operating point lies $op_shift_mv mV from the sweep's, so no margin is read"
  let pm_deg = 0
end
echo "ugf_hz = $&ugf_hz"
echo "pm_deg = $&pm_deg"
.endc
.end
