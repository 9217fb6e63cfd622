* vreg loop gain: Tian's probe between VOUT and VSENSE, the only place where the loop can be opened
* signoff supplies vdd (the corner's input), iload and cload as parameters, and the models, temperature
* and cells. The output capacitor has an ESR of 10 mOhm, and the load is a resistor of 1.8 V / iload,
* or 1 TOhm at no load.
* The operating point under the AC analyses comes from .nodeset v(vout)=1.8 v(vsense)=1.8, and is checked
* against a DC sweep of VIN up from 0 V: a point that differs by more than 2 mV at VOUT prints a phase
* margin of 0, so that the row fails rather than reads a loop at a wrong operating point.
* Tian's probe: vprobe in series from VOUT to VSENSE, and iprobe into VOUT. With Tv = -v(vout)/v(vsense)
* under the voltage injection and Ti = (1 + i(vprobe)) / -i(vprobe) under the current injection, the loop
* gain is T = (Tv Ti - 1) / (Tv + Ti + 2) (Tian and others, Striving for small-signal stability).

vin vin 0 dc {vdd}
vref vref 0 dc 1.2
xdut vin 0 vref vout vsense vreg
rload vout 0 {iload > 0 ? 1.8 / iload : 1e12}
cout vout esr {cload}
resr esr 0 0.01
vprobe vsense vout dc 0 ac 0
iprobe 0 vout dc 0 ac 0
.nodeset v(vout)=1.8 v(vsense)=1.8
.csparam vdd={vdd}

.control
set noaskquit
* the operating point that the sweep reaches
dc vin 0 $&vdd 0.05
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
ac dec 40 1 1e9
let tv = -v(vout) / v(vsense)
set vplot = "$curplot"
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 40 1 1e9
let ti = (1 + i(vprobe)) / (-i(vprobe))
let t = ({$vplot}.tv * ti - 1) / ({$vplot}.tv + ti + 2)
let tdb = db(t)
let tph = 180 / pi * cph(t)
let f = real(frequency)
let n = length(tdb)

* the first fall of |T| through 1, interpolated on the logarithm of frequency; none gives 0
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
* the gain margin: -|T| in dB where the phase first falls through -180 degrees above the crossing;
* where it never does inside the sweep, -|T| at the sweep's end, which the true margin exceeds
let gm_db = -tdb[n - 1]
let k = 1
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
let gain_1hz_db = tdb[0]
if $op_shift_mv > 2
  echo "loopgain: the operating point lies $op_shift_mv mV from the sweep's, so no margin is read"
  let pm_deg = 0
end
echo "gain_1hz_db = $&gain_1hz_db"
echo "ugf_hz = $&ugf_hz"
echo "pm_deg = $&pm_deg"
echo "gm_db = $&gm_db"
.endc
.end
