use super::choices::Choices;
use super::compare::{self, Figure};
use super::context::{Context, Geometry};
use super::log::{Log, input};
use super::measure::{self, Capacitance, Condition, MeasuredOp, Sweep};
use super::model::{self, Loop, Op, Points};
use super::parts::{self, Sized};
use super::spec::Spec;
use super::spread::{self, Spread};
use super::{Outcome, SizeError, limits, second};
use crate::blocks;
use crate::design::Design;
use crate::tables::config::TablesConfig;
use crate::tables::corners::Corner;
use crate::tables::report::sig;
use crate::tables::spice::{self, Run, Simulator};
use std::path::{Path, PathBuf};

/// what every step of the sizing shares: the design, the tables, the simulator and the conditions of the rows
pub struct Setting<'a> {
    pub ctx: &'a Context<'a>,
    pub design: &'a Design,
    pub config: &'a TablesConfig,
    pub simulator: &'a Simulator,
    pub runs: &'a Path,
    pub typical: Corner,
    pub r_load: f64,
    pub iload: f64,
    pub vdd_low: f64,
    pub vdd_high: f64,
    pub cloads: Vec<f64>,
    pub c_nominal: f64,
    pub sweep: Sweep,
}

impl<'a> Setting<'a> {
    pub fn new(
        ctx: &'a Context<'a>,
        design: &'a Design,
        config: &'a TablesConfig,
        simulator: &'a Simulator,
        runs: &'a Path,
    ) -> Result<Setting<'a>, SizeError> {
        let spec = ctx.spec;
        let r_load = super::load_ohm(spec)?;
        let vdd_low = spec.at_one("vout_low", "vin_lo")?;
        let vdd_high = spec.at_one("vout_low", "vin_hi")?;
        Ok(Setting {
            ctx,
            design,
            config,
            simulator,
            runs,
            typical: ctx.typical()?.clone(),
            r_load,
            iload: spec.at_one("dropout", "iload")?,
            vdd_low,
            vdd_high,
            cloads: spec.at("pm", "cload")?,
            c_nominal: spec.at_one("dropout", "cload")?,
            sweep: Sweep::new(vdd_low, vdd_high, r_load)?,
        })
    }

    fn choices(&self) -> &Choices {
        self.ctx.choices
    }

    fn spec(&self) -> &Spec {
        self.ctx.spec
    }

    fn models(&self, corner: &Corner) -> Result<String, SizeError> {
        measure::models(&self.config.library_path, corner, false)
    }

    /// the two ends of the input range and the corner's own input
    fn inputs(&self, corner: &Corner) -> Vec<f64> {
        let mut inputs = vec![self.vdd_low, self.vdd_high];
        if !inputs.contains(&corner.vdd) {
            inputs.push(corner.vdd);
        }
        inputs
    }

    fn load_ma(&self, load: Option<f64>) -> f64 {
        if load.is_some() {
            self.iload * 1e3
        } else {
            0.0
        }
    }

    fn run(&self, what: &str, runs: &[Run]) -> Result<Vec<PathBuf>, SizeError> {
        println!("pomgen: size: {} {what}", runs.len());
        Ok(self.simulator.run_all(self.runs, runs)?)
    }
}

/// the tables' operating point with the measured output conductances, and the measured node capacitances
pub struct Predictor<'a> {
    ctx: &'a Context<'a>,
    points: Points,
    /// CFF at the typical corner as the capacitance runs drew it, before CFF is sized
    c_ff_run: f64,
    /// corner, at full load or not, the capacitances and their run
    caps: Vec<(String, bool, Vec<Capacitance>, String)>,
}

impl Predictor<'_> {
    pub fn op(
        &self,
        corner: &Corner,
        vin: f64,
        load: Option<f64>,
        sized: &Sized,
    ) -> Result<Op, SizeError> {
        Ok(model::op_with(self.ctx, sized, corner, vin, load, Some(&self.points))?.0)
    }

    pub fn caps(&self, corner: &str, loaded: bool) -> Result<(&[Capacitance], String), SizeError> {
        self.caps
            .iter()
            .find(|c| c.0 == corner && c.1 == loaded)
            .map(|c| (c.2.as_slice(), c.3.clone()))
            .ok_or_else(|| SizeError::new(format!("no capacitance run at {corner}")))
    }
}

