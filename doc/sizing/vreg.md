# Sizing of vreg

Written by `pomgen size design/vreg.toml --tables build/tables --out build/sizing`, which `make` runs after the device tables; `make refresh` copies it to doc/sizing/. Every figure below comes from the tables or from the ngspice runs named beside it, whose decks and logs stay in build/sizing/runs.

## Design

The regulation loop of vreg is a current-mirror OTA (vreg_pair, vreg_mirror, vreg_sink) that drives the NMOS transconductor M5. M5 feeds the diode MD, which mirrors into the pass device at the ratio N. The divider of identical res_xhigh_po segments sets FB at VREF when VOUT is 1.8 V, and CFF lies across its upper part. The bias cell holds its resistor RB at VREF with a small OTA that drives the PMOS device MPR, and a copy of that current reaches the tail through the NMOS diode on NB. A resistor from VIN into NB starts the cell.

| cell | device | kind | finger W (um) | fingers | L (um) | W (um) | gate area (um2) |
|---|---|---|---|---|---|---|---|
| vreg_pass | mpass | pfet_g5v0d10v5 | 20.0 | 50 | 0.500 | 1000 | 500 |
| vreg_stage2 | m5 | nfet_g5v0d10v5 | 6.17 | 1 | 0.750 | 6.17 | 4.63 |
| vreg_stage2 | md | pfet_g5v0d10v5 | 10.0 | 1 | 0.500 | 10.0 | 5.00 |
| vreg_pair | mref | nfet_g5v0d10v5 | 8.65 | 4 | 2.00 | 34.6 | 69.2 |
| vreg_pair | mfb | nfet_g5v0d10v5 | 8.65 | 4 | 2.00 | 34.6 | 69.2 |
| vreg_mirror | mdref | pfet_g5v0d10v5 | 2.94 | 4 | 4.00 | 11.8 | 47.1 |
| vreg_mirror | mdfb | pfet_g5v0d10v5 | 2.94 | 4 | 4.00 | 11.8 | 47.1 |
| vreg_mirror | moref | pfet_g5v0d10v5 | 2.94 | 4 | 4.00 | 11.8 | 47.1 |
| vreg_mirror | mofb | pfet_g5v0d10v5 | 2.94 | 4 | 4.00 | 11.8 | 47.1 |
| vreg_sink | msinkd | nfet_g5v0d10v5 | 15.4 | 1 | 0.750 | 15.4 | 11.5 |
| vreg_sink | msinko | nfet_g5v0d10v5 | 15.4 | 1 | 0.750 | 15.4 | 11.5 |
| vreg_sink | mtail | nfet_g5v0d10v5 | 2.00 | 36 | 2.00 | 72.0 | 144 |
| vreg_bias | mpr | pfet_g5v0d10v5 | 2.00 | 1 | 2.00 | 2.00 | 4.00 |
| vreg_bias | mpn | pfet_g5v0d10v5 | 2.00 | 1 | 2.00 | 2.00 | 4.00 |
| vreg_bias | mla | pfet_g5v0d10v5 | 2.00 | 1 | 2.00 | 2.00 | 4.00 |
| vreg_bias | mlb | pfet_g5v0d10v5 | 2.00 | 1 | 2.00 | 2.00 | 4.00 |
| vreg_bias | mnb | nfet_g5v0d10v5 | 2.00 | 6 | 2.00 | 12.0 | 24.0 |
| vreg_bias | mbt | nfet_g5v0d10v5 | 2.00 | 6 | 2.00 | 12.0 | 24.0 |
| vreg_bias | mba | nfet_g5v0d10v5 | 2.00 | 1 | 2.00 | 2.00 | 4.00 |
| vreg_bias | mbb | nfet_g5v0d10v5 | 2.00 | 1 | 2.00 | 2.00 | 4.00 |

| cell | resistor | kind | W (um) | L (um) | segments | total at tt (kOhm) |
|---|---|---|---|---|---|---|
| vreg_divider | rdiv | res_xhigh_po | 1.41 | 25.4 | 6 | 225 |
| vreg_bias | rb | res_xhigh_po | 1.41 | 81.2 | 4 | 480 |
| vreg_bias | rstart | res_xhigh_po | 0.350 | 400 | 5 | 1.48e4 |

CFF (vreg_cff) is one cap_mim_m3_1 plate of 53.0 by 53.0 um, 5.65 pF at the typical corner.

The pass device was sized at sf_hot, where the tables give the least drive at dropout.

## Equation log

The equations in the order the sizing worked them. A source names the device table with its section, temperature and geometry, the specification row, the design choice in design/vreg.toml, or the ngspice run.

**1. pass device.** `VSG = VIN - V_gate,low`

| input | value | unit | source |
|---|---|---|---|
| VIN | 2.70 | V | spec: dropout at.vdd |
| V_gate,low | 0.500 | V | design: sizing.pass.gate_low_v |

Result: VSG_pass,dropout = 2.20 V.

**2. pass device.** `least ID/W over the corners at VSG_pass,dropout`

| input | value | unit | source |
|---|---|---|---|
| ID/W at tt | 49.0 | uA/um | tables: pfet_g5v0d10v5 tt 27 C, L 0.5 um, W 20 um at VSD 0.90 V |
| ID/W at ss_cold | 47.8 | uA/um | tables: pfet_g5v0d10v5 ss -40 C, L 0.5 um, W 20 um at VSD 0.90 V |
| ID/W at ss_hot | 41.4 | uA/um | tables: pfet_g5v0d10v5 ss 125 C, L 0.5 um, W 20 um at VSD 0.90 V |
| ID/W at ff_cold | 58.6 | uA/um | tables: pfet_g5v0d10v5 ff -40 C, L 0.5 um, W 20 um at VSD 0.90 V |
| ID/W at ff_hot | 49.5 | uA/um | tables: pfet_g5v0d10v5 ff 125 C, L 0.5 um, W 20 um at VSD 0.90 V |
| ID/W at fs_cold | 60.2 | uA/um | tables: pfet_g5v0d10v5 fs -40 C, L 0.5 um, W 20 um at VSD 0.90 V |
| ID/W at sf_hot | 40.6 | uA/um | tables: pfet_g5v0d10v5 sf 125 C, L 0.5 um, W 20 um at VSD 0.90 V |

