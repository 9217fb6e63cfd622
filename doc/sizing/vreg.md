# Sizing of vreg

Written by `pomgen size design/vreg.toml --tables build/tables --out build/sizing`, which `make` runs after the device tables, and `make refresh` copies it to doc/sizing/. Every figure below comes from the tables or from the ngspice runs named beside it, whose decks and logs stay in build/sizing/runs.

## Design

The regulation loop of vreg is a current-mirror OTA (vreg_pair, vreg_mirror, vreg_sink) that drives the NMOS transconductor M5. M5 feeds the diode MD, which mirrors into the pass device at the ratio N. The divider of identical res_xhigh_po segments sets FB at VREF when VOUT is 1.8 V, and CFF lies across its upper part. The bias cell holds its resistor RB at VREF with a small OTA that drives the PMOS device MPR, and its copy MPN feeds the NMOS diode on NB, from which the tail mirrors. A MIM capacitor on the OTA's output PB is the slow pole of the bias cell's own loop.

The divider is drawn in res_xhigh_po, because the statement of work names a res_xhigh_po divider, and its sheet resistance of about 2 kOhm/sq keeps 225 kOhm to six short segments. RB is drawn in res_high_po, because the start-up current source will take the voltage across its source resistor R3, a res_high_po, from this bias current, and the start-up current then follows only the corner of R3. A bias resistor of another kind would add its own spread over the corners.

| cell | device | kind | finger W (um) | fingers | L (um) | W (um) | gate area (um2) |
|---|---|---|---|---|---|---|---|
| vreg_pass | mpass | pfet_g5v0d10v5 | 20.0 | 50 | 0.500 | 1000 | 500 |
| vreg_stage2 | m5 | nfet_g5v0d10v5 | 6.17 | 1 | 0.750 | 6.17 | 4.63 |
| vreg_stage2 | md | pfet_g5v0d10v5 | 10.0 | 1 | 0.500 | 10.0 | 5.00 |
| vreg_pair | mref | nfet_g5v0d10v5 | 9.36 | 4 | 2.00 | 37.4 | 74.8 |
| vreg_pair | mfb | nfet_g5v0d10v5 | 9.36 | 4 | 2.00 | 37.4 | 74.8 |
| vreg_mirror | mdref | pfet_g5v0d10v5 | 2.94 | 4 | 4.00 | 11.8 | 47.1 |
| vreg_mirror | mdfb | pfet_g5v0d10v5 | 2.94 | 4 | 4.00 | 11.8 | 47.1 |
| vreg_mirror | moref | pfet_g5v0d10v5 | 2.94 | 4 | 4.00 | 11.8 | 47.1 |
| vreg_mirror | mofb | pfet_g5v0d10v5 | 2.94 | 4 | 4.00 | 11.8 | 47.1 |
| vreg_sink | msinkd | nfet_g5v0d10v5 | 4.36 | 4 | 0.750 | 17.4 | 13.1 |
| vreg_sink | msinko | nfet_g5v0d10v5 | 4.36 | 4 | 0.750 | 17.4 | 13.1 |
| vreg_sink | mtail | nfet_g5v0d10v5 | 2.00 | 36 | 2.00 | 72.0 | 144 |
| vreg_bias | mpr | pfet_g5v0d10v5 | 0.500 | 4 | 4.00 | 2.00 | 8.00 |
| vreg_bias | mpn | pfet_g5v0d10v5 | 0.500 | 4 | 4.00 | 2.00 | 8.00 |
| vreg_bias | mla | pfet_g5v0d10v5 | 0.500 | 4 | 2.00 | 2.00 | 4.00 |
| vreg_bias | mlb | pfet_g5v0d10v5 | 0.500 | 4 | 2.00 | 2.00 | 4.00 |
| vreg_bias | mnb | nfet_g5v0d10v5 | 2.00 | 6 | 2.00 | 12.0 | 24.0 |
| vreg_bias | mbt | nfet_g5v0d10v5 | 2.00 | 1 | 2.00 | 2.00 | 4.00 |
| vreg_bias | mba | nfet_g5v0d10v5 | 0.500 | 4 | 2.00 | 2.00 | 4.00 |
| vreg_bias | mbb | nfet_g5v0d10v5 | 0.500 | 4 | 2.00 | 2.00 | 4.00 |

| cell | resistor | kind | W (um) | L (um) | segments | total at tt (kOhm) |
|---|---|---|---|---|---|---|
| vreg_divider | rdiv | res_xhigh_po | 1.41 | 25.4 | 6 | 225 |
| vreg_bias | rb | res_high_po | 1.41 | 129 | 16 | 480 |
| vreg_bias | rstart | res_xhigh_po | 0.350 | 100 | 20 | 1.47e4 |

CFF (cff in vreg_cff) is sized as one cap_mim_m3_1 plate of 54.3 by 54.3 um, 5.92 pF at the typical corner.
The bias cell's capacitor on PB (cpb in vreg_cpb) is sized as one cap_mim_m3_1 plate of 34.5 by 34.5 um, 2.41 pF at the typical corner.

The pass device was sized at sf_hot, where the tables give the least drive at dropout.

## Pass device wiring

vreg_pass carries 20.0 mA, the load of the dropout row, in 50 fingers of two rows, 0.400 mA a finger. A source or drain region between two fingers collects two fingers' current, which leaves its metal 1 strap through vias to a metal 2 pad and via2 cuts to metal 3. A row's metal 3 band collects the row's current, and a trunk the whole current to its pin. A strap is drawn in steps, each as wide as the current that crosses it needs, with the region's current taken to enter evenly through the strap's mcons and to leave only through its vias, and the table gives the step with the least margin. The least drawn of each is read from the drawn cell.

The kit gives its current limits only in the tech LEF of its standard cells (libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef, DCCURRENTDENSITY AVERAGE), as average currents at a junction temperature of 90 C, and none for licon and li1. The wiring is drawn to these limits derated to 125 C, which covers the hottest corner at 125 C, for the same lifetime by Black's equation: J(125 C) / J(90 C) = exp(-(Ea / (n k)) (1 / T(90 C) - 1 / T(125 C))) = 0.2825. The activation energy Ea = 0.9 eV and the current exponent n = 2 are the project's assumptions, not the kit's, and the derated limit is rounded down to the microampere.

