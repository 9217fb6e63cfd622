# pomgen

pomgen is a sizing tool and layout generator for analog blocks on the sky130 process. It characterises the kit's devices in ngspice, sizes a block from its specification by the gm/ID method, measures every predicted figure again in ngspice, draws every transistor, matched row and guard ring itself, and writes for each cell a SPICE netlist, a GDS and a LEF. One typed device value renders both the netlist line and the shapes, so the width, length and finger count of a device cannot differ between the views.

The proof block is `vreg`, a 1.8 V regulator for 2.7 to 5.5 V inputs and loads of 0 to 20 mA, and a capacitor of 0.68 to 2.2 uF from VOUT to GND (10 mOhm of ESR in the testbenches), with the voltage-detecting short-circuit protection of A Power MOSFET Driver with Protection Circuits, section III.1. The phase margin is held only in that range of capacitance. The protection is not built yet. vreg is the regulation loop alone, so it has no trip and no current limit, and with its output shorted the pass device conducts fully and the short_current row fails.

## Use

```
make
make test
```

`make` builds pomgen, the device tables under build/tables/, the sizing of the regulation loop under build/sizing/, and the netlist, GDS and LEF of every cell under build/. `make test` runs pomgen's tests, the guard check's tests and the guard check (Layout), then `signoff run signoff/vreg.toml`, and prints the open items of signoff/pending. `make JOBS=2` limits the table and sizing runs to two ngspice workers. By default they use every core that the process may run on. `make refresh` copies the built sizes, netlists, LEF and reports over the committed ones.

| command | does |
|---|---|
| `pomgen tables DESIGN --out DIR [--jobs N]` | sweeps the devices in ngspice and writes the device tables |
| `pomgen size DESIGN --tables DIR --out DIR [--jobs N]` | sizes the regulation loop, measures every prediction on the sized schematic and writes the sizes and the sizing report |
| `pomgen views DESIGN --sizes FILE --out DIR` | writes the netlists, GDS and LEF at the given sizes |

Each command has `--help`.

The project needs `signoff`, the sign-off command of this workplace, which runs DRC, LVS, extraction and the testbenches. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands on the pending list.

It also needs ngspice, Magic, Netgen and KLayout with the sky130A kit under PDK_ROOT, and a Rust toolchain. The guard check runs in the Python of $PYTHON_EXE, or python3 when that is not set, which must import KLayout's klayout module. The crates gds21 and lef21 are taken from crates.io at 3.0.0-pre.2, and clap, which parses the command line, at 4.6.

## Cells

The sizes of every cell come from the sizing and are committed in views/vreg.sizes.toml, which `pomgen size` writes and `make refresh` copies. doc/sizing/vreg.md lists them with the equations that chose them. Every cell but vreg is drawn, and vreg exists as a schematic netlist until its layout is built.

| cell | contents |
|---|---|
| vreg | the regulation loop: ports VIN, GND, VREF, VOUT, VSENSE |
| vreg_pair | NMOS input pair of the error amplifier (mref, mfb), order D A B B A D, ptap guard ring |
| vreg_mirror | PMOS load of the error amplifier (mdref, mdfb diodes; moref, mofb outputs), order D A B C E E C B A D, ntap guard ring in n-well |
| vreg_sink | NMOS sink mirror (msinkd, msinko) in the order D A B B A D, and under it the amplifier's tail (mtail) in two rows of 18 fingers, the three ptap rings sharing their facing sides |
| vreg_stage2 | M5 under a ptap ring and the diode MD under an ntap ring in the n-well above it, joined at PG on metal 2 |
| vreg_pass | the pass device mpass in two rows whose gates share one line of contacts between them, ntap guard ring in n-well |
| vreg_divider | six res_xhigh_po segments (rdiv), two above FB and four below, order D L U L L U L D, ptap guard ring |
| vreg_cff | cap_mim_m3_1 across the divider's upper part, in four parallel plates |
| vreg_cpb | cap_mim_m3_1 from PB to VIN, the slow pole of the bias cell's loop |
| vreg_bias | the bias cell: a small OTA holds RB at VREF through mpr, a copy of the current feeds the NMOS diode on NB, and rstart lifts NB out of the zero-current state. Rows from the top: mpr and mpn (reference) and the amplifier's loads mla and mlb (load) in the n-well, then its pair mba and mbb (pair), the NB diode mnb and the amplifier's tail mbt; RB (16 res_high_po segments) and rstart (20 res_xhigh_po segments) as strings in arrays under them |

The drawn cells measure as follows. The areas are signoff's CELL.area_um2 from its lvs check in `make test` at fb5237a (build/signoff/vreg/report.json), and the sizes are the bounding boxes of the same GDS. Together they take 18,529 um2, before the routing of the regulator.

| cell | size (um) | area (um2) |
|---|---|---|
| vreg_pair | 25.80 by 15.19 | 392 |
| vreg_mirror | 81.41 by 9.65 | 786 |
| vreg_sink | 44.04 by 19.76 | 870 |
| vreg_stage2 | 4.58 by 26.72 | 122 |
| vreg_pass | 32.58 by 43.98 | 1433 |
| vreg_divider | 17.17 by 34.98 | 601 |
| vreg_cff | 56.39 by 55.39 | 3123 |
| vreg_cpb | 36.65 by 35.65 | 1307 |
| vreg_bias | 57.90 by 170.90 | 9895 |

Each letter of an order is a unit of two fingers around a drain with sources on both sides, so the units of a row share their sources. D is a dummy finger on the same diffusion as the matched units, so that every matched finger sees the same diffusion length. Its gate and its outer region are on the rail, and its inner region is the matched devices' source, so it is off. The netlist lists the dummies as devices and marks each matched row with a comment line, `*.matched NAME ring=ptap|ntap rail=NET devices=... dummies=...`, which the guard ring and dummy check reads. Sources and drains are strapped on local interconnect and metal 1 and leave upwards to metal 1 tracks, and gates leave downwards to their own tracks. A net with both a gate and a drain in the row, such as a mirror's diode, joins its two tracks through a local-interconnect jumper beside the row. Every port is labelled on its metal 1 track, and the rail on the ring.

| port of vreg_pair | net |
|---|---|
| REF | gate of mref, the soft-start reference |
| FB | gate of mfb, the divider tap |
| DREF, DFB | drains |
| TAIL | shared source |
| GND | ring, body and dummies |

| port of vreg_mirror | net |
|---|---|
| DREF, DFB | diodes, joined to the pair's drains |
| OUT | drain of moref, the amplifier's output (the gate of M5) |
| NM | drain of mofb, into the NMOS output mirror |
| VIN | sources, n-well, ring and dummies |

