use super::config::TablesConfig;
use super::corners::{Worst, pick};
use super::lookup::{self, Query};
use super::mismatch::{self, MismatchFits};
use super::mos::{self, Bias, MosTables};
use super::passive::{self, PassiveTables};
use super::{TableError, temp_tag};
use crate::plot::{Axis, Plot, Series};
use std::fmt::Write as _;
use std::path::{Path, PathBuf};

/// one own check of the tables, with the figures that decided it
#[derive(Clone, Debug)]
pub struct Check {
    pub name: String,
    pub detail: String,
    pub run: String,
    pub passed: bool,
}

#[derive(Clone, Debug)]
pub struct Checks {
    pub list: Vec<Check>,
}

/// relative difference of `measured` from `reference`; fails past `tolerance` or on a non-finite figure
pub fn relative(reference: f64, measured: f64, tolerance: f64) -> (f64, bool) {
    let difference = measured / reference - 1.0;
    (
        difference,
        difference.is_finite() && difference.abs() <= tolerance,
    )
}

/// difference of `measured` from `reference`; fails past `tolerance` or on a non-finite figure
pub fn absolute(reference: f64, measured: f64, tolerance: f64) -> (f64, bool) {
    let difference = measured - reference;
    (
        difference,
        difference.is_finite() && difference.abs() <= tolerance,
    )
}

/// true when the values rise strictly in the order given
pub fn rising(values: &[f64]) -> bool {
    values.iter().all(|v| v.is_finite()) && values.windows(2).all(|w| w[0] < w[1])
}

/// three significant digits, the way every figure of the report is printed
pub fn sig(value: f64) -> String {
    let rounded: f64 = format!("{value:.2e}").parse().unwrap_or(value);
    if rounded == 0.0 || !rounded.is_finite() {
        return format!("{rounded}");
    }
    let magnitude = rounded.abs().log10().floor() as i32;
    if (-3..4).contains(&magnitude) {
        let decimals = (2 - magnitude).max(0) as usize;
        format!("{rounded:.decimals$}")
    } else {
        format!("{rounded:.2e}")
    }
}

fn check_point(config: &TablesConfig, device: &str) -> Query {
    let check = &config.checks;
    Query {
        device: device.to_string(),
        section: check.section.clone(),
        temp: check.temperature,
        l_um: check.length_um,
        w_um: check.finger_width_um,
        bias: Bias {
            source_v: check.source_v,
            tied: false,
        },
        vgs: check.gate_v,
    }
}