| layer | wire or cuts | current (mA) | drawn | least allowed | kit's limit at 90 C | limit held at 125 C |
|---|---|---|---|---|---|---|
| licon | cuts on a source or drain region | 0.800 | 58 cuts |  | none in the kit |  |
| li1 | strap over a source or drain region | 0.800 | 0.170 um |  | none in the kit |  |
| mcon | cuts on a source or drain strap | 0.800 | 54 cuts | 8 cuts | 0.360 mA per cut (mcon DCCURRENTDENSITY AVERAGE) | 0.101 mA per cut |
| met1 | strap step with the least margin | 0.489 | 0.620 um | 0.619 um | 2.80 mA per um (met1 DCCURRENTDENSITY AVERAGE) | 0.790 mA per um |
| via | cuts from a strap to its pad | 0.800 | 12 cuts | 10 cuts | 0.290 mA per cut (via DCCURRENTDENSITY AVERAGE) | 0.0810 mA per cut |
| met2 | pad from a strap's vias to its via2 cuts | 0.800 | 1.020 um | 1.013 um | 2.80 mA per um (met2 DCCURRENTDENSITY AVERAGE) | 0.790 mA per um |
| via2 | cuts from a pad to its band | 0.800 | 6 cuts | 6 cuts | 0.480 mA per cut (via2 DCCURRENTDENSITY AVERAGE) | 0.135 mA per cut |
| met3 | band over one row's sources or drains | 10.0 | 5.210 um | 5.209 um | 6.80 mA per um (met3 DCCURRENTDENSITY AVERAGE) | 1.92 mA per um |
| met3 | trunk to the pin | 20.0 | 10.420 um | 10.417 um | 6.80 mA per um (met3 DCCURRENTDENSITY AVERAGE) | 1.92 mA per um |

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
| n | 16.0 |  | design: sizing.bias.segments |
| R_end | 139 | Ohm | tables: res_high_po tt 27 C |
| W | 1.41 | um | design: sizing.bias.width_um |
| R_sheet | 325 | Ohm/sq | tables: res_high_po tt 27 C |

Result: L_B,segment = 129 um.

**11. bias cell.** `V_PB = VIN - VSG_pr(I_B), least`

| input | value | unit | source |
|---|---|---|---|
| VSG_pr at tt | 1.47 | V | tables: pfet_g5v0d10v5 tt 27 C, L 4 um, W 0.5 um |
| VSG_pr at ss_cold | 1.57 | V | tables: pfet_g5v0d10v5 ss -40 C, L 4 um, W 0.5 um |
| VSG_pr at ss_hot | 1.45 | V | tables: pfet_g5v0d10v5 ss 125 C, L 4 um, W 0.5 um |
| VSG_pr at ff_cold | 1.46 | V | tables: pfet_g5v0d10v5 ff -40 C, L 4 um, W 0.5 um |
| VSG_pr at ff_hot | 1.32 | V | tables: pfet_g5v0d10v5 ff 125 C, L 4 um, W 0.5 um |
| VSG_pr at fs_cold | 1.44 | V | tables: pfet_g5v0d10v5 fs -40 C, L 4 um, W 0.5 um |
| VSG_pr at sf_hot | 1.46 | V | tables: pfet_g5v0d10v5 sf 125 C, L 4 um, W 0.5 um |
| VIN | 2.70 | V | spec: dropout at.vdd |

Result: V_PB,min = 1.13 V. ss_cold (ss -40 C) needs the largest VSG.

**12. bias cell.** `R_start = n (R_sheet L / W + 2 R_end)`

| input | value | unit | source |
|---|---|---|---|
| n | 20.0 |  | design: sizing.bias.start_segments |
| L | 100 | um | design: sizing.bias.start_length_um |
| W | 0.350 | um | design: sizing.bias.start_width_um, tables res_xhigh_po tt |

Result: R_start = 1.47e7 Ohm.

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
| ID/W | 0.200 | uA/um | tables: nfet_g5v0d10v5 tt 27 C, L 2 um, W 4 um |
| A_min | 40.0 | um2 | design: sizing.ota.min_area_um2 |
| L | 2.00 | um | design: sizing.ota.pair_length_um |

Result: W_pair = 37.4 um.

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
| V_TAIL at tt | 0.250 | V | tables: nfet_g5v0d10v5 tt 27 C, L 2 um, W 9.355 um |
| V_TAIL at ss_cold | 0.177 | V | tables: nfet_g5v0d10v5 ss -40 C, L 2 um, W 9.355 um |
| V_TAIL at ss_hot | 0.323 | V | tables: nfet_g5v0d10v5 ss 125 C, L 2 um, W 9.355 um |
| V_TAIL at ff_cold | 0.206 | V | tables: nfet_g5v0d10v5 ff -40 C, L 2 um, W 9.355 um |
| V_TAIL at ff_hot | 0.346 | V | tables: nfet_g5v0d10v5 ff 125 C, L 2 um, W 9.355 um |
| V_TAIL at fs_cold | 0.154 | V | tables: nfet_g5v0d10v5 fs -40 C, L 2 um, W 9.355 um |
| V_TAIL at sf_hot | 0.369 | V | tables: nfet_g5v0d10v5 sf 125 C, L 2 um, W 9.355 um |

Result: V_TAIL,min = 0.154 V. fs_cold (fs -40 C) leaves the least headroom.

**21. first stage.** `gm/ID_tail = 2 / (V_TAIL,min - margin)`

| input | value | unit | source |
|---|---|---|---|
| V_TAIL,min | 0.154 | V | first stage: V_TAIL = VREF - VGS_pair(I_half, source at V_TAIL), least |
| margin | 0.0500 | V | design: sizing.ota.headroom_margin_v |

Result: gm/ID_tail = 19.2 1/V.

**22. first stage.** `fingers of the NB diode = ceil(I_B / (ID/W W_finger))`

| input | value | unit | source |
|---|---|---|---|
| I_B | 2.26 | uA | bias cell at fs_cold |
| ID/W | 0.202 | uA/um | tables: nfet_g5v0d10v5 fs -40 C, L 2 um, W 2 um |
| W_finger | 2.00 | um | design: sizing.bias.nmos_finger_width_um |

Result: fingers_NB = 6.00.

**23. first stage.** `W_sink = I_half / (ID/W at VGS_M5(rest))`

| input | value | unit | source |
|---|---|---|---|
| I_half | 7.50 | uA | I_tail / 2 |
| VGS_M5(rest) | 0.828 | V | tables: nfet_g5v0d10v5 tt 27 C, L 0.75 um, W 6.17 um |
| ID/W | 0.431 | uA/um | tables: nfet_g5v0d10v5 tt 27 C, L 0.75 um, W 4 um |

Result: W_sink = 17.4 um.

**24. bias cell.** `C_PB = gm_amp gm_pr R_B / (2 pi f_B)`

| input | value | unit | source |
|---|---|---|---|
| gm_amp | 3.64 | uS | tables: nfet_g5v0d10v5 tt 27 C, L 2 um, W 0.5 um at its half of the amplifier's tail |
| gm_pr | 8.66 | uS | tables: pfet_g5v0d10v5 tt 27 C, L 4 um, W 0.5 um |
| R_B | 4.80e5 | Ohm | bias cell at the typical corner |
| f_B | 1.00e6 | Hz | design: sizing.bias.loop_frequency_hz |

Result: C_PB = 2.41e-12 F.

**25. bias cell.** `s = (-4 C_p + sqrt(16 C_p^2 + 4 C_a C_PB)) / (2 C_a)`

