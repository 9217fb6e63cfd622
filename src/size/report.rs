use super::context::{Context, Geometry, NMOS, PMOS};
use super::crosscheck::Swept;
use super::measure::Sweep;
use super::{Outcome, SizeError};
use crate::layout::{pass, rules};
use crate::plot::{Axis, Plot, Series};
use crate::tables::lookup::{self, Query};
use crate::tables::mos::Bias;
use crate::tables::report::sig;
use std::fmt::Write as _;
use std::path::Path;

pub const COMMAND: &str = "pomgen size design/vreg.toml --tables build/tables --out build/sizing";

/// a value with its unit, at three significant digits
pub fn number(value: f64, unit: &str) -> String {
    if unit.is_empty() {
        sig(value)
    } else {
        format!("{} {unit}", sig(value))
    }
}

fn table(head: &[&str], rows: &[Vec<String>]) -> String {
    let mut text = format!("| {} |\n|{}\n", head.join(" | "), "---|".repeat(head.len()));
    for row in rows {
        writeln!(text, "| {} |", row.join(" | ")).unwrap();
    }
    text
}

fn devices(outcome: &Outcome) -> Result<String, SizeError> {
    let cells = [
        ("vreg_pass", vec!["mpass"]),
        ("vreg_stage2", vec!["m5", "md"]),
        ("vreg_pair", vec!["mref", "mfb"]),
        ("vreg_mirror", vec!["mdref", "mdfb", "moref", "mofb"]),
        ("vreg_sink", vec!["msinkd", "msinko", "mtail"]),
        (
            "vreg_bias",
            vec!["mpr", "mpn", "mla", "mlb", "mnb", "mbt", "mba", "mbb"],
        ),
    ];
    let mut rows = Vec::new();
    for (cell, names) in cells {
        for name in names {
            let m = outcome.sizes.mos(name).map_err(SizeError::new)?;
            {
                let width = m.finger_width_um * m.fingers as f64;
                rows.push(vec![
                    cell.to_string(),
                    name.to_string(),
                    m.kind.clone(),
                    sig(m.finger_width_um),
                    m.fingers.to_string(),
                    sig(m.length_um),
                    sig(width),
                    sig(width * m.length_um),
                ]);
            }
        }
    }
    Ok(table(
        &[
            "cell",
            "device",
            "kind",
            "finger W (um)",
            "fingers",
            "L (um)",
            "W (um)",
            "gate area (um2)",
        ],
        &rows,
    ))
}

fn passives(ctx: &Context, outcome: &Outcome) -> Result<String, SizeError> {
    let typical = &outcome.typical;
    let mut rows = Vec::new();
    for (cell, name) in [
        ("vreg_divider", "rdiv"),
        ("vreg_bias", "rb"),
        ("vreg_bias", "rstart"),
    ] {
        let r = outcome.sizes.resistor(name).map_err(SizeError::new)?;
        let each = ctx.segment_ohm(&r.device, typical, r.width_um, r.length_um)?;
        rows.push(vec![
            cell.to_string(),
            name.to_string(),
            r.device.clone(),
            sig(r.width_um),
            sig(r.length_um),
            r.segments.to_string(),
            sig(each * r.segments as f64 / 1e3),
        ]);
    }
    let mut text = table(
        &[
            "cell",
            "resistor",
            "kind",
            "W (um)",
            "L (um)",
            "segments",
            "total at tt (kOhm)",
        ],
        &rows,
    );
    let section = ctx.passives_of(typical)?;
    let mim = ctx.passives.mim(&section, typical.temp)?;
    text.push('\n');
    for (name, cell, role) in [
        ("cff", "vreg_cff", "CFF"),
        ("cpb", "vreg_cpb", "The bias cell's capacitor on PB"),
    ] {
        let c = outcome.sizes.capacitor(name).map_err(SizeError::new)?;
        let farads = mim.area_f_per_um2 * c.width_um * c.length_um
            + mim.perimeter_f_per_um * 2.0 * (c.width_um + c.length_um);
        writeln!(
            text,
            "{role} ({name} in {cell}) is sized as one cap_mim_m3_1 plate of {} by {} um, {} pF at the typical corner.",
            sig(c.width_um),
            sig(c.length_um),
            sig(farads * 1e12)
        )
        .unwrap();
    }
    Ok(text)
}