impl Checks {
    pub fn run(
        config: &TablesConfig,
        mos_tables: &MosTables,
        passives: &PassiveTables,
        mismatch: &MismatchFits,
        check_folders: &[PathBuf],
    ) -> Result<Checks, TableError> {
        let mut list = Vec::new();

        // a direct operating point against the table
        for device in &config.mos.devices {
            let direct = mos::read_check(device, check_folders)?;
            let query = check_point(config, device);
            let table = lookup::at(mos_tables, &query)?;
            let w = config.checks.finger_width_um;
            let gds_table = table.gm_id * table.id_per_w * w / table.gm_gds;
            let figures = [
                (
                    "ID/W",
                    table.id_per_w,
                    direct.id / w,
                    config.checks.tolerance,
                ),
                (
                    "gm/ID",
                    table.gm_id,
                    direct.gm / direct.id,
                    config.checks.tolerance,
                ),
                (
                    "gds between the drain voltages",
                    gds_table,
                    direct.gds_middle,
                    config.checks.gds_tolerance,
                ),
            ];
            for (name, reference, measured, tolerance) in figures {
                let (difference, passed) = relative(reference, measured, tolerance);
                list.push(Check {
                    name: format!("{device} {name} against a direct operating point"),
                    detail: format!(
                        "table {}, direct {}, difference {:+.2} % (limit {} %)",
                        sig(reference),
                        sig(measured),
                        100.0 * difference,
                        sig(100.0 * tolerance)
                    ),
                    run: direct.run.clone(),
                    passed,
                });
            }
            let (difference, passed) =
                absolute(table.vth, direct.vth, config.checks.vth_tolerance_v);
            list.push(Check {
                name: format!("{device} VT (model) against a direct operating point"),
                detail: format!(
                    "table {} V, direct {} V, difference {:+.2} mV (limit {} mV)",
                    sig(table.vth),
                    sig(direct.vth),
                    1000.0 * difference,
                    sig(1000.0 * config.checks.vth_tolerance_v)
                ),
                run: direct.run.clone(),
                passed,
            });
        }

        // sheet resistance in the order ll, tt, hh
        for &temp in &config.temperatures {
            for resistor in &config.passives.resistors {
                for &width in &resistor.widths_um {
                    let mut values = Vec::new();
                    for section in ["ll", "tt", "hh"] {
                        values.push(passives.sheet(section, temp, &resistor.device, width)?);
                    }
                    list.push(Check {
                        name: format!(
                            "{} {width} um sheet resistance ll < tt < hh at {temp} C",
                            resistor.device
                        ),
                        detail: values
                            .iter()
                            .map(|v| format!("{} ohm", sig(*v)))
                            .collect::<Vec<_>>()
                            .join(" < "),
                        run: format!("passive_*_{}", temp_tag(temp)),
                        passed: rising(&values),
                    });
                }
            }
        }

        // the highest NMOS threshold is fs at -40 C
        let nmos = "nfet_g5v0d10v5";
        let cold = config.temperatures[0];
        let mut thresholds = Vec::new();
        for section in &config.sections {
            let mut query = check_point(config, nmos);
            query.section = section.clone();
            query.temp = cold;
            query.bias = Bias {
                source_v: 0.0,
                tied: false,
            };
            thresholds.push((section.clone(), lookup::at(mos_tables, &query)?.vt_cc));
        }
        let (highest, _) = pick(&thresholds, Worst::Greatest)?;
        list.push(Check {
            name: format!("the highest NMOS threshold at {cold} C is fs"),
            detail: thresholds
                .iter()
                .map(|(s, v)| format!("{s} {} V", sig(*v)))
                .collect::<Vec<_>>()
                .join(", "),
            run: format!("mos_*_{}", temp_tag(cold)),
            passed: highest == "fs",
        });

        // a resistor length and a MIM size outside the fits
        let measured = passive::read_check(config, check_folders)?;
        let (ohms, farads) = (measured.ohms, measured.farads);
        let check = &config.checks;
        let (passive_section, temp) = (&check.section, check.temperature);
        let resistor = passives.resistor(
            passive_section,
            temp,
            &check.resistor_device,
            check.resistor_width_um,
        )?;
        let predicted_ohms = resistor.sheet_ohm * check.resistor_length_um
            / check.resistor_width_um
            + 2.0 * resistor.end_ohm;
        let mim = passives.mim(passive_section, temp)?;
        let [width, length] = check.mim_size_um;
        let predicted_farads =
            mim.area_f_per_um2 * width * length + mim.perimeter_f_per_um * 2.0 * (width + length);
        for (name, reference, measured, unit, scale) in [
            (
                format!(
                    "{} {} x {} um from the sheet and end fit",
                    check.resistor_device, check.resistor_width_um, check.resistor_length_um
                ),
                predicted_ohms,
                ohms,
                "ohm",
                1.0,
            ),
            (
                format!("cap_mim_m3_1 {width} x {length} um from the area and perimeter fit"),
                predicted_farads,
                farads,
                "fF",
                1e15,
            ),
        ] {
            let (difference, passed) = relative(reference, measured, check.passive_tolerance);
            list.push(Check {
                name: format!("{name} against a direct simulation"),
                detail: format!(
                    "fit {} {unit}, direct {} {unit}, difference {:+.2} % (limit {} %)",
                    sig(scale * reference),
                    sig(scale * measured),
                    100.0 * difference,
                    sig(100.0 * check.passive_tolerance)
                ),
                run: "check_passives".into(),
                passed,
            });
        }

        // the voltage dependence against its own run
        let top = passive::highest(config);
        let table_ratio = resistor
            .voltage
            .iter()
            .find(|(v, _)| mos::same(*v, top))
            .map(|(_, ratio)| *ratio)
            .ok_or_else(|| {
                TableError::new(format!("the passive table holds no ratio at {top} V"))
            })?;
        let (difference, passed) = relative(table_ratio, measured.ratio, check.passive_tolerance);
        list.push(Check {
            name: format!(
                "{} {} x {} um R({top} V)/R({} V) against a direct simulation",
                check.resistor_device,
                check.resistor_width_um,
                config.passives.short_length_um,
                config.passives.low_v
            ),
            detail: format!(
                "table {}, direct {}, difference {:+.2} % (limit {} %)",
                sig(table_ratio),
                sig(measured.ratio),
                100.0 * difference,
                sig(100.0 * check.passive_tolerance)
            ),
            run: "check_passives".into(),
            passed,
        });

        // transistor fits against the kit's own constant
        for device in &config.mos.devices {
            let fit = mismatch.get(device, "vth")?;
            let kit = mismatch::kit_vth_constant(config, device)?;
            let (difference, passed) = relative(kit, fit.a, check.kit_mismatch_tolerance);
            list.push(Check {
                name: format!("{device} VT mismatch fit against the kit's sw_mm_vth0"),
                detail: format!(
                    "kit {} mV um, fit {} mV um, difference {:+.1} % (limit {} %)",
                    sig(1000.0 * kit),
                    sig(1000.0 * fit.a),
                    100.0 * difference,
                    sig(100.0 * check.kit_mismatch_tolerance)
                ),
                run: fit.run.clone(),
                passed,
            });
        }

        // the fit against a held-out area
        let held = &mismatch.held_out;
        let result = held.check(config.mismatch.held_out.tolerance);
        list.push(Check {
            name: format!(
                "{} mismatch fit against a held-out {} x {} um run",
                held.device, held.width_um, held.length_um
            ),
            detail: format!(
                "fit {} %, Monte Carlo {} % (limit {} % of the fit)",
                sig(100.0 * held.predicted),
                sig(100.0 * held.measured),
                sig(100.0 * config.mismatch.held_out.tolerance)
            ),
            run: held.run.clone(),
            passed: result.is_ok(),
        });
        Ok(Checks { list })
    }