/// a measured operating point: corner, condition, values, every node voltage and the run with its step
pub type Measured = (String, Condition, MeasuredOp, Vec<(String, f64)>, String);

/// sizes the loop, measures every prediction in ngspice and gathers what the report shows
pub fn size_and_measure(s: &Setting, log: &mut Log) -> Result<Outcome, SizeError> {
    let choices = s.choices();
    let mut sized = super::size_parts(
        s.ctx,
        log,
        super::rows_fingers(s.design, "mref")?,
        super::rows_fingers(s.design, "mdref")?,
    )?;
    let predictor = probe(s, &sized)?;
    let op_tt = predictor.op(&s.typical, s.typical.vdd, Some(s.r_load), &sized)?;
    let fu_bare = fu_without_cff(s, &sized, &predictor, &op_tt, log)?;
    sized.cff_um = parts::cff(s.ctx, log, fu_bare, &sized.divider)?;
    parts::offset(
        s.ctx,
        log,
        &sized,
        op_tt.gm_id_pair,
        op_tt.gm_id_mirror,
        op_tt.gm_id_sink,
    )?;
    static_error(s, &sized, &predictor, log)?;
    rest_margin(s, &sized, &predictor, log)?;
    poles(s, &sized, &predictor, log)?;

    let netlists = netlists(s.design, &sized, choices)?;
    let (dc_runs, plans) = dc_runs(s, &netlists)?;
    let dc_folders = s.run("operating-point and start-up runs", &dc_runs)?;
    let startups = startups(s, &dc_folders)?;
    let (measured, regulation) = operating_points(s, &dc_folders, &plans)?;
    let (mut ac_runs, ac_plans) = tian_runs(s, &netlists, &measured)?;
    ac_runs.extend(second_method_runs(s, &netlists)?);
    let ac_folders = s.run("loop-gain runs", &ac_runs)?;
    let second_method = second_method(s, &ac_folders)?;

    let (mut figures, previews) = dc_figures(s, &sized, &predictor, &measured)?;
    let operating_points = operating_points_at_typical(s, &sized, &measured)?;
    let (loop_figures, worst) = loop_figures(s, &sized, &predictor, &ac_folders, &ac_plans)?;
    figures.extend(loop_figures);
    let (spread_figures, spread) = mismatch_figures(s, &dc_folders, log)?;
    figures.extend(spread_figures);
    let wrong_corner = compare::wrong_corner(&figures, &s.typical.name, "ff_cold", choices)?;
    let hand_check = hand_check(s, &sized, &predictor, &op_tt, &figures)?;
    let sizes = sized.sizes(choices);
    Ok(Outcome {
        sized,
        sizes,
        log: log.clone(),
        figures,
        previews,
        hand_check,
        operating_points,
        worst,
        wrong_corner,
        typical: s.typical.clone(),
        tables_config: s.config.clone(),
        startups,
        second_method,
        regulation: (regulation.0, regulation.1, s.sweep.clone()),
        spread,
    })
}

/// node capacitances of OUT and PG at every corner at no load and at full load, each from a nodeset of the point
/// that a sweep of its own corner reached, and the output conductances at the drain voltages that the tables do
/// not hold
fn probe<'a>(s: &Setting<'a>, sized: &Sized) -> Result<Predictor<'a>, SizeError> {
    let netlists = netlists(s.design, sized, s.choices())?;
    let (mut runs, cases) = capacitance_runs(s, sized, &netlists)?;
    let (point_runs, point_plans) = point_runs(s, sized)?;
    runs.extend(point_runs);
    let folders = s.run("capacitance and bias-point runs", &runs)?;
    let mut points = Points::default();
    for (name, list) in &point_plans {
        let folder = spice::folder(&folders, name)?;
        for (p, v) in list.iter().zip(measure::read_points(folder, list.len())?) {
            points.points.push((p.clone(), v, name.clone()));
        }
    }
    let mut caps = Vec::new();
    for ((corner, load), folder) in cases.iter().zip(&folders) {
        measure::check_rails(folder, "op.raw", corner.vdd)?;
        caps.push((
            corner.name.clone(),
            load.is_some(),
            measure::read_capacitance(folder)?,
            cap_name(corner, *load),
        ));
    }
    Ok(Predictor {
        ctx: s.ctx,
        points,
        caps,
        c_ff_run: cff_farads(s.ctx, sized, &s.typical)?,
    })
}