| input | value | unit | source |
|---|---|---|---|
| C_PB | 2.41e-12 | F | bias cell: C_PB = gm_amp gm_pr R_B / (2 pi f_B) |
| C_a | 2.00 | fF/um2 | tables: cap_mim_m3_1 tt 27 C |
| C_p | 0.151 | fF/um | tables: cap_mim_m3_1 tt 27 C |

Result: s_PB = 34.5 um.

**26. CFF.** `f_u = beta A1 (gm5/gmD) gm_pass / (2 pi C_out), solved for |T| = 1 with every pole`

| input | value | unit | source |
|---|---|---|---|
| beta | 0.667 |  | divider |
| A1 | 105 |  | tables at tt |
| gm5/gmD | 1.03 |  | tables at tt |
| gm_pass | 50.8 | mS | tables at tt |
| C_out | 1.00 | uF | spec: dropout at.cload |
| C1 | 31.5 | fF | run capacitance_tt_full, at the first-stage pole |
| C_gate | 1.34 | pF | run capacitance_tt_full, at the gate pole |

Result: f_u,no CFF = 5.37e5 Hz.

**27. CFF.** `f_z = f_u / k`

| input | value | unit | source |
|---|---|---|---|
| f_u | 5.37e5 | Hz | loop model at the typical corner, 20 mA, nominal capacitor, without CFF |
| k | 1.50 |  | design: sizing.cff.zero_ratio |

Result: f_z = 3.58e5 Hz.

**28. CFF.** `C_FF = 1 / (2 pi R_upper f_z)`

| input | value | unit | source |
|---|---|---|---|
| R_upper | 7.50e4 | Ohm | divider at the typical corner |
| f_z | 3.58e5 | Hz | CFF: f_z = f_u / k |

Result: C_FF = 5.92e-12 F.

**29. CFF.** `s = (-4 C_p + sqrt(16 C_p^2 + 4 C_a C_FF)) / (2 C_a)`

| input | value | unit | source |
|---|---|---|---|
| C_FF | 5.92e-12 | F | CFF: C_FF = 1 / (2 pi R_upper f_z) |
| C_a | 2.00 | fF/um2 | tables: cap_mim_m3_1 tt 27 C |
| C_p | 0.151 | fF/um | tables: cap_mim_m3_1 tt 27 C |

Result: s_CFF = 54.3 um.

**30. first stage.** `3 sigma_VOUT = 3 sqrt(s_pair^2 + 2 (k_p s_mirror)^2 + (k_n s_sink)^2) / beta`

| input | value | unit | source |
|---|---|---|---|
| A_n | 8.37 | mV um | mismatch fit of nfet_g5v0d10v5 |
| A_p | 13.2 | mV um | mismatch fit of pfet_g5v0d10v5 |
| s_pair | 1.37 | mV | sqrt(2) A_n / sqrt(W L) of the pair |
| s_mirror | 2.73 | mV | sqrt(2) A_p / sqrt(W L) of each PMOS mirror |
| s_sink | 3.28 | mV | sqrt(2) A_n / sqrt(W L) of the sink mirror |
| k_p | 0.303 |  | gm/ID of the mirror over that of the pair, typical corner |
| k_n | 1.08 |  | gm/ID of the sink over that of the pair, typical corner |
| beta | 0.667 |  | divider |

Result: 3sigma_VOUT,ota = 17.8 mV.

**31. first stage.** `|VOUT - VREF / beta| over corners, inputs and loads, with the input offset from the balance of OUT, largest`

| input | value | unit | source |
|---|---|---|---|
| VOUT error at tt, 2.7 V, 0 mA | 4.28 | mV | A1 61, gate of M5 0.631 V against the sink's rest 0.833 V |
| VOUT error at tt, 2.7 V, 20 mA | -11.8 | mV | A1 105, gate of M5 1.513 V against the sink's rest 0.833 V |
| VOUT error at tt, 5.5 V, 0 mA | 6.76 | mV | A1 54, gate of M5 0.536 V against the sink's rest 0.838 V |
| VOUT error at tt, 5.5 V, 20 mA | -7.55 | mV | A1 96, gate of M5 1.273 V against the sink's rest 0.838 V |
| VOUT error at ss_cold, 2.7 V, 0 mA | 2.40 | mV | A1 83, gate of M5 0.800 V against the sink's rest 0.949 V |
| VOUT error at ss_cold, 2.7 V, 20 mA | -8.37 | mV | A1 121, gate of M5 1.530 V against the sink's rest 0.949 V |
| VOUT error at ss_cold, 5.5 V, 0 mA | 3.84 | mV | A1 77, gate of M5 0.719 V against the sink's rest 0.952 V |
| VOUT error at ss_cold, 5.5 V, 20 mA | -5.40 | mV | A1 114, gate of M5 1.336 V against the sink's rest 0.952 V |
| VOUT error at ss_hot, 2.7 V, 0 mA | 7.77 | mV | A1 43, gate of M5 0.467 V against the sink's rest 0.745 V |
| VOUT error at ss_hot, 2.7 V, 20 mA | -17.4 | mV | A1 96, gate of M5 1.634 V against the sink's rest 0.745 V |
| VOUT error at ss_hot, 5.5 V, 0 mA | 12.0 | mV | A1 35, gate of M5 0.366 V against the sink's rest 0.751 V |
| VOUT error at ss_hot, 5.5 V, 20 mA | -11.3 | mV | A1 89, gate of M5 1.325 V against the sink's rest 0.751 V |
| VOUT error at ff_cold, 2.7 V, 0 mA | 2.72 | mV | A1 72, gate of M5 0.729 V against the sink's rest 0.878 V |
| VOUT error at ff_cold, 2.7 V, 20 mA | -8.85 | mV | A1 108, gate of M5 1.424 V against the sink's rest 0.878 V |
| VOUT error at ff_cold, 5.5 V, 0 mA | 4.50 | mV | A1 66, gate of M5 0.637 V against the sink's rest 0.883 V |
| VOUT error at ff_cold, 5.5 V, 20 mA | -5.52 | mV | A1 100, gate of M5 1.222 V against the sink's rest 0.883 V |
| VOUT error at ff_hot, 2.7 V, 0 mA | 9.64 | mV | A1 34, gate of M5 0.398 V against the sink's rest 0.681 V |
| VOUT error at ff_hot, 2.7 V, 20 mA | -18.9 | mV | A1 84, gate of M5 1.499 V against the sink's rest 0.681 V |
| VOUT error at ff_hot, 5.5 V, 0 mA | 15.5 | mV | A1 25, gate of M5 0.286 V against the sink's rest 0.690 V |
| VOUT error at ff_hot, 5.5 V, 20 mA | -12.1 | mV | A1 74, gate of M5 1.191 V against the sink's rest 0.690 V |
| VOUT error at fs_cold, 2.7 V, 0 mA | 2.45 | mV | A1 81, gate of M5 0.846 V against the sink's rest 0.997 V |
| VOUT error at fs_cold, 2.7 V, 20 mA | -8.49 | mV | A1 115, gate of M5 1.562 V against the sink's rest 0.997 V |
| VOUT error at fs_cold, 5.5 V, 0 mA | 3.94 | mV | A1 76, gate of M5 0.760 V against the sink's rest 1.001 V |
| VOUT error at fs_cold, 5.5 V, 20 mA | -5.37 | mV | A1 110, gate of M5 1.366 V against the sink's rest 1.001 V |
| VOUT error at sf_hot, 2.7 V, 0 mA | 10.1 | mV | A1 31, gate of M5 0.356 V against the sink's rest 0.633 V |
| VOUT error at sf_hot, 2.7 V, 20 mA | -19.8 | mV | A1 85, gate of M5 1.484 V against the sink's rest 0.633 V |
| VOUT error at sf_hot, 5.5 V, 0 mA | 16.5 | mV | A1 22, gate of M5 0.251 V against the sink's rest 0.640 V |
| VOUT error at sf_hot, 5.5 V, 20 mA | -12.8 | mV | A1 75, gate of M5 1.172 V against the sink's rest 0.640 V |