    pub fn verdict(&self) -> Result<(), TableError> {
        let failed: Vec<String> = self
            .list
            .iter()
            .filter(|c| !c.passed)
            .map(|c| format!("{} ({}; run {})", c.name, c.detail, c.run))
            .collect();
        if failed.is_empty() {
            Ok(())
        } else {
            Err(TableError::new(format!(
                "{} check(s) of the tables failed: {}",
                failed.len(),
                failed.join("; ")
            )))
        }
    }
}

/// gm/ID against ID/W of one device at the plot's section and temperature, one curve per length
fn plot(
    config: &TablesConfig,
    tables: &MosTables,
    device: &str,
) -> Result<(String, String), TableError> {
    let section = &config.checks.section;
    let temp = config.checks.temperature;
    let table = tables.get(device, section, temp)?;
    let width = config.checks.finger_width_um;
    let mut series = Vec::new();
    for &length in &config.mos.lengths_um {
        let curve = table.curve(
            length,
            width,
            Bias {
                source_v: 0.0,
                tied: false,
            },
        )?;
        let points = (0..curve.vgs.len())
            .step_by(2)
            .filter(|&i| curve.id[i] / width >= 1e-12 && curve.gm[i] > 0.0)
            .map(|i| (curve.id[i] / width, curve.gm[i] / curve.id[i]))
            .collect();
        series.push(Series {
            label: format!("L = {length} um"),
            points,
        });
    }
    let chart = Plot {
        title: format!(
            "{device}, {section}, {temp} C, W = {width} um, VDS = {} V",
            config.mos.drain_v
        ),
        x: Axis::gm_id().0,
        y: Axis::gm_id().1,
        series,
    };
    let svg = chart
        .svg()
        .map_err(|e| TableError::new(format!("plot of {device}: {e}")))?;
    Ok((format!("{device}_{section}_{}.svg", temp_tag(temp)), svg))
}