/// one DC sweep a corner, then a capacitance run at each corner with and without the load from the point that
/// its sweep reached
fn capacitance_runs(
    s: &Setting,
    sized: &Sized,
    netlists: &str,
) -> Result<(Vec<Run>, Vec<(Corner, Option<f64>)>), SizeError> {
    let choices = s.choices();
    let mut sweeps = Vec::new();
    for corner in &s.spec().corners {
        sweeps.push(measure::dc_run(
            &format!("sweep_{}", corner.name),
            &s.models(corner)?,
            netlists,
            corner,
            choices.vref_v,
            &s.sweep,
        ));
    }
    let folders = s.run("sweeps for the capacitance runs", &sweeps)?;
    let top = top_lines(sized, choices)?;
    let mut runs = Vec::new();
    let mut cases = Vec::new();
    for corner in &s.spec().corners {
        let folder = spice::folder(&folders, &format!("sweep_{}", corner.name))?;
        let plot = measure::read_sweep(folder, &s.sweep)?;
        for load in [Some(s.r_load), None] {
            let condition = Condition {
                vin: corner.vdd,
                load_ohm: load,
                cload: s.c_nominal,
            };
            let (_, nodes, _) = measure::read_dc(&plot, folder, &s.sweep, &condition)?;
            runs.push(measure::capacitance_run(
                &cap_name(corner, load),
                &s.models(corner)?,
                netlists,
                &top,
                corner,
                choices.vref_v,
                &nodes,
                &condition,
            ));
            cases.push((corner.clone(), load));
        }
    }
    Ok((runs, cases))
}

/// the bias points of the devices whose output conductance the tables cannot give, one run a corner
fn point_runs(
    s: &Setting,
    sized: &Sized,
) -> Result<(Vec<Run>, Vec<(String, Vec<measure::BiasPoint>)>), SizeError> {
    let mut runs = Vec::new();
    let mut plans = Vec::new();
    for corner in &s.spec().corners {
        let mut list = Vec::new();
        for vin in s.inputs(corner) {
            for load in [None, Some(s.r_load)] {
                list.extend(model::op_with(s.ctx, sized, corner, vin, load, None)?.1);
            }
        }
        let name = format!("points_{}", corner.name);
        runs.push(measure::points_run(
            &name,
            &s.models(corner)?,
            corner,
            &list,
        ));
        plans.push((name, list));
    }
    Ok((runs, plans))
}

/// f_u without CFF at the typical corner, full load and the nominal capacitor
fn fu_without_cff(
    s: &Setting,
    sized: &Sized,
    predictor: &Predictor,
    op_tt: &Op,
    log: &mut Log,
) -> Result<f64, SizeError> {
    let typical = &s.typical;
    let beta = sized.divider.beta();
    let (caps, run) = predictor.caps(&typical.name, true)?;
    let bare = Loop::from(
        op_tt,
        beta,
        caps,
        predictor.c_ff_run,
        s.c_nominal,
        measure::ESR,
        None,
    );
    let (fu_bare, _) = bare.crossing().map_err(SizeError::new)?;
    let tables = format!("tables at {}", typical.name);
    Ok(log.add(
        "CFF",
        "f_u = beta A1 (gm5/gmD) gm_pass / (2 pi C_out), solved for |T| = 1 with every pole",
        vec![
            input("beta", beta, "", "divider"),
            input("A1", op_tt.a1, "", &tables),
            input("gm5/gmD", op_tt.gm5 / op_tt.gm_md, "", &tables),
            input("gm_pass", op_tt.gm_pass * 1e3, "mS", &tables),
            input("C_out", s.c_nominal * 1e6, "uF", "spec: dropout at.cload"),
            input(
                "C1",
                bare.c1 * 1e15,
                "fF",
                format!("run {run}, at the first-stage pole"),
            ),
            input(
                "C_gate",
                bare.c_gate * 1e12,
                "pF",
                format!("run {run}, at the gate pole"),
            ),
        ],
        "f_u,no CFF",
        fu_bare,
        "Hz",
    ))
}