Result: static error = 19.8 mV. sf_hot (sf 125 C) at 2.7 V and 20 mA has the largest.

**32. first stage.** `the sink's rest voltage less the nearer end of M5's gate range, least`

| input | value | unit | source |
|---|---|---|---|
| rest inside the gate range at tt | 0.226 | V | rest 0.833 V, gate of M5 0.608 V with no load and 1.431 V at full load |
| rest inside the gate range at ss_cold | 0.149 | V | rest 0.949 V, gate of M5 0.800 V with no load and 1.530 V at full load |
| rest inside the gate range at ss_hot | 0.278 | V | rest 0.745 V, gate of M5 0.467 V with no load and 1.634 V at full load |
| rest inside the gate range at ff_cold | 0.246 | V | rest 0.883 V, gate of M5 0.637 V with no load and 1.222 V at full load |
| rest inside the gate range at ff_hot | 0.404 | V | rest 0.690 V, gate of M5 0.286 V with no load and 1.191 V at full load |
| rest inside the gate range at fs_cold | 0.151 | V | rest 0.997 V, gate of M5 0.846 V with no load and 1.562 V at full load |
| rest inside the gate range at sf_hot | 0.390 | V | rest 0.640 V, gate of M5 0.251 V with no load and 1.172 V at full load |

Result: rest margin = 0.149 V. ss_cold (ss -40 C) puts the rest nearest an end.

**33. second stage.** `gmD / (2 pi C_gate) over f_u at full load and the least capacitor, least`

| input | value | unit | source |
|---|---|---|---|
| p_gate / f_u at tt | 60.1 |  | p_gate 6.516e7 Hz, f_u 1.084e6 Hz, C_gate from run capacitance_tt_full |
| p_gate / f_u at ss_cold | 61.3 |  | p_gate 7.839e7 Hz, f_u 1.279e6 Hz, C_gate from run capacitance_ss_cold_full |
| p_gate / f_u at ss_hot | 99.4 |  | p_gate 5.867e7 Hz, f_u 5.905e5 Hz, C_gate from run capacitance_ss_hot_full |
| p_gate / f_u at ff_cold | 45.2 |  | p_gate 7.052e7 Hz, f_u 1.559e6 Hz, C_gate from run capacitance_ff_cold_full |
| p_gate / f_u at ff_hot | 72.1 |  | p_gate 5.226e7 Hz, f_u 7.245e5 Hz, C_gate from run capacitance_ff_hot_full |
| p_gate / f_u at fs_cold | 62.7 |  | p_gate 7.928e7 Hz, f_u 1.264e6 Hz, C_gate from run capacitance_fs_cold_full |
| p_gate / f_u at sf_hot | 72.4 |  | p_gate 5.164e7 Hz, f_u 7.128e5 Hz, C_gate from run capacitance_sf_hot_full |

Result: p_gate / f_u = 45.2. ff_cold (ff -40 C) brings the gate pole closest to f_u.

**34. first stage.** `1 / (2 pi Rout C1) over f_u at full load and the least capacitor, least`

| input | value | unit | source |
|---|---|---|---|
| p1 / f_u at tt | 5.95 |  | p1 6.451e6 Hz, f_u 1.084e6 Hz, C1 from run capacitance_tt_full |
| p1 / f_u at ss_cold | 4.80 |  | p1 6.136e6 Hz, f_u 1.279e6 Hz, C1 from run capacitance_ss_cold_full |
| p1 / f_u at ss_hot | 7.95 |  | p1 4.692e6 Hz, f_u 5.905e5 Hz, C1 from run capacitance_ss_hot_full |
| p1 / f_u at ff_cold | 6.72 |  | p1 1.048e7 Hz, f_u 1.559e6 Hz, C1 from run capacitance_ff_cold_full |
| p1 / f_u at ff_hot | 11.8 |  | p1 8.513e6 Hz, f_u 7.245e5 Hz, C1 from run capacitance_ff_hot_full |
| p1 / f_u at fs_cold | 4.94 |  | p1 6.247e6 Hz, f_u 1.264e6 Hz, C1 from run capacitance_fs_cold_full |
| p1 / f_u at sf_hot | 11.7 |  | p1 8.310e6 Hz, f_u 7.128e5 Hz, C1 from run capacitance_sf_hot_full |

Result: p1 / f_u = 4.80. ss_cold (ss -40 C) brings the first-stage pole closest to f_u.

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
| signoff_voltage | 0 % | 5.00e-4 V |
| signoff_current | 0 % | 1.00 uA |
| method_frequency | 10.0 % | 0 Hz |
| method_phase | 0 % | 3.00 deg |