/// fails unless the dropout row's load, in amperes, is a current that the wiring of `cell` is drawn for
fn load_fits(load: f64, current_ua: i64, cell: &str) -> Result<(), SizeError> {
    if !load.is_finite() || load <= 0.0 {
        return Err(SizeError::new(format!(
            "the dropout row's load of {load} A is no current to draw {cell}'s wiring for"
        )));
    }
    if load * 1e6 > current_ua as f64 {
        return Err(SizeError::new(format!(
            "the dropout row's load of {} mA exceeds the {} mA that the wiring of {cell} is drawn for",
            sig(load * 1e3),
            sig(current_ua as f64 / 1e3)
        )));
    }
    Ok(())
}

/// fails unless the hottest corner, in degrees Celsius, lies within the temperature that the wiring of `cell`
/// is drawn for
fn hottest_fits(hottest: f64, cell: &str) -> Result<(), SizeError> {
    let derated = rules::DERATED_TEMPERATURE_C;
    if !hottest.is_finite() {
        return Err(SizeError::new(format!(
            "the hottest corner's temperature of {hottest} C is no temperature to draw {cell}'s wiring for"
        )));
    }
    if hottest > derated as f64 {
        return Err(SizeError::new(format!(
            "the hottest corner at {} C lies above the {derated} C that the wiring of {cell} is drawn for",
            sig(hottest)
        )));
    }
    Ok(())
}

/// the currents that vreg_pass's wiring carries and what the derated limits ask of each layer, read from the
/// drawn cell
fn pass_wiring(ctx: &Context, outcome: &Outcome) -> Result<String, SizeError> {
    let drawn = crate::blocks::vreg::pass_cell(&outcome.sizes).map_err(SizeError::new)?;
    let lines = pass::measure(&drawn).map_err(SizeError::new)?;
    pass::check(&drawn.cell.name, &lines).map_err(SizeError::new)?;
    let w = &drawn.wiring;
    load_fits(
        ctx.spec.at_one("dropout", "iload")?,
        w.current_ua,
        &drawn.cell.name,
    )?;
    let hottest = ctx
        .spec
        .corners
        .iter()
        .map(|c| c.temp)
        .reduce(f64::max)
        .ok_or_else(|| SizeError::new("the specification has no corner"))?;
    hottest_fits(hottest, &drawn.cell.name)?;
    let derated = rules::DERATED_TEMPERATURE_C;
    let mut text = format!(
        "## Pass device wiring\n\n{} carries {} mA, the load of the dropout row, in {} fingers of two rows, {} mA a finger. A source or drain region between two fingers collects two fingers' current, which leaves its metal 1 strap through vias to a metal 2 pad and via2 cuts to metal 3. A row's metal 3 band collects the row's current, and a trunk the whole current to its pin. A strap is drawn in steps, each as wide as the current that crosses it needs, with the region's current taken to enter evenly through the strap's mcons and to leave only through its vias, and the table gives the step with the least margin. The least drawn of each is read from the drawn cell.\n\n",
        drawn.cell.name,
        sig(w.current_ua as f64 / 1e3),
        drawn.device.fingers,
        sig(w.finger_ua as f64 / 1e3)
    );
    writeln!(
        text,
        "The kit gives its current limits only in the tech LEF of its standard cells (libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef, DCCURRENTDENSITY AVERAGE), as average currents at a junction temperature of {} C, and none for licon and li1. The wiring is drawn to these limits derated to {derated} C, which covers the hottest corner at {} C, for the same lifetime by Black's equation: J({derated} C) / J({} C) = exp(-(Ea / (n k)) (1 / T({} C) - 1 / T({derated} C))) = {:.4}. The activation energy Ea = {} eV and the current exponent n = {} are the project's assumptions, not the kit's, and the derated limit is rounded down to the microampere.\n",
        rules::CURRENT_RULE_TEMPERATURE_C,
        sig(hottest),
        rules::CURRENT_RULE_TEMPERATURE_C,
        rules::CURRENT_RULE_TEMPERATURE_C,
        rules::current_derating(),
        rules::BLACK_ACTIVATION_EV,
        rules::BLACK_EXPONENT
    )
    .unwrap();
    let amount = |value: i64, per: rules::Per| match per {
        rules::Per::Micrometre => format!("{:.3} um", value as f64 / 1e3),
        rules::Per::Cut => format!("{value} cuts"),
    };
    let limit = |ua: i64, per: rules::Per| {
        format!(
            "{} mA {}",
            sig(ua as f64 / 1e3),
            match per {
                rules::Per::Micrometre => "per um",
                rules::Per::Cut => "per cut",
            }
        )
    };
    let rows: Vec<Vec<String>> = lines
        .iter()
        .map(|line| {
            let per = line.per;
            let (least, kit, held) = match line.need {
                Some(need) => (
                    amount(need.least, per),
                    format!("{} ({})", limit(need.rule.ua, per), need.rule.name),
                    limit(need.rule.derated_ua(), per),
                ),
                None => ("".into(), "none in the kit".into(), "".into()),
            };
            vec![
                line.layer.to_string(),
                line.what.to_string(),
                sig(line.current_ua as f64 / 1e3),
                amount(line.drawn, per),
                least,
                kit,
                held,
            ]
        })
        .collect();
    let kit_heading = format!("kit's limit at {} C", rules::CURRENT_RULE_TEMPERATURE_C);
    let held_heading = format!("limit held at {derated} C");
    text.push_str(&table(
        &[
            "layer",
            "wire or cuts",
            "current (mA)",
            "drawn",
            "least allowed",
            &kit_heading,
            &held_heading,
        ],
        &rows,
    ));
    Ok(text)
}

