start-up path with a late release level

.include kit.spice
.param m2_width=90

vsupply vin 0 dc 2.7 pwl(0 0 10u 2.7)
* VREF plus the 0.84 V threshold of M2 at tt plus 0.3 V of overdrive
vbh vbh 0 dc 2.34 pwl(0 0 10u 2.34)
r3 vin drain 1.7k
xm2 drain vbh vout vout sky130_fd_pr__nfet_g5v0d10v5 w={m2_width} l=0.5
cout vout 0 2.2u
rreset vout 0 1.8k

.control
set num_threads=1
set widths = ( 90 58 )
set labels = ( "drop_100mv" "drop_200mv" )
set stop = 20

set case = 1
foreach width $widths
  set label = "$labels[$case]"
  alterparam m2_width = $width
  reset
  save v(vout) v(drain) v(vin) @m.xm2.msky130_fd_pr__nfet_g5v0d10v5[vth]
  tran 10u {$stop}m 0 10u

  let drop = v(drain) - v(vout)
  let current = (v(vin) - v(drain))/1.7k
  meas tran m2_drop find drop when v(vout)=1.2
  meas tran m2_current find current when v(vout)=1.2
  meas tran m2_vth find @m.xm2.msky130_fd_pr__nfet_g5v0d10v5[vth] when v(vout)=1.2
  let m2_drop_v = m2_drop
  let m2_current_ma = 1000*m2_current
  echo "m2_width_um_$label = $width"
  echo "m2_drop_v_$label = $&m2_drop_v"
  echo "m2_current_ma_$label = $&m2_current_ma"
  echo "m2_vth_v_$label = $&m2_vth"

  foreach level 1.22 1.28
    set level_name = "1v22"
    if $level = 1.28
      set level_name = "1v28"
    end
    let reached = vecmax(v(vout)) ge $level
    if reached
      meas tran crossing when v(vout)=$level rise=1
      let crossing_ms = 1000*crossing
    else
      * a level never reached reports the stop time, so any start-up limit fails
      let crossing_ms = $stop
    end
    echo "time_to_{$level_name}_ms_$label = $&crossing_ms"
  end

  let vout_end_v = v(vout)[length(v(vout))-1]
  echo "vout_end_v_$label = $&vout_end_v"

  op
  let vout_final_v = v(vout)
  echo "vout_final_v_$label = $&vout_final_v"

  let next = $case + 1
  set case = "$&next"
end
.endc

.end