Result: ID/W_pass,min = 40.6 uA/um. sf_hot (sf 125 C) gives the least drive.

**3. pass device.** `W = k ILOAD / (ID/W)`

| input | value | unit | source |
|---|---|---|---|
| k | 2.00 |  | design: sizing.pass.width_factor |
| ILOAD | 20.0 | mA | spec: dropout at.iload |
| ID/W_pass,min | 40.6 | uA/um | pass device: least ID/W over the corners at VSG_pass,dropout |

Result: W_pass,needed = 984 um.

**4. pass device.** `fingers = ceil(W / W_finger)`

| input | value | unit | source |
|---|---|---|---|
| W_pass,needed | 984 | um | pass device: W = k ILOAD / (ID/W) |
| W_finger | 20.0 | um | design: sizing.pass.finger_width_um |

Result: fingers_pass = 50.0.

**5. second stage.** `W_MD = W_pass / N`

| input | value | unit | source |
|---|---|---|---|
| W_pass | 1000 | um | pass device |
| N | 100 |  | design: sizing.second_stage.ratio |

Result: W_MD = 10.0 um.

**6. second stage.** `I_MD = W_MD ID/W(VSG) where the pass device carries ILOAD + I_div`

| input | value | unit | source |
|---|---|---|---|
| ILOAD | 20.0 | mA | spec: dropout at.iload |
| I_div | 8.00 | uA | design: sizing.divider.current_a |
| VSG | 1.57 | V | tables: pfet_g5v0d10v5 tt 27 C, L 0.5 um, W 20 um |
| ID/W | 17.8 | uA/um | tables: pfet_g5v0d10v5 tt 27 C, L 0.5 um, W 10 um |

Result: I_MD,full = 2.00e-4 A.

**7. second stage.** `W_M5 = I_MD / (ID/W at gm/ID)`

| input | value | unit | source |
|---|---|---|---|
| I_MD,full | 2.00e-4 | A | second stage: I_MD = W_MD ID/W(VSG) where the pass device carries ILOAD + I_div |
| gm/ID | 2.50 | 1/V | design: sizing.second_stage.m5_gm_id |
| ID/W | 32.5 | uA/um | tables: nfet_g5v0d10v5 tt 27 C, L 0.75 um, W 10 um |

Result: W_M5 = 6.17 um.

**8. second stage.** `saturation margin of M5 at dropout, least`

| input | value | unit | source |
|---|---|---|---|
| VDS - (VGS - VT) of M5 at tt | 0.376 | V | pass gate 1.070 V, I_MD 2.325e-4 A, VGS 1.521 V; tables: nfet_g5v0d10v5 tt 27 C, L 0.75 um, W 6.17 um |
| VDS - (VGS - VT) of M5 at ss_cold | 0.384 | V | pass gate 0.972 V, I_MD 2.335e-4 A, VGS 1.534 V; tables: nfet_g5v0d10v5 ss -40 C, L 0.75 um, W 6.17 um |
| VDS - (VGS - VT) of M5 at ss_hot | 0.151 | V | pass gate 1.052 V, I_MD 2.318e-4 A, VGS 1.651 V; tables: nfet_g5v0d10v5 ss 125 C, L 0.75 um, W 6.17 um |
| VDS - (VGS - VT) of M5 at ff_cold | 0.545 | V | pass gate 1.107 V, I_MD 2.352e-4 A, VGS 1.428 V; tables: nfet_g5v0d10v5 ff -40 C, L 0.75 um, W 6.17 um |
| VDS - (VGS - VT) of M5 at ff_hot | 0.357 | V | pass gate 1.203 V, I_MD 2.300e-4 A, VGS 1.516 V; tables: nfet_g5v0d10v5 ff 125 C, L 0.75 um, W 6.17 um |
| VDS - (VGS - VT) of M5 at fs_cold | 0.574 | V | pass gate 1.143 V, I_MD 2.320e-4 A, VGS 1.566 V; tables: nfet_g5v0d10v5 fs -40 C, L 0.75 um, W 6.17 um |
| VDS - (VGS - VT) of M5 at sf_hot | 0.138 | V | pass gate 1.020 V, I_MD 2.342e-4 A, VGS 1.502 V; tables: nfet_g5v0d10v5 sf 125 C, L 0.75 um, W 6.17 um |

Result: M5 margin,dropout = 0.138 V. sf_hot (sf 125 C) leaves M5 the least.

**9. bias cell.** `R_B = VREF / I_B`

| input | value | unit | source |
|---|---|---|---|
| VREF | 1.20 | V | design: sizing.vref_v |
| I_B | 2.50 | uA | design: sizing.bias.current_a |

Result: R_B = 4.80e5 Ohm.

**10. bias cell.** `L_seg = (R_B / n - 2 R_end) W / R_sheet`

| input | value | unit | source |
|---|---|---|---|
| R_B | 4.80e5 | Ohm | bias cell: R_B = VREF / I_B |
| n | 4.00 |  | design: sizing.bias.segments |
| R_end | 24.2 | Ohm | tables: res_xhigh_po tt 27 C |
| W | 1.41 | um | design: sizing.bias.width_um |
| R_sheet | 2080 | Ohm/sq | tables: res_xhigh_po tt 27 C |

Result: L_B,segment = 81.2 um.

**11. bias cell.** `V_PB = VIN - VSG_pr(I_B), least`