pub fn log_text(log: &super::log::Log) -> String {
    let mut text = String::new();
    for (k, e) in log.entries.iter().enumerate() {
        writeln!(text, "**{}. {}.** `{}`\n", k + 1, e.part, e.equation).unwrap();
        let rows: Vec<Vec<String>> = e
            .inputs
            .iter()
            .map(|i| {
                vec![
                    i.name.clone(),
                    sig(i.value),
                    i.unit.clone(),
                    i.source.clone(),
                ]
            })
            .collect();
        if !rows.is_empty() {
            text.push_str(&table(&["input", "value", "unit", "source"], &rows));
            text.push('\n');
        }
        write!(text, "Result: {} = {}", e.result, sig(e.value)).unwrap();
        if !e.unit.is_empty() {
            write!(text, " {}", e.unit).unwrap();
        }
        text.push_str(".");
        if let Some(note) = &e.note {
            write!(text, " {note}.").unwrap();
        }
        text.push_str("\n\n");
    }
    text
}

fn figures(ctx: &Context, outcome: &Outcome) -> Result<String, SizeError> {
    let mut rows = Vec::new();
    for t in &ctx.choices.tolerances {
        rows.push(vec![
            t.kind.clone(),
            format!("{} %", sig(t.relative * 100.0)),
            format!("{} {}", sig(t.absolute), t.unit),
        ]);
    }
    let mut text = String::from(
        "A figure holds when the predicted and measured values differ by no more than the larger of its kind's share of the measurement and its floor.\n\n",
    );
    text.push_str(&table(&["kind", "share", "floor"], &rows));
    text.push('\n');
    let mut rows = Vec::new();
    for f in &outcome.figures {
        let t = ctx.choices.tolerance(&f.kind)?;
        rows.push(vec![
            f.name.clone(),
            f.corner.clone(),
            f.condition.clone(),
            format!("{} {}", sig(f.predicted), f.unit),
            format!("{} {}", sig(f.measured), f.unit),
            sig(f.difference()),
            sig(t.allowed(f.measured)),
            if t.holds(f.predicted, f.measured) {
                "holds"
            } else {
                "fails"
            }
            .into(),
            if t.catches(f.measured) { "yes" } else { "no" }.into(),
            f.run.clone(),
        ]);
    }
    text.push_str(&table(
        &[
            "figure",
            "corner",
            "condition",
            "predicted",
            "measured",
            "difference",
            "allowed",
            "result",
            "catches x2",
            "run",
        ],
        &rows,
    ));
    Ok(text)
}