| figure | corner | condition | predicted | measured | difference | allowed | result | catches x2 | run |
|---|---|---|---|---|---|---|---|---|---|
| static error | tt | 2.7 V, 0 mA | 4.28 mV | 4.09 mV | 0.195 | 1.50 | holds | yes | dc_tt, step 270 |
| static error | tt | 2.7 V, 20 mA | -11.8 mV | -12.3 mV | 0.538 | 3.69 | holds | yes | dc_tt, step 930 |
| static error | tt | 5.5 V, 0 mA | 6.76 mV | 7.27 mV | -0.508 | 2.18 | holds | yes | dc_tt, step 550 |
| static error | tt | 5.5 V, 20 mA | -7.55 mV | -9.43 mV | 1.88 | 2.83 | holds | yes | dc_tt, step 650 |
| quiescent current | tt | 3.3 V, 0 mA | 46.0 uA | 44.3 uA | 1.67 | 6.64 | holds | yes | dc_tt, step 330 |
| NB diode current | tt (tt) | 3.3 V, 0 mA | 2.68 uA | 2.67 uA | 0.00383 | 0.401 | holds | yes | dc_tt, step 330 |
| tail current | tt (tt) | 3.3 V, 0 mA | 16.1 uA | 15.2 uA | 0.893 | 2.28 | holds | yes | dc_tt, step 330 |
| static error | ss_hot | 2.7 V, 0 mA | 7.77 mV | 7.67 mV | 0.101 | 2.30 | holds | yes | dc_ss_hot, step 270 |
| NB diode current | ss_hot (hh) | 2.7 V, 0 mA | 2.20 uA | 2.21 uA | -0.0109 | 0.332 | holds | yes | dc_ss_hot, step 270 |
| tail current | ss_hot (hh) | 2.7 V, 0 mA | 13.2 uA | 12.8 uA | 0.385 | 1.92 | holds | yes | dc_ss_hot, step 270 |
| static error | ss_hot | 2.7 V, 20 mA | -17.4 mV | -17.6 mV | 0.163 | 5.28 | holds | yes | dc_ss_hot, step 930 |
| static error | ss_hot | 5.5 V, 0 mA | 12.0 mV | 12.8 mV | -0.817 | 3.83 | holds | yes | dc_ss_hot, step 550 |
| static error | ss_hot | 5.5 V, 20 mA | -11.3 mV | -13.7 mV | 2.38 | 4.10 | holds | yes | dc_ss_hot, step 650 |
| NB diode current | ff_cold (ll) | 5.5 V, 0 mA | 3.50 uA | 3.47 uA | 0.0294 | 0.521 | holds | yes | dc_ff_cold, step 550 |
| tail current | ff_cold (ll) | 5.5 V, 0 mA | 21.0 uA | 19.3 uA | 1.68 | 2.90 | holds | yes | dc_ff_cold, step 550 |
| quiescent current | ff_hot | 5.5 V, 0 mA | 56.5 uA | 55.8 uA | 0.667 | 8.38 | holds | yes | dc_ff_hot, step 550 |
| VOUT at dropout | sf_hot | 2.7 V, 20 mA | 1.78 V | 1.78 V | -5.38e-4 | 0.00500 | holds | yes | dc_sf_hot, step 930 |
| f_u | tt | 3.3 V, 0 mA, 0.680 uF | 1430 Hz | 1300 Hz | 131 | 390 | holds | yes | ac_tt_none, ac 0 |
| phase margin | tt | 3.3 V, 0 mA, 0.680 uF | 89.8 deg | 89.8 deg | 7.72e-4 | 6.00 | holds | yes | ac_tt_none, ac 0 |
| A1 | tt | 3.3 V, 0 mA, 0.680 uF | 59.6  | 59.6  | -0.0231 | 17.9 | holds | yes | ac_tt_none, ac 0 |
| first-stage pole | tt | 3.3 V, 0 mA, 0.680 uF | 1.18e7 Hz | 1.00e7 Hz | 1.82e6 | 3.00e6 | holds | yes | ac_tt_none, ac 0 |
| gate pole | tt | 3.3 V, 0 mA, 0.680 uF | 2.72e5 Hz | 2.48e5 Hz | 2.41e4 | 7.43e4 | holds | yes | ac_tt_none, ac 0 |
| A2, PG over OUT | tt | 3.3 V, 0 mA, 0.680 uF | 0.859  | 0.860  | -9.46e-4 | 0.258 | holds | yes | ac_tt_none, ac 0 |
| f_u | tt | 3.3 V, 0 mA, 2.20 uF | 442 Hz | 402 Hz | 40.6 | 121 | holds | yes | ac_tt_none, ac 1 |
| phase margin | tt | 3.3 V, 0 mA, 2.20 uF | 90.0 deg | 90.0 deg | -0.00501 | 6.00 | holds | yes | ac_tt_none, ac 1 |
| A1 | tt | 3.3 V, 0 mA, 2.20 uF | 59.6  | 59.6  | -0.0231 | 17.9 | holds | yes | ac_tt_none, ac 1 |
| first-stage pole | tt | 3.3 V, 0 mA, 2.20 uF | 1.18e7 Hz | 1.00e7 Hz | 1.82e6 | 3.00e6 | holds | yes | ac_tt_none, ac 1 |
| gate pole | tt | 3.3 V, 0 mA, 2.20 uF | 2.72e5 Hz | 2.48e5 Hz | 2.41e4 | 7.43e4 | holds | yes | ac_tt_none, ac 1 |
| A2, PG over OUT | tt | 3.3 V, 0 mA, 2.20 uF | 0.859  | 0.860  | -9.45e-4 | 0.258 | holds | yes | ac_tt_none, ac 1 |
| f_u | tt | 3.3 V, 20 mA, 0.680 uF | 1.08e6 Hz | 9.96e5 Hz | 8.83e4 | 2.99e5 | holds | yes | ac_tt_full, ac 0 |
| phase margin | tt | 3.3 V, 20 mA, 0.680 uF | 88.0 deg | 88.8 deg | -0.764 | 6.00 | holds | yes | ac_tt_full, ac 0 |
| A1 | tt | 3.3 V, 20 mA, 0.680 uF | 105  | 98.7  | 6.52 | 29.6 | holds | yes | ac_tt_full, ac 0 |
| first-stage pole | tt | 3.3 V, 20 mA, 0.680 uF | 6.45e6 Hz | 6.19e6 Hz | 2.64e5 | 1.86e6 | holds | yes | ac_tt_full, ac 0 |
| gate pole | tt | 3.3 V, 20 mA, 0.680 uF | 6.52e7 Hz | 6.56e7 Hz | -4.38e5 | 1.97e7 | holds | yes | ac_tt_full, ac 0 |
| A2, PG over OUT | tt | 3.3 V, 20 mA, 0.680 uF | 0.951  | 0.943  | 0.00787 | 0.283 | holds | yes | ac_tt_full, ac 0 |
| f_u | tt | 3.3 V, 20 mA, 2.20 uF | 2.73e5 Hz | 2.49e5 Hz | 2.39e4 | 7.48e4 | holds | yes | ac_tt_full, ac 1 |
| phase margin | tt | 3.3 V, 20 mA, 2.20 uF | 99.0 deg | 98.6 deg | 0.397 | 6.00 | holds | yes | ac_tt_full, ac 1 |
| A1 | tt | 3.3 V, 20 mA, 2.20 uF | 105  | 98.7  | 6.52 | 29.6 | holds | yes | ac_tt_full, ac 1 |
| first-stage pole | tt | 3.3 V, 20 mA, 2.20 uF | 6.45e6 Hz | 6.19e6 Hz | 2.64e5 | 1.86e6 | holds | yes | ac_tt_full, ac 1 |
| gate pole | tt | 3.3 V, 20 mA, 2.20 uF | 6.52e7 Hz | 6.56e7 Hz | -4.40e5 | 1.97e7 | holds | yes | ac_tt_full, ac 1 |
| A2, PG over OUT | tt | 3.3 V, 20 mA, 2.20 uF | 0.951  | 0.943  | 0.00787 | 0.283 | holds | yes | ac_tt_full, ac 1 |
| f_u | tt | 3.3 V, 20 mA, 1.00 uF | 7.06e5 Hz | 6.44e5 Hz | 6.19e4 | 1.93e5 | holds | yes | ac_tt_full, ac 2 |
| phase margin | tt | 3.3 V, 20 mA, 1.00 uF | 94.3 deg | 94.9 deg | -0.545 | 6.00 | holds | yes | ac_tt_full, ac 2 |
| A1 | tt | 3.3 V, 20 mA, 1.00 uF | 105  | 98.7  | 6.52 | 29.6 | holds | yes | ac_tt_full, ac 2 |
| first-stage pole | tt | 3.3 V, 20 mA, 1.00 uF | 6.45e6 Hz | 6.19e6 Hz | 2.64e5 | 1.86e6 | holds | yes | ac_tt_full, ac 2 |
| gate pole | tt | 3.3 V, 20 mA, 1.00 uF | 6.52e7 Hz | 6.56e7 Hz | -4.39e5 | 1.97e7 | holds | yes | ac_tt_full, ac 2 |
| A2, PG over OUT | tt | 3.3 V, 20 mA, 1.00 uF | 0.951  | 0.943  | 0.00787 | 0.283 | holds | yes | ac_tt_full, ac 2 |
| A1 | ss_hot | 2.7 V, 20 mA, 0.680 uF | 96.5  | 89.3  | 7.20 | 26.8 | holds | yes | ac_ss_hot_full, ac 0 |
| f_u | ff_cold | 5.5 V, 0 mA, 0.680 uF | 2330 Hz | 1990 Hz | 340 | 598 | holds | yes | ac_ff_cold_none, ac 0 |
| phase margin | ff_cold | 5.5 V, 0 mA, 0.680 uF | 89.2 deg | 89.2 deg | -0.00983 | 6.00 | holds | yes | ac_ff_cold_none, ac 0 |
| A1 | ff_cold | 5.5 V, 0 mA, 0.680 uF | 65.8  | 62.5  | 3.36 | 18.7 | holds | yes | ac_ff_cold_none, ac 0 |
| first-stage pole | ff_cold | 5.5 V, 0 mA, 0.680 uF | 1.66e7 Hz | 1.43e7 Hz | 2.37e6 | 4.28e6 | holds | yes | ac_ff_cold_none, ac 0 |
| gate pole | ff_cold | 5.5 V, 0 mA, 0.680 uF | 1.41e5 Hz | 1.24e5 Hz | 1.65e4 | 3.72e4 | holds | yes | ac_ff_cold_none, ac 0 |
| A2, PG over OUT | ff_cold | 5.5 V, 0 mA, 0.680 uF | 0.859  | 0.850  | 0.00989 | 0.255 | holds | yes | ac_ff_cold_none, ac 0 |
| f_u | ff_cold | 5.5 V, 0 mA, 2.20 uF | 722 Hz | 617 Hz | 105 | 185 | holds | yes | ac_ff_cold_none, ac 1 |
| phase margin | ff_cold | 5.5 V, 0 mA, 2.20 uF | 89.8 deg | 89.8 deg | -0.00957 | 6.00 | holds | yes | ac_ff_cold_none, ac 1 |
| A1 | ff_cold | 5.5 V, 0 mA, 2.20 uF | 65.8  | 62.5  | 3.36 | 18.7 | holds | yes | ac_ff_cold_none, ac 1 |
| first-stage pole | ff_cold | 5.5 V, 0 mA, 2.20 uF | 1.66e7 Hz | 1.43e7 Hz | 2.37e6 | 4.28e6 | holds | yes | ac_ff_cold_none, ac 1 |
| gate pole | ff_cold | 5.5 V, 0 mA, 2.20 uF | 1.41e5 Hz | 1.24e5 Hz | 1.65e4 | 3.72e4 | holds | yes | ac_ff_cold_none, ac 1 |
| A2, PG over OUT | ff_cold | 5.5 V, 0 mA, 2.20 uF | 0.859  | 0.850  | 0.00990 | 0.255 | holds | yes | ac_ff_cold_none, ac 1 |
| f_u | ff_cold | 5.5 V, 20 mA, 0.680 uF | 1.56e6 Hz | 1.37e6 Hz | 1.86e5 | 4.12e5 | holds | yes | ac_ff_cold_full, ac 0 |
| phase margin | ff_cold | 5.5 V, 20 mA, 0.680 uF | 88.6 deg | 90.1 deg | -1.41 | 6.00 | holds | yes | ac_ff_cold_full, ac 0 |
| A1 | ff_cold | 5.5 V, 20 mA, 0.680 uF | 100  | 95.7  | 4.39 | 28.7 | holds | yes | ac_ff_cold_full, ac 0 |
| first-stage pole | ff_cold | 5.5 V, 20 mA, 0.680 uF | 1.05e7 Hz | 9.55e6 Hz | 9.23e5 | 2.87e6 | holds | yes | ac_ff_cold_full, ac 0 |
| gate pole | ff_cold | 5.5 V, 20 mA, 0.680 uF | 7.05e7 Hz | 7.01e7 Hz | 4.24e5 | 2.10e7 | holds | yes | ac_ff_cold_full, ac 0 |
| A2, PG over OUT | ff_cold | 5.5 V, 20 mA, 0.680 uF | 1.03  | 0.998  | 0.0336 | 0.299 | holds | yes | ac_ff_cold_full, ac 0 |
| f_u | ff_cold | 5.5 V, 20 mA, 2.20 uF | 4.00e5 Hz | 3.44e5 Hz | 5.54e4 | 1.03e5 | holds | yes | ac_ff_cold_full, ac 1 |
| phase margin | ff_cold | 5.5 V, 20 mA, 2.20 uF | 101 deg | 99.6 deg | 1.24 | 6.00 | holds | yes | ac_ff_cold_full, ac 1 |
| A1 | ff_cold | 5.5 V, 20 mA, 2.20 uF | 100  | 95.7  | 4.39 | 28.7 | holds | yes | ac_ff_cold_full, ac 1 |
| first-stage pole | ff_cold | 5.5 V, 20 mA, 2.20 uF | 1.05e7 Hz | 9.55e6 Hz | 9.23e5 | 2.87e6 | holds | yes | ac_ff_cold_full, ac 1 |
| gate pole | ff_cold | 5.5 V, 20 mA, 2.20 uF | 7.05e7 Hz | 7.01e7 Hz | 4.23e5 | 2.10e7 | holds | yes | ac_ff_cold_full, ac 1 |
| A2, PG over OUT | ff_cold | 5.5 V, 20 mA, 2.20 uF | 1.03  | 0.998  | 0.0336 | 0.299 | holds | yes | ac_ff_cold_full, ac 1 |
| 3 sigma output error from offset and divider | tt | 3.3 V, no load, 40 samples | 21.6 mV | 23.6 mV | -2.02 | 8.25 | holds | yes | mismatch |
| 3 sigma output error from the offset alone | tt | 3.3 V, no load, 40 samples | 17.8 mV | 18.3 mV | -0.464 | 6.40 | holds | yes | mismatch |
| 3 sigma output error from the divider alone | tt | 3.3 V, no load, 40 samples | 12.1 mV | 12.3 mV | -0.163 | 4.30 | holds | yes | mismatch |