| input | value | unit | source |
|---|---|---|---|
| VSG_pr at tt | 1.31 | V | tables: pfet_g5v0d10v5 tt 27 C, L 2 um, W 2 um |
| VSG_pr at ss_cold | 1.44 | V | tables: pfet_g5v0d10v5 ss -40 C, L 2 um, W 2 um |
| VSG_pr at ss_hot | 1.25 | V | tables: pfet_g5v0d10v5 ss 125 C, L 2 um, W 2 um |
| VSG_pr at ff_cold | 1.34 | V | tables: pfet_g5v0d10v5 ff -40 C, L 2 um, W 2 um |
| VSG_pr at ff_hot | 1.14 | V | tables: pfet_g5v0d10v5 ff 125 C, L 2 um, W 2 um |
| VSG_pr at fs_cold | 1.30 | V | tables: pfet_g5v0d10v5 fs -40 C, L 2 um, W 2 um |
| VSG_pr at sf_hot | 1.28 | V | tables: pfet_g5v0d10v5 sf 125 C, L 2 um, W 2 um |
| VIN | 2.70 | V | spec: dropout at.vdd |

Result: V_PB,min = 1.26 V. ss_cold (ss -40 C) needs the largest VSG.

**12. bias cell.** `R_start = n (R_sheet L / W + 2 R_end)`

| input | value | unit | source |
|---|---|---|---|
| n | 5.00 |  | design: sizing.bias.start_segments |
| L | 400 | um | design: sizing.bias.start_length_um |
| W | 0.350 | um | design: sizing.bias.start_width_um, tables res_xhigh_po tt |

Result: R_start = 1.48e7 Ohm.

**13. divider.** `R_total = VOUT / I_div`

| input | value | unit | source |
|---|---|---|---|
| VOUT | 1.80 | V | spec: centre of vout_low.min and vout_high.max |
| I_div | 8.00 | uA | design: sizing.divider.current_a |

Result: R_div = 2.25e5 Ohm.

**14. divider.** `L_seg = (R_total / n - 2 R_end) W / R_sheet`

| input | value | unit | source |
|---|---|---|---|
| R_div | 2.25e5 | Ohm | divider: R_total = VOUT / I_div |
| n | 6.00 |  | design: sizing.divider segments |
| R_end | 24.2 | Ohm | tables: res_xhigh_po tt 27 C, W 1.41 um |
| W | 1.41 | um | design: sizing.divider.width_um |
| R_sheet | 2080 | Ohm/sq | tables: res_xhigh_po tt 27 C, W 1.41 um |

Result: L_div,segment = 25.4 um.

**15. divider.** `3 sigma_VOUT = 3 VOUT sigma_r sqrt(n_u + n_u^2 / n_d) / (n_u + n_d)`

| input | value | unit | source |
|---|---|---|---|
| A_r | 4.65 | % um | mismatch fit of res_xhigh_po (mismatch) |
| W L | 35.8 | um2 | segment |
| sigma_r | 0.777 | % | A_r / sqrt(W L) |
| n_u | 2.00 |  | design: sizing.divider.upper_segments |
| n_d | 4.00 |  | design: sizing.divider.lower_segments |

Result: 3sigma_VOUT,divider = 12.1 mV.

**16. first stage.** `I_M5(rest) = I_MD at the VSG that carries I_rest + I_div in the pass device`

| input | value | unit | source |
|---|---|---|---|
| I_rest | 0.300 | mA | design: sizing.second_stage.rest_load_a |
| I_div | 8.00 | uA | divider at the typical corner |
| VSG | 0.964 | V | tables: pfet_g5v0d10v5 tt 27 C, L 0.5 um, W 20 um |

Result: I_M5,rest = 3.23e-6 A.

**17. first stage.** `I_tail = r I_B`

| input | value | unit | source |
|---|---|---|---|
| r | 6.00 |  | design: sizing.ota.tail_ratio |
| I_B | 2.50 | uA | bias cell at the typical corner |

Result: I_tail = 1.50e-5 A.

**18. first stage.** `W = max(I_half / (ID/W at gm/ID), A_min / L)`

| input | value | unit | source |
|---|---|---|---|
| I_half | 7.50 | uA | I_tail / 2 |
| gm/ID | 16.0 | 1/V | design: sizing.ota.pair_gm_id |
| ID/W | 0.217 | uA/um | tables: nfet_g5v0d10v5 tt 27 C, L 2 um, W 4 um |
| A_min | 40.0 | um2 | design: sizing.ota.min_area_um2 |
| L | 2.00 | um | design: sizing.ota.pair_length_um |

Result: W_pair = 34.6 um.

**19. first stage.** `W = max(I_half / (ID/W at gm/ID), A_min / L)`

| input | value | unit | source |
|---|---|---|---|
| I_half | 7.50 | uA | I_tail / 2 |
| gm/ID | 5.00 | 1/V | design: sizing.ota.mirror_gm_id |
| ID/W | 0.637 | uA/um | tables: pfet_g5v0d10v5 tt 27 C, L 4 um, W 4 um |
| A_min | 40.0 | um2 | design: sizing.ota.min_area_um2 |
| L | 4.00 | um | design: sizing.ota.mirror_length_um |

Result: W_mirror = 11.8 um.

**20. first stage.** `V_TAIL = VREF - VGS_pair(I_half, source at V_TAIL), least`

| input | value | unit | source |
|---|---|---|---|
| V_TAIL at tt | 0.247 | V | tables: nfet_g5v0d10v5 tt 27 C, L 2 um, W 8.65 um |
| V_TAIL at ss_cold | 0.176 | V | tables: nfet_g5v0d10v5 ss -40 C, L 2 um, W 8.65 um |
| V_TAIL at ss_hot | 0.316 | V | tables: nfet_g5v0d10v5 ss 125 C, L 2 um, W 8.65 um |
| V_TAIL at ff_cold | 0.204 | V | tables: nfet_g5v0d10v5 ff -40 C, L 2 um, W 8.65 um |
| V_TAIL at ff_hot | 0.338 | V | tables: nfet_g5v0d10v5 ff 125 C, L 2 um, W 8.65 um |
| V_TAIL at fs_cold | 0.153 | V | tables: nfet_g5v0d10v5 fs -40 C, L 2 um, W 8.65 um |
| V_TAIL at sf_hot | 0.361 | V | tables: nfet_g5v0d10v5 sf 125 C, L 2 um, W 8.65 um |

Result: V_TAIL,min = 0.153 V. fs_cold (fs -40 C) leaves the least headroom.

