# pomgen

pomgen is a sizing tool and layout generator for analog blocks on the sky130 process. It reads a design file, draws every transistor, matched row and guard ring itself, and writes for each cell a SPICE netlist, a GDS and a LEF. One typed device value renders both the netlist line and the shapes, so the width, length and finger count of a device cannot differ between the views.

The proof block is `vreg`, a 1.8 V regulator for 2.7 to 5.5 V inputs and loads of 0 to 20 mA, with the voltage-detecting short-circuit protection of A Power MOSFET Driver with Protection Circuits, section III.1.

## Use

```
make
make test
```

`make` builds pomgen, the device tables under build/tables/, and the netlist, GDS and LEF of every cell under build/. `make test` runs pomgen's tests, then `signoff run signoff/vreg.toml`, and prints the open items of signoff/pending. `make JOBS=2` limits the table build to two ngspice workers; by default it uses every core that the process may run on.

The project needs `signoff`, the sign-off command of this workplace, which runs DRC, LVS, extraction and the testbenches. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands on the pending list.

It also needs ngspice, Magic, Netgen and KLayout with the sky130A kit under PDK_ROOT, and a Rust toolchain. The crates gds21 and lef21 are taken from crates.io at 3.0.0-pre.2.

## Cells

| cell | contents | devices |
|---|---|---|
| vreg_pair | NMOS input pair of the error amplifier, order D A B B A D, ptap guard ring | mref, mfb: nfet_g5v0d10v5, 4 fingers of 5/2 um |
| vreg_mirror | PMOS load of the error amplifier, order D A B C E E C B A D, ntap guard ring in n-well | mdref, mdfb (diodes), moref, mofb (outputs): pfet_g5v0d10v5, 4 fingers of 5/2 um |

Each letter of an order is a unit of two fingers around a drain with sources on both sides, so the units of a row share their sources. D is a dummy finger on its own diffusion with gate, source and drain on the rail. Sources and drains are strapped on local interconnect and metal 1 and leave upwards to metal 1 tracks, and gates leave downwards to their own tracks. A net with both a gate and a drain in the row, such as a mirror's diode, joins its two tracks through a local-interconnect jumper beside the row. Every port is labelled on its metal 1 track, and the rail on the ring.

The sizes in design/vreg.toml are first values from the budgets of the design, and the sizing will replace them.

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

## Design intent

The error amplifier is a current-mirror OTA. Each drain of the NMOS input pair feeds a PMOS diode that is mirrored 1:1. The REF side's mirror sources the output, and the FB side's mirror drives an NMOS mirror that sinks from it, so FB rising pulls the gate of M5 down. The output branch rests at the gate-source voltage of the NMOS mirror, which is sized near the gate voltage that M5 needs, at any input voltage. A five-transistor OTA rests at its mirror's diode node instead, about 1.1 V below VIN, and its static error then grows with VIN (doc/design_review.rst, second review, case 1).

Two rules follow from the second review for parts that are not drawn yet. The start-up resistor R3 and the start-up transistor M2 must bring VOUT past a release level of 1.28 V, the comparator's trip at its allowed offset plus the hysteresis, within 5 ms with 2.2 uF at 2.7 V, allowing for M2's overdrive falling as VOUT rises. The protection switch M3 must be on by default until VREF and the comparator's bias are valid, through a pull-up on its gate that the working comparator overrides. The rows startup_time_mc and short_current_powerup in signoff/vreg.toml hold both.

## Layout

| generator | draws |
|---|---|
| mos | a diffusion island of fingers with licon, local interconnect and metal 1 straps, poly contacts with npc, implant, hvntm for NMOS, hvi, and n-well for PMOS |
| matched row | dummy islands at both ends, the matched island in its common-centroid order, metal 1 tracks, jumpers and a guard ring |
| guard ring | a closed tap ring of ptap around NMOS or ntap in the n-well around PMOS, contacted on local interconnect and metal 1 |

Every rule value in src/layout/rules.rs names the kit's rule. Database units are 1 nm, and every coordinate lies on the 5 nm grid.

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

## Files

| path | contents |
|---|---|
| src/ | pomgen: design file, devices, layout generators, views |
| design/vreg.toml | sizes and orders of the drawn cells, and what the device tables sweep |
| views/ | committed netlists and LEF, equal to the build (signoff's rebuilt check); `make refresh` copies the build over them |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| benches/vreg/studies/ | study decks of the design review, run by their run.sh |
| doc/ | design review, device tables (generated, with its plots), CI step times |
| tests/cases/ | design files with faults and a small table sweep, for pomgen's tests |