In the divider's order each letter is one segment: U above FB, L below it, and D a dummy segment with both ends and its body on GND. The two U segments and the four L segments share one centroid. The generator places and turns the segments so that FB and the inner nodes D1, D3, D4 and D5 each run on one metal 1 track above or below the array, with tracks nested rather than crossed, and the dummies' heads run into the ring. VSENSE is labelled on its segment's head, FB on its track and GND on the ring.

| port of vreg_divider | net |
|---|---|
| VSENSE | top of the upper segments |
| FB | the tap between the upper and lower segments |
| GND | bottom of the lower segments, every body, the dummies and the ring |

| port of vreg_cff | net |
|---|---|
| VSENSE | bottom plate on metal 3, labelled on its strip left of the plates |
| FB | top plate on metal 4 |

The pass device needs no dummies. Its sources and drains alternate along each row and are shared by neighbouring fingers. Each region is strapped on local interconnect and metal 1. The sources leave their straps at the gate side, through vias, metal 2 pads and via2 cuts, to a metal 3 band over the middle of the cell, and the drains leave at the far side to metal 3 bands at its top and bottom edges, which a metal 3 trunk beside the array joins. The trunk passes over the guard ring's right side. Its LEF has pins on metal 1 and metal 3.

| port of vreg_pass | net |
|---|---|
| PG | gates, labelled on metal 1 at the left end of the gate bar |
| VOUT | drains, labelled on the metal 3 trunk |
| VIN | sources, n-well and ring, labelled on the metal 3 band |

## Design intent

The error amplifier is a current-mirror OTA. Each drain of the NMOS input pair feeds a PMOS diode that is mirrored 1:1. The REF side's mirror sources the output, and the FB side's mirror drives an NMOS mirror that sinks from it, so FB rising pulls the gate of M5 down. The output branch rests at the gate-source voltage of the NMOS mirror, which is sized near the gate voltage that M5 needs, at any input voltage. A five-transistor OTA rests at its mirror's diode node instead, about 1.1 V below VIN, and its static error then grows with VIN (doc/design_review.rst, second review, case 1).

Two rules follow from the second review for parts that are not drawn yet. The start-up resistor R3 and the start-up transistor M2 must bring VOUT past a release level of 1.28 V, the comparator's trip at its allowed offset plus the hysteresis, within 5 ms with 2.2 uF at 2.7 V, allowing for M2's overdrive falling as VOUT rises. The protection switch M3 must be on by default until VREF and the comparator's bias are valid, through a pull-up on its gate that the working comparator overrides. The rows startup_time_mc and short_current_powerup in signoff/vreg.toml hold both.

## Layout

| generator | draws |
|---|---|
| mos | a diffusion island of fingers with licon, local interconnect and metal 1 straps, poly contacts with npc, implant, hvntm for NMOS, hvi, and n-well for PMOS |
| matched row | one island in its common-centroid order with dummy fingers at both ends, metal 1 tracks, jumpers and a guard ring |
| guard ring | a closed tap ring of ptap around NMOS or ntap in the n-well around PMOS, contacted on local interconnect and metal 1 |
| device row | one island of a transistor that matches nothing in its cell, sources at both ends, with its tracks and guard ring |
| stack | rows of one cell placed one under another, with rings on one rail sharing their facing side and rings on two rails 2 um apart; nets that span rows are joined by vertical metal 2 wires, each at an x of its own |
| bias cell | the stacked rows, a channel of one metal 1 line a net under them, and the resistor arrays under the channel from the cell's left edge; metal 2 runs down from the rows and up from the arrays to each net's line, and the lines are ordered so that no wire up from an array meets a wire of another net down from the rows, which pomgen checks before it writes the cell |
| resistor | res_xhigh_po or res_high_po segments at one of the kit's widths in a common-centroid order with dummy segments at both ends, each a poly body under the poly resistor marker between two heads of slotted licon, local interconnect and metal 1, with npc, psdm, urpm or rpm, metal 1 tracks and a ptap guard ring |
| capacitor | cap_mim_m3_1 plates on one metal 3 bottom plate, each with a via 3 array up to one metal 4 top plate |
| pass device | two mos islands, the lower one mirrored, metal 1 straps in steps, vias, metal 2 pads, via2 cuts and metal 3 sized for the device's current, and a guard ring |

Each transistor line of a netlist gives its fingers as both mult and m. The kit's transistor subcircuits scale the threshold mismatch by 1/sqrt(l w mult), and m multiplies the device without setting mult, so a line with m alone draws the mismatch of one finger for the whole device. The sizing's mismatch run showed it: with the sink mirror drawn as four fingers and m alone, the 3-sigma output error at tt measured 38.97 mV against 21.55 mV predicted, and with both it measured 21.5 mV against 21.6 mV (`make sizing` at d8896b8, run mismatch). Each dummy added since then draws random numbers of its own, so the committed report's figure differs from that run. Every rule value in src/layout/rules.rs names the kit's rule. Database units are 1 nm, and every coordinate lies on the 5 nm grid.

The pass device's wiring is drawn for 20 mA, the full load, and the sizing fails if the dropout row asks for more or a corner lies above 125 C. The kit gives current limits only in its standard cells' tech LEF (libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef, DCCURRENTDENSITY AVERAGE), at a junction temperature of 90 C. It gives none at 125 C, the hottest corner, and none for licon and li1. The wiring is therefore drawn to the kit's limits derated to 125 C for the same lifetime by Black's equation, J(125 C) / J(90 C) = exp(-(Ea / (n k)) (1 / 363.15 K - 1 / 398.15 K)) = 0.2825, with an activation energy Ea of 0.9 eV and a current exponent n of 2. These two values are an assumption of the project, not the kit's, and src/layout/rules.rs names them. One function computes the current of each wire and group of cuts and the least width or count that the derated limits allow, and both the generator and the sizing report use it. At the fingers' pitch two neighbouring metal 1 straps share 1.28 um of width, and a region's 0.8 mA asks 1.013 um of metal 1 at the derated limit. A region's current is taken to enter its strap evenly through the mcons and to leave through the vias at one end, so each strap is drawn in steps as wide as the current that crosses them, and a source's strap narrows where its neighbouring drain's widens. Before pomgen writes the cell, it reads the drawn widths and counts back from the shapes and fails if one falls short. doc/sizing/vreg.md, section Pass device wiring, lists them per layer next to the kit's limit and the derated one. Nothing is checked on licon and li1.