**21. first stage.** `gm/ID_tail = 2 / (V_TAIL,min - margin)`

| input | value | unit | source |
|---|---|---|---|
| V_TAIL,min | 0.153 | V | first stage: V_TAIL = VREF - VGS_pair(I_half, source at V_TAIL), least |
| margin | 0.0500 | V | design: sizing.ota.headroom_margin_v |

Result: gm/ID_tail = 19.5 1/V.

**22. first stage.** `fingers of the NB diode = ceil(I_B / (ID/W W_finger))`

| input | value | unit | source |
|---|---|---|---|
| I_B | 2.17 | uA | bias cell at fs_cold |
| ID/W | 0.192 | uA/um | tables: nfet_g5v0d10v5 fs -40 C, L 2 um, W 2 um |
| W_finger | 2.00 | um | design: sizing.bias.nmos_finger_width_um |

Result: fingers_NB = 6.00.

**23. first stage.** `W_sink = I_half / (ID/W at VGS_M5(rest))`

| input | value | unit | source |
|---|---|---|---|
| I_half | 7.50 | uA | I_tail / 2 |
| VGS_M5(rest) | 0.835 | V | tables: nfet_g5v0d10v5 tt 27 C, L 0.75 um, W 6.17 um |
| ID/W | 0.488 | uA/um | tables: nfet_g5v0d10v5 tt 27 C, L 0.75 um, W 4 um |

Result: W_sink = 15.4 um.

**24. CFF.** `f_u = beta A1 (gm5/gmD) gm_pass / (2 pi C_out), solved for |T| = 1 with every pole`

| input | value | unit | source |
|---|---|---|---|
| beta | 0.667 |  | divider |
| A1 | 110 |  | tables at tt |
| gm5/gmD | 1.03 |  | tables at tt |
| gm_pass | 50.8 | mS | tables at tt |
| C_out | 1.00 | uF | spec: dropout at.cload |
| C1 | 30.1 | fF | run capacitance_tt_full, at the first-stage pole |
| C_gate | 1.34 | pF | run capacitance_tt_full, at the gate pole |

Result: f_u,no CFF = 5.63e5 Hz.

**25. CFF.** `f_z = f_u / k`

| input | value | unit | source |
|---|---|---|---|
| f_u | 5.63e5 | Hz | loop model at the typical corner, 20 mA, nominal capacitor, without CFF |
| k | 1.50 |  | design: sizing.cff.zero_ratio |

Result: f_z = 3.75e5 Hz.

**26. CFF.** `C_FF = 1 / (2 pi R_upper f_z)`

| input | value | unit | source |
|---|---|---|---|
| R_upper | 7.50e4 | Ohm | divider at the typical corner |
| f_z | 3.75e5 | Hz | CFF: f_z = f_u / k |

Result: C_FF = 5.65e-12 F.

**27. CFF.** `s = (-4 C_p + sqrt(16 C_p^2 + 4 C_a C_FF)) / (2 C_a)`

| input | value | unit | source |
|---|---|---|---|
| C_FF | 5.65e-12 | F | CFF: C_FF = 1 / (2 pi R_upper f_z) |
| C_a | 2.00 | fF/um2 | tables: cap_mim_m3_1 tt 27 C |
| C_p | 0.151 | fF/um | tables: cap_mim_m3_1 tt 27 C |

Result: s_CFF = 53.0 um.

**28. first stage.** `3 sigma_VOUT = 3 sqrt(s_pair^2 + 2 (k_p s_mirror)^2 + (k_n s_sink)^2) / beta`

| input | value | unit | source |
|---|---|---|---|
| A_n | 8.37 | mV um | mismatch fit of nfet_g5v0d10v5 |
| A_p | 13.2 | mV um | mismatch fit of pfet_g5v0d10v5 |
| s_pair | 1.42 | mV | sqrt(2) A_n / sqrt(W L) of the pair |
| s_mirror | 2.73 | mV | sqrt(2) A_p / sqrt(W L) of each PMOS mirror |
| s_sink | 3.49 | mV | sqrt(2) A_n / sqrt(W L) of the sink mirror |
| k_p | 0.304 |  | gm/ID of the mirror over that of the pair, typical corner |
| k_n | 1.08 |  | gm/ID of the sink over that of the pair, typical corner |
| beta | 0.667 |  | divider |

Result: 3sigma_VOUT,ota = 18.8 mV.

**29. first stage.** `|VOUT - VREF / beta| over corners, inputs and loads, with the input offset from the balance of OUT, largest`

