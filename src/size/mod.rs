pub mod choices;
pub mod compare;
pub mod context;
pub mod crosscheck;
pub mod limits;
pub mod log;
pub mod measure;
pub mod model;
pub mod parts;
pub mod report;
pub mod second;
pub mod spec;
pub mod spread;
pub mod steps;

use crate::design::Design;
use crate::tables::corners::Corner;
use crate::tables::spice::{self, Simulator};
use crate::tables::{self, TableError};
use choices::Choices;
use compare::Figure;
use context::{Context, Geometry, PMOS};
use log::{Log, input};
use parts::Sized;
use spec::Spec;
use std::fmt;
use std::path::{Path, PathBuf};

#[derive(Debug)]
pub struct SizeError {
    pub message: String,
}

impl SizeError {
    pub fn new(message: impl Into<String>) -> SizeError {
        SizeError {
            message: message.into(),
        }
    }
}

impl fmt::Display for SizeError {
    fn fmt(&self, f: &mut fmt::Formatter) -> fmt::Result {
        write!(f, "{}", self.message)
    }
}

impl std::error::Error for SizeError {}

impl From<TableError> for SizeError {
    fn from(e: TableError) -> SizeError {
        SizeError::new(e.to_string())
    }
}

/// the smallest CFF plate, used in the runs that measure node capacitances before CFF is sized
const FIRST_CFF_UM: f64 = 5.0;

/// everything the report shows
pub struct Outcome {
    pub sized: Sized,
    pub sizes: crate::device::Sizes,
    pub log: Log,
    pub figures: Vec<Figure>,
    /// corner, input voltage, load in mA, predicted and measured VOUT, run
    pub previews: Vec<(String, f64, f64, f64, f64, String)>,
    pub hand_check: Vec<String>,
    /// measured operating points of the plotted devices at the typical corner and full load, with their geometry
    pub operating_points: Vec<(String, String, Geometry, [f64; 4])>,
    /// the loop gain at the corner of least measured margin, with its label
    pub worst: (String, measure::Tian),
    /// pairs of a figure predicted at the typical corner and measured at ff_cold
    pub wrong_corner: compare::WrongCorner,
    pub typical: Corner,
    pub tables_config: tables::config::TablesConfig,
    /// corner, settling time and overshoot of RB over VREF in the bias cell's start-up, and the run
    pub startups: Vec<(String, f64, f64, String)>,
    /// f_u and phase margin from signoff's loop-gain bench (as predicted) against the inductor break (as measured)
    pub second_method: Vec<Figure>,
    /// the regulation bench's figures from the typical corner's own DC sweep, with the run and the sweep
    pub regulation: (measure::Regulation, String, measure::Sweep),
    /// the mismatch run's output error split at the divider tap of each copy
    pub spread: spread::Spread,
}

fn rows_fingers(design: &Design, device: &str) -> Result<u32, SizeError> {
    design
        .rows
        .iter()
        .flat_map(|r| r.devices.iter())
        .find(|(_, m)| m.name == device)
        .map(|(_, m)| m.fingers)
        .ok_or_else(|| SizeError::new(format!("the design's rows hold no device {device}")))
}

fn load_ohm(spec: &Spec) -> Result<f64, SizeError> {
    let vout = spec.band_centre()?;
    Ok(vout / spec.at_one("dropout", "iload")?)
}

/// the current of M5 at the rest load, at the typical corner, and its drain voltage there
pub fn rest_current(
    ctx: &Context,
    log: &mut Log,
    pass: &Geometry,
    md: &Geometry,
    divider: &parts::Divider,
    typical: &Corner,
) -> Result<(f64, f64), SizeError> {
    let vout = ctx.choices.vref_v / divider.beta();
    let r = ctx.segment_ohm(
        &ctx.choices.divider.device,
        typical,
        divider.segment.width_um,
        divider.segment.length_um,
    )? * divider.segment.count as f64;
    let i_pass = ctx.choices.second_stage.rest_load_a + vout / r;
    let p = ctx.carrying(PMOS, typical, pass, 0.0, i_pass, typical.vdd - vout)?;
    let m = ctx.at(PMOS, typical, md, 0.0, p.vgs, p.vgs)?;
    let current = log.add(
        "first stage",
        "I_M5(rest) = I_MD at the VSG that carries I_rest + I_div in the pass device",
        vec![
            input(
                "I_rest",
                ctx.choices.second_stage.rest_load_a * 1e3,
                "mA",
                "design: sizing.second_stage.rest_load_a",
            ),
            input(
                "I_div",
                vout / r * 1e6,
                "uA",
                "divider at the typical corner",
            ),
            input("VSG", p.vgs, "V", ctx.tables_source(PMOS, typical, pass)),
        ],
        "I_M5,rest",
        m.id,
        "A",
    );
    Ok((current, typical.vdd - p.vgs))
}

/// everything the sizing reads, from the design file, the specification it names and the tables
pub struct Inputs {
    pub choices: Choices,
    pub design: Design,
    pub config: tables::config::TablesConfig,
    pub spec: Spec,
    pub mos: tables::mos::MosTables,
    pub passives: tables::passive::PassiveTables,
    pub mismatch: tables::mismatch::MismatchFits,
}

