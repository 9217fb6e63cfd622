pub mod choices;
pub mod compare;
pub mod context;
pub mod crosscheck;
pub mod log;
pub mod measure;
pub mod model;
pub mod parts;
pub mod report;
pub mod second;
pub mod spec;

use crate::blocks;
use crate::design::Design;
use crate::tables::corners::{Corner, Worst, pick};
use crate::tables::report::sig;
use crate::tables::spice::{self, Simulator};
use crate::tables::{self, TableError};
use choices::Choices;
use compare::Figure;
use context::{Context, Geometry, PMOS, label};
use log::{Log, input};
use measure::Condition;
use model::Loop;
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
    /// pairs of a figure predicted at the typical corner and measured at ff_cold that fail, and those that pass
    pub wrong_corner: (Vec<String>, Vec<String>),
    pub typical: Corner,
    pub tables_config: tables::config::TablesConfig,
    /// corner, settling time and overshoot of RB over VREF in the bias cell's start-up, and the run
    pub startups: Vec<(String, f64, f64, String)>,
    /// f_u and phase margin from signoff's loop-gain bench (as predicted) against the inductor break (as measured)
    pub second_method: Vec<Figure>,
    /// the regulation bench's figures from the typical corner's own DC sweep, with the run and the sweep
    pub regulation: (measure::Regulation, String, measure::Sweep),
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
    let outcome = match size_and_measure(&ctx, design, config, simulator, &runs, &mut log) {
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

fn size_and_measure(
    ctx: &Context,
    design: &Design,
    config: &tables::config::TablesConfig,
    simulator: &Simulator,
    runs: &Path,
    log: &mut Log,
) -> Result<Outcome, SizeError> {
    let choices = ctx.choices;
    let spec = ctx.spec;
    let typical = ctx.typical()?.clone();
    let r_load = load_ohm(spec)?;
    let iload = spec.at_one("dropout", "iload")?;
    let vdd_low = spec.at_one("vout_low", "vin_lo")?;
    let vdd_high = spec.at_one("vout_low", "vin_hi")?;
    let cloads = spec.at("pm", "cload")?;
    let c_nominal = spec.at_one("dropout", "cload")?;

    // sizes
    let mut sized = size_parts(
        ctx,
        log,
        rows_fingers(design, "mref")?,
        rows_fingers(design, "mdref")?,
    )?;

    // node capacitances of OUT and PG at every corner at no load and at full load, each from a nodeset of the
    // point that a sweep of its own corner reached
    let first_netlists = netlists(design, &sized, choices)?;
    let top = top_lines(&sized, choices)?;
    let sweep = measure::Sweep::new(vdd_low, vdd_high, r_load)?;
    let mut sweep_runs = Vec::new();
    for corner in &spec.corners {
        let models = measure::models(&config.library_path, corner, false)?;
        sweep_runs.push(measure::dc_run(
            &format!("sweep_{}", corner.name),
            &models,
            &first_netlists,
            corner,
            choices.vref_v,
            &sweep,
        ));
    }
    println!(
        "pomgen: size: {} sweeps for the capacitance runs",
        sweep_runs.len()
    );
    let sweep_folders = simulator.run_all(runs, &sweep_runs)?;
    let mut cap_cases = Vec::new();
    let mut cap_runs = Vec::new();
    for corner in &spec.corners {
        let folder = spice::folder(&sweep_folders, &format!("sweep_{}", corner.name))?;
        let plot = measure::read_sweep(folder, &sweep)?;
        let models = measure::models(&config.library_path, corner, false)?;
        for load in [Some(r_load), None] {
            let condition = Condition {
                vin: corner.vdd,
                load_ohm: load,
                cload: c_nominal,
            };
            let (_, nodes, _) = measure::read_dc(&plot, folder, &sweep, &condition)?;
            cap_runs.push(measure::capacitance_run(
                &cap_name(corner, load),
                &models,
                &first_netlists,
                &top,
                corner,
                choices.vref_v,
                &nodes,
                &condition,
            ));
            cap_cases.push((corner.clone(), load));
        }
    }

    // output conductances at the drain voltages that the tables do not hold, one run a corner
    let mut point_plans = Vec::new();
    for corner in &spec.corners {
        let mut list = Vec::new();
        let mut inputs = vec![vdd_low, vdd_high];
        if !inputs.contains(&corner.vdd) {
            inputs.push(corner.vdd);
        }
        for vin in inputs {
            for load in [None, Some(r_load)] {
                list.extend(model::op_with(ctx, &sized, corner, vin, load, None)?.1);
            }
        }
        let models = measure::models(&config.library_path, corner, false)?;
        let name = format!("points_{}", corner.name);
        cap_runs.push(measure::points_run(&name, &models, corner, &list));
        point_plans.push((name, list));
    }
    println!(
        "pomgen: size: {} capacitance and bias-point runs",
        cap_runs.len()
    );
    let cap_folders = simulator.run_all(runs, &cap_runs)?;
    let mut points = model::Points::default();
    for (name, list) in &point_plans {
        let folder = spice::folder(&cap_folders, name)?;
        for (p, v) in list.iter().zip(measure::read_points(folder, list.len())?) {
            points.points.push((p.clone(), v, name.clone()));
        }
    }
    let mut caps = Vec::new();
    for ((corner, load), folder) in cap_cases.iter().zip(&cap_folders) {
        measure::check_rails(folder, "op.raw", corner.vdd)?;
        caps.push((
            corner.name.clone(),
            load.is_some(),
            measure::read_capacitance(folder)?,
            cap_name(corner, *load),
        ));
    }
    let predict = |corner: &Corner,
                   vin: f64,
                   load: Option<f64>,
                   sized: &Sized|
     -> Result<model::Op, SizeError> {
        Ok(model::op_with(ctx, sized, corner, vin, load, Some(&points))?.0)
    };
    let cap_of =
        |corner: &str, loaded: bool| -> Result<(&[measure::Capacitance], String), SizeError> {
            caps.iter()
                .find(|c| c.0 == corner && c.1 == loaded)
                .map(|c| (c.2.as_slice(), c.3.clone()))
                .ok_or_else(|| SizeError::new(format!("no capacitance run at {corner}")))
        };

    // f_u without CFF at the typical corner, full load, nominal capacitor
    let beta = sized.divider.beta();
    let c_ff_run = cff_farads(ctx, &sized, &typical)?;
    let op_tt = predict(&typical, typical.vdd, Some(r_load), &sized)?;
    let (caps_tt, cap_run_tt) = cap_of(&typical.name, true)?;
    let bare = Loop::from(
        &op_tt,
        beta,
        caps_tt,
        c_ff_run,
        c_nominal,
        measure::ESR,
        None,
    );
    let (fu_bare, _) = bare.crossing().map_err(SizeError::new)?;
    log.add(
        "CFF",
        "f_u = beta A1 (gm5/gmD) gm_pass / (2 pi C_out), solved for |T| = 1 with every pole",
        vec![
            input("beta", beta, "", "divider"),
            input("A1", op_tt.a1, "", format!("tables at {}", typical.name)),
            input(
                "gm5/gmD",
                op_tt.gm5 / op_tt.gm_md,
                "",
                format!("tables at {}", typical.name),
            ),
            input(
                "gm_pass",
                op_tt.gm_pass * 1e3,
                "mS",
                format!("tables at {}", typical.name),
            ),
            input("C_out", c_nominal * 1e6, "uF", "spec: dropout at.cload"),
            input(
                "C1",
                bare.c1 * 1e15,
                "fF",
                format!("run {cap_run_tt}, at the first-stage pole"),
            ),
            input(
                "C_gate",
                bare.c_gate * 1e12,
                "pF",
                format!("run {cap_run_tt}, at the gate pole"),
            ),
        ],
        "f_u,no CFF",
        fu_bare,
        "Hz",
    );
    sized.cff_um = parts::cff(ctx, log, fu_bare, &sized.divider)?;
    let c_ff = cff_farads(ctx, &sized, &typical)?;
    parts::offset(
        ctx,
        log,
        &sized,
        op_tt.gm_id_pair,
        op_tt.gm_id_mirror,
        op_tt.gm_id_sink,
    )?;

    // the static error at every corner, input and load against its share of the band
    let mut errors = Vec::new();
    let mut inputs = Vec::new();
    for corner in &spec.corners {
        for vin in [vdd_low, vdd_high] {
            for load in [None, Some(r_load)] {
                let op = predict(corner, vin, load, &sized)?;
                let error = (op.vout - choices.vref_v / beta) * 1e3;
                let load_ma = if load.is_some() { iload * 1e3 } else { 0.0 };
                inputs.push(input(
                    &format!("VOUT error at {}, {vin} V, {load_ma} mA", corner.name),
                    error,
                    "mV",
                    format!(
                        "A1 {:.0}, gate of M5 {:.3} V against the sink's rest {:.3} V",
                        op.a1, op.vgs5, op.v_rest
                    ),
                ));
                errors.push(((corner.clone(), vin, load_ma), error.abs()));
            }
        }
    }
    let ((worst, vin, load_ma), largest) = pick(&errors, Worst::Greatest)?.clone();
    log.add(
        "first stage",
        "|VOUT - VREF / beta| over corners, inputs and loads, with the input offset from the balance of OUT, largest",
        inputs,
        "static error",
        largest,
        "mV",
    );
    log.note(format!(
        "{} at {vin} V and {load_ma} mA has the largest",
        label(&worst)
    ));
    if largest > choices.static_error_mv {
        return Err(SizeError::new(format!(
            "first stage: the static error reaches {largest:.2} mV at corner {} at {vin} V and {load_ma} mA, over the design's {} mV",
            worst.name, choices.static_error_mv
        )));
    }
    // the sink mirror's rest voltage inside the range of M5's gate at every corner
    let mut margins = Vec::new();
    let mut inputs = Vec::new();
    for corner in &spec.corners {
        let full = predict(corner, corner.vdd, Some(r_load), &sized)?;
        let none = predict(corner, corner.vdd, None, &sized)?;
        let margin = (full.v_rest - none.vgs5).min(full.vgs5 - full.v_rest);
        inputs.push(input(
            &format!("rest inside the gate range at {}", corner.name),
            margin,
            "V",
            format!(
                "rest {:.3} V, gate of M5 {:.3} V with no load and {:.3} V at full load",
                full.v_rest, none.vgs5, full.vgs5
            ),
        ));
        margins.push((corner.clone(), margin));
    }
    let (least, margin) = pick(&margins, Worst::Least)?.clone();
    log.add(
        "first stage",
        "the sink's rest voltage less the nearer end of M5's gate range, least",
        inputs,
        "rest margin",
        margin,
        "V",
    );
    log.note(format!("{} puts the rest nearest an end", label(&least)));
    if margin < 0.0 {
        return Err(SizeError::new(format!(
            "first stage: the sink mirror rests outside the gate range of M5 at corner {} by {:.3} V",
            least.name, -margin
        )));
    }

    let c_min = cloads.iter().cloned().fold(f64::INFINITY, f64::min);
    let mut poles = Vec::new();
    let mut gates = Vec::new();
    let mut inputs = Vec::new();
    let mut gate_inputs = Vec::new();
    for corner in &spec.corners {
        let full = predict(corner, corner.vdd, Some(r_load), &sized)?;
        let (caps, run) = cap_of(&corner.name, true)?;
        let l = Loop::from(&full, beta, caps, c_ff_run, c_min, measure::ESR, Some(c_ff));
        let (fu, _) = l.crossing().map_err(SizeError::new)?;
        inputs.push(input(
            &format!("p1 / f_u at {}", corner.name),
            l.p1 / fu,
            "",
            format!("p1 {:.3e} Hz, f_u {fu:.3e} Hz, C1 from run {run}", l.p1),
        ));
        gate_inputs.push(input(
            &format!("p_gate / f_u at {}", corner.name),
            l.pg / fu,
            "",
            format!(
                "p_gate {:.3e} Hz, f_u {fu:.3e} Hz, C_gate from run {run}",
                l.pg
            ),
        ));
        poles.push((corner.clone(), l.p1 / fu));
        gates.push((corner.clone(), l.pg / fu));
    }
    let (least, ratio) = pick(&gates, Worst::Least)?.clone();
    log.add(
        "second stage",
        "gmD / (2 pi C_gate) over f_u at full load and the least capacitor, least",
        gate_inputs,
        "p_gate / f_u",
        ratio,
        "",
    );
    log.note(format!(
        "{} brings the gate pole closest to f_u",
        label(&least)
    ));
    if ratio < choices.pole_factor {
        return Err(SizeError::new(format!(
            "second stage: the gate pole lies at {ratio:.2} f_u at corner {}, under the design's {} f_u",
            least.name, choices.pole_factor
        )));
    }
    let (least, ratio) = pick(&poles, Worst::Least)?.clone();
    log.add(
        "first stage",
        "1 / (2 pi Rout C1) over f_u at full load and the least capacitor, least",
        inputs,
        "p1 / f_u",
        ratio,
        "",
    );
    log.note(format!(
        "{} brings the first-stage pole closest to f_u",
        label(&least)
    ));
    if ratio < choices.pole_factor {
        return Err(SizeError::new(format!(
            "first stage: the pole lies at {ratio:.2} f_u at corner {}, under the design's {} f_u",
            least.name, choices.pole_factor
        )));
    }

    // operating points of the sized schematic at every corner along one sweep each, and the mismatch run
    let netlists = netlists(design, &sized, choices)?;
    let mut dc_runs = Vec::new();
    let mut dc_plans = Vec::new();
    for corner in &spec.corners {
        let mut inputs = vec![vdd_low, vdd_high];
        if !inputs.contains(&corner.vdd) {
            inputs.push(corner.vdd);
        }
        let mut ops = Vec::new();
        for vin in inputs {
            for load in [None, Some(r_load)] {
                ops.push(Condition {
                    vin,
                    load_ohm: load,
                    cload: c_nominal,
                });
            }
        }
        let models = measure::models(&config.library_path, corner, false)?;
        let name = format!("dc_{}", corner.name);
        dc_runs.push(measure::dc_run(
            &name,
            &models,
            &netlists,
            corner,
            choices.vref_v,
            &sweep,
        ));
        dc_plans.push((corner.clone(), name, ops));
    }
    let mc_corner = spec.corner(&choices.mismatch.corner)?.clone();
    let mc_models = measure::models(&config.library_path, &mc_corner, true)?;
    dc_runs.insert(
        0,
        measure::mismatch_run(
            "mismatch",
            &mc_models,
            &netlists,
            &mc_corner,
            choices.vref_v,
            choices.mismatch.seed,
            choices.mismatch.copies,
        ),
    );
    let bias = &choices.bias;
    let stop = bias.startup_ramp_s + 3.0 * bias.startup_limit_s;
    for corner in &spec.corners {
        let models = measure::models(&config.library_path, corner, false)?;
        dc_runs.push(measure::startup_run(
            &format!("startup_{}", corner.name),
            &models,
            &netlists,
            corner,
            choices.vref_v,
            bias.startup_ramp_s,
            stop,
        ));
    }
    println!(
        "pomgen: size: {} operating-point and start-up runs",
        dc_runs.len()
    );
    let dc_folders = simulator.run_all(runs, &dc_runs)?;
    // the bias cell must leave its zero-current state and settle at every corner
    let mut startups = Vec::new();
    for corner in &spec.corners {
        let name = format!("startup_{}", corner.name);
        let folder = spice::folder(&dc_folders, &name)?;
        let (settle, peak) = measure::read_startup(
            folder,
            choices.vref_v,
            bias.startup_ramp_s,
            bias.startup_band,
        )?;
        if settle > bias.startup_limit_s {
            return Err(SizeError::new(format!(
                "bias cell: RB settles within {} % of VREF {:.1} us after the ramp at corner {}, beyond the design's {:.1} us",
                bias.startup_band * 100.0,
                settle * 1e6,
                corner.name,
                bias.startup_limit_s * 1e6
            )));
        }
        startups.push((corner.name.clone(), settle, peak, name));
    }
    let mut measured_ops = Vec::new();
    let mut regulation = None;
    for (corner, name, ops) in &dc_plans {
        let folder = spice::folder(&dc_folders, name)?;
        let plot = measure::read_sweep(folder, &sweep)?;
        for c in ops {
            let (op, nodes, step) = measure::read_dc(&plot, folder, &sweep, c)?;
            measured_ops.push((
                corner.name.clone(),
                *c,
                op,
                nodes,
                format!("{name}, step {step}"),
            ));
        }
        if corner.name == typical.name {
            regulation = Some((
                measure::read_regulation(&plot, folder, &sweep)?,
                name.clone(),
            ));
        }
    }
    let regulation =
        regulation.ok_or_else(|| SizeError::new(format!("no sweep ran at {}", typical.name)))?;
    let measured_at = |corner: &str, vin: f64, load: Option<f64>| {
        measured_ops
            .iter()
            .find(|m| m.0 == corner && m.1.vin == vin && m.1.load_ohm == load)
            .ok_or_else(|| {
                SizeError::new(format!(
                    "no operating point was measured at {corner}, {vin} V"
                ))
            })
    };

    // Tian's probe at every corner's own input voltage, from the operating points just found
    let mut ac_runs = Vec::new();
    let mut plans = Vec::new();
    for corner in &spec.corners {
        let models = measure::models(&config.library_path, corner, false)?;
        for load in [None, Some(r_load)] {
            let mut list = cloads.clone();
            if corner.name == typical.name && load.is_some() {
                list.push(c_nominal);
            }
            let condition = Condition {
                vin: corner.vdd,
                load_ohm: load,
                cload: c_nominal,
            };
            let nodes = &measured_at(&corner.name, corner.vdd, load)?.3;
            let name = format!(
                "ac_{}_{}",
                corner.name,
                if load.is_some() { "full" } else { "none" }
            );
            ac_runs.push(measure::ac_run(
                &name,
                &models,
                &netlists,
                corner,
                choices.vref_v,
                nodes,
                &condition,
                &list,
            ));
            let acs: Vec<Condition> = list
                .iter()
                .map(|&c| Condition {
                    cload: c,
                    ..condition
                })
                .collect();
            plans.push((corner.clone(), name, acs));
        }
    }
    // the loop gain by a second method: signoff's bench with Tian's probe and the inductor break, both at
    // the typical corner, full load and the nominal capacitor
    let second_condition = format!(
        "{} V, {} mA, {} uF",
        sig(typical.vdd),
        sig(iload * 1e3),
        sig(c_nominal * 1e6)
    );
    let second_names = ("second_tian", "second_inductor");
    {
        let models = measure::models(&config.library_path, &typical, false)?;
        let params = [("vdd", typical.vdd), ("iload", iload), ("cload", c_nominal)];
        let m = &choices.second_method;
        for (name, path) in [
            (second_names.0, &m.tian_deck),
            (second_names.1, &m.break_deck),
        ] {
            let deck = std::fs::read_to_string(path)
                .map_err(|e| SizeError::new(format!("cannot read {path}: {e}")))?;
            ac_runs.push(second::bench_run(
                name, &deck, &models, &typical, &params, &netlists,
            )?);
        }
    }
    println!("pomgen: size: {} loop-gain runs", ac_runs.len());
    let folders = simulator.run_all(runs, &ac_runs)?;
    let method = |name: &str| -> Result<(f64, f64), SizeError> {
        second::loop_figures(spice::folder(&folders, name)?)
    };
    let second_method = second::figures(
        &typical.name,
        &second_condition,
        method(second_names.0)?,
        method(second_names.1)?,
        second_names,
    );

    // predicted against measured
    let mut figures = Vec::new();
    let mut previews = Vec::new();
    let vout_target = choices.vref_v / beta;
    let mut operating_points = Vec::new();
    let mut worst: Option<(f64, String, measure::Tian)> = None;
    for (corner_name, c, measured, _, run) in &measured_ops {
        let corner = spec.corner(corner_name)?;
        let predicted = predict(corner, c.vin, c.load_ohm, &sized)?;
        let load_ma = if c.load_ohm.is_some() {
            iload * 1e3
        } else {
            0.0
        };
        let run = run.clone();
        previews.push((
            corner.name.clone(),
            c.vin,
            load_ma,
            predicted.vout,
            measured.vout,
            run.clone(),
        ));
        let condition = format!("{} V, {load_ma} mA", c.vin);
        if corner.name == typical.name || corner.name == "ss_hot" {
            if c.vin == vdd_low || c.vin == vdd_high {
                figures.push(Figure {
                    name: "static error".into(),
                    corner: corner.name.clone(),
                    condition: condition.clone(),
                    kind: "error".into(),
                    unit: "mV".into(),
                    predicted: (predicted.vout - vout_target) * 1e3,
                    measured: (measured.vout - vout_target) * 1e3,
                    run: run.clone(),
                });
            }
        }
        if corner.name == sized.pass_corner
            && c.vin == spec.at_one("dropout", "vdd")?
            && c.load_ohm.is_some()
        {
            figures.push(Figure {
                name: "VOUT at dropout".into(),
                corner: corner.name.clone(),
                condition: condition.clone(),
                kind: "voltage".into(),
                unit: "V".into(),
                predicted: predicted.vout,
                measured: measured.vout,
                run: run.clone(),
            });
        }
        if c.vin == corner.vdd
            && c.load_ohm.is_none()
            && (corner.name == typical.name || corner.name == "ff_hot")
        {
            figures.push(Figure {
                name: "quiescent current".into(),
                corner: corner.name.clone(),
                condition: condition.clone(),
                kind: "current".into(),
                unit: "uA".into(),
                predicted: predicted.iq * 1e6,
                measured: measured.iin * 1e6,
                run: run.clone(),
            });
        }
        if c.vin == corner.vdd
            && c.load_ohm.is_none()
            && ["tt", "ss_hot", "ff_cold"].contains(&corner.name.as_str())
        {
            let passives = ctx.passives_of(corner)?;
            // the NB diode and the tail sit at low drain voltages, where the model's own drain current is the terminal current
            for (figure, index, value) in [
                ("NB diode current", 8, predicted.i_nb),
                ("tail current", 6, predicted.i_tail),
            ] {
                figures.push(Figure {
                    name: figure.into(),
                    corner: format!("{} ({passives})", corner.name),
                    condition: condition.clone(),
                    kind: "current".into(),
                    unit: "uA".into(),
                    predicted: value * 1e6,
                    measured: measured.devices[index][1].abs() * 1e6,
                    run: run.clone(),
                });
            }
        }
        if corner.name == typical.name && c.vin == corner.vdd && c.load_ohm.is_some() {
            for (k, (instance, device, _)) in measure::DEVICES.iter().enumerate() {
                let g = geometry_of(&sized, device);
                operating_points.push((
                    instance.to_string(),
                    device.to_string(),
                    g,
                    measured.devices[k],
                ));
            }
        }
    }
    for (corner, name, acs) in &plans {
        let folder = spice::folder(&folders, name)?;
        for (k, c) in acs.iter().enumerate() {
            measure::check_rails(folder, &format!("acop{k}.raw"), c.vin)?;
            let tian = measure::read_tian(folder, k)?;
            let run = format!("{name}, ac {k}");
            let (fu_m, pm_m) = tian
                .crossing()
                .map_err(|e| SizeError::new(format!("{}: {e}", folder.display())))?;
            if worst.as_ref().is_none_or(|w| pm_m < w.0) {
                let load_ma = if c.load_ohm.is_some() {
                    iload * 1e3
                } else {
                    0.0
                };
                worst = Some((
                    pm_m,
                    format!(
                        "{}, {} V, {load_ma} mA, {} uF, {} degrees ({run})",
                        corner.name,
                        c.vin,
                        sig(c.cload * 1e6),
                        sig(pm_m)
                    ),
                    tian.clone(),
                ));
            }
            let compared = corner.name == typical.name
                || corner.name == "ff_cold"
                || (corner.name == "ss_hot" && c.load_ohm.is_some());
            if !compared {
                continue;
            }
            let predicted = predict(corner, c.vin, c.load_ohm, &sized)?;
            let (caps, _) = cap_of(&corner.name, c.load_ohm.is_some())?;
            let l = Loop::from(
                &predicted,
                beta,
                caps,
                c_ff_run,
                c.cload,
                measure::ESR,
                Some(c_ff),
            );
            let (fu_p, pm_p) = l.crossing().map_err(SizeError::new)?;
            let load_ma = if c.load_ohm.is_some() {
                iload * 1e3
            } else {
                0.0
            };
            let condition = format!("{} V, {load_ma} mA, {} uF", c.vin, sig(c.cload * 1e6));
            let mut add = |name: &str, kind: &str, unit: &str, p: f64, m: f64| {
                figures.push(Figure {
                    name: name.into(),
                    corner: corner.name.clone(),
                    condition: condition.clone(),
                    kind: kind.into(),
                    unit: unit.into(),
                    predicted: p,
                    measured: m,
                    run: run.clone(),
                });
            };
            if corner.name != "ss_hot" {
                add("f_u", "frequency", "Hz", fu_p, fu_m);
                add("phase margin", "phase", "deg", pm_p, pm_m);
            }
            // the poles and gains do not depend on the capacitor; ss_hot's gain is taken once
            if corner.name != "ss_hot" || c.cload == c_min {
                add("A1", "gain", "", l.a1, tian.first_stage[0]);
                if corner.name != "ss_hot" {
                    let p1 = tian
                        .corner_of(&tian.first_stage)
                        .map_err(|e| SizeError::new(format!("{}: {e}", folder.display())))?;
                    let pg = tian
                        .corner_of(&tian.gate)
                        .map_err(|e| SizeError::new(format!("{}: {e}", folder.display())))?;
                    add("first-stage pole", "frequency", "Hz", l.p1, p1);
                    add("gate pole", "frequency", "Hz", l.pg, pg);
                    add("A2, PG over OUT", "gain", "", l.gm5_over_gmd, tian.gate[0]);
                }
            }
        }
    }

    // 3 sigma of VOUT over mismatch
    let folder = spice::folder(&dc_folders, "mismatch")?;
    let values = measure::read_mismatch(folder, choices.mismatch.copies, mc_corner.vdd)?;
    let mean = values.iter().sum::<f64>() / values.len() as f64;
    let sigma =
        (values.iter().map(|v| (v - mean).powi(2)).sum::<f64>() / (values.len() - 1) as f64).sqrt();
    let ota = log.used("3sigma_VOUT,ota").unwrap().value;
    let div = log.used("3sigma_VOUT,divider").unwrap().value;
    figures.push(Figure {
        name: "3 sigma output error from offset and divider".into(),
        corner: mc_corner.name.clone(),
        condition: format!(
            "{} V, no load, {} samples",
            mc_corner.vdd, choices.mismatch.copies
        ),
        kind: "sigma".into(),
        unit: "mV".into(),
        predicted: (ota * ota + div * div).sqrt(),
        measured: 3.0 * sigma * 1e3,
        run: "mismatch".into(),
    });

    // a prediction taken at the wrong corner must fail: each figure of the typical corner against the same
    // figure measured at ff_cold, where the two corners differ by more than the tolerance allows
    let mut caught = Vec::new();
    let mut missed = Vec::new();
    for a in figures.iter().filter(|f| f.corner == typical.name) {
        let Some(b) = figures.iter().find(|f| {
            f.corner == "ff_cold"
                && f.name == a.name
                && same_condition(&a.condition, &b_condition(&f.condition))
        }) else {
            continue;
        };
        let tolerance = choices.tolerance(&a.kind)?;
        let line = format!(
            "{} ({}): {} predicted at {} against {} measured at ff_cold",
            a.name,
            a.condition,
            report::number(a.predicted, &a.unit),
            typical.name,
            report::number(b.measured, &b.unit)
        );
        if tolerance.holds(a.predicted, b.measured) {
            missed.push(line);
        } else {
            caught.push(line);
        }
    }
    if caught.is_empty() {
        return Err(SizeError::new(format!(
            "no figure tells {} from ff_cold within its tolerance: {}",
            typical.name,
            missed.join("; ")
        )));
    }
    let wrong_corner = (caught, missed);

    // hand check: f_u at full load and the nominal capacitor at the typical corner
    let (caps, run) = cap_of(&typical.name, true)?;
    let l = Loop::from(
        &op_tt,
        beta,
        caps,
        c_ff_run,
        c_nominal,
        measure::ESR,
        Some(c_ff),
    );
    let simple = beta * op_tt.a1 * (op_tt.gm5 / op_tt.gm_md) * op_tt.gm_pass
        / (2.0 * std::f64::consts::PI * c_nominal);
    let (fu_full, _) = l.crossing().map_err(SizeError::new)?;
    let hand_check = vec![
        format!(
            "beta = {beta:.4}, A1 = {:.1}, gm5 = {:.4e} S, gmD = {:.4e} S, gm_pass = {:.4e} S, C_out = {c_nominal:e} F (tables at {}; capacitances from run {run})",
            op_tt.a1, op_tt.gm5, op_tt.gm_md, op_tt.gm_pass, typical.name
        ),
        format!(
            "f_u = beta A1 (gm5/gmD) gm_pass / (2 pi C_out) = {beta:.4} x {:.1} x {:.4} x {:.4e} / (2 pi x {c_nominal:e}) = {simple:.4e} Hz",
            op_tt.a1,
            op_tt.gm5 / op_tt.gm_md,
            op_tt.gm_pass
        ),
        format!(
            "with the first-stage pole at {:.4e} Hz, the gate pole at {:.4e} Hz and CFF, |T| = 1 at {fu_full:.4e} Hz",
            l.p1, l.pg
        ),
    ];
    let nominal_fu = figures.iter().find(|f| {
        f.name == "f_u"
            && f.corner == typical.name
            && f.condition
                .contains(&format!("{} uF", sig(c_nominal * 1e6)))
    });
    let mut hand_check = hand_check;
    if let Some(f) = nominal_fu {
        hand_check.push(format!(
            "ngspice measured {:.4e} Hz ({}), {:+.1} % from the equation alone",
            f.measured,
            f.run,
            (simple / f.measured - 1.0) * 100.0
        ));
    }

    let worst = worst.ok_or_else(|| SizeError::new("no loop gain was measured"))?;
    let sizes = sized.sizes(choices);
    Ok(Outcome {
        sized,
        sizes,
        log: log.clone(),
        figures,
        previews,
        hand_check,
        operating_points,
        worst: (worst.1, worst.2),
        wrong_corner,
        typical,
        tables_config: config.clone(),
        startups,
        second_method,
        regulation: (regulation.0, regulation.1, sweep),
    })
}

/// a condition without its input voltage, which differs between the corners
fn b_condition(condition: &str) -> String {
    condition
        .split_once(", ")
        .map_or(condition.to_string(), |(_, rest)| rest.to_string())
}

fn same_condition(a: &str, rest: &str) -> bool {
    b_condition(a) == rest
}

fn cap_name(corner: &Corner, load: Option<f64>) -> String {
    format!(
        "capacitance_{}_{}",
        corner.name,
        if load.is_some() { "full" } else { "none" }
    )
}

fn cff_farads(ctx: &Context, sized: &Sized, corner: &Corner) -> Result<f64, SizeError> {
    let section = ctx.passives_of(corner)?;
    let mim = ctx.passives.mim(&section, corner.temp)?;
    Ok(mim.area_f_per_um2 * sized.cff_um * sized.cff_um
        + mim.perimeter_f_per_um * 4.0 * sized.cff_um)
}

fn geometry_of(sized: &Sized, device: &str) -> Geometry {
    match device {
        "mpass" => sized.pass,
        "md" => sized.md,
        "m5" => sized.m5,
        "mref" => sized.pair,
        "mdref" => sized.mirror,
        "msinkd" => sized.sink,
        "mtail" => sized.tail,
        "mpr" => sized.bias.reference,
        _ => sized.bias.diode,
    }
}

/// every netlist of the loop at these sizes, the top cell last
fn netlists(design: &Design, sized: &Sized, choices: &Choices) -> Result<String, SizeError> {
    let views = blocks::render(design, &sized.sizes(choices)).map_err(SizeError::new)?;
    Ok(blocks::library(&views))
}

/// the top cell's instance lines
fn top_lines(sized: &Sized, choices: &Choices) -> Result<Vec<String>, SizeError> {
    let cells = blocks::vreg::schematics(&sized.sizes(choices)).map_err(SizeError::new)?;
    cells
        .into_iter()
        .find(|c| c.name == "vreg")
        .map(|c| c.lines)
        .ok_or_else(|| SizeError::new("no top cell vreg"))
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