| input | value | unit | source |
|---|---|---|---|
| VOUT error at tt, 2.7 V, 0 mA | 4.20 | mV | A1 65, gate of M5 0.631 V against the sink's rest 0.843 V |
| VOUT error at tt, 2.7 V, 20 mA | -10.9 | mV | A1 111, gate of M5 1.514 V against the sink's rest 0.843 V |
| VOUT error at tt, 5.5 V, 0 mA | 7.01 | mV | A1 53, gate of M5 0.536 V against the sink's rest 0.864 V |
| VOUT error at tt, 5.5 V, 20 mA | -7.35 | mV | A1 95, gate of M5 1.274 V against the sink's rest 0.864 V |
| VOUT error at ss_cold, 2.7 V, 0 mA | 2.36 | mV | A1 88, gate of M5 0.800 V against the sink's rest 0.957 V |
| VOUT error at ss_cold, 2.7 V, 20 mA | -7.78 | mV | A1 127, gate of M5 1.531 V against the sink's rest 0.957 V |
| VOUT error at ss_cold, 5.5 V, 0 mA | 3.88 | mV | A1 79, gate of M5 0.719 V against the sink's rest 0.969 V |
| VOUT error at ss_cold, 5.5 V, 20 mA | -5.17 | mV | A1 116, gate of M5 1.336 V against the sink's rest 0.969 V |
| VOUT error at ss_hot, 2.7 V, 0 mA | 7.57 | mV | A1 46, gate of M5 0.467 V against the sink's rest 0.755 V |
| VOUT error at ss_hot, 2.7 V, 20 mA | -16.2 | mV | A1 101, gate of M5 1.634 V against the sink's rest 0.755 V |
| VOUT error at ss_hot, 5.5 V, 0 mA | 12.5 | mV | A1 34, gate of M5 0.366 V against the sink's rest 0.788 V |
| VOUT error at ss_hot, 5.5 V, 20 mA | -11.2 | mV | A1 87, gate of M5 1.325 V against the sink's rest 0.788 V |
| VOUT error at ff_cold, 2.7 V, 0 mA | 2.74 | mV | A1 77, gate of M5 0.729 V against the sink's rest 0.891 V |
| VOUT error at ff_cold, 2.7 V, 20 mA | -8.10 | mV | A1 114, gate of M5 1.424 V against the sink's rest 0.891 V |
| VOUT error at ff_cold, 5.5 V, 0 mA | 4.66 | mV | A1 67, gate of M5 0.637 V against the sink's rest 0.905 V |
| VOUT error at ff_cold, 5.5 V, 20 mA | -5.22 | mV | A1 101, gate of M5 1.223 V against the sink's rest 0.905 V |
| VOUT error at ff_hot, 2.7 V, 0 mA | 9.56 | mV | A1 35, gate of M5 0.398 V against the sink's rest 0.697 V |
| VOUT error at ff_hot, 2.7 V, 20 mA | -17.3 | mV | A1 88, gate of M5 1.499 V against the sink's rest 0.697 V |
| VOUT error at ff_hot, 5.5 V, 0 mA | 16.5 | mV | A1 24, gate of M5 0.286 V against the sink's rest 0.733 V |
| VOUT error at ff_hot, 5.5 V, 20 mA | -11.8 | mV | A1 73, gate of M5 1.192 V against the sink's rest 0.733 V |
| VOUT error at fs_cold, 2.7 V, 0 mA | 2.39 | mV | A1 87, gate of M5 0.846 V against the sink's rest 1.004 V |
| VOUT error at fs_cold, 2.7 V, 20 mA | -7.89 | mV | A1 121, gate of M5 1.562 V against the sink's rest 1.004 V |
| VOUT error at fs_cold, 5.5 V, 0 mA | 3.90 | mV | A1 79, gate of M5 0.760 V against the sink's rest 1.015 V |
| VOUT error at fs_cold, 5.5 V, 20 mA | -5.09 | mV | A1 113, gate of M5 1.366 V against the sink's rest 1.015 V |
| VOUT error at sf_hot, 2.7 V, 0 mA | 10.2 | mV | A1 32, gate of M5 0.356 V against the sink's rest 0.650 V |
| VOUT error at sf_hot, 2.7 V, 20 mA | -18.1 | mV | A1 89, gate of M5 1.484 V against the sink's rest 0.650 V |
| VOUT error at sf_hot, 5.5 V, 0 mA | 18.0 | mV | A1 20, gate of M5 0.251 V against the sink's rest 0.689 V |
| VOUT error at sf_hot, 5.5 V, 20 mA | -12.7 | mV | A1 72, gate of M5 1.172 V against the sink's rest 0.689 V |

Result: static error = 18.1 mV. sf_hot (sf 125 C) at 2.7 V and 20 mA has the largest.

**30. first stage.** `1 / (2 pi Rout C1) over f_u at full load and the least capacitor, least`

| input | value | unit | source |
|---|---|---|---|
| p1 / f_u at tt | 5.72 |  | p1 6.494e6 Hz, f_u 1.136e6 Hz, C1 from run capacitance_tt_full |
| p1 / f_u at ss_cold | 4.36 |  | p1 5.828e6 Hz, f_u 1.338e6 Hz, C1 from run capacitance_ss_cold_full |
| p1 / f_u at ss_hot | 7.73 |  | p1 4.791e6 Hz, f_u 6.197e5 Hz, C1 from run capacitance_ss_hot_full |
| p1 / f_u at ff_cold | 7.74 |  | p1 1.215e7 Hz, f_u 1.570e6 Hz, C1 from run capacitance_ff_cold_full |
| p1 / f_u at ff_hot | 17.0 |  | p1 1.199e7 Hz, f_u 7.062e5 Hz, C1 from run capacitance_ff_hot_full |
| p1 / f_u at fs_cold | 4.47 |  | p1 5.919e6 Hz, f_u 1.324e6 Hz, C1 from run capacitance_fs_cold_full |
| p1 / f_u at sf_hot | 18.4 |  | p1 1.249e7 Hz, f_u 6.779e5 Hz, C1 from run capacitance_sf_hot_full |

Result: p1 / f_u = 4.36. ss_cold (ss -40 C) brings the first-stage pole closest to f_u.

## Predicted and measured

A figure holds when the predicted and measured values differ by no more than the larger of its kind's share of the measurement and its floor.

| kind | share | floor |
|---|---|---|
| voltage | 0 % | 0.00500 V |
| error | 30.0 % | 1.50 mV |
| gain | 30.0 % | 0  |
| frequency | 30.0 % | 0 Hz |
| phase | 0 % | 6.00 deg |
| current | 15.0 % | 0 uA |
| sigma | 35.0 % | 0 mV |