impl Inputs {
    pub fn read(design_path: &Path, tables_dir: &Path) -> Result<Inputs, SizeError> {
        let choices = Choices::read(design_path)?;
        let design = Design::read(design_path).map_err(|e| SizeError::new(e.to_string()))?;
        let config = tables::config::read(design_path)?;
        let spec = Spec::read(Path::new(&choices.limits))?;
        let mos = tables::mos::load(&config, &tables_dir.join("mos"))?;
        let passives = tables::passive::load_all(&config, &tables_dir.join("passives"))?;
        let mismatch = tables::mismatch::load(&tables_dir.join("mismatch.tsv"))?;
        Ok(Inputs {
            choices,
            design,
            config,
            spec,
            mos,
            passives,
            mismatch,
        })
    }

    pub fn context(&self) -> Context<'_> {
        Context {
            choices: &self.choices,
            spec: &self.spec,
            mos: &self.mos,
            passives: &self.passives,
            mismatch: &self.mismatch,
            table_drain_v: self.config.mos.drain_v,
        }
    }
}

/// every part of the loop from the tables, in the order in which each needs the last; CFF is left at its
/// smallest plate, for the sizing sizes it from the loop measured with it
pub fn size_parts(
    ctx: &Context,
    log: &mut Log,
    pair_fingers: u32,
    mirror_fingers: u32,
) -> Result<Sized, SizeError> {
    let typical = ctx.typical()?.clone();
    let (pass, pass_corner) = parts::pass(ctx, log)?;
    let (md, m5) = parts::second_stage(ctx, log, &pass, &pass_corner)?;
    let mut bias = parts::bias(ctx, log)?;
    let divider = parts::divider(ctx, log)?;
    let (rest, rest_vds) = rest_current(ctx, log, &pass, &md, &divider, &typical)?;
    let (pair, mirror, sink, tail) = parts::ota(
        ctx,
        log,
        &mut bias,
        &m5,
        pair_fingers,
        mirror_fingers,
        rest,
        rest_vds,
    )?;
    parts::bias_compensation(ctx, log, &mut bias)?;
    Ok(Sized {
        pass,
        md,
        m5,
        sink,
        tail,
        pair,
        mirror,
        bias,
        divider,
        cff_um: FIRST_CFF_UM,
        pass_corner,
    })
}

/// sizes the loop, measures every prediction in ngspice and writes the report, through `out.partial`
pub fn run(
    design_path: &Path,
    tables_dir: &Path,
    out: &Path,
    simulator: &Simulator,
) -> Result<(), SizeError> {
    let inputs = Inputs::read(design_path, tables_dir)?;
    let ctx = inputs.context();
    let (choices, design, config) = (&inputs.choices, &inputs.design, &inputs.config);

    let partial = PathBuf::from(format!("{}.partial", out.display()));
    for folder in [out, partial.as_path()] {
        if folder.exists() {
            std::fs::remove_dir_all(folder)
                .map_err(|e| SizeError::new(format!("cannot remove {}: {e}", folder.display())))?;
        }
    }
    let runs = partial.join("runs");
    std::fs::create_dir_all(&runs)
        .map_err(|e| SizeError::new(format!("cannot create {}: {e}", runs.display())))?;

    let mut log = Log::default();
    let setting = steps::Setting::new(&ctx, design, config, simulator, &runs)?;
    let outcome = match steps::size_and_measure(&setting, &mut log) {
        Ok(outcome) => outcome,
        Err(error) => {
            // the equations up to the failure stay beside the runs, and nothing is renamed
            std::fs::write(partial.join("log.md"), report::log_text(&log)).ok();
            return Err(error);
        }
    };
    report::write(&ctx, &outcome, &partial)?;
    verdict(&outcome.figures, choices)?;
    verdict(&outcome.second_method, choices)?;
    for entry in std::fs::read_dir(&runs).map_err(|e| SizeError::new(e.to_string()))? {
        let path = entry.map_err(|e| SizeError::new(e.to_string()))?.path();
        spice::drop_waveforms(&path)?;
    }
    std::fs::rename(&partial, out).map_err(|e| {
        SizeError::new(format!(
            "cannot rename {} to {}: {e}",
            partial.display(),
            out.display()
        ))
    })
}