The mismatch run's 40 copies are split at each copy's divider tap FB, with beta_k = FB / VOUT of the copy and beta their mean: VOUT = VREF / beta + (FB - VREF) / beta_k + VREF (1 / beta_k - 1 / beta). The second term is the offset's part and the third the divider's, and the two add exactly to the copy's error. At 3 sigma over the same copies the offset alone measures 18.3 mV against 17.8 mV predicted (+2.6 %), and the divider alone 12.3 mV against 12.1 mV (+1.3 %). Their correlation over the copies is 0.157, and with it the two add to the measured 23.6 mV; without it they would add to 22.0 mV. The prediction takes the two as independent. Over 40 copies, the sample correlation of two independent terms has a standard error of about 1 / sqrt(39) = 0.160.

Each figure predicted at the typical corner was also held against the same figure measured at ff_cold, with the tolerance of its kind. Where the two corners lie further apart than the tolerance, the pair fails, as a prediction taken at the wrong corner must, and the build fails when no pair does. These pairs fail:

- gate pole (3.3 V, 0 mA, 0.680 uF): 2.72e5 Hz predicted at tt against 1.24e5 Hz measured at ff_cold
- gate pole (3.3 V, 0 mA, 2.20 uF): 2.72e5 Hz predicted at tt against 1.24e5 Hz measured at ff_cold
- first-stage pole (3.3 V, 20 mA, 0.680 uF): 6.45e6 Hz predicted at tt against 9.55e6 Hz measured at ff_cold
- first-stage pole (3.3 V, 20 mA, 2.20 uF): 6.45e6 Hz predicted at tt against 9.55e6 Hz measured at ff_cold