| figure | corner | condition | predicted | measured | difference | allowed | result | catches x2 | run |
|---|---|---|---|---|---|---|---|---|---|
| static error | tt | 2.7 V, 0 mA | 4.20 mV | 4.03 mV | 0.167 | 1.50 | holds | yes | dc_tt, sweep 0 |
| static error | tt | 2.7 V, 20 mA | -10.9 mV | -11.2 mV | 0.377 | 3.37 | holds | yes | dc_tt, sweep 1 |
| static error | tt | 5.5 V, 0 mA | 7.01 mV | 7.59 mV | -0.580 | 2.28 | holds | yes | dc_tt, sweep 2 |
| static error | tt | 5.5 V, 20 mA | -7.35 mV | -8.43 mV | 1.08 | 2.53 | holds | yes | dc_tt, sweep 3 |
| quiescent current | tt | 3.3 V, 0 mA | 49.9 uA | 47.8 uA | 2.05 | 7.17 | holds | yes | dc_tt, sweep 4 |
| NB diode current | tt (tt) | 3.3 V, 0 mA | 2.80 uA | 2.79 uA | 0.00785 | 0.418 | holds | yes | dc_tt, sweep 4 |
| tail current | tt (tt) | 3.3 V, 0 mA | 16.8 uA | 15.8 uA | 0.983 | 2.37 | holds | yes | dc_tt, sweep 4 |
| static error | ss_hot | 2.7 V, 0 mA | 7.57 mV | 7.48 mV | 0.0828 | 2.24 | holds | yes | dc_ss_hot, sweep 0 |
| NB diode current | ss_hot (hh) | 2.7 V, 0 mA | 2.32 uA | 2.32 uA | 0.00176 | 0.348 | holds | yes | dc_ss_hot, sweep 0 |
| tail current | ss_hot (hh) | 2.7 V, 0 mA | 13.9 uA | 13.4 uA | 0.504 | 2.02 | holds | yes | dc_ss_hot, sweep 0 |
| static error | ss_hot | 2.7 V, 20 mA | -16.2 mV | -16.4 mV | 0.245 | 4.92 | holds | yes | dc_ss_hot, sweep 1 |
| static error | ss_hot | 5.5 V, 0 mA | 12.5 mV | 13.8 mV | -1.26 | 4.14 | holds | yes | dc_ss_hot, sweep 2 |
| static error | ss_hot | 5.5 V, 20 mA | -11.2 mV | -12.5 mV | 1.29 | 3.75 | holds | yes | dc_ss_hot, sweep 3 |
| NB diode current | ff_cold (ll) | 5.5 V, 0 mA | 4.19 uA | 4.15 uA | 0.0420 | 0.622 | holds | yes | dc_ff_cold, sweep 2 |
| tail current | ff_cold (ll) | 5.5 V, 0 mA | 25.1 uA | 22.9 uA | 2.19 | 3.44 | holds | yes | dc_ff_cold, sweep 2 |
| quiescent current | ff_hot | 5.5 V, 0 mA | 81.7 uA | 78.3 uA | 3.40 | 11.8 | holds | yes | dc_ff_hot, sweep 2 |
| VOUT at dropout | sf_hot | 2.7 V, 20 mA | 1.78 V | 1.78 V | -4.57e-4 | 0.00500 | holds | yes | dc_sf_hot, sweep 1 |
| f_u | tt | 3.3 V, 0 mA, 0.680 uF | 1520 Hz | 1390 Hz | 128 | 417 | holds | yes | ac_tt_none, ac 0 |
| phase margin | tt | 3.3 V, 0 mA, 0.680 uF | 89.8 deg | 89.8 deg | 0.00469 | 6.00 | holds | yes | ac_tt_none, ac 0 |
| A1 | tt | 3.3 V, 0 mA, 0.680 uF | 63.2  | 63.8  | -0.541 | 19.1 | holds | yes | ac_tt_none, ac 0 |
| first-stage pole | tt | 3.3 V, 0 mA, 0.680 uF | 1.19e7 Hz | 9.97e6 Hz | 1.90e6 | 2.99e6 | holds | yes | ac_tt_none, ac 0 |
| gate pole | tt | 3.3 V, 0 mA, 0.680 uF | 2.72e5 Hz | 2.48e5 Hz | 2.41e4 | 7.43e4 | holds | yes | ac_tt_none, ac 0 |
| A2, PG over OUT | tt | 3.3 V, 0 mA, 0.680 uF | 0.859  | 0.860  | -9.43e-4 | 0.258 | holds | yes | ac_tt_none, ac 0 |
| f_u | tt | 3.3 V, 0 mA, 2.20 uF | 469 Hz | 430 Hz | 39.6 | 129 | holds | yes | ac_tt_none, ac 1 |
| phase margin | tt | 3.3 V, 0 mA, 2.20 uF | 90.0 deg | 90.0 deg | -0.00303 | 6.00 | holds | yes | ac_tt_none, ac 1 |
| f_u | tt | 3.3 V, 20 mA, 0.680 uF | 1.14e6 Hz | 1.07e6 Hz | 7.00e4 | 3.20e5 | holds | yes | ac_tt_full, ac 0 |
| phase margin | tt | 3.3 V, 20 mA, 0.680 uF | 87.7 deg | 88.0 deg | -0.273 | 6.00 | holds | yes | ac_tt_full, ac 0 |
| A1 | tt | 3.3 V, 20 mA, 0.680 uF | 110  | 106  | 4.65 | 31.7 | holds | yes | ac_tt_full, ac 0 |
| first-stage pole | tt | 3.3 V, 20 mA, 0.680 uF | 6.49e6 Hz | 6.09e6 Hz | 4.01e5 | 1.83e6 | holds | yes | ac_tt_full, ac 0 |
| gate pole | tt | 3.3 V, 20 mA, 0.680 uF | 6.52e7 Hz | 6.56e7 Hz | -4.59e5 | 1.97e7 | holds | yes | ac_tt_full, ac 0 |
| A2, PG over OUT | tt | 3.3 V, 20 mA, 0.680 uF | 0.951  | 0.943  | 0.00789 | 0.283 | holds | yes | ac_tt_full, ac 0 |
| f_u | tt | 3.3 V, 20 mA, 2.20 uF | 2.86e5 Hz | 2.68e5 Hz | 1.89e4 | 8.03e4 | holds | yes | ac_tt_full, ac 1 |
| phase margin | tt | 3.3 V, 20 mA, 2.20 uF | 99.0 deg | 98.6 deg | 0.403 | 6.00 | holds | yes | ac_tt_full, ac 1 |
| f_u | tt | 3.3 V, 20 mA, 1.00 uF | 7.40e5 Hz | 6.91e5 Hz | 4.90e4 | 2.07e5 | holds | yes | ac_tt_full, ac 2 |
| phase margin | tt | 3.3 V, 20 mA, 1.00 uF | 94.2 deg | 94.4 deg | -0.211 | 6.00 | holds | yes | ac_tt_full, ac 2 |
| A1 | ss_hot | 2.7 V, 20 mA, 0.680 uF | 101  | 94.0  | 7.27 | 28.2 | holds | yes | ac_ss_hot_full, ac 0 |
| A1 | ss_hot | 2.7 V, 20 mA, 2.20 uF | 101  | 94.0  | 7.27 | 28.2 | holds | yes | ac_ss_hot_full, ac 1 |
| f_u | ff_cold | 5.5 V, 0 mA, 0.680 uF | 2380 Hz | 2110 Hz | 272 | 632 | holds | yes | ac_ff_cold_none, ac 0 |
| phase margin | ff_cold | 5.5 V, 0 mA, 0.680 uF | 89.2 deg | 89.2 deg | 0.0242 | 6.00 | holds | yes | ac_ff_cold_none, ac 0 |
| A1 | ff_cold | 5.5 V, 0 mA, 0.680 uF | 67.0  | 65.9  | 1.09 | 19.8 | holds | yes | ac_ff_cold_none, ac 0 |
| first-stage pole | ff_cold | 5.5 V, 0 mA, 0.680 uF | 1.92e7 Hz | 1.56e7 Hz | 3.65e6 | 4.67e6 | holds | yes | ac_ff_cold_none, ac 0 |
| gate pole | ff_cold | 5.5 V, 0 mA, 0.680 uF | 1.41e5 Hz | 1.24e5 Hz | 1.65e4 | 3.72e4 | holds | yes | ac_ff_cold_none, ac 0 |
| A2, PG over OUT | ff_cold | 5.5 V, 0 mA, 0.680 uF | 0.859  | 0.850  | 0.00989 | 0.255 | holds | yes | ac_ff_cold_none, ac 0 |
| f_u | ff_cold | 5.5 V, 0 mA, 2.20 uF | 735 Hz | 651 Hz | 84.1 | 195 | holds | yes | ac_ff_cold_none, ac 1 |
| phase margin | ff_cold | 5.5 V, 0 mA, 2.20 uF | 89.8 deg | 89.8 deg | 0.00259 | 6.00 | holds | yes | ac_ff_cold_none, ac 1 |
| f_u | ff_cold | 5.5 V, 20 mA, 0.680 uF | 1.57e6 Hz | 1.47e6 Hz | 1.00e5 | 4.41e5 | holds | yes | ac_ff_cold_full, ac 0 |
| phase margin | ff_cold | 5.5 V, 20 mA, 0.680 uF | 90.1 deg | 90.2 deg | -0.0398 | 6.00 | holds | yes | ac_ff_cold_full, ac 0 |
| A1 | ff_cold | 5.5 V, 20 mA, 0.680 uF | 101  | 102  | -1.44 | 30.7 | holds | yes | ac_ff_cold_full, ac 0 |
| first-stage pole | ff_cold | 5.5 V, 20 mA, 0.680 uF | 1.21e7 Hz | 1.02e7 Hz | 1.92e6 | 3.07e6 | holds | yes | ac_ff_cold_full, ac 0 |
| gate pole | ff_cold | 5.5 V, 20 mA, 0.680 uF | 7.04e7 Hz | 7.01e7 Hz | 3.33e5 | 2.10e7 | holds | yes | ac_ff_cold_full, ac 0 |
| A2, PG over OUT | ff_cold | 5.5 V, 20 mA, 0.680 uF | 1.03  | 0.998  | 0.0336 | 0.299 | holds | yes | ac_ff_cold_full, ac 0 |
| f_u | ff_cold | 5.5 V, 20 mA, 2.20 uF | 3.99e5 Hz | 3.69e5 Hz | 3.03e4 | 1.11e5 | holds | yes | ac_ff_cold_full, ac 1 |
| phase margin | ff_cold | 5.5 V, 20 mA, 2.20 uF | 101 deg | 99.8 deg | 1.19 | 6.00 | holds | yes | ac_ff_cold_full, ac 1 |
| 3 sigma output error from offset and divider | tt | 3.3 V, no load, 40 samples | 22.4 mV | 25.2 mV | -2.85 | 8.84 | holds | yes | mismatch |

