* vreg regulation: output over input 2.7 to 5.5 V at no load and full load, and the input current at no load
* signoff supplies vin_lo, vin_hi, iload and cload as parameters, vdd as the corner's own input, and the
* models, temperature and cells. The output at vdd is printed as well, for the datasheet.
* One DC sweep of the control source vstep walks the regulator through four legs of 56 steps, each point
* starting from the last, so no guess is needed:
*   vstep 0 to 1: VIN rises from 0 V to vin_lo with no load;
*   vstep 1 to 2: VIN rises from vin_lo to vin_hi with no load, in 50 mV steps (read);
*   vstep 2 to 3: the load rises to full at vin_hi;
*   vstep 3 to 4: VIN falls from vin_hi to vin_lo at full load, in 50 mV steps (read).
* The load is resistive, a current of v(vout) times a conductance of iload / 1.8 V scaled by the leg, so
* the full load is attached only to a regulating output. A load attached from the start, or a current
* sink, would let the state with the pass device off carry it (Design review of the first plan, Serious,
* finding 6). While the divider was drawn in res_xhigh_po, operating points reached from
* .nodeset v(vout)=1.8 v(vsense)=1.8 alone settled on solutions far outside the rails (README, Sizing).

vstep step 0 dc 0
vin vin vinner dc 0
bvin vinner 0 v = v(step) < 1 ? {vin_lo} * v(step) : (v(step) < 2 ? {vin_lo} + (v(step) - 1) * ({vin_hi} - {vin_lo}) : (v(step) < 3 ? {vin_hi} : {vin_hi} - (v(step) - 3) * ({vin_hi} - {vin_lo})))
vref vref 0 dc 1.2
xdut vin 0 vref vout vout vreg
bload vout 0 i = v(vout) * {iload} / 1.8 * min(max(v(step) - 2, 0), 1)
cout vout esr {cload}
resr esr 0 0.01
.csparam vin_lo={vin_lo} vin_hi={vin_hi} vdd={vdd}

.control
set noaskquit
dc vstep 0 4 0.0178571428571
let s = v(step)
let vin_v = v(vin)
let vout_v = v(vout)
* the source's current flows into its positive node, so the input current is minus i(vin)
let iin_ua = -1e6 * i(vin)
let n = length(s)
let vout_min_v = 1e3
let vout_max_v = -1e3
let iq_ua = -1e9
let vout_vdd_none_v = 0
let vout_vdd_full_v = 0
let best_none = 1e3
let best_full = 1e3
let k = 0
while k < n
  * within the input range, with half a step of slack at each end
  if vin_v[k] >= vin_lo - 0.005
    if vin_v[k] <= vin_hi + 0.005
      * the no-load leg from vin_lo to vin_hi, and the full-load leg; the others are not read
      if s[k] >= 0.9999
      if s[k] <= 2.0001
        if vout_v[k] < vout_min_v
          let vout_min_v = vout_v[k]
        end
        if vout_v[k] > vout_max_v
          let vout_max_v = vout_v[k]
        end
        if iin_ua[k] > iq_ua
          let iq_ua = iin_ua[k]
        end
        if abs(vin_v[k] - vdd) < best_none
          let best_none = abs(vin_v[k] - vdd)
          let vout_vdd_none_v = vout_v[k]
        end
      end
      end
      if s[k] >= 2.9999
        if vout_v[k] < vout_min_v
          let vout_min_v = vout_v[k]
        end
        if vout_v[k] > vout_max_v
          let vout_max_v = vout_v[k]
        end
        if abs(vin_v[k] - vdd) < best_full
          let best_full = abs(vin_v[k] - vdd)
          let vout_vdd_full_v = vout_v[k]
        end
      end
    end
  end
  let k = k + 1
end
echo "vout_vdd_none_v = $&vout_vdd_none_v"
echo "vout_vdd_full_v = $&vout_vdd_full_v"
echo "vout_min_v = $&vout_min_v"
echo "vout_max_v = $&vout_max_v"
echo "iq_ua = $&iq_ua"
.endc
.end