fn previews(ctx: &Context, outcome: &Outcome) -> Result<String, SizeError> {
    let low = ctx.spec.limit("vout_low", "min")?;
    let high = ctx.spec.limit("vout_high", "max")?;
    let rows: Vec<Vec<String>> = outcome
        .previews
        .iter()
        .map(|(corner, vin, load, predicted, measured, run)| {
            vec![
                corner.clone(),
                sig(*vin),
                sig(*load),
                format!("{:.4}", predicted),
                format!("{:.4}", measured),
                if *measured >= low && *measured <= high {
                    "inside"
                } else {
                    "outside"
                }
                .into(),
                run.clone(),
            ]
        })
        .collect();
    Ok(format!(
        "VOUT of the sized loop at every locked corner with resistive loads, each operating point reached by sweeping VIN up from 0 V. The band of vout_low and vout_high is {low} to {high} V. These runs hold no mismatch.\n\n{}",
        table(
            &[
                "corner",
                "VIN (V)",
                "load (mA)",
                "predicted (V)",
                "measured (V)",
                "band",
                "run"
            ],
            &rows
        )
    ))
}

/// gm/ID against ID/W along the table curve at a device's geometry, at the typical corner
fn curve(ctx: &Context, outcome: &Outcome, device: &str, g: &Geometry) -> Vec<(f64, f64)> {
    let typical = &outcome.typical;
    let mut points = Vec::new();
    for k in 0..=140 {
        let vgs = 0.2 + 0.02 * k as f64;
        let query = Query {
            device: device.into(),
            section: typical.process.clone(),
            temp: typical.temp,
            l_um: g.length_um,
            w_um: g.finger_width_um,
            bias: Bias {
                source_v: 0.0,
                tied: false,
            },
            vgs,
        };
        if let Ok(v) = lookup::at(ctx.mos, &query) {
            if v.id_per_w > 0.0 && v.gm_id.is_finite() && v.gm_id > 0.0 {
                points.push((v.id_per_w, v.gm_id));
            }
        }
    }
    points
}

fn write_plots(ctx: &Context, outcome: &Outcome, folder: &Path) -> Result<(), SizeError> {
    std::fs::create_dir_all(folder)
        .map_err(|e| SizeError::new(format!("cannot create {}: {e}", folder.display())))?;
    for (kind, file) in [
        (NMOS, "operating-points-nmos.svg"),
        (PMOS, "operating-points-pmos.svg"),
    ] {
        let mut series = Vec::new();
        for (instance, device, g, values) in &outcome.operating_points {
            let is_kind = super::measure::DEVICES
                .iter()
                .any(|(i, d, k)| i == instance && d == device && *k == kind);
            if !is_kind {
                continue;
            }
            let points = curve(ctx, outcome, kind, g);
            if points.is_empty() {
                continue;
            }
            series.push(Series {
                label: format!("{device} L {}", sig(g.length_um)),
                points,
            });
            let [gm, id, _, _] = *values;
            series.push(Series {
                label: format!("{device} at work"),
                points: vec![(id.abs() / g.width_um(), gm / id.abs())],
            });
        }
        let plot = Plot {
            title: format!(
                "{kind}, {} {} C, table curves and operating points at full load",
                outcome.typical.process, outcome.typical.temp
            ),
            x: Axis::gm_id().0,
            y: Axis::gm_id().1,
            series,
        };
        let svg = plot
            .svg()
            .map_err(|e| SizeError::new(format!("{file}: {e}")))?;
        std::fs::write(folder.join(file), svg).map_err(|e| SizeError::new(e.to_string()))?;
    }
    let (label, tian) = &outcome.worst;
    let magnitude: Vec<(f64, f64)> = tian
        .frequency
        .iter()
        .zip(&tian.gain)
        .map(|(f, g)| (*f, 20.0 * g.0.log10()))
        .collect();
    let phase: Vec<(f64, f64)> = tian
        .frequency
        .iter()
        .zip(&tian.gain)
        .map(|(f, g)| (*f, g.1))
        .collect();
    for (file, name, unit, points) in [
        ("loop-gain-magnitude.svg", "magnitude", "dB", magnitude),
        ("loop-gain-phase.svg", "phase", "deg", phase),
    ] {
        let plot = Plot {
            title: format!("loop gain {name}, {label}"),
            x: Axis {
                label: "frequency (Hz)".into(),
                log: true,
            },
            y: Axis {
                label: format!("{name} ({unit})"),
                log: false,
            },
            series: vec![Series {
                label: "Tian's probe".into(),
                points,
            }],
        };
        let svg = plot
            .svg()
            .map_err(|e| SizeError::new(format!("{file}: {e}")))?;
        std::fs::write(folder.join(file), svg).map_err(|e| SizeError::new(e.to_string()))?;
    }
    Ok(())
}