`make guards` runs checks/guards.py with KLayout's Python on every cell in build/gds/. It reads only the cell's GDS and its netlist, in which a comment line after the .subckt line marks each matched group (`*.matched pair ring=ptap rail=GND devices=mref,mfb dummies=dummy_left,dummy_right`), and it shares no code with the generator. For each group it finds the row of gates at the group's W and L whose count is the fingers of its devices and dummies, on one diffusion or on several in a line with no tap between them. The merged tap of the group's kind must hold the row in a hole and lie on the rail, and the outermost finger at each end must have its gate on the net labelled with the rail's name, as KLayout's netlist extraction connects it. A missing or unreadable GDS or netlist, a garbled marking and a group whose devices are not in the netlist fail, and a cell without a marking passes. Extraction cannot show a missing ring, which is why this check exists. checks/test_guards.py builds its cases from copies of the built cells, edited with klayout.db.

A resistor segment's length is its poly resistor marker, which runs between the inner edges of the two heads' licon slots. Magic extracts that length as l, so the extracted length equals the netlist's. The kit's decks check no largest MIM plate, but Magic's device generator for cap_mim_m3_1 stops at 30 um a side, and pomgen keeps to it. A larger capacitor is split into equal plates in parallel, each its own line of the netlist. CFF of 52.74 by 52.74 um is drawn as four plates of 26.37 um, whose perimeter adds 32 fF (0.6 %) to the 5.59 pF that the sizing chose, at the 0.151 fF/um of the device tables at tt.

Neither the kit's KLayout deck nor Magic checks that hvntm is drawn around the n+ diffusion of a 5 V NMOS, and LVS matches without it. pomgen therefore checks its own shapes before it writes a cell: every diffusion inside hvi by 0.18 um (diff/tap.22), every n+ diffusion inside hvntm by 0.185 um (hvntm.3), and hvntm 0.185 um clear of every p+ tap (hvntm.6a).

## Device tables

`pomgen tables design/vreg.toml --out build/tables` characterises nfet_g5v0d10v5, pfet_g5v0d10v5, res_xhigh_po, res_high_po and cap_mim_m3_1 in ngspice, with the kit's libs.tech/combined/sky130.lib.spice as the only model source. The [tables] section of the design file sets what is swept, and the Monte Carlo seeds and counts. Each section and temperature of the transistors is one deck that holds every length, width and bias on a shared gate sweep, so the models load once per run. The runs are shared among a pool of workers, each one ngspice process with one thread in its own folder under build/tables/runs/.

The tables are built into build/tables.partial and renamed to build/tables only when every run has been read and every check of the tables has passed. An ngspice that cannot be started, a deck that reports an error, an output file that is missing, truncated or garbled, or a missing column fails the build with the run folder named. A lookup interpolates inside the swept grid and fails outside it.

| table | contents |
|---|---|
| mos/DEVICE/SECTION_TEMP.tsv | ID, gm, gds from two drain voltages, the model's gds and VT, per length, width, source bias and gate voltage |
| mos/DEVICE/vt.tsv | the constant-current threshold of every curve |
| passives/SECTION_TEMP.tsv | sheet and end resistance per width, resistance against the voltage across a short body, MIM capacitance per area and per perimeter |
| mismatch.tsv | sigma of VT and of R/R per area, the fitted A of sigma = A/sqrt(WL), and the held-out area |

The transistor sections load nominal passives, so passives are measured in the tt, hh and ll sections. A corner of signoff/vreg.limits.toml pairs its process with hh when res and cap are high, with ll when they are low, and with tt when neither is given, as signoff does. The report doc/device-tables.md is generated with the tables and holds the thresholds, the passive values, the mismatch constants, gm/ID plots and the results of the checks that every build makes: a direct operating point of each transistor against its table point, a resistor length, a short body at the highest voltage and a MIM size that the passive fits did not see against direct simulations, the order ll < tt < hh of every sheet resistance, the fs section's NMOS threshold as the highest at -40 C, the transistor mismatch constants against the kit's sw_mm_vth0 parameters, and the resistor mismatch fit against a Monte Carlo run of an area left out of it.

## Sizing

`pomgen size design/vreg.toml --tables build/tables --out build/sizing` sizes the regulation loop. It reads the corners and rows of signoff/vreg.limits.toml as data, the choices of the [sizing] section of the design file (gm/ID targets, lengths, margins, the ratio N, segment counts, seeds and the tolerances of the comparison), and the device tables. The design file holds no device constant. One function per part returns its devices and one log entry per equation, with every input's value, unit and source:

| part | sized from |
|---|---|
| pass device | ID/W at dropout at the corner of least drive, with its gate at the design's lowest voltage, times the width factor |
| MD and M5 | the ratio N; M5 at its gm/ID at full load, checked in saturation at dropout at every corner |
| first stage | pair and mirror at their gm/ID and the least gate area; the tail at the corner of least headroom; the sink mirror's rest voltage at the gate voltage of M5 at the rest load |
| divider and CFF | length from the measured sheet resistance, area from the resistor mismatch fit; the zero of CFF from the predicted f_u |
| bias cell | RB from VREF and the bias current at the measured sheet resistance |

Each corner that decides a size is picked from the values of every locked corner, and the log names it. Three conditions bound the first stage at every corner: the static error predicted from the balance of the amplifier's output against the design's share of the band, the sink mirror's rest voltage inside the range of M5's gate, and the first-stage pole against f_u, 1/(2 pi Rout C1) >= 3 f_u at full load and the least capacitor. The gate pole must lie above 3 f_u as well.

The prediction of an operating point walks the loop through the tables. The tables hold two drain voltages, so the output conductances, the transconductances of M5, MD and the pass device, and the current ratios of the mirrors and of MD against the pass device come from bias-point runs, in which pomgen simulates each such device alone at the gate and drain voltages that the tables predict. The static error follows from the balance of currents at the first stage's output. The node capacitances of OUT, PG, FB and the mirror diodes come from AC runs of the sized loop, read at each node's own pole. The tables sweep a source voltage of 0.3 V as well, because the input pair's tail node sits near it and interpolation between 0 and 1.2 V put the pair's gm/ID 25 % low.

The sized loop is then simulated at every locked corner, at 2.7 and 5.5 V and at the corner's own input, at 0 and 20 mA with resistive loads, and with Tian's probe between VOUT and VSENSE at 0 and 20 mA and 0.68 and 2.2 uF. Forty copies of the loop in one circuit at the tt section with mismatch, swept like the others, give the spread of VOUT. Each copy's error is split at its divider tap into the offset's part and the divider's part, and each part is held against its own prediction over the same copies. In `make sizing` at 7f28776 the offset alone measured 18.3 mV at 3 sigma against 17.8 mV predicted, and the divider alone 12.3 mV against 12.1 mV. Over the copies the two correlated by 0.157, which brings them to the measured 23.6 mV, against 22.0 mV if they were independent. Neither term is low. The gap to the 21.6 mV predicted comes from that sample correlation, which lies within one standard error (0.16 at 40 copies) of the zero that independent devices give, so the prediction was not changed. The bias cell alone is started by a ramp of VIN at every corner, and RB must settle near VREF within the design's time. Every predicted figure stands beside its measurement in doc/sizing/vreg.md with the run that made it, and `make` fails when a pair differs by more than the tolerance of its kind, naming the figure. The report also holds each figure predicted at the typical corner against the same figure measured at ff, -40 C, and fails when no such pair lies outside its tolerance. It lists, figure by figure, which can tell the two corners apart on its own: the two poles can, and f_u cannot, for its nearest pair lies 28.2 % apart against the 30 % its tolerance allows (`make sizing` at 7f28776). The report also works out f_u at the typical corner from its equation with the values shown. The sizing is built through build/sizing.partial like the tables, so a failed build leaves no sizing.