/// the static error at every corner, input and load against its share of the band
fn static_error(
    s: &Setting,
    sized: &Sized,
    predictor: &Predictor,
    log: &mut Log,
) -> Result<(), SizeError> {
    let vref = s.choices().vref_v;
    let mut errors = Vec::new();
    let mut inputs = Vec::new();
    for corner in &s.spec().corners {
        for vin in [s.vdd_low, s.vdd_high] {
            for load in [None, Some(s.r_load)] {
                let op = predictor.op(corner, vin, load, sized)?;
                let error = (op.vout - vref / sized.divider.beta()) * 1e3;
                let load_ma = s.load_ma(load);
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
    limits::static_error(log, inputs, &errors, s.choices().static_error_mv)
}

/// the sink mirror's rest voltage inside the range of M5's gate at every corner
fn rest_margin(
    s: &Setting,
    sized: &Sized,
    predictor: &Predictor,
    log: &mut Log,
) -> Result<(), SizeError> {
    let mut margins = Vec::new();
    let mut inputs = Vec::new();
    for corner in &s.spec().corners {
        let full = predictor.op(corner, corner.vdd, Some(s.r_load), sized)?;
        let none = predictor.op(corner, corner.vdd, None, sized)?;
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
    limits::rest_margin(log, inputs, &margins)
}

/// the gate pole and the first-stage pole against f_u at full load and the least capacitor at every corner
fn poles(
    s: &Setting,
    sized: &Sized,
    predictor: &Predictor,
    log: &mut Log,
) -> Result<(), SizeError> {
    let c_min = s.cloads.iter().cloned().fold(f64::INFINITY, f64::min);
    let beta = sized.divider.beta();
    let c_ff_run = predictor.c_ff_run;
    let c_ff = cff_farads(s.ctx, sized, &s.typical)?;
    let (mut poles, mut gates, mut inputs, mut gate_inputs) = (vec![], vec![], vec![], vec![]);
    for corner in &s.spec().corners {
        let full = predictor.op(corner, corner.vdd, Some(s.r_load), sized)?;
        let (caps, run) = predictor.caps(&corner.name, true)?;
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
    let factor = s.choices().pole_factor;
    limits::gate_pole(log, gate_inputs, &gates, factor)?;
    limits::first_pole(log, inputs, &poles, factor)
}

/// the conditions of each corner's DC sweep, by the run's name
type DcPlans = Vec<(Corner, String, Vec<Condition>)>;

/// one DC sweep of the sized schematic a corner, the mismatch run, and the bias cell's start-up at every corner
fn dc_runs(s: &Setting, netlists: &str) -> Result<(Vec<Run>, DcPlans), SizeError> {
    let choices = s.choices();
    let mut runs = Vec::new();
    let mut plans = Vec::new();
    for corner in &s.spec().corners {
        let mut conditions = Vec::new();
        for vin in s.inputs(corner) {
            for load in [None, Some(s.r_load)] {
                conditions.push(Condition {
                    vin,
                    load_ohm: load,
                    cload: s.c_nominal,
                });
            }
        }
        let name = format!("dc_{}", corner.name);
        runs.push(measure::dc_run(
            &name,
            &s.models(corner)?,
            netlists,
            corner,
            choices.vref_v,
            &s.sweep,
        ));
        plans.push((corner.clone(), name, conditions));
    }
    let mc_corner = s.spec().corner(&choices.mismatch.corner)?;
    runs.insert(
        0,
        measure::mismatch_run(
            "mismatch",
            &measure::models(&s.config.library_path, mc_corner, true)?,
            netlists,
            mc_corner,
            choices.vref_v,
            choices.mismatch.seed,
            choices.mismatch.copies,
        ),
    );
    let bias = &choices.bias;
    let stop = bias.startup_ramp_s + 3.0 * bias.startup_limit_s;
    for corner in &s.spec().corners {
        runs.push(measure::startup_run(
            &format!("startup_{}", corner.name),
            &s.models(corner)?,
            netlists,
            corner,
            choices.vref_v,
            bias.startup_ramp_s,
            stop,
        ));
    }
    Ok((runs, plans))
}

/// the bias cell must leave its zero-current state and settle at every corner: corner, settling time, overshoot
/// and run
fn startups(
    s: &Setting,
    folders: &[PathBuf],
) -> Result<Vec<(String, f64, f64, String)>, SizeError> {
    let bias = &s.choices().bias;
    let mut startups = Vec::new();
    let mut settles = Vec::new();
    for corner in &s.spec().corners {
        let name = format!("startup_{}", corner.name);
        let folder = spice::folder(folders, &name)?;
        let (settle, peak) = measure::read_startup(
            folder,
            s.choices().vref_v,
            bias.startup_ramp_s,
            bias.startup_band,
        )?;
        settles.push((corner.clone(), settle));
        startups.push((corner.name.clone(), settle, peak, name));
    }
    limits::bias_startup(&settles, bias.startup_limit_s, bias.startup_band)?;
    Ok(startups)
}

/// the operating points of every sweep's conditions, and the regulation figures of the typical corner's sweep
/// with its run
fn operating_points(
    s: &Setting,
    folders: &[PathBuf],
    plans: &DcPlans,
) -> Result<(Vec<Measured>, (measure::Regulation, String)), SizeError> {
    let mut measured = Vec::new();
    let mut regulation = None;
    for (corner, name, conditions) in plans {
        let folder = spice::folder(folders, name)?;
        let plot = measure::read_sweep(folder, &s.sweep)?;
        for c in conditions {
            let (op, nodes, step) = measure::read_dc(&plot, folder, &s.sweep, c)?;
            measured.push((
                corner.name.clone(),
                *c,
                op,
                nodes,
                format!("{name}, step {step}"),
            ));
        }
        if corner.name == s.typical.name {
            regulation = Some((
                measure::read_regulation(&plot, folder, &s.sweep)?,
                name.clone(),
            ));
        }
    }
    let regulation =
        regulation.ok_or_else(|| SizeError::new(format!("no sweep ran at {}", s.typical.name)))?;
    Ok((measured, regulation))
}

/// the operating point measured at a corner, input and load
fn measured_at<'a>(
    measured: &'a [Measured],
    corner: &Corner,
    vin: f64,
    load: Option<f64>,
) -> Result<&'a Measured, SizeError> {
    measured
        .iter()
        .find(|m| m.0 == corner.name && m.1.vin == vin && m.1.load_ohm == load)
        .ok_or_else(|| {
            SizeError::new(format!(
                "no operating point was measured at {}, {vin} V, {}",
                corner.name,
                if load.is_some() {
                    "full load"
                } else {
                    "no load"
                }
            ))
        })
}

/// the conditions of each loop-gain run, by the run's name
type AcPlans = Vec<(Corner, String, Vec<Condition>)>;

/// Tian's probe at every corner's own input voltage, from the operating points just found
fn tian_runs(
    s: &Setting,
    netlists: &str,
    measured: &[Measured],
) -> Result<(Vec<Run>, AcPlans), SizeError> {
    let mut runs = Vec::new();
    let mut plans = Vec::new();
    for corner in &s.spec().corners {
        for load in [None, Some(s.r_load)] {
            let mut list = s.cloads.clone();
            if corner.name == s.typical.name && load.is_some() {
                list.push(s.c_nominal);
            }
            let condition = Condition {
                vin: corner.vdd,
                load_ohm: load,
                cload: s.c_nominal,
            };
            let nodes = &measured_at(measured, corner, corner.vdd, load)?.3;
            let name = format!(
                "ac_{}_{}",
                corner.name,
                if load.is_some() { "full" } else { "none" }
            );
            runs.push(measure::ac_run(
                &name,
                &s.models(corner)?,
                netlists,
                corner,
                s.choices().vref_v,
                nodes,
                &condition,
                &list,
            ));
            let acs = list
                .iter()
                .map(|&c| Condition {
                    cload: c,
                    ..condition
                })
                .collect();
            plans.push((corner.clone(), name, acs));
        }
    }
    Ok((runs, plans))
}

const SECOND_NAMES: (&str, &str) = ("second_tian", "second_inductor");

/// the loop gain by a second method: signoff's bench with Tian's probe and the inductor break, both at the
/// typical corner, full load and the nominal capacitor
fn second_method_runs(s: &Setting, netlists: &str) -> Result<Vec<Run>, SizeError> {
    let typical = &s.typical;
    let models = s.models(typical)?;
    let params = [
        ("vdd", typical.vdd),
        ("iload", s.iload),
        ("cload", s.c_nominal),
    ];
    let m = &s.choices().second_method;
    let mut runs = Vec::new();
    for (name, path) in [
        (SECOND_NAMES.0, &m.tian_deck),
        (SECOND_NAMES.1, &m.break_deck),
    ] {
        let deck = std::fs::read_to_string(path)
            .map_err(|e| SizeError::new(format!("cannot read {path}: {e}")))?;
        runs.push(second::bench_run(
            name, &deck, &models, typical, &params, netlists,
        )?);
    }
    Ok(runs)
}

fn second_method(s: &Setting, folders: &[PathBuf]) -> Result<Vec<Figure>, SizeError> {
    let condition = format!(
        "{} V, {} mA, {} uF",
        sig(s.typical.vdd),
        sig(s.iload * 1e3),
        sig(s.c_nominal * 1e6)
    );
    let method = |name: &str| second::loop_figures(spice::folder(folders, name)?);
    Ok(second::figures(
        &s.typical.name,
        &condition,
        method(SECOND_NAMES.0)?,
        method(SECOND_NAMES.1)?,
        SECOND_NAMES,
    ))
}

/// corner, input voltage, load in mA, predicted and measured VOUT, and run
type Preview = (String, f64, f64, f64, f64, String);

/// instance, device, geometry and the measured gm, ID, VGS and gds
type OperatingPoint = (String, String, Geometry, [f64; 4]);

/// the DC figures predicted against measured: static error, VOUT at dropout, quiescent current and the bias
/// currents, with the previews of VOUT
fn dc_figures(
    s: &Setting,
    sized: &Sized,
    predictor: &Predictor,
    measured: &[Measured],
) -> Result<(Vec<Figure>, Vec<Preview>), SizeError> {
    let spec = s.spec();
    let typical = &s.typical;
    let vout_target = s.choices().vref_v / sized.divider.beta();
    let dropout_vdd = spec.at_one("dropout", "vdd")?;
    let mut figures = Vec::new();
    let mut previews = Vec::new();
    for (corner_name, c, measured, _, run) in measured {
        let corner = spec.corner(corner_name)?;
        let predicted = predictor.op(corner, c.vin, c.load_ohm, sized)?;
        let load_ma = s.load_ma(c.load_ohm);
        previews.push((
            corner.name.clone(),
            c.vin,
            load_ma,
            predicted.vout,
            measured.vout,
            run.clone(),
        ));
        let condition = format!("{} V, {load_ma} mA", c.vin);
        let mut add = |name: &str, corner: String, kind: &str, unit: &str, p: f64, m: f64| {
            figures.push(Figure {
                name: name.into(),
                corner,
                condition: condition.clone(),
                kind: kind.into(),
                unit: unit.into(),
                predicted: p,
                measured: m,
                run: run.clone(),
            });
        };
        let at_ends = c.vin == s.vdd_low || c.vin == s.vdd_high;
        if (corner.name == typical.name || corner.name == "ss_hot") && at_ends {
            add(
                "static error",
                corner.name.clone(),
                "error",
                "mV",
                (predicted.vout - vout_target) * 1e3,
                (measured.vout - vout_target) * 1e3,
            );
        }
        if corner.name == sized.pass_corner && c.vin == dropout_vdd && c.load_ohm.is_some() {
            add(
                "VOUT at dropout",
                corner.name.clone(),
                "voltage",
                "V",
                predicted.vout,
                measured.vout,
            );
        }
        let own_no_load = c.vin == corner.vdd && c.load_ohm.is_none();
        if own_no_load && (corner.name == typical.name || corner.name == "ff_hot") {
            add(
                "quiescent current",
                corner.name.clone(),
                "current",
                "uA",
                predicted.iq * 1e6,
                measured.iin * 1e6,
            );
        }
        if own_no_load && ["tt", "ss_hot", "ff_cold"].contains(&corner.name.as_str()) {
            let passives = s.ctx.passives_of(corner)?;
            // the NB diode and the tail sit at low drain voltages, where the model's own drain current is the terminal current
            for (figure, index, value) in [
                ("NB diode current", 8, predicted.i_nb),
                ("tail current", 6, predicted.i_tail),
            ] {
                add(
                    figure,
                    format!("{} ({passives})", corner.name),
                    "current",
                    "uA",
                    value * 1e6,
                    measured.devices[index][1].abs() * 1e6,
                );
            }
        }
    }
    Ok((figures, previews))
}

/// the measured operating points of the plotted devices at the typical corner and full load, with their geometry
fn operating_points_at_typical(
    s: &Setting,
    sized: &Sized,
    measured: &[Measured],
) -> Result<Vec<OperatingPoint>, SizeError> {
    let typical = &s.typical;
    let (_, _, op, _, _) = measured_at(measured, typical, typical.vdd, Some(s.r_load))?;
    Ok(measure::DEVICES
        .iter()
        .enumerate()
        .map(|(k, (instance, device, _))| {
            (
                instance.to_string(),
                device.to_string(),
                geometry_of(sized, device),
                op.devices[k],
            )
        })
        .collect())
}

/// the loop's figures predicted against Tian's probe, and the loop gain of least measured margin with its label
fn loop_figures(
    s: &Setting,
    sized: &Sized,
    predictor: &Predictor,
    folders: &[PathBuf],
    plans: &AcPlans,
) -> Result<(Vec<Figure>, (String, measure::Tian)), SizeError> {
    let c_min = s.cloads.iter().cloned().fold(f64::INFINITY, f64::min);
    let c_ff = cff_farads(s.ctx, sized, &s.typical)?;
    let mut figures = Vec::new();
    let mut worst: Option<(f64, String, measure::Tian)> = None;
    for (corner, name, acs) in plans {
        let folder = spice::folder(folders, name)?;
        let at_folder = |e: String| SizeError::new(format!("{}: {e}", folder.display()));
        for (k, c) in acs.iter().enumerate() {
            measure::check_rails(folder, &format!("acop{k}.raw"), c.vin)?;
            let tian = measure::read_tian(folder, k)?;
            let run = format!("{name}, ac {k}");
            let (fu_m, pm_m) = tian.crossing().map_err(at_folder)?;
            let load_ma = s.load_ma(c.load_ohm);
            if worst.as_ref().is_none_or(|w| pm_m < w.0) {
                let label = format!(
                    "{}, {} V, {load_ma} mA, {} uF, {} degrees ({run})",
                    corner.name,
                    c.vin,
                    sig(c.cload * 1e6),
                    sig(pm_m)
                );
                worst = Some((pm_m, label, tian.clone()));
            }
            let compared = corner.name == s.typical.name
                || corner.name == "ff_cold"
                || (corner.name == "ss_hot" && c.load_ohm.is_some());
            if !compared {
                continue;
            }
            let predicted = predictor.op(corner, c.vin, c.load_ohm, sized)?;
            let (caps, _) = predictor.caps(&corner.name, c.load_ohm.is_some())?;
            let l = Loop::from(
                &predicted,
                sized.divider.beta(),
                caps,
                predictor.c_ff_run,
                c.cload,
                measure::ESR,
                Some(c_ff),
            );
            let (fu_p, pm_p) = l.crossing().map_err(SizeError::new)?;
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
                    let p1 = tian.corner_of(&tian.first_stage).map_err(at_folder)?;
                    let pg = tian.corner_of(&tian.gate).map_err(at_folder)?;
                    add("first-stage pole", "frequency", "Hz", l.p1, p1);
                    add("gate pole", "frequency", "Hz", l.pg, pg);
                    add("A2, PG over OUT", "gain", "", l.gm5_over_gmd, tian.gate[0]);
                }
            }
        }
    }
    let worst = worst.ok_or_else(|| SizeError::new("no loop gain was measured"))?;
    Ok((figures, (worst.1, worst.2)))
}

/// 3 sigma of VOUT over mismatch, predicted from the offset and the divider, and each of the two alone on the
/// same copies, split at each copy's divider tap
fn mismatch_figures(
    s: &Setting,
    folders: &[PathBuf],
    log: &Log,
) -> Result<(Vec<Figure>, Spread), SizeError> {
    let choices = s.choices();
    let mc_corner = s.spec().corner(&choices.mismatch.corner)?;
    let folder = spice::folder(folders, "mismatch")?;
    let copies = measure::read_mismatch(folder, choices.mismatch.copies, mc_corner.vdd)?;
    let spread = spread::spread(&copies, choices.vref_v)
        .map_err(|e| SizeError::new(format!("{}: {e}", folder.display())))?;
    let ota = log.value("3sigma_VOUT,ota")?;
    let div = log.value("3sigma_VOUT,divider")?;
    let condition = format!(
        "{} V, no load, {} samples",
        mc_corner.vdd, choices.mismatch.copies
    );
    let figure = |name: &str, predicted: f64, measured: f64| Figure {
        name: name.into(),
        corner: mc_corner.name.clone(),
        condition: condition.clone(),
        kind: "sigma".into(),
        unit: "mV".into(),
        predicted,
        measured,
        run: "mismatch".into(),
    };
    let figures = vec![
        figure(
            "3 sigma output error from offset and divider",
            (ota * ota + div * div).sqrt(),
            spread.total,
        ),
        figure(
            "3 sigma output error from the offset alone",
            ota,
            spread.offset,
        ),
        figure(
            "3 sigma output error from the divider alone",
            div,
            spread.divider,
        ),
    ];
    Ok((figures, spread))
}

/// f_u at full load and the nominal capacitor at the typical corner from its equation alone, against the full
/// model and ngspice
fn hand_check(
    s: &Setting,
    sized: &Sized,
    predictor: &Predictor,
    op_tt: &Op,
    figures: &[Figure],
) -> Result<Vec<String>, SizeError> {
    let typical = &s.typical;
    let c_nominal = s.c_nominal;
    let beta = sized.divider.beta();
    let c_ff = cff_farads(s.ctx, sized, typical)?;
    let (caps, run) = predictor.caps(&typical.name, true)?;
    let l = Loop::from(
        op_tt,
        beta,
        caps,
        predictor.c_ff_run,
        c_nominal,
        measure::ESR,
        Some(c_ff),
    );
    let simple = beta * op_tt.a1 * (op_tt.gm5 / op_tt.gm_md) * op_tt.gm_pass
        / (2.0 * std::f64::consts::PI * c_nominal);
    let (fu_full, _) = l.crossing().map_err(SizeError::new)?;
    let mut lines = vec![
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
    let nominal = format!("{} uF", sig(c_nominal * 1e6));
    let measured = figures
        .iter()
        .find(|f| f.name == "f_u" && f.corner == typical.name && f.condition.contains(&nominal));
    if let Some(f) = measured {
        lines.push(format!(
            "ngspice measured {:.4e} Hz ({}), {:+.1} % from the equation alone",
            f.measured,
            f.run,
            (simple / f.measured - 1.0) * 100.0
        ));
    }
    Ok(lines)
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