These pairs pass, because the two corners lie closer than the tolerance for them:

- f_u (3.3 V, 0 mA, 0.680 uF): 1430 Hz predicted at tt against 1990 Hz measured at ff_cold
- phase margin (3.3 V, 0 mA, 0.680 uF): 89.8 deg predicted at tt against 89.2 deg measured at ff_cold
- A1 (3.3 V, 0 mA, 0.680 uF): 59.6 predicted at tt against 62.5 measured at ff_cold
- first-stage pole (3.3 V, 0 mA, 0.680 uF): 1.18e7 Hz predicted at tt against 1.43e7 Hz measured at ff_cold
- A2, PG over OUT (3.3 V, 0 mA, 0.680 uF): 0.859 predicted at tt against 0.850 measured at ff_cold
- f_u (3.3 V, 0 mA, 2.20 uF): 442 Hz predicted at tt against 617 Hz measured at ff_cold
- phase margin (3.3 V, 0 mA, 2.20 uF): 90.0 deg predicted at tt against 89.8 deg measured at ff_cold
- A1 (3.3 V, 0 mA, 2.20 uF): 59.6 predicted at tt against 62.5 measured at ff_cold
- first-stage pole (3.3 V, 0 mA, 2.20 uF): 1.18e7 Hz predicted at tt against 1.43e7 Hz measured at ff_cold
- A2, PG over OUT (3.3 V, 0 mA, 2.20 uF): 0.859 predicted at tt against 0.850 measured at ff_cold
- f_u (3.3 V, 20 mA, 0.680 uF): 1.08e6 Hz predicted at tt against 1.37e6 Hz measured at ff_cold
- phase margin (3.3 V, 20 mA, 0.680 uF): 88.0 deg predicted at tt against 90.1 deg measured at ff_cold
- A1 (3.3 V, 20 mA, 0.680 uF): 105 predicted at tt against 95.7 measured at ff_cold
- gate pole (3.3 V, 20 mA, 0.680 uF): 6.52e7 Hz predicted at tt against 7.01e7 Hz measured at ff_cold
- A2, PG over OUT (3.3 V, 20 mA, 0.680 uF): 0.951 predicted at tt against 0.998 measured at ff_cold
- f_u (3.3 V, 20 mA, 2.20 uF): 2.73e5 Hz predicted at tt against 3.44e5 Hz measured at ff_cold
- phase margin (3.3 V, 20 mA, 2.20 uF): 99.0 deg predicted at tt against 99.6 deg measured at ff_cold
- A1 (3.3 V, 20 mA, 2.20 uF): 105 predicted at tt against 95.7 measured at ff_cold
- gate pole (3.3 V, 20 mA, 2.20 uF): 6.52e7 Hz predicted at tt against 7.01e7 Hz measured at ff_cold
- A2, PG over OUT (3.3 V, 20 mA, 2.20 uF): 0.951 predicted at tt against 0.998 measured at ff_cold

Which figures can catch a corner mix-up, each on its own:

- f_u cannot alone: of its 4 pairs the nearest lies 28.2 % apart, against the 30.0 % that its tolerance allows there
- phase margin cannot alone: of its 4 pairs the nearest lies 2.27 % apart, against the 6.66 % that its tolerance allows there
- A1 cannot alone: of its 4 pairs the nearest lies 9.92 % apart, against the 30.0 % that its tolerance allows there
- first-stage pole: 2 of 4 pairs tell tt from ff_cold
- gate pole: 2 of 4 pairs tell tt from ff_cold
- A2, PG over OUT cannot alone: of its 4 pairs the nearest lies 4.71 % apart, against the 30.0 % that its tolerance allows there

## Hand check of f_u

- beta = 0.6667, A1 = 105.2, gm5 = 5.2186e-4 S, gmD = 5.0686e-4 S, gm_pass = 5.0811e-2 S, C_out = 1e-6 F (tables at tt; capacitances from run capacitance_tt_full)
- f_u = beta A1 (gm5/gmD) gm_pass / (2 pi C_out) = 0.6667 x 105.2 x 1.0296 x 5.0811e-2 / (2 pi x 1e-6) = 5.8393e5 Hz
- with the first-stage pole at 6.4515e6 Hz, the gate pole at 6.5165e7 Hz and CFF, |T| = 1 at 7.0610e5 Hz
- ngspice measured 6.4419e5 Hz (ac_tt_full, ac 2), -9.4 % from the equation alone

## Loop gain by a second method

signoff's loop-gain bench (benches/vreg/loopgain.spice, Tian's probe between VOUT and VSENSE) and a deck that breaks the loop at the same place with a 1 GH inductor and drives VSENSE through 1 F (benches/vreg/loopgain_lc.spice) were both run by this sizing with the sized netlists. The build fails when the two lie further apart than the tolerance of their kind; a factor of 2 in frequency, or a phase read with the wrong sign, lies far outside it.