The divider is drawn in res_xhigh_po, as the statement of work names it, and RB in res_high_po, the kind of the start-up current source's R3 (doc/sizing/vreg.md, Design). The body of the kit's res_xhigh_po is a behavioural resistor, but the divider alone behaves as a plain one: benches/vreg/studies/divider_alone.spice, run by run.sh once as it is and once with STUDY_NGBEHAVIOR=hsa, gave 224.7 to 225.0 kOhm from 0.05 to 6 V and FB at 1.20019 V with VSENSE at 1.8 V both times. The points far outside the rails that the loop reached with it were artefacts of the analysis. An `op` of the capacitance run at ff_cold, 5.5 V and 20 mA from a nodeset of predicted voltages settled with FB at -188.7 V (`pomgen size` at 8460ba1 with only the divider's device changed). Under signoff's `set ngbehavior=hsa` every point of a DC sweep of the loop falls back to gmin stepping, which overflowed in the body equation ("out of range for ^") and voided every run of the former DC regulation bench at tt and ff_hot (`signoff sim signoff/vreg.toml regulation --schematic` at ea7288d). pomgen therefore reaches every operating point of the loop along one DC sweep a corner, outside that mode, each point starting from the last: VIN rises from 0 to 5.5 V in 10 mV steps with no load, the resistive load rises to full in 100 steps at 5.5 V, and VIN falls to 2.7 V at full load. The capacitance runs and the AC runs of Tian's probe start from a nodeset of every node of such a swept point, never from predicted voltages. Source stepping is not used, because it raises VREF together with VIN and, once the protection exists, settles a loaded output in the protected state. Every node of the points read, the nodes of the operating points under the capacitance and AC runs and VOUT of every mismatch copy must lie within the rails, or the build fails.

## Testbenches

The benches in benches/vreg/ are plain ngspice decks that signoff runs (signoff/vreg.toml, [[bench]]). Each instantiates vreg as xdut with the ideal 1.2 V VREF, takes every condition that a row sets as a parameter that signoff supplies, with no default of its own, and prints its figures as "name = number". VOUT carries cload behind an ESR of 10 mOhm, and VSENSE is tied to VOUT in every bench but the loop-gain bench, which opens the loop there. Until vreg is laid out, signoff holds its schematic (build/spice/*.spice) to each row through the item ROW/schematic.

| bench | analysis | figures | rows |
|---|---|---|---|
| regulation | one transient: VIN from 0 V to vin_lo in 100 us and held at no load, a 20 ms ramp to vin_hi (read) and a hold (read), the load raised to full in 100 us and held (read), a 5 ms ramp back to vin_lo (read) and a hold (read) | vout_min_v, vout_max_v, iq_ua | vout_low, vout_high, mc_vout_low, mc_vout_high, iq |
| dropout | one transient: VIN from 0 V to the row's 2.7 V in 100 us and held at no load, the load raised to full in 100 us and held (read) | vout_v | dropout |
| loopgain | AC from 0.1 Hz to 1 GHz with Tian's probe between VOUT and VSENSE, at the settled transient's state | pm_deg, ugf_hz, gm_db | pm |
| psrr | AC on VIN, read at 10 kHz, at the settled transient's state | psrr_db | psrr (stretch) |
| loadstep | one transient: the no-load hold, then a current load from 0 to iload in 1 us | droop_mv | droop (stretch) |

The benches print more than the rows read. The regulation bench prints VOUT at the corner's vdd along both ramps (vout_vdd_none_v, vout_vdd_full_v) for the datasheet, the dropout bench prints VIN and the load current at its reading (vin_v, iload_ma), and the supply-rejection bench prints the rejection at 1 kHz and 100 kHz as well (psrr_1khz_db, psrr_100khz_db). Each bench also prints the spans of its settling check, and the AC and load-step benches print the distance that their guard on the operating point compares with 2 mV.

No bench walks a DC sweep. signoff starts ngspice with `set ngbehavior=hsa`, and in that mode every point of a DC sweep of this loop falls back to gmin stepping. With the divider in res_xhigh_po, whose body is a behavioural resistor, that stepping lands on points that the settled transient never reaches (VOUT of 6 to 8 V and mA of input current) or overflows in the body's equation, and any ngspice error voids a run. Transients under the same mode are correct, so each bench reaches its operating point by settling the loop in one.

The load is resistive: a behavioural source that draws v(vout) times iload / 1.8 V, scaled by a control source that is 0 until the load's ramp, so that the full load meets only a regulating output. A load attached from the start, or a current sink, would let the state with the pass device off carry it once the protection is built (Design review of the first plan, Serious, finding 6). The regulation bench reads VOUT at the end of each hold and along both ramps, and the input current along the no-load ramp and at the end of the hold at vin_hi. The input current leaves out the output capacitor's, which a 0 V source in series with it carries: C dVOUT/dt on the no-load ramp reached 0.6 uA in the runs made while the benches were written.

A hold that is read has settled when VOUT spans less than 0.05 mV over its last 200 us. Where one has not, the bench prints failing figures and says why: vout_min_v = 0, vout_max_v = 10 and iq_ua = 1e4, or vout_v = 0, a phase margin of 0, a rejection of 0 dB or a droop of 1000 mV. Each source that changes where a read hold ends has a corner 200 us before that end, which puts a time point where the check starts. The time constants and the overshoot below were measured while the benches were written, on divider segments of 1.41 by 26.4 um before the sizing set their length. The first hold at no load lasts 1 ms plus 3 ms per uF of cload, since the no-load loop slows with the capacitor: its time constant is near 0.4 ms at ss_hot and 2.7 V with 1 uF, and near 1 ms at sf_hot and 5.5 V with 2.2 uF. The hold at vin_hi lasts 2 ms, because the no-load ramp's lag decays in it, and each hold at full load 0.5 ms. At no load only the divider, about 8 uA, pulls an overshoot back down, about 8 mV/ms into 1 uF; with the time steps resolved, no corner overshoots at power-up, and VOUT approaches from below. The benches set trtol=1: at ngspice's default of 7, the step that brings VOUT into regulation at power-up can be too long, and the run then shows an overshoot that finer steps do not, 48 mV at tt with the time step limited to 50 us. The benches that read a hold at full load integrate by Gear's method, since the trapezoidal rule rings on the loaded output's fast pole at a hold's long steps, which the settling check reads as a span.

In the run of the figures below, the largest span of a read hold at each corner, over every bench and mismatch sample, was:

| corner | largest span (mV) | bench |
|---|---|---|
| tt | 1.2e-6 | regulation |
| ss_cold | 1.6e-5 | loadstep |
| ss_hot | 0.0016 | regulation |
| ff_cold | 3.8e-7 | loadstep |
| ff_hot | 0.0022 | regulation |
| fs_cold | 2.8e-5 | loadstep |
| sf_hot | 0.0037 | regulation |

The tightest, at sf_hot, lies 13 times under the limit.

The lag of a reading along a ramp was measured while the benches were written, on a divider of 1.41 by 26.4 um segments before the sizing set their length: along the 20 ms no-load ramp at tt, VOUT lagged its value at the end of a 3 ms hold at the same input by 0.02 to 0.05 mV, most at 5.5 V, and the input current by at most 0.001 uA, and along the 5 ms ramp at full load by at most 0.002 mV. At sf_hot the no-load lag reached 0.37 mV at 5.5 V, where the hold at vin_hi reads the settled value. At every corner the regulation bench's figures agreed within the last of their six printed digits with the same transient at time steps of at most 5 us. On the sized divider, the bench's figures at tt lie within 0.006 mV and 0.0002 uA of pomgen's own DC sweep (see the cross-check below). A run of any bench takes 0.35 to 0.8 s on the schematic (doc/ci-times.md).

The loop-gain and supply-rejection benches linearise each ac run at the settled transient's last point, at every node of the regulator. The transient saves its points over the read hold only. The deck writes them as an ASCII raw file (settled.raw) and the circuit as ngspice holds it (`listing r`, listing.cir), and benches/vreg/linearise.sh writes linear.cir from the two: the listing with a `.nodeset` of every node voltage at the raw file's last point, and the corner's `.temp`, which the listing leaves out. The deck loads linear.cir with `source` and runs its ac analyses on it. Body nodes inside a transistor model (names with `#`) take no nodeset. The nodes are written out of the same run under the names that ngspice gives them, so the method needs no list of nodes and serves an extracted netlist as well. ngspice's control language takes `>` and `$` for itself, so a script writes the deck rather than a pipeline on a `shell` line. The script exits with an error and writes no deck when the raw file is missing, empty, cut inside a point, garbled, complex or holds no node voltage, when the listing is missing or has no `.end` line, or when the temperature is not a number, and the `source` that follows then voids the run. The sources' dc values, which op takes, equal the state at the end of the transient (VIN at vdd and, where iload > 0, the full load), so Newton's iteration starts at a solution. `.option keepopinfo` keeps each ac run's operating point in a plot of its own, and the deck reads VOUT there. Where it lies more than 2 mV from the settled VOUT, the bench prints a phase margin of 0 or a rejection of 0 dB, and op_shift_mv gives the distance, the larger of its two ac runs in the loop-gain bench. Each of the three benches also prints its failing figure where the settled VOUT lies outside 1.746 to 1.854 V, because a transient that ends in the protected state would give an operating point within 2 mV of itself and a margin of no working loop. Every bench prints a number for a design that fails, as long as ngspice converges. No bench reads a net inside the regulator, since under a layout fault signoff's extracted copy keeps only the nets labelled in the top cell.

The load-step bench runs the step on from the settled no-load hold in the same transient, with no operating point of its own. VIN rises to vdd and holds at no load, and at 20 us after the hold's end a current source draws a load that rises from 0 to iload in 1 us. droop_mv is VOUT 100 ns before the step less the least VOUT in the 300 us after it, so it holds the static load regulation as well as the transient dip. start_shift_mv compares VOUT before the step with the end of the hold, and a distance over 2 mV prints a droop of 1000 mV. The time step is held to at most 2 us over the whole run. With longer steps the trapezoidal rule overshot the first-order stand-in's settled drop after the step by 0.006 mV at 5 us and 0.017 mV at 10 us, where its test allows 0.01 mV.

A fresh op failed under signoff's mode because of the model bins, not the way a device is evaluated. With hs in ngbehavior, ngspice chooses each transistor's model bin as it reads the netlist and gives a size that lies exactly on a bin edge to the bin above, where ngspice without the mode gives it to the bin below. The regulator's lengths of 2 and 4 um and its 20 um fingers lie on edges, so 26 of its 32 transistors change bin (`showmod`). The bins differ by parts per million, but they decide where Newton's iteration goes from a nodeset of VOUT, VSENSE and FB, which breaks the loop while it holds. On the copy with mfb 10 % wider, at ss_cold with no load, that held phase settles with the bins of the mode. Once the nodeset is released, Newton throws VOUT to about 6.1 kV, past the 160 V or so across a res_xhigh_po segment at which the body's resistance falls to zero and turns negative, and converges on a point with FB at -191 V, 4.88 mA in the divider and VOUT at 2.65551 V. With the plain bins the held phase never settles, Newton fails, and gmin stepping finds 1.79520 V. The flattened netlist with the mode's bins landed at 2.65551 V with and without the mode, and with the plain bins at 1.79520 V with and without it. The wrong point is a solution of the circuit's equations: given as a nodeset of every node, it converged in 10 iterations with and without the mode. Under the mode, 10 uV more on VIN or 1e-6 um more on mfb's width moved that op to the right point, so an op from three nodes is no dependable check in either mode. A nodeset of every node at the settled point starts Newton at a solution, and it converged in 5 iterations on 1.7952026 V, the settled transient's VOUT. These runs were made on a copy of signoff's run folder of the loop-gain bench at ss_cold, 0.68 uF and no load, at 46a4a50. benches/vreg/studies/op_nodeset.spice, run by run.sh as it is and with STUDY_NGBEHAVIOR=hsa, shows the two parts that a small circuit can show, with the same figures in both runs: the divider alone at 1.8 V settles at FB = 1.20019 V and 8.0 uA from rest and at FB = -191.9 V and 5767 uA from a nodeset far below ground, its bottom segment at -483.2 V and -83.8 kOhm, and a pfet_g5v0d10v5 of 4 um length takes the bin whose least length is 2 um without the mode and 4 um with it. The regulator itself lands on the right point at tt in both modes (1.79541 V), so the whole failure needs the ss_cold corner and the widened pair and has no study deck.

On the nominal netlists the linearisation moved the figures of `signoff run signoff/vreg.toml --only spec` at 46a4a50 against 6bfa965 by at most 0.003 dB of rejection (sf_hot), 0.007 mV of droop (ff_hot) and 0.23 degrees of margin: at fs_cold, 20 mA and 0.68 uF the margin went from 84.07 to 83.83 degrees, and the first crossing from 1.229 to 1.240 MHz. There the old op lay 0.032 mV from the settled VOUT and 0.53 mV from it at NM, the gate of the sink mirror, which Newton's tolerance of 0.1 % allows, while the new one lies within 0.005 mV. The old deck given the same nodeset of every node read 83.83 degrees as well, so the change comes from the operating point and not from the listing. The gain margins moved by at most 0.12 dB and the phase at 0.1 Hz by at most 0.04 degrees. The worst margin, at ss_cold, 20 mA and 0.68 uF, went from 83.728 to 83.705 degrees. The load-step bench's step now runs on in the settling transient, and its droops moved by at most 0.007 mV. Every settling bench now reads the end of its transient at the last time point, where a read at the stop time could fall outside the run, and the regulation and dropout benches' figures at tt moved by 0.01 mV with it (1.78768 to 1.78769 V).

Tian's probe is a 0 V source (vprobe) in series from VOUT to VSENSE and a current source (iprobe) into VOUT. With Tv = -v(vout)/v(vsense) under the voltage injection and Ti = (1 + i(vprobe))/(-i(vprobe)) under the current injection, the loop gain is T = (Tv Ti - 1)/(Tv + Ti + 2) (Tian and others, Striving for small-signal stability). The loop-gain bench reads the margin at every crossing of |T| through 1, in either direction, and prints the least as margin_deg, so a resonance that lifts the gain above 1 again counts. pm_deg is that margin, and 0 where |T| never crosses 1, where the phase at 0.1 Hz lies further than 90 degrees from 0, which is positive feedback, or where a check of the operating point fails. In the run below, that phase lay between -11.2 and 0 degrees. ugf_hz is the first crossing, and gm_db the gain margin where the phase first falls through -180 degrees above it. Where the phase never does so below 1 GHz, gm_db is -|T| at 1 GHz, which the true margin exceeds.

Figures on the schematic, from `signoff run signoff/vreg.toml` in `make test` on 2026-12-23 at fb5237a, with every cell of the loop drawn and each transistor line giving mult (build/signoff/vreg/report.json), seven corners and 40 mismatch samples where the row asks:

| row | limit | worst figure | where |
|---|---|---|---|
| vout_low | at least 1.746 V | 1.78078 V | sf_hot, 2.7 V, 20 mA |
| vout_high | at most 1.854 V | 1.81728 V | sf_hot, no load |
| mc_vout_low | at least 1.746 V | 1.76086 V, mean less 3 sigma | ss_hot |
| mc_vout_high | at most 1.854 V | 1.83380 V, mean plus 3 sigma | ss_hot |
| dropout | 1.746 to 1.854 V | 1.78078 V | sf_hot |
| pm | at least 45 deg | 83.7 deg | ss_cold, 20 mA, 0.68 uF |
| iq | at most 100 uA | 56.7 uA | ff_cold |
| psrr (stretch) | at least 40 dB | 45.1 dB | ss_hot |
| droop (stretch) | at most 50 mV | 32.2 mV | sf_hot |

At tt the same run gave 1.78768 V, 1.80727 V and 47.660 uA for vout_min_v, vout_max_v and iq_ua. pomgen's own DC sweep of the loop at tt, outside signoff's mode (run dc_tt, doc/sizing/vreg.md, Regulation at the typical corner), gave 1.787686 V, 1.807268 V and 47.660 uA. `make test` runs `pomgen crosscheck` after signoff, which reads these three figures of signoff's at tt from build/signoff/vreg/spec/values.csv and fails when one lies more than 0.5 mV or 1 uA from the sweep's (tolerances signoff_voltage and signoff_current of design/vreg.toml), when a figure is missing or printed twice, or when signoff ran the row at other conditions than the sweep. report.json holds only each row's worst figure, so the values that signoff writes for the datasheet are read instead.

The loop gain is checked by a second method at one point. `pomgen size` runs the loop-gain bench and benches/vreg/loopgain_lc.spice, which breaks the loop at the same place with a 1 GH inductor and drives VSENSE through 1 F, at tt, 20 mA and 1 uF, and fails when f_u differs by more than 10 % or the phase margin by more than 3 degrees. Both gave 644 kHz and 94.9 degrees (doc/sizing/vreg.md, "Loop gain by a second method", runs second_tian and second_inductor). pomgen's runs do not load signoff's start-up file. In the inductor-break deck, lbreak (1 GH) closes the loop for DC and opens it for AC, since at 0.1 Hz it is 630 MOhm against the divider's few hundred kOhm. cinject (1 F) carries the AC source onto VSENSE, and T = -v(vout)/v(vsense) is read as in the loop-gain bench. VOUT then sees its own load and not the divider's, which at the output's few ohms changes nothing that shows. The deck's operating point is checked against a DC sweep rather than a settled transient, because 1 GH against the divider closes the loop for DC only over hours. The sweep raises VIN from 0 V at no load and then the load, and it is sound because pomgen runs the deck outside signoff's ngbehavior=hsa. Where op lies more than 2 mV from the sweep's end, the deck prints a phase margin of 0.

tests/benches.rs runs the five decks and the inductor-break deck on stand-ins for vreg made of ideal elements (tests/cases/standin_*.spice), whose answers the test computes from their element values. The regulation stand-in is a source of 1.8 V plus lift that follows VIN behind rout, with an input current of its own plus the output current. The regulation bench must read the lowest and highest output with the full load giving either, the outputs at vdd on both ramps, and an input current of 51 uA also where VOUT rises with VIN steeply enough that the capacitor's current on the ramp would add 28 uA. The dropout, supply-rejection and load-step benches must read the output at 2.7 V and full load, the rejection at 10 kHz, and a droop of rout times iload. The dropout bench must also read a stand-in that has dropped out, whose source is VIN less 1.2 V behind 10 Ohm, at 2.7 V and 2.9 V, with the VIN and load current that it prints. The supply-rejection bench must read the divider of slope, rout, the load and the capacitor at 1 kHz, 10 kHz and 100 kHz within 0.01 dB, for rout of 2 Ohm and 20 Ohm, each with the lift that settles VOUT at 1.8 V at full load. The load-step bench must read the dip of a first-order loop with 0.2 nF on the output, in which the source takes kload of rout back through the pole of tsense (2 us). At the end of the 1 us ramp the output has fallen by iload (rout - kload (1 - tsense / 1 us (1 - exp(-1 us / tsense)))), 31.48 mV with kload = rout = 2 Ohm and 33.61 mV with kload = 1.5 Ohm, within 0.05 mV, before it returns to the static drop of iload (rout - kload). A slow low pass on the output must make each of these benches print its failing figures, a slow sense of the load current each one that reads a hold at full load, and a drift of the source by 0.26 V/s, which moves VOUT by 0.051 to 0.052 mV in 200 us, each one, where 0.24 V/s passes. In the supply-rejection bench, a transient that settles 2.1 mV from the ac run's operating point must fail and one 1.9 mV away pass. The same holds in the load-step bench for VOUT before the step against the hold's end, which the test moves by a shift of the source in the second microsecond after the hold. With the later reading 2.02 mV above or below the earlier, both benches must fail, and at 1.98 mV pass, printing a distance within 0.01 mV of the one computed. The decks pass the settled VOUT to the guard as a string of six significant digits, and the printed distances lay up to 5.5 uV from the computed ones in these runs. The loop-gain, supply-rejection and load-step benches must print their failing figure for a VOUT settled at 1.7455 V or 1.8545 V, and at 1.7465 V and 1.8535 V read the margin within 0.5 degrees, the rejection within 0.01 dB and the droop of 40 mV within 0.01 mV. The load-step, supply-rejection and loop-gain benches must also read a stand-in at 0.1 nF and 3.3 uF (load step) and 0.2 nF (the others), where the transient's last time point fell a rounding step short of its stop time and the read of VOUT there voided the run before the decks read their last point.

The loop stand-in has a two-pole loop (12.42 kHz, 60.2 degrees), which both loop-gain decks read within 1 % and 0.5 degrees. A lift added to the reference settles VOUT at (1.2 V + lift) T / (1 + T): 0.80 V puts it at 1.8 V for Tian's deck, and the inductor-break deck runs at a lift of 0, where VOUT settles near 1.08 V. In Tian's deck each ac run's operating point must lie within 0.01 mV of the settled transient, also with ngspice in signoff's mode. A sense resistor of 100 Ohm against the 90 Ohm load makes Tian's current injection count. A loop that never reaches unity gain, lifted by 20.6 V with 10 nF so that VOUT settles at 1.8 V, or one with positive feedback, must print a margin of 0, and a resonance of Q = 20 at 50 kHz that lifts |T| above 1 again must read a negative margin. The positive-feedback and resonant loops run away in Tian's settling transient, so that bench prints a margin of 0 for both, and the resonant loop's negative margin as margin_deg. A drift of VOUT by 0.06 mV in 200 us, or a settled transient 2.1 mV from the ac runs' operating point, must print a margin of 0, where 0.04 mV and 1.9 mV read the loop's margin. Both loop-gain decks must print a margin of 0 with the operating point 2.02 mV above or below their reference and read the margin at 1.98 mV. The inductor-break deck's reference is a DC sweep, which a shift in a transient does not reach, so the loop stand-in holds a latch that op from the nodeset sets and the sweep from 0 V leaves clear, and that adds latch to the offset when set. Both stand-ins' latches can also be set by a kick between 0.5 and 0.6 ms of a transient, which moves VOUT by 20 mV, and both AC benches must then find their operating point in the set state, within 0.01 mV of the settled transient. Run on the listing without the nodeset of linearise.sh, or on the settling circuit itself, the operating point lay in the cleared state, 20 mV away.

benches/vreg/linearise.sh is tested on its own. It must write the listing up to its .end, then a .nodeset of every node voltage at the raw file's last point, then .temp and .end. The last point is checked with two points in either order, some nodes rising and some falling, and currents and names with '#' take no nodeset. It must exit non-zero and write no deck for a missing or empty raw file, one cut inside its last point or inside the digits of its last value, a point count other than the header's, a garbled number, complex data, no node voltages, a missing listing or one without .end, and a temperature that is not a number (among them 1.2.3, 1e and 2-7, which hold only the characters of a number). Two of these cases found misses when they were written, the value cut inside its digits and the temperature of number characters, and the script was mended for them.

tests/copies.rs runs the loop-gain, supply-rejection and load-step decks directly, with ngspice in signoff's mode and pomgen's model lines at signoff's pairing of transistor section and passives, on three copies of the input pair (tests/cases/vreg_pair_*.spice): mfb at 1.1 and at 0.9 times its finger width and mref at 1.1 times. The runs are those where the random draw's benign copy voided runs: the loop gain at ss_cold with no load and at ff_hot and sf_hot at 20 mA, each at 0.68 and 2.2 uF, the rejection at ff_cold and the load step at fs_cold. Each run's operating point must lie within 2 mV of its settled transient, the settled VOUT within 1.746 to 1.854 V, the hold's span under 0.05 mV, and the margin between 45 and 180 degrees, the rejection over 40 dB and the droop under 50 mV. The copies are test cases and not faults, because the design meets its rows with them. A further test fails when a copy no longer differs from views/vreg_pair.spice in exactly that one width.

Once, outside CI, each copy's netlist went into a copy of the built netlists of 6bfa965 and ran through `signoff run signoff/vreg.toml --only spec` (build/signoff/vreg/report.json and spec/values.csv of each). No run was voided and every loop row was met on the schematic. The worst figure of each row, with the nominal netlists' run of the same commit:

| row | nominal | mfb 1.1 times | mfb 0.9 times | mref 1.1 times | where |
|---|---|---|---|---|---|
| vout_low (V) | 1.78078 | 1.76984 | 1.79309 | 1.79211 | sf_hot, 20 mA |
| vout_high (V) | 1.81728 | 1.80567 | 1.83040 | 1.82850 | sf_hot |
| mc_vout_low (V, mean less 3 sigma) | 1.76086 | 1.75020 | 1.77283 | 1.77209 | ss_hot |
| mc_vout_high (V, mean plus 3 sigma) | 1.83380 | 1.82231 | 1.84678 | 1.84476 | ss_hot |
| dropout (V) | 1.78078 | 1.76984 | 1.79309 | 1.79211 | sf_hot |
| pm (deg) | 83.71 | 83.52 | 83.93 | 83.54 | ss_cold, 20 mA, 0.68 uF |
| iq (uA) | 56.68 | 56.64 | 56.72 | 56.77 | ff_cold |
| psrr (dB, stretch) | 45.13 | 45.46 | 44.74 | 44.93 | ss_hot |
| droop (mV, stretch) | 32.18 | 31.89 | 32.55 | 31.76 | sf_hot |

With the decks as they were before the linearisation, each of these planted errors failed one of the tests: the capacitor's current left in the input current, the holds at full load left out of the settling check, the settling limit raised to 0.06 mV in the regulation bench and to 0.5 mV in each of the others, the full load left out of the regulation bench's extremes, the dropout read before the load, the guard of the operating point raised to 3 mV in the AC benches and to 20 mV in the load-step bench, the sign of Ti, and only the first crossing read. A missing check of the feedback's sign in Tian's deck failed none, since the positive-feedback loop also fails the settling check there; the inductor-break deck's test still holds that check. The planted decks were not kept. The cases of both directions and the first-order loop were checked the same way, and each of these failed one of them: the droop read at the end in place of the least VOUT, the guard raised to 2.05 mV in the supply-rejection and inductor-break decks, the absolute value left out of the distance in the load-step and loop-gain decks, and the rejection read at 1 kHz. For the changed decks, each of these planted errors failed one of the tests: a band limit moved by 1 mV in either direction in each deck, the guard raised to 2.05 mV in each deck, the absolute value left out of each distance, the load step's VOUT before the step read at the hold's end, the guard reading the ac plot in place of the operating point's, and the ac runs made on the listing without the nodeset or on the settling circuit itself. In linearise.sh, each of these failed one: the first point or each node's largest value read, names with '#' kept, .temp left out, text after .end kept, and each of its checks removed in turn. The loop-gain deck's distance of the current injection's operating point, left out, failed none, since both ac runs land on the same point in the stand-in. The planted decks were not kept.

## Faults

Each [[fault]] in signoff/vreg.toml is a patch in tests/faults/ that signoff plants in a copy of the project, whose first lines say that it is a deliberate test bug.

| fault | patch | build | must fail |
|---|---|---|---|
| pass_quarter_width | the generator writes the pass device at a quarter of its sized finger width | make views | spec:dropout |
| guard_ring_deleted | the generator draws vreg_pair without its guard ring | make views | make guards, which prints "vreg_pair: group pair: no closed ptap ring around the row" |

In the run above, the narrowed pass device left VOUT at 1.04 to 1.53 V at 2.7 V and 20 mA at the end of the full-load hold over the seven corners, still moving by 0.67 to 4.9 mV over the hold's last 200 us. The dropout bench therefore printed 0 V, and the row failed at every corner.

### Survivors of a random draw

A random draw of five faults (seed 20261223) was applied to copies of the built netlists of 8460ba1, and each copy was run through `signoff run signoff/vreg.toml --only spec`. A random draw is a score, not a gate, so none of these is a [[fault]]. Three were caught or voided there. Two survived, and are listed here with the row that is expected to catch each:

| draw | at 8460ba1 | at 00ee58a | row expected to catch it |
|---|---|---|---|
| vreg_bias: rstart4 open, so the bias cell has no start-up current | survived: every loop row met, iq 51.3 uA, pm 82.0 deg | caught: vout_low 0 V, vout_high 10 V, dropout 0 V, pm 0, iq 10000 uA (failing figures) at every corner | the start-up rows, startup_time and startup_time_mc, once built |
| vreg_stage2: m5 at 2.99 times its width | survived: every row met, pm 57.7 deg at fs_cold | survived: every row met, pm 57.4 deg at ss_cold, 0.68 uF and 20 mA, 12.4 deg above the 45 deg limit; vout_low 1.78983 V and vout_high 1.82412 V at sf_hot | none: the wider M5 lies within the specification |

The runs at 00ee58a applied the same two draws to copies of its built netlists and ran the same command. At 8460ba1 the regulation bench was a DC sweep that never powered the bias cell up, so it found the started state whether or not rstart was there. The settling benches of 00ee58a ramp VIN from 0 V, and without its start-up leg the bias cell stays in its zero-current state. VOUT stayed at 10.3 mV at the end of the PSRR bench's hold at ff_cold, and every loop bench printed its failing figure or failed its 2 mV guard. The start-up rows will still be the ones that hold this leg, because they are the rows that state it.

The draw of mla at 0.69 of its width met every row at 8460ba1, but one mismatch run at tt was voided by "out of range for ^" in the body equation of rstart1 (res_xhigh_po) during the DC sweep's gmin stepping. This is one more case for the rule that no bench under signoff walks a DC sweep through a res_xhigh_po body, rstart's included. At 00ee58a, whose benches settle in a transient, the same draw met every row and no run was voided (pm 82.2 deg at fs_cold, mc_vout_low 1.757004 V at ss_hot).

A second random draw (seed 20261230) was applied to copies of the built netlists of 46a4a50 and run through the same command. Two of its draws are listed here, with their figures at 46a4a50 and on copies of the built netlists of 6bfa965, whose AC benches linearise at the settled transient's state:

| draw | at 46a4a50 | at 6bfa965 | row expected to catch it |
|---|---|---|---|
| vreg_pair: mfb 10 % wider (W = 10.291 um) | benign, every settled figure met; 6 of the 28 pm runs, psrr at ff_cold and the load step at fs_cold voided by an op at VOUT 2.66 to 5.2 V or an overflow | every row met and no run voided (the table under Testbenches) | none: the wider half lies within the specification |
| vreg_bias: RB7 open, the bias resistor broken (Xrb7 cut from RB8 in the copy of 6bfa965) | every settled figure met, iq 10.6 to 15 uA; failed only where an op landed 1.48 V (loop gain at fs_cold, no load) and 3.43 V (load step at tt) from the settled transient | caught by pm: 39.00 deg at fs_cold and 39.12 deg at ss_cold, 20 mA and 0.68 uF, each op within 0.002 mV of its settled transient; iq 15.0 uA at sf_hot; every other row met | pm, read at the settled state; the start-up rows once built, whose current source takes its reference from the bias current |

Without its bias resistor the bias cell runs on its start-up leg alone, iq falls from about 57 to 15 uA, and the margin at the cold corners with the smallest capacitor falls below 45 degrees. At 46a4a50 no pm run read that margin at the settled point, so the draw was caught only by accident. It is a real catch at 6bfa965, but the start-up rows stay the ones that state this leg.

## Files

| path | contents |
|---|---|
| src/ | pomgen: design file, devices and their sizes (src/device/), device tables, sizing (src/size/: the parts, the model, the runs and their readers, the steps of the sizing in steps.rs, its limits in limits.rs), layout generators, views |
| design/vreg.toml | orders and ports of the drawn cells, the choices of the sizing, and what the device tables sweep |
| views/ | committed sizes, netlists and LEF, equal to the build (signoff's rebuilt check); `make refresh` copies the build over them |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| benches/vreg/ | testbenches that signoff runs, linearise.sh, which writes the circuit with a nodeset of the settled state for the AC benches, and the inductor-break deck of the second method |
| benches/vreg/studies/ | study decks of the design review, run by their run.sh |
| checks/ | the guard ring and dummy check and its tests |
| tests/faults/ | fault patches for signoff's fault check |
| doc/ | design review, device tables and sizing report (both generated, with their plots), CI step times |
| tests/cases/ | design files with faults, a small table sweep, a stand-in for ngspice, stand-ins for vreg, a listing for the tests of linearise.sh and three copies of the input pair, for pomgen's tests |
| tests/common/ | the typical corner that the benches' tests and the sizing's unit tests share |