pub fn write(ctx: &Context, outcome: &Outcome, out: &Path) -> Result<(), SizeError> {
    let mut text = String::new();
    writeln!(
        text,
        "# Sizing of vreg\n\nWritten by `{COMMAND}`, which `make` runs after the device tables, and `make refresh` copies it to doc/sizing/. Every figure below comes from the tables or from the ngspice runs named beside it, whose decks and logs stay in build/sizing/runs.\n"
    )
    .unwrap();
    text.push_str("## Design\n\n");
    writeln!(
        text,
        "The regulation loop of vreg is a current-mirror OTA (vreg_pair, vreg_mirror, vreg_sink) that drives the NMOS transconductor M5. M5 feeds the diode MD, which mirrors into the pass device at the ratio N. The divider of identical {} segments sets FB at VREF when VOUT is 1.8 V, and CFF lies across its upper part. The bias cell holds its resistor RB at VREF with a small OTA that drives the PMOS device MPR, and its copy MPN feeds the NMOS diode on NB, from which the tail mirrors. A MIM capacitor on the OTA's output PB is the slow pole of the bias cell's own loop.\n\nThe divider is drawn in {}, because {}. RB is drawn in {}, because {}.\n",
        ctx.choices.divider.device,
        ctx.choices.divider.device,
        ctx.choices.divider.device_reason,
        ctx.choices.bias.device,
        ctx.choices.bias.device_reason
    )
    .unwrap();
    text.push_str(&devices(outcome)?);
    text.push('\n');
    text.push_str(&passives(ctx, outcome)?);
    writeln!(
        text,
        "\nThe pass device was sized at {}, where the tables give the least drive at dropout.\n",
        outcome.sized.pass_corner
    )
    .unwrap();
    text.push_str(&pass_wiring(ctx, outcome)?);
    text.push_str("\n## Equation log\n\nThe equations in the order the sizing worked them. A source names the device table with its section, temperature and geometry, the specification row, the design choice in design/vreg.toml, or the ngspice run.\n\n");
    text.push_str(&log_text(&outcome.log));
    text.push_str("## Predicted and measured\n\n");
    text.push_str(&figures(ctx, outcome)?);
    text.push_str(&spread(ctx, outcome)?);
    text.push_str("\nEach figure predicted at the typical corner was also held against the same figure measured at ff_cold, with the tolerance of its kind. Where the two corners lie further apart than the tolerance, the pair fails, as a prediction taken at the wrong corner must, and the build fails when no pair does. These pairs fail:\n\n");
    for line in &outcome.wrong_corner.caught {
        writeln!(text, "- {line}").unwrap();
    }
    if !outcome.wrong_corner.missed.is_empty() {
        text.push_str("\nThese pairs pass, because the two corners lie closer than the tolerance for them:\n\n");
        for line in &outcome.wrong_corner.missed {
            writeln!(text, "- {line}").unwrap();
        }
    }
    text.push_str("\nWhich figures can catch a corner mix-up, each on its own:\n\n");
    for line in &outcome.wrong_corner.by_figure {
        writeln!(text, "- {line}").unwrap();
    }
    text.push_str("\n## Hand check of f_u\n\n");
    for line in &outcome.hand_check {
        writeln!(text, "- {line}").unwrap();
    }
    text.push_str(&second_method(ctx, outcome)?);
    let swept = super::swept(ctx, outcome)?;
    text.push_str(&regulation(&swept, &outcome.regulation.2));
    let b = &ctx.choices.bias;
    writeln!(
        text,
        "\n## Start-up of the bias cell\n\nThe bias cell alone, with VIN ramped from 0 V to the corner's input in {} us and VREF standing from the start. The settling time runs from the ramp's end until RB stays within {} % of VREF, against the design's {} us.\n",
        sig(b.startup_ramp_s * 1e6),
        sig(b.startup_band * 100.0),
        sig(b.startup_limit_s * 1e6)
    )
    .unwrap();
    let rows: Vec<Vec<String>> = outcome
        .startups
        .iter()
        .map(|(corner, settle, peak, run)| {
            vec![
                corner.clone(),
                sig(settle * 1e6),
                sig(peak * 100.0),
                run.clone(),
            ]
        })
        .collect();
    text.push_str(&table(
        &[
            "corner",
            "settling (us)",
            "RB above VREF at its highest (%)",
            "run",
        ],
        &rows,
    ));
    text.push_str("\n## VOUT at every corner\n\n");
    text.push_str(&previews(ctx, outcome)?);
    text.push_str("\n## Plots\n\nOperating points of the typical corner at full load, from the run's device parameters, on the table curves at each device's length and finger width (source on the rail):\n\n![NMOS operating points](vreg/operating-points-nmos.svg)\n\n![PMOS operating points](vreg/operating-points-pmos.svg)\n\n");
    writeln!(
        text,
        "Loop gain from Tian's probe at the case of least measured phase margin, {}:\n\n![loop gain magnitude](vreg/loop-gain-magnitude.svg)\n\n![loop gain phase](vreg/loop-gain-phase.svg)",
        outcome.worst.0
    )
    .unwrap();

    std::fs::write(out.join("vreg.md"), text).map_err(|e| SizeError::new(e.to_string()))?;
    std::fs::write(
        out.join("vreg.sizes.toml"),
        outcome.sizes.text().map_err(SizeError::new)?,
    )
    .map_err(|e| SizeError::new(e.to_string()))?;
    swept
        .write(&out.join("regulation.toml"))
        .map_err(SizeError::new)?;
    write_plots(ctx, outcome, &out.join("vreg"))
}