A prediction taken at the wrong corner fails. Each figure predicted at the typical corner was held against the same figure measured at ff_cold, with the tolerance of its kind. These pairs fail, as they must:

- gate pole (3.3 V, 0 mA, 0.680 uF): 2.72e5 Hz predicted at tt against 1.24e5 Hz measured at ff_cold
- first-stage pole (3.3 V, 20 mA, 0.680 uF): 6.49e6 Hz predicted at tt against 1.02e7 Hz measured at ff_cold

These pairs pass, because the two corners lie closer than the tolerance for them:

- f_u (3.3 V, 0 mA, 0.680 uF): 1520 Hz predicted at tt against 2110 Hz measured at ff_cold
- phase margin (3.3 V, 0 mA, 0.680 uF): 89.8 deg predicted at tt against 89.2 deg measured at ff_cold
- A1 (3.3 V, 0 mA, 0.680 uF): 63.2 predicted at tt against 65.9 measured at ff_cold
- first-stage pole (3.3 V, 0 mA, 0.680 uF): 1.19e7 Hz predicted at tt against 1.56e7 Hz measured at ff_cold
- A2, PG over OUT (3.3 V, 0 mA, 0.680 uF): 0.859 predicted at tt against 0.850 measured at ff_cold
- f_u (3.3 V, 0 mA, 2.20 uF): 469 Hz predicted at tt against 651 Hz measured at ff_cold
- phase margin (3.3 V, 0 mA, 2.20 uF): 90.0 deg predicted at tt against 89.8 deg measured at ff_cold
- f_u (3.3 V, 20 mA, 0.680 uF): 1.14e6 Hz predicted at tt against 1.47e6 Hz measured at ff_cold
- phase margin (3.3 V, 20 mA, 0.680 uF): 87.7 deg predicted at tt against 90.2 deg measured at ff_cold
- A1 (3.3 V, 20 mA, 0.680 uF): 110 predicted at tt against 102 measured at ff_cold
- gate pole (3.3 V, 20 mA, 0.680 uF): 6.52e7 Hz predicted at tt against 7.01e7 Hz measured at ff_cold
- A2, PG over OUT (3.3 V, 20 mA, 0.680 uF): 0.951 predicted at tt against 0.998 measured at ff_cold
- f_u (3.3 V, 20 mA, 2.20 uF): 2.86e5 Hz predicted at tt against 3.69e5 Hz measured at ff_cold
- phase margin (3.3 V, 20 mA, 2.20 uF): 99.0 deg predicted at tt against 99.8 deg measured at ff_cold