/// writes device-tables.md and its plots into `out`; the text is the same for the same tables
pub fn write(
    config: &TablesConfig,
    tables: &MosTables,
    passives: &PassiveTables,
    mismatch: &MismatchFits,
    checks: &Checks,
    out: &Path,
) -> Result<(), TableError> {
    let io = |path: &Path, e: std::io::Error| {
        TableError::new(format!("cannot write {}: {e}", path.display()))
    };
    let plots = out.join("device-tables");
    std::fs::create_dir_all(&plots).map_err(|e| io(&plots, e))?;
    let mos = &config.mos;
    let list = |values: &[f64]| {
        values
            .iter()
            .map(|v| v.to_string())
            .collect::<Vec<_>>()
            .join(", ")
    };
    let mut text = String::new();

    writeln!(text, "<!-- generated by `pomgen tables design/vreg.toml`; `make refresh` copies build/tables/device-tables.md and its plots here -->\n").unwrap();
    writeln!(text, "# Device tables\n").unwrap();
    writeln!(
        text,
        "The tables hold {} from the kit's {} (the only model source). Each device is swept over gate voltage from 0 to {} V in steps of {} V, at lengths of {} um and finger widths of {} um, in the sections {} and at {} C. The drain sits {} V from the source, and a second sweep at {} V gives gds. The source sits {} V from the body's rail, and a further sweep ties the body to a source at {} V, as in an isolated p-well. Every point gives ID/W, gm/ID, gm/gds and the model's VT, and each curve gives a constant-current threshold at {} A per square.\n",
        mos.devices.join(" and "),
        config.library,
        mos.gate_top_v,
        mos.gate_step_v,
        list(&mos.lengths_um),
        list(&mos.finger_widths_um),
        config.sections.join(", "),
        list(&config.temperatures),
        mos.drain_v,
        mos.second_drain_v,
        list(&mos.source_v),
        mos.tied_source_v,
        sig(mos.threshold_current_a),
    )
    .unwrap();
    writeln!(
        text,
        "Each section and temperature is one ngspice run (mos_SECTION_TEMP, a minus sign written as m), whose deck and log stay in build/tables/runs/. The tables are build/tables/mos/DEVICE/SECTION_TEMP.tsv and build/tables/mos/DEVICE/vt.tsv.\n"
    )
    .unwrap();

    // thresholds
    writeln!(text, "## Thresholds\n").unwrap();
    writeln!(
        text,
        "Constant-current threshold at L = {} um, W = {} um, source on the body's rail, in V (runs mos_SECTION_TEMP).\n",
        config.checks.length_um, config.checks.finger_width_um
    )
    .unwrap();
    let temps = &config.temperatures;
    write!(text, "| device | section |").unwrap();
    for temp in temps {
        write!(text, " {temp} C |").unwrap();
    }
    write!(text, "\n|---|---|").unwrap();
    for _ in temps {
        write!(text, "---|").unwrap();
    }
    writeln!(text).unwrap();
    for device in &mos.devices {
        for section in &config.sections {
            write!(text, "| {device} | {section} |").unwrap();
            for &temp in temps {
                let curve = tables.get(device, section, temp)?.curve(
                    config.checks.length_um,
                    config.checks.finger_width_um,
                    Bias {
                        source_v: 0.0,
                        tied: false,
                    },
                )?;
                write!(text, " {} |", sig(curve.vt_cc)).unwrap();
            }
            writeln!(text).unwrap();
        }
    }
    writeln!(text).unwrap();

    // plots
    writeln!(text, "## gm/ID against ID/W\n").unwrap();
    for device in &mos.devices {
        let (name, svg) = plot(config, tables, device)?;
        let path = plots.join(&name);
        std::fs::write(&path, svg).map_err(|e| io(&path, e))?;
        let run = &tables
            .get(device, &config.checks.section, config.checks.temperature)?
            .run;
        writeln!(
            text,
            "![gm/ID against ID/W of {device}](device-tables/{name})\n"
        )
        .unwrap();
        writeln!(
            text,
            "{device}, source on the body's rail, from run {run}.\n"
        )
        .unwrap();
    }

    // passives
    writeln!(text, "## Passives\n").unwrap();
    writeln!(
        text,
        "Resistors are measured at {} V across bodies of {} um, and sheet and end resistance come from a straight-line fit of R against L at each drawn width. The voltage columns give R of a body {} um long against R at {} V across it. MIM capacitance per area and per perimeter comes from a fit over {} sizes at {} Hz. Each row is one run, passive_SECTION_TEMP.\n",
        config.passives.low_v,
        config.passives.resistors.first().map(|r| list(&r.lengths_um)).unwrap_or_default(),
        config.passives.short_length_um,
        config.passives.low_v,
        config.passives.mim_sizes_um.len(),
        sig(config.passives.mim_frequency_hz),
    )
    .unwrap();
    let low = config.passives.low_v;
    write!(
        text,
        "| section | temp (C) | device | W (um) | sheet (ohm/sq) | end (ohm) |"
    )
    .unwrap();
    for volts in &config.passives.short_body_v {
        write!(text, " R({volts} V)/R({low} V) |").unwrap();
    }
    write!(text, "\n|---|---|---|---|---|---|").unwrap();
    for _ in &config.passives.short_body_v {
        write!(text, "---|").unwrap();
    }
    writeln!(text).unwrap();
    for table in &passives.tables {
        for resistor in &table.resistors {
            write!(
                text,
                "| {} | {} | {} | {} | {} | {} |",
                table.section,
                table.temp,
                resistor.device,
                resistor.width_um,
                sig(resistor.sheet_ohm),
                sig(resistor.end_ohm)
            )
            .unwrap();
            for volts in &config.passives.short_body_v {
                let ratio = resistor
                    .voltage
                    .iter()
                    .find(|(v, _)| mos::same(*v, *volts))
                    .map(|(_, ratio)| sig(*ratio))
                    .ok_or_else(|| {
                        TableError::new(format!("{} holds no ratio at {volts} V", table.run))
                    })?;
                write!(text, " {ratio} |").unwrap();
            }
            writeln!(text).unwrap();
        }
    }
    writeln!(
        text,
        "\n| section | temp (C) | cap_mim_m3_1 per area (fF/um2) | per perimeter (fF/um) | run |"
    )
    .unwrap();
    writeln!(text, "|---|---|---|---|---|").unwrap();
    for table in &passives.tables {
        writeln!(
            text,
            "| {} | {} | {} | {} | {} |",
            table.section,
            table.temp,
            sig(table.mim.area_f_per_um2 * 1e15),
            sig(table.mim.perimeter_f_per_um * 1e15),
            table.run
        )
        .unwrap();
    }
    writeln!(text).unwrap();

    // mismatch
    let mm = &config.mismatch;
    writeln!(text, "## Mismatch\n").unwrap();
    writeln!(
        text,
        "Mismatch comes from the kit's {} section at {} C, {} copies of each device and area in one operating point with seed {}. Transistors sit at VGS = {} V and VDS = {} V, and resistors at {} V. The constant A is the least-squares fit of sigma = A/sqrt(WL) over the areas.\n",
        mm.section, mm.temperature, mm.copies, mm.seed, mm.gate_v, mm.drain_v, mm.resistor_v
    )
    .unwrap();
    writeln!(text, "| device | figure | A | W x L (um): sigma | run |").unwrap();
    writeln!(text, "|---|---|---|---|---|").unwrap();
    for fit in &mismatch.fits {
        let (figure, a, scale, unit) = if fit.quantity == "vth" {
            (
                "sigma of VT",
                format!("{} mV um", sig(1000.0 * fit.a)),
                1000.0,
                "mV",
            )
        } else {
            (
                "sigma of R/R",
                format!("{} % um", sig(100.0 * fit.a)),
                100.0,
                "%",
            )
        };
        let areas = fit
            .areas
            .iter()
            .map(|a| {
                format!(
                    "{} x {}: {} {unit}",
                    a.width_um,
                    a.length_um,
                    sig(scale * a.sigma)
                )
            })
            .collect::<Vec<_>>()
            .join(", ");
        writeln!(
            text,
            "| {} | {figure} | {a} | {areas} | {} |",
            fit.device, fit.run
        )
        .unwrap();
    }
    let held = &mismatch.held_out;
    writeln!(
        text,
        "\nThe area {} x {} um of {} was left out of the fit and run on its own with seed {}: the fit gives {} % and that run {} % (run {}).\n",
        held.width_um,
        held.length_um,
        held.device,
        mm.held_out.seed,
        sig(100.0 * held.predicted),
        sig(100.0 * held.measured),
        held.run
    )
    .unwrap();

    // checks
    writeln!(text, "## Checks\n").unwrap();
    writeln!(
        text,
        "`pomgen tables` makes these checks on every build and fails when one fails.\n"
    )
    .unwrap();
    writeln!(text, "| check | figures | run | result |").unwrap();
    writeln!(text, "|---|---|---|---|").unwrap();
    for check in &checks.list {
        writeln!(
            text,
            "| {} | {} | {} | {} |",
            check.name,
            check.detail,
            check.run,
            if check.passed { "pass" } else { "FAIL" }
        )
        .unwrap();
    }
    let path = out.join("device-tables.md");
    std::fs::write(&path, text).map_err(|e| io(&path, e))
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn relative_difference_against_its_limit() {
        assert!(relative(1.0, 1.0199, 0.02).1);
        assert!(!relative(1.0, 1.0201, 0.02).1);
        assert!(relative(1.0, 0.9801, 0.02).1);
        assert!(!relative(1.0, 0.9799, 0.02).1);
        assert!(!relative(1.0, 2.0, 0.02).1);
        assert!(!relative(1.0, -1.0, 0.02).1);
        assert!(!relative(0.0, 1.0, 0.02).1);
        assert!(!relative(1.0, f64::NAN, 0.02).1);
    }

    #[test]
    fn absolute_difference_against_its_limit() {
        assert!(absolute(1.0, 1.0019, 0.002).1);
        assert!(!absolute(1.0, 1.0021, 0.002).1);
        assert!(absolute(1.0, 0.9981, 0.002).1);
        assert!(!absolute(1.0, 0.9979, 0.002).1);
        assert!(!absolute(1.0, -1.0, 0.002).1);
        assert!(!absolute(1.0, f64::NAN, 0.002).1);
    }

    #[test]
    fn order_must_rise() {
        assert!(rising(&[100.0, 200.0, 300.0]));
        assert!(!rising(&[200.0, 100.0, 300.0]));
        assert!(!rising(&[100.0, 300.0, 200.0]));
        assert!(!rising(&[100.0, 100.0, 300.0]));
        assert!(!rising(&[100.0, f64::NAN, 300.0]));
    }

    #[test]
    fn three_significant_digits() {
        assert_eq!(sig(2012.4), "2010");
        assert_eq!(sig(319.66), "320");
        assert_eq!(sig(1.2345), "1.23");
        assert_eq!(sig(0.012345), "0.0123");
        assert_eq!(sig(-0.8123), "-0.812");
        assert_eq!(sig(1.5e-7), "1.50e-7");
        assert_eq!(sig(0.99996), "1.00");
        assert_eq!(sig(0.9991), "0.999");
    }
}