/// the regulation bench's figures from the typical corner's own DC sweep, which `make test` holds signoff's to
fn regulation(swept: &Swept, sweep: &Sweep) -> String {
    let mut text = String::new();
    writeln!(
        text,
        "\n## Regulation at the typical corner\n\nRun {} sweeps VIN from 0 to {} V with no load, raises the load to full at {} V and lowers VIN to {} V at full load, in ngspice without signoff's `ngbehavior=hsa`, each point starting from the last. The regulation bench's figures read from that sweep are written to regulation.toml beside this report. `make test` compares them with the figures of signoff's transient regulation bench on the schematic at {} (`pomgen crosscheck`) and fails when a pair lies further apart than allowed.\n",
        swept.run, sweep.vin_hi, sweep.vin_hi, sweep.vin_lo, swept.corner
    )
    .unwrap();
    let rows: Vec<Vec<String>> = swept
        .figures
        .iter()
        .map(|f| {
            vec![
                f.figure.clone(),
                f.row.clone(),
                match f.unit.as_str() {
                    "V" => format!("{:.5} V", f.value),
                    unit => format!("{:.2} {unit}", f.value),
                },
                format!("{} {}", sig(f.tolerance.allowed(f.value)), f.unit),
            ]
        })
        .collect();
    text.push_str(&table(&["figure", "row", "sweep", "allowed"], &rows));
    text
}