## Hand check of f_u

- beta = 0.6667, A1 = 110.3, gm5 = 5.2192e-4 S, gmD = 5.0692e-4 S, gm_pass = 5.0812e-2 S, C_out = 1e-6 F (tables at tt; capacitances from run capacitance_tt_full)
- f_u = beta A1 (gm5/gmD) gm_pass / (2 pi C_out) = 0.6667 x 110.3 x 1.0296 x 5.0812e-2 / (2 pi x 1e-6) = 6.1205e5 Hz
- with the first-stage pole at 6.4935e6 Hz, the gate pole at 6.5160e7 Hz and CFF, |T| = 1 at 7.4015e5 Hz
- ngspice measured 6.9111e5 Hz (ac_tt_full, ac 2), -11.4 % from the equation alone

## VOUT at every corner

VOUT of the sized loop at every locked corner, with resistive loads and the output held near 1.8 V by a nodeset at the start of each operating point. The band of vout_low and vout_high is 1.746 to 1.854 V; these runs hold no mismatch.

| corner | VIN (V) | load (mA) | predicted (V) | measured (V) | band | run |
|---|---|---|---|---|---|---|
| tt | 2.70 | 0 | 1.8042 | 1.8040 | inside | dc_tt, sweep 0 |
| tt | 2.70 | 20.0 | 1.7891 | 1.7888 | inside | dc_tt, sweep 1 |
| tt | 5.50 | 0 | 1.8070 | 1.8076 | inside | dc_tt, sweep 2 |
| tt | 5.50 | 20.0 | 1.7926 | 1.7916 | inside | dc_tt, sweep 3 |
| tt | 3.30 | 0 | 1.8048 | 1.8046 | inside | dc_tt, sweep 4 |
| tt | 3.30 | 20.0 | 1.7905 | 1.7900 | inside | dc_tt, sweep 5 |
| ss_cold | 2.70 | 0 | 1.8024 | 1.8021 | inside | dc_ss_cold, sweep 0 |
| ss_cold | 2.70 | 20.0 | 1.7922 | 1.7921 | inside | dc_ss_cold, sweep 1 |
| ss_cold | 5.50 | 0 | 1.8039 | 1.8040 | inside | dc_ss_cold, sweep 2 |
| ss_cold | 5.50 | 20.0 | 1.7948 | 1.7940 | inside | dc_ss_cold, sweep 3 |
| ss_hot | 2.70 | 0 | 1.8076 | 1.8075 | inside | dc_ss_hot, sweep 0 |
| ss_hot | 2.70 | 20.0 | 1.7838 | 1.7836 | inside | dc_ss_hot, sweep 1 |
| ss_hot | 5.50 | 0 | 1.8125 | 1.8138 | inside | dc_ss_hot, sweep 2 |
| ss_hot | 5.50 | 20.0 | 1.7888 | 1.7875 | inside | dc_ss_hot, sweep 3 |
| ff_cold | 2.70 | 0 | 1.8027 | 1.8025 | inside | dc_ff_cold, sweep 0 |
| ff_cold | 2.70 | 20.0 | 1.7919 | 1.7916 | inside | dc_ff_cold, sweep 1 |
| ff_cold | 5.50 | 0 | 1.8047 | 1.8051 | inside | dc_ff_cold, sweep 2 |
| ff_cold | 5.50 | 20.0 | 1.7948 | 1.7939 | inside | dc_ff_cold, sweep 3 |
| ff_hot | 2.70 | 0 | 1.8096 | 1.8094 | inside | dc_ff_hot, sweep 0 |
| ff_hot | 2.70 | 20.0 | 1.7827 | 1.7827 | inside | dc_ff_hot, sweep 1 |
| ff_hot | 5.50 | 0 | 1.8165 | 1.8190 | inside | dc_ff_hot, sweep 2 |
| ff_hot | 5.50 | 20.0 | 1.7882 | 1.7872 | inside | dc_ff_hot, sweep 3 |
| fs_cold | 2.70 | 0 | 1.8024 | 1.8021 | inside | dc_fs_cold, sweep 0 |
| fs_cold | 2.70 | 20.0 | 1.7921 | 1.7920 | inside | dc_fs_cold, sweep 1 |
| fs_cold | 5.50 | 0 | 1.8039 | 1.8041 | inside | dc_fs_cold, sweep 2 |
| fs_cold | 5.50 | 20.0 | 1.7949 | 1.7941 | inside | dc_fs_cold, sweep 3 |
| sf_hot | 2.70 | 0 | 1.8102 | 1.8097 | inside | dc_sf_hot, sweep 0 |
| sf_hot | 2.70 | 20.0 | 1.7819 | 1.7823 | inside | dc_sf_hot, sweep 1 |
| sf_hot | 5.50 | 0 | 1.8180 | 1.8202 | inside | dc_sf_hot, sweep 2 |
| sf_hot | 5.50 | 20.0 | 1.7873 | 1.7866 | inside | dc_sf_hot, sweep 3 |

## Plots

Operating points of the typical corner at full load, from the run's device parameters, on the table curves at each device's length and finger width (source on the rail):

![NMOS operating points](vreg/operating-points-nmos.svg)

![PMOS operating points](vreg/operating-points-pmos.svg)

Loop gain from Tian's probe at the case of least measured phase margin, ss_cold, 2.7 V, 20 mA, 0.680 uF (ac_ss_cold_full, ac 0):

![loop gain magnitude](vreg/loop-gain-magnitude.svg)

![loop gain phase](vreg/loop-gain-phase.svg)