| figure | corner | condition | Tian's probe | inductor break | difference | allowed | runs |
|---|---|---|---|---|---|---|---|
| f_u | tt | 3.30 V, 20.0 mA, 1.00 uF | 6.44e5 Hz | 6.44e5 Hz | 0 Hz | 6.44e4 Hz | second_tian against second_inductor |
| phase margin | tt | 3.30 V, 20.0 mA, 1.00 uF | 94.9 deg | 94.9 deg | 1.00e-4 deg | 3.00 deg | second_tian against second_inductor |

## Regulation at the typical corner

Run dc_tt sweeps VIN from 0 to 5.5 V with no load, raises the load to full at 5.5 V and lowers VIN to 2.7 V at full load, in ngspice without signoff's `ngbehavior=hsa`, each point starting from the last. The regulation bench's figures read from that sweep are written to regulation.toml beside this report. `make test` compares them with the figures of signoff's transient regulation bench on the schematic at tt (`pomgen crosscheck`) and fails when a pair lies further apart than allowed.

| figure | row | sweep | allowed |
|---|---|---|---|
| vout_min_v | vout_low | 1.78769 V | 5.00e-4 V |
| vout_max_v | vout_high | 1.80727 V | 5.00e-4 V |
| iq_ua | iq | 47.66 uA | 1.00 uA |

## Start-up of the bias cell

The bias cell alone, with VIN ramped from 0 V to the corner's input in 10.0 us and VREF standing from the start. The settling time runs from the ramp's end until RB stays within 1.00 % of VREF, against the design's 250 us.

| corner | settling (us) | RB above VREF at its highest (%) | run |
|---|---|---|---|
| tt | 88.7 | 0.792 | startup_tt |
| ss_cold | 184 | 1.46 | startup_ss_cold |
| ss_hot | 119 | -0.198 | startup_ss_hot |
| ff_cold | 37.0 | 2.06 | startup_ff_cold |
| ff_hot | 25.6 | -0.194 | startup_ff_hot |
| fs_cold | 169 | 0.439 | startup_fs_cold |
| sf_hot | 29.8 | -0.0979 | startup_sf_hot |

## VOUT at every corner

VOUT of the sized loop at every locked corner with resistive loads, each operating point reached by sweeping VIN up from 0 V. The band of vout_low and vout_high is 1.746 to 1.854 V. These runs hold no mismatch.

| corner | VIN (V) | load (mA) | predicted (V) | measured (V) | band | run |
|---|---|---|---|---|---|---|
| tt | 2.70 | 0 | 1.8043 | 1.8041 | inside | dc_tt, step 270 |
| tt | 2.70 | 20.0 | 1.7882 | 1.7877 | inside | dc_tt, step 930 |
| tt | 5.50 | 0 | 1.8068 | 1.8073 | inside | dc_tt, step 550 |
| tt | 5.50 | 20.0 | 1.7925 | 1.7906 | inside | dc_tt, step 650 |
| tt | 3.30 | 0 | 1.8049 | 1.8047 | inside | dc_tt, step 330 |
| tt | 3.30 | 20.0 | 1.7897 | 1.7890 | inside | dc_tt, step 870 |
| ss_cold | 2.70 | 0 | 1.8024 | 1.8021 | inside | dc_ss_cold, step 270 |
| ss_cold | 2.70 | 20.0 | 1.7916 | 1.7913 | inside | dc_ss_cold, step 930 |
| ss_cold | 5.50 | 0 | 1.8038 | 1.8039 | inside | dc_ss_cold, step 550 |
| ss_cold | 5.50 | 20.0 | 1.7946 | 1.7933 | inside | dc_ss_cold, step 650 |
| ss_hot | 2.70 | 0 | 1.8078 | 1.8077 | inside | dc_ss_hot, step 270 |
| ss_hot | 2.70 | 20.0 | 1.7826 | 1.7824 | inside | dc_ss_hot, step 930 |
| ss_hot | 5.50 | 0 | 1.8120 | 1.8128 | inside | dc_ss_hot, step 550 |
| ss_hot | 5.50 | 20.0 | 1.7887 | 1.7863 | inside | dc_ss_hot, step 650 |
| ff_cold | 2.70 | 0 | 1.8027 | 1.8024 | inside | dc_ff_cold, step 270 |
| ff_cold | 2.70 | 20.0 | 1.7912 | 1.7905 | inside | dc_ff_cold, step 930 |
| ff_cold | 5.50 | 0 | 1.8045 | 1.8049 | inside | dc_ff_cold, step 550 |
| ff_cold | 5.50 | 20.0 | 1.7945 | 1.7930 | inside | dc_ff_cold, step 650 |
| ff_hot | 2.70 | 0 | 1.8096 | 1.8094 | inside | dc_ff_hot, step 270 |
| ff_hot | 2.70 | 20.0 | 1.7811 | 1.7811 | inside | dc_ff_hot, step 930 |
| ff_hot | 5.50 | 0 | 1.8155 | 1.8170 | inside | dc_ff_hot, step 550 |
| ff_hot | 5.50 | 20.0 | 1.7879 | 1.7857 | inside | dc_ff_hot, step 650 |
| fs_cold | 2.70 | 0 | 1.8025 | 1.8021 | inside | dc_fs_cold, step 270 |
| fs_cold | 2.70 | 20.0 | 1.7915 | 1.7913 | inside | dc_fs_cold, step 930 |
| fs_cold | 5.50 | 0 | 1.8039 | 1.8041 | inside | dc_fs_cold, step 550 |
| fs_cold | 5.50 | 20.0 | 1.7946 | 1.7934 | inside | dc_fs_cold, step 650 |
| sf_hot | 2.70 | 0 | 1.8101 | 1.8096 | inside | dc_sf_hot, step 270 |
| sf_hot | 2.70 | 20.0 | 1.7802 | 1.7808 | inside | dc_sf_hot, step 930 |
| sf_hot | 5.50 | 0 | 1.8165 | 1.8173 | inside | dc_sf_hot, step 550 |
| sf_hot | 5.50 | 20.0 | 1.7872 | 1.7852 | inside | dc_sf_hot, step 650 |

## Plots

Operating points of the typical corner at full load, from the run's device parameters, on the table curves at each device's length and finger width (source on the rail):

![NMOS operating points](vreg/operating-points-nmos.svg)

![PMOS operating points](vreg/operating-points-pmos.svg)

Loop gain from Tian's probe at the case of least measured phase margin, ss_cold, 2.7 V, 20 mA, 0.680 uF, 83.7 degrees (ac_ss_cold_full, ac 0):

![loop gain magnitude](vreg/loop-gain-magnitude.svg)

![loop gain phase](vreg/loop-gain-phase.svg)