/// the loop gain's two methods side by side, with the tolerance of each kind
fn second_method(ctx: &Context, outcome: &Outcome) -> Result<String, SizeError> {
    let m = &ctx.choices.second_method;
    let mut text = String::new();
    writeln!(
        text,
        "\n## Loop gain by a second method\n\nsignoff's loop-gain bench ({}, Tian's probe between VOUT and VSENSE) and a deck that breaks the loop at the same place with a 1 GH inductor and drives VSENSE through 1 F ({}) were both run by this sizing with the sized netlists. The build fails when the two lie further apart than the tolerance of their kind; a factor of 2 in frequency, or a phase read with the wrong sign, lies far outside it.\n",
        m.tian_deck, m.break_deck
    )
    .unwrap();
    text.push_str("| figure | corner | condition | Tian's probe | inductor break | difference | allowed | runs |\n|---|---|---|---|---|---|---|---|\n");
    for f in &outcome.second_method {
        let tolerance = ctx.choices.tolerance(&f.kind)?;
        writeln!(
            text,
            "| {} | {} | {} | {} {u} | {} {u} | {} {u} | {} {u} | {} |",
            f.name,
            f.corner,
            f.condition,
            sig(f.predicted),
            sig(f.measured),
            sig(f.difference()),
            sig(tolerance.allowed(f.measured)),
            f.run,
            u = f.unit
        )
        .unwrap();
    }
    Ok(text)
}

/// the mismatch run's output error split into the offset's and the divider's part
fn spread(ctx: &Context, outcome: &Outcome) -> Result<String, SizeError> {
    let s = &outcome.spread;
    let log = &outcome.log;
    let (ota, div) = (log.value("3sigma_VOUT,ota")?, log.value("3sigma_VOUT,divider")?);
    let n = ctx.choices.mismatch.copies;
    let apart = |m: f64, p: f64| format!("{:+.1} %", (m / p - 1.0) * 100.0);
    Ok(format!(
        "\nThe mismatch run's {n} copies are split at each copy's divider tap FB, with beta_k = FB / VOUT of the copy and beta their mean: VOUT = VREF / beta + (FB - VREF) / beta_k + VREF (1 / beta_k - 1 / beta). The second term is the offset's part and the third the divider's, and the two add exactly to the copy's error. At 3 sigma over the same copies the offset alone measures {} mV against {} mV predicted ({}), and the divider alone {} mV against {} mV ({}). Their correlation over the copies is {}, and with it the two add to the measured {} mV; without it they would add to {} mV. The prediction takes the two as independent. Over {n} copies, the sample correlation of two independent terms has a standard error of about 1 / sqrt({}) = {}.\n",
        sig(s.offset),
        sig(ota),
        apart(s.offset, ota),
        sig(s.divider),
        sig(div),
        apart(s.divider, div),
        sig(s.correlation),
        sig(s.total),
        sig(s.offset.hypot(s.divider)),
        n - 1,
        sig(1.0 / ((n - 1) as f64).sqrt())
    ))
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn a_load_just_past_the_drawn_current_fails() {
        load_fits(0.02, 20_000, "vreg_pass").unwrap();
        let error = load_fits(0.020001, 20_000, "vreg_pass").unwrap_err();
        assert!(error.to_string().contains("exceeds the 20.0 mA"), "{error}");
    }

    #[test]
    fn a_corner_just_past_the_derated_temperature_fails() {
        hottest_fits(125.0, "vreg_pass").unwrap();
        let error = hottest_fits(125.01, "vreg_pass").unwrap_err();
        assert!(error.to_string().contains("above the 125 C"), "{error}");
        assert!(hottest_fits(f64::NAN, "vreg_pass").is_err());
    }

    #[test]
    fn a_garbled_load_fails() {
        for load in [f64::NAN, 0.0, -0.02, f64::INFINITY] {
            assert!(load_fits(load, 20_000, "vreg_pass").is_err(), "{load}");
        }
    }
}
