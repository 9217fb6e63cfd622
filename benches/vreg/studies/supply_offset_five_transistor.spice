supply offset of the five-transistor error amplifier

.include kit.spice

.subckt amplifier vin vref fb ocp
xpair_vref mirror vref tail 0 sky130_fd_pr__nfet_g5v0d10v5 w=20 l=2
xpair_fb ocp fb tail 0 sky130_fd_pr__nfet_g5v0d10v5 w=20 l=2
xload_diode mirror mirror vin vin sky130_fd_pr__pfet_g5v0d10v5 w=20 l=2
xload_output ocp mirror vin vin sky130_fd_pr__pfet_g5v0d10v5 w=20 l=2
itail tail 0 10u
.ends

* closed loop
vsupply vin 0 2.7
vreference vref 0 1.2
xamplifier vin vref fb ocp amplifier
xm5 pass_gate ocp 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1
xmd pass_gate pass_gate vin vin sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5
xpass vout pass_gate vin vin sky130_fd_pr__pfet_g5v0d10v5 w=800 l=0.5
rupper vout fb 60k
rlower fb 0 120k
cout vout esr 1u
resr esr 0 10m
rload vout 0 1e9
.nodeset v(vout)=1.8

* open-loop copy for polarity and gain
xamplifier_open vin vref fb_open ocp_open amplifier
vfb_open fb_open 0 1.2

.control
set num_threads=1
set supplies = ( 2.7 5.5 )
set loads = ( 1e9 90 )
set labels = ( "2v7_0ma" "2v7_20ma" "5v5_0ma" "5v5_20ma" )

set case = 1
foreach supply $supplies
  foreach load $loads
    alter vsupply dc = $supply
    alter rload = $load
    set label = "$labels[$case]"
    op
    let vout_v = v(vout)
    let offset_mv = 1000*(v(fb) - 1.2)
    let ocp_v = v(ocp)
    let mirror_v = v(xamplifier.mirror)
    echo "vout_v_$label = $&vout_v"
    echo "fb_offset_mv_$label = $&offset_mv"
    echo "ocp_v_$label = $&ocp_v"
    echo "mirror_v_$label = $&mirror_v"
    set ocp_target = $&ocp_v

    dc vfb_open 1.1 1.3 0.0001
    let slope = deriv(v(ocp_open))
    meas dc fb_balance when v(ocp_open)=$ocp_target
    meas dc gain find slope when v(ocp_open)=$ocp_target
    let open_offset_mv = 1000*(fb_balance - 1.2)
    echo "open_fb_offset_mv_$label = $&open_offset_mv"
    echo "open_gain_$label = $&gain"
    let next = $case + 1
    set case = "$&next"
  end
end
.endc

.end