/// the regulation bench's figures from the typical corner's DC sweep, each beside the row that reads it, for the
/// comparison with signoff's transient of the same loop
pub fn swept(ctx: &Context, outcome: &Outcome) -> Result<crosscheck::Swept, SizeError> {
    let (regulation, run, sweep) = &outcome.regulation;
    let mut figures = Vec::new();
    let mut at = std::collections::BTreeMap::new();
    for (figure, value, kind) in [
        ("vout_min_v", regulation.vout_min, "signoff_voltage"),
        ("vout_max_v", regulation.vout_max, "signoff_voltage"),
        ("iq_ua", regulation.iq, "signoff_current"),
    ] {
        let wanted = format!("regulation.{figure}");
        let rows: Vec<&spec::Row> = ctx
            .spec
            .rows
            .iter()
            .filter(|r| r.figure == wanted && r.samples.is_none())
            .collect();
        let [row] = rows.as_slice() else {
            return Err(SizeError::new(format!(
                "the specification has {} rows without samples that read {wanted}, not one",
                rows.len()
            )));
        };
        let value = match row.unit.as_str() {
            "V" => value,
            "uA" => value * 1e6,
            other => {
                return Err(SizeError::new(format!(
                    "row {} is in '{other}', which the sweep does not give",
                    row.name
                )));
            }
        };
        for (key, swept) in [
            ("vin_lo", sweep.vin_lo),
            ("vin_hi", sweep.vin_hi),
            ("iload", ctx.spec.band_centre()? / sweep.load_ohm),
        ] {
            let given = ctx.spec.at_one(&row.name, key)?;
            if (given - swept).abs() > 1e-9 * given.abs().max(1.0) {
                return Err(SizeError::new(format!(
                    "row {} reads at {key} = {given}, and the sweep ran at {swept}",
                    row.name
                )));
            }
            at.insert(key.to_string(), given);
        }
        figures.push(crosscheck::SweptFigure {
            row: row.name.clone(),
            figure: figure.into(),
            value,
            unit: row.unit.clone(),
            tolerance: ctx.choices.tolerance(kind)?.clone(),
        });
    }
    Ok(crosscheck::Swept {
        corner: outcome.typical.name.clone(),
        run: run.clone(),
        at,
        figures,
    })
}

/// a figure further from its measurement than its kind's tolerance fails, naming it
pub fn verdict(figures: &[Figure], choices: &Choices) -> Result<(), SizeError> {
    let mut failed = Vec::new();
    for f in figures {
        let tolerance = choices.tolerance(&f.kind)?;
        if !tolerance.holds(f.predicted, f.measured) {
            failed.push(format!(
                "{} at {}, {}: predicted {:.4e}, measured {:.4e} {} ({}), beyond {:.4e}",
                f.name,
                f.corner,
                f.condition,
                f.predicted,
                f.measured,
                f.unit,
                f.run,
                tolerance.allowed(f.measured)
            ));
        }
    }
    if failed.is_empty() {
        Ok(())
    } else {
        Err(SizeError::new(format!(
            "{} of {} figures lie further from their measurement than their tolerance:\n  {}",
            failed.len(),
            figures.len(),
            failed.join("\n  ")
        )))
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn choices() -> Choices {
        let text =
            std::fs::read_to_string(Path::new(env!("CARGO_MANIFEST_DIR")).join("design/vreg.toml"))
                .unwrap();
        Choices::parse(&text).unwrap()
    }

    fn figure(predicted: f64, measured: f64) -> Figure {
        Figure {
            name: "f_u".into(),
            corner: "tt".into(),
            condition: "3.3 V, 20 mA".into(),
            kind: "frequency".into(),
            unit: "Hz".into(),
            predicted,
            measured,
            run: "loop_tt, ac 2".into(),
        }
    }

    #[test]
    fn verdict_fails_on_a_factor_of_two_or_a_swapped_sign_and_names_the_figure() {
        let choices = choices();
        assert!(verdict(&[figure(1.1e6, 1.0e6)], &choices).is_ok());
        for wrong in [2.0e6, 0.5e6, -1.0e6] {
            let error = verdict(&[figure(1.1e6, 1.0e6), figure(wrong, 1.0e6)], &choices)
                .unwrap_err()
                .to_string();
            assert!(
                error.contains("1 of 2 figures")
                    && error.contains("f_u at tt")
                    && error.contains("loop_tt, ac 2"),
                "{error}"
            );
        }
        let mut unknown = figure(1.0, 1.0);
        unknown.kind = "nokit".into();
        assert!(verdict(&[unknown], &choices).is_err());
    }

    #[test]
    fn every_tolerance_of_the_design_catches_a_factor_of_two_at_a_typical_value() {
        let choices = choices();
        for (kind, value) in [
            ("voltage", 1.8),
            ("error", 6.0),
            ("gain", 150.0),
            ("frequency", 1e6),
            ("phase", 60.0),
            ("current", 15.0),
            ("sigma", 20.0),
        ] {
            assert!(
                choices.tolerance(kind).unwrap().catches(value),
                "{kind} at {value}"
            );
        }
    }

    #[test]
    fn garbled_or_missing_sizing_choices_fail() {
        let text =
            std::fs::read_to_string(Path::new(env!("CARGO_MANIFEST_DIR")).join("design/vreg.toml"))
                .unwrap();
        assert!(Choices::parse(&text.replace("[sizing.cff]", "[sizing.nokit]")).is_err());
        assert!(
            Choices::parse(&text.replace("width_factor = 2.0", "width_factor = -2.0"))
                .unwrap_err()
                .to_string()
                .contains("pass.width_factor")
        );
        let cut = &text[..text.find("[sizing.bias]").unwrap()];
        assert!(Choices::parse(cut).is_err());
    }
}
