use super::SizeError;
use crate::tables::corners::{self, Corner};
use crate::tables::raw::{self, RawPlot};
use crate::tables::spice::{Run, control_head};
use std::fmt::Write as _;
use std::path::Path;

/// the devices whose operating points the report plots: cell instance, device, kind
pub const DEVICES: [(&str, &str, &str); 9] = [
    ("xpass", "mpass", "pfet_g5v0d10v5"),
    ("xstage2", "md", "pfet_g5v0d10v5"),
    ("xstage2", "m5", "nfet_g5v0d10v5"),
    ("xpair", "mref", "nfet_g5v0d10v5"),
    ("xmirror", "mdref", "pfet_g5v0d10v5"),
    ("xsink", "msinkd", "nfet_g5v0d10v5"),
    ("xsink", "mtail", "nfet_g5v0d10v5"),
    ("xbias", "mpr", "pfet_g5v0d10v5"),
    ("xbias", "mnb", "nfet_g5v0d10v5"),
];

pub fn parameter(instance: &str, device: &str, kind: &str, name: &str) -> String {
    format!("@m.xdut.{instance}.x{device}.msky130_fd_pr__{kind}[{name}]")
}

/// the model cards that signoff loads at a corner: the transistor section, its passives swapped for the corner's
pub fn models(library: &Path, corner: &Corner, mismatch: bool) -> Result<String, SizeError> {
    let pairing = corners::pairing(corner)?;
    let section = if mismatch {
        format!("{}_mm", pairing.transistors)
    } else {
        pairing.transistors.clone()
    };
    if pairing.passives == "tt" {
        return Ok(format!(".lib {} {section}\n", library.display()));
    }
    let text = std::fs::read_to_string(library)
        .map_err(|e| SizeError::new(format!("cannot read {}: {e}", library.display())))?;
    let folder = library.parent().unwrap_or(Path::new("."));
    let start = format!(".lib {section}");
    let mut lines = text.lines().skip_while(|l| l.trim_end() != start);
    if lines.next().is_none() {
        return Err(SizeError::new(format!(
            "{} has no section {section}",
            library.display()
        )));
    }
    let (res, cap) = match pairing.passives.as_str() {
        "hh" => ("high", "high"),
        "ll" => ("low", "low"),
        other => return Err(SizeError::new(format!("no passive corner {other}"))),
    };
    let mut out = String::new();
    let mut swapped = false;
    for line in lines {
        if line.starts_with(".endl") {
            break;
        }
        if let Some(file) = line.strip_prefix(".include ") {
            let file = file.trim().trim_matches(|c| c == '"' || c == '\'');
            let changed = file
                .replace("res_nom", &format!("res_{res}"))
                .replace("cap_nom", &format!("cap_{cap}"))
                .replace("res_typical__cap_typical", &format!("res_{res}__cap_{cap}"));
            swapped |= changed != file;
            writeln!(out, ".include {}", folder.join(changed).display()).unwrap();
        } else if line.starts_with('.') {
            writeln!(out, "{line}").unwrap();
        }
    }
    if !swapped {
        return Err(SizeError::new(format!(
            "section {section} of {} names no passive corner to swap",
            library.display()
        )));
    }
    Ok(out)
}

/// up to 5000 Newton steps at an operating point and 500 at a point of a DC sweep before ngspice turns to
/// stepping: with the defaults, gmin and source stepping settled at 125 C, 5.5 V and no load with FB near -12 V,
/// a solution of the kit's res_xhigh_po far outside the rails, and their steps overflowed in the resistor's
/// body equation
fn head(title: &str, models: &str, corner: &Corner, seed: u64) -> String {
    format!(
        "{title}\n{models}.option seed={seed} itl1=5000 itl2=500\n.temp {}\n",
        corner.temp
    )
}

/// one condition of the loop: input voltage, resistive load or none, output capacitor
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Condition {
    pub vin: f64,
    pub load_ohm: Option<f64>,
    pub cload: f64,
}

pub const ESR: f64 = 0.01;
const OPEN: f64 = 1e12;

/// the step of the input voltage in the DC sweeps
pub const SWEEP_STEP_V: f64 = 0.01;

/// the steps of the control source over which the load rises from none to full
pub const LOAD_STEPS: u32 = 100;

/// the DC sweep under every operating point of the loop, in steps of a control source: VIN rises from 0 V to
/// `vin_hi` with no load, the resistive load rises to full at `vin_hi`, and VIN falls to `vin_lo` at full load;
/// a load attached before VIN rises could settle with the pass device off once the protection exists
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Sweep {
    pub vin_lo: f64,
    pub vin_hi: f64,
    pub load_ohm: f64,
}

impl Sweep {
    pub fn new(vin_lo: f64, vin_hi: f64, load_ohm: f64) -> Result<Sweep, SizeError> {
        if !(vin_lo > 0.0 && vin_hi > vin_lo && load_ohm > 0.0) {
            return Err(SizeError::new(format!(
                "a sweep needs 0 < {vin_lo} V < {vin_hi} V and a load above 0 Ohm, not {load_ohm} Ohm"
            )));
        }
        Ok(Sweep {
            vin_lo,
            vin_hi,
            load_ohm,
        })
    }

    fn up(&self) -> u32 {
        (self.vin_hi / SWEEP_STEP_V).round() as u32
    }

    fn down(&self) -> u32 {
        ((self.vin_hi - self.vin_lo) / SWEEP_STEP_V).round() as u32
    }

    /// the last step of the sweep
    pub fn steps(&self) -> u32 {
        self.up() + LOAD_STEPS + self.down()
    }

    /// the step at which the sweep holds condition `c`, which must lie on its grid
    pub fn step_of(&self, c: &Condition) -> Result<u32, String> {
        let (up, down) = (self.up() as f64, self.down() as f64);
        let step = match c.load_ohm {
            None => c.vin * up / self.vin_hi,
            Some(r) if (r - self.load_ohm).abs() > 1e-9 * r => {
                return Err(format!(
                    "the sweep's full load is {} Ohm, not {r} Ohm",
                    self.load_ohm
                ));
            }
            Some(_) if c.vin < self.vin_lo - 1e-9 => {
                return Err(format!(
                    "{} V lies below the sweep's full-load leg from {} to {} V",
                    c.vin, self.vin_hi, self.vin_lo
                ));
            }
            Some(_) => {
                up + LOAD_STEPS as f64 + (self.vin_hi - c.vin) * down / (self.vin_hi - self.vin_lo)
            }
        };
        if c.vin < -1e-9 || c.vin > self.vin_hi + 1e-9 || (step - step.round()).abs() > 1e-6 {
            return Err(format!(
                "{} V is not a point of the sweep from 0 to {} V in {} steps",
                c.vin,
                self.vin_hi,
                self.up()
            ));
        }
        Ok(step.round() as u32)
    }

    /// the control source, VIN and the load that it sweeps, with the regulator's VIN on node `vin` and its
    /// output on `vout`
    fn sources(&self, vin: &str, vout: &str) -> String {
        let (up, down) = (self.up() as f64, self.down() as f64);
        let full = up + LOAD_STEPS as f64;
        format!(
            "vstep step 0 dc 0\nvin {vin} vinner dc 0\nbvin vinner 0 v = v(step) <= {up} ? {hi} * v(step) / {up} : (v(step) <= {full} ? {hi} : {hi} - {span} * (v(step) - {full}) / {down})\nbload {vout} 0 i = v({vout}) / {r} * min(max((v(step) - {up}) / {LOAD_STEPS}, 0), 1)\n",
            hi = self.vin_hi,
            span = self.vin_hi - self.vin_lo,
            r = self.load_ohm,
        )
    }
}

fn loop_circuit(deck: &mut String, netlists: &str, vin: f64, vref: f64, load_ohm: Option<f64>) {
    deck.push_str(netlists);
    deck.push_str(&format!(
        "\nvin vin 0 dc {vin}\nvref vref 0 dc {vref}\nxdut vin 0 vref vout vsense vreg\nrload vout 0 {}\ncout vout esr 1e-6\nresr esr 0 {ESR}\nvprobe vsense vout dc 0 ac 0\niprobe 0 vout dc 0 ac 0\n",
        load_ohm.unwrap_or(OPEN)
    ));
}

/// the operating points of the loop along one sweep, each point starting from the last; an operating point from
/// scratch or from predicted voltages can settle on a solution of the kit's res_xhigh_po far outside the rails
pub fn dc_run(
    name: &str,
    models: &str,
    netlists: &str,
    corner: &Corner,
    vref: f64,
    sweep: &Sweep,
) -> Run {
    let mut deck = head(&format!("pomgen sizing: {name}"), models, corner, 1);
    deck.push_str(netlists);
    write!(
        deck,
        "\n{}vref vref 0 dc {vref}\nxdut vin 0 vref vout vsense vreg\ncout vout esr 1e-6\nresr esr 0 {ESR}\nvprobe vsense vout dc 0\n",
        sweep.sources("vin", "vout")
    )
    .unwrap();
    deck.push_str(".control\n");
    deck.push_str(control_head());
    let mut saves = vec!["all".to_string()];
    for (instance, device, kind) in DEVICES {
        for p in ["gm", "id", "vgs", "gds"] {
            saves.push(parameter(instance, device, kind, p));
        }
    }
    for chunk in saves.chunks(6) {
        writeln!(deck, "save {}", chunk.join(" ")).unwrap();
    }
    writeln!(
        deck,
        "dc vstep 0 {} 1\nwrite dc.raw\nquit\n.endc\n.end",
        sweep.steps()
    )
    .unwrap();
    Run {
        name: name.into(),
        deck,
        outputs: vec!["dc.raw".into()],
    }
}

/// Tian's probe between VOUT and VSENSE at one input and load, for each capacitor, from a nodeset of every node
/// at the operating point that the DC run found
pub fn ac_run(
    name: &str,
    models: &str,
    netlists: &str,
    corner: &Corner,
    vref: f64,
    nodes: &[(String, f64)],
    c: &Condition,
    cloads: &[f64],
) -> Run {
    let mut deck = head(&format!("pomgen sizing: {name}"), models, corner, 1);
    loop_circuit(&mut deck, netlists, c.vin, vref, c.load_ohm);
    // the model's inner nodes, such as #body, are not nets that a nodeset can name
    let nets: Vec<&(String, f64)> = nodes
        .iter()
        .filter(|(node, _)| !node.contains('#'))
        .collect();
    let terms: Vec<String> = nets
        .iter()
        .map(|(node, v)| format!("{node}={v:.6}"))
        .collect();
    for chunk in terms.chunks(8) {
        writeln!(deck, ".nodeset {}", chunk.join(" ")).unwrap();
    }
    deck.push_str(".control\n");
    deck.push_str(control_head());
    let checked: Vec<&str> = nets.iter().map(|(node, _)| node.as_str()).collect();
    for chunk in checked.chunks(10) {
        writeln!(deck, "save {}", chunk.join(" ")).unwrap();
    }
    deck.push_str("save v(vout) v(vsense) i(vprobe) v(xdut.out) v(xdut.pg) v(xdut.fb)\n");
    let mut outputs = Vec::new();
    for (k, cload) in cloads.iter().enumerate() {
        // the operating point under each AC analysis, written so that its rails can be checked
        writeln!(
            deck,
            "alter cout = {cload}\nop\nwrite acop{k}.raw\nalter @vprobe[acmag] = 1\nalter @iprobe[acmag] = 0\nac dec 40 0.1 1e9\nwrite tian{k}v.raw\nalter @vprobe[acmag] = 0\nalter @iprobe[acmag] = 1\nac dec 40 0.1 1e9\nwrite tian{k}i.raw"
        )
        .unwrap();
        outputs.push(format!("acop{k}.raw"));
        outputs.push(format!("tian{k}v.raw"));
        outputs.push(format!("tian{k}i.raw"));
    }
    deck.push_str("quit\n.endc\n.end\n");
    Run {
        name: name.into(),
        deck,
        outputs,
    }
}

/// the capacitance of OUT and of PG from a nodeset of every node of a swept point: the loop is closed through 1 kH
/// for DC and held at VSENSE by 1 F for AC
pub fn capacitance_run(
    name: &str,
    models: &str,
    netlists: &str,
    top_lines: &[String],
    corner: &Corner,
    vref: f64,
    nodes: &[(String, f64)],
    c: &Condition,
) -> Run {
    let mut deck = head(&format!("pomgen sizing: {name}"), models, corner, 1);
    deck.push_str(netlists);
    deck.push('\n');
    // the top cell's instances at the top level, so that sources can reach OUT and PG
    for line in top_lines {
        deck.push_str(&line.replace(" GND ", " 0 "));
        deck.push('\n');
    }
    write!(
        deck,
        "vin VIN 0 dc {}\nvref VREF 0 dc {vref}\nrload VOUT 0 {}\ncout VOUT esr {}\nresr esr 0 {ESR}\nlbreak VOUT VSENSE 1e3\ncbreak VSENSE 0 1\n",
        c.vin,
        c.load_ohm.unwrap_or(OPEN),
        c.cload,
    )
    .unwrap();
    // the swept point's nodes, from the regulator's instance xdut to the top level
    let terms: Vec<String> = nodes
        .iter()
        .filter(|(node, _)| !node.contains('#'))
        .map(|(node, v)| match node.strip_prefix("v(xdut.") {
            Some(inner) => format!("v({inner}={v:.6}"),
            None => format!("{node}={v:.6}"),
        })
        .collect();
    for chunk in terms.chunks(8) {
        writeln!(deck, ".nodeset {}", chunk.join(" ")).unwrap();
    }
    for node in NODES {
        writeln!(deck, "i{node} 0 {node} dc 0 ac 0").unwrap();
    }
    deck.push_str(".control\n");
    deck.push_str(control_head());
    let saves: Vec<String> = NODES.iter().map(|n| format!("v({n})")).collect();
    writeln!(deck, "save v(VOUT) {}", saves.join(" ")).unwrap();
    // the operating point under the AC runs, written so that its rails can be checked
    deck.push_str("op\nwrite op.raw\n");
    let mut outputs = vec!["op.raw".to_string()];
    for (k, node) in NODES.iter().enumerate() {
        if k > 0 {
            writeln!(deck, "alter @i{}[acmag] = 0", NODES[k - 1]).unwrap();
        }
        writeln!(
            deck,
            "alter @i{node}[acmag] = 1\nac dec 20 1e3 1e9\nwrite {}.raw",
            node.to_lowercase()
        )
        .unwrap();
        outputs.push(format!("{}.raw", node.to_lowercase()));
    }
    deck.push_str("quit\n.endc\n.end\n");
    Run {
        name: name.into(),
        deck,
        outputs,
    }
}

/// the bias cell alone as VIN ramps from 0 V to the corner's input in `ramp` seconds, VREF standing from the start
pub fn startup_run(
    name: &str,
    models: &str,
    netlists: &str,
    corner: &Corner,
    vref: f64,
    ramp: f64,
    stop: f64,
) -> Run {
    let mut deck = head(&format!("pomgen sizing: {name}"), models, corner, 1);
    deck.push_str(netlists);
    writeln!(
        deck,
        "\nvin vin 0 pwl(0 0 {ramp:e} {})\nvref vref 0 dc {vref}\nxbias vin vref nb pb 0 vreg_bias\nxcpb pb vin vreg_cpb",
        corner.vdd
    )
    .unwrap();
    deck.push_str(".control\n");
    deck.push_str(control_head());
    writeln!(
        deck,
        "save v(nb) v(xbias.rb)\ntran {:e} {stop:e} 0 {:e} uic\nwrite startup.raw\nquit\n.endc\n.end",
        stop / 2000.0,
        stop / 2000.0
    )
    .unwrap();
    Run {
        name: name.into(),
        deck,
        outputs: vec!["startup.raw".into()],
    }
}

/// how the bias cell started: the time from the ramp's end until RB stays within `band` of VREF, and the
/// highest RB voltage over VREF; a cell that never settles fails
pub fn read_startup(
    folder: &Path,
    vref: f64,
    ramp: f64,
    band: f64,
) -> Result<(f64, f64), SizeError> {
    let plot = read(folder, "startup.raw")?;
    let fail = |e: String| SizeError::new(format!("{}: {e}", folder.display()));
    let time = plot.vector("time").map_err(fail)?;
    let rb = plot.vector("v(xbias.rb)").map_err(fail)?;
    if rb.is_empty() || rb.len() != time.len() {
        return Err(fail("startup.raw holds no trace of RB".into()));
    }
    let peak = rb.iter().cloned().fold(f64::MIN, f64::max) / vref - 1.0;
    let outside = rb.iter().rposition(|v| (v / vref - 1.0).abs() > band);
    match outside {
        Some(k) if k + 1 >= rb.len() => Err(fail(format!(
            "the bias cell's RB ends at {:.4} V, outside {:.1} % of VREF",
            rb[rb.len() - 1],
            band * 100.0
        ))),
        Some(k) => Ok(((time[k + 1] - ramp).max(0.0), peak)),
        None => Ok((0.0, peak)),
    }
}

/// `copies` regulators in one circuit, each drawing its own mismatch
pub fn mismatch_run(
    name: &str,
    models: &str,
    netlists: &str,
    corner: &Corner,
    vref: f64,
    seed: u64,
    copies: usize,
) -> Run {
    let mut deck = head(&format!("pomgen sizing: {name}"), models, corner, seed);
    deck.push_str(netlists);
    writeln!(deck, "\nvin vin 0 dc 0\nvref vref 0 dc {vref}").unwrap();
    let mut saves = Vec::new();
    for k in 0..copies {
        writeln!(deck, "xdut{k} vin 0 vref vout{k} vout{k} vreg").unwrap();
        saves.push(format!("v(vout{k}) v(xdut{k}.fb)"));
    }
    deck.push_str(".control\n");
    deck.push_str(control_head());
    for chunk in saves.chunks(10) {
        writeln!(deck, "save {}", chunk.join(" ")).unwrap();
    }
    writeln!(
        deck,
        "dc vin 0 {} {SWEEP_STEP_V}\nwrite mismatch.raw\nquit\n.endc\n.end",
        corner.vdd
    )
    .unwrap();
    Run {
        name: name.into(),
        deck,
        outputs: vec!["mismatch.raw".into()],
    }
}

/// a device of the loop whose output conductance the tables cannot give at its own drain voltage
#[derive(Clone, Debug, PartialEq)]
pub struct BiasPoint {
    pub corner: String,
    pub vin: f64,
    pub loaded: bool,
    /// mpass, moref or msinko
    pub device: String,
    pub kind: &'static str,
    pub geometry: super::context::Geometry,
    /// gate-source and drain-source voltages, as magnitudes
    pub vgs: f64,
    pub vds: f64,
}

/// the current and output conductance that a run measured at a bias point
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct PointValues {
    pub id: f64,
    pub gds: f64,
    pub gm: f64,
}

/// the step of the gate and drain voltages around a bias point
pub const STEP_V: f64 = 0.01;

/// each bias point as a lone device with source and body on ground: at its bias, with the drain stepped, and with
/// the gate stepped
pub fn points_run(
    name: &str,
    models: &str,
    corner: &Corner,
    points: &[BiasPoint],
) -> Run {
    let mut deck = head(&format!("pomgen sizing: {name}"), models, corner, 1);
    let mut saves = Vec::new();
    for (k, p) in points.iter().enumerate() {
        let sign = if p.kind.starts_with('p') { -1.0 } else { 1.0 };
        let steps = [
            (p.vgs, p.vds),
            (p.vgs, p.vds + STEP_V),
            (p.vgs + STEP_V, p.vds),
        ];
        for (j, (vgs, vds)) in steps.iter().enumerate() {
            writeln!(
                deck,
                "vg{k}_{j} g{k}_{j} 0 dc {}\nvd{k}_{j} d{k}_{j} 0 dc {}\nx{k}_{j} d{k}_{j} g{k}_{j} 0 0 sky130_fd_pr__{} w={} l={} m={}",
                sign * vgs,
                sign * vds,
                p.kind,
                p.geometry.finger_width_um,
                p.geometry.length_um,
                p.geometry.fingers
            )
            .unwrap();
            saves.push(format!("i(vd{k}_{j})"));
        }
    }
    deck.push_str(".control\n");
    deck.push_str(control_head());
    for chunk in saves.chunks(10) {
        writeln!(deck, "save {}", chunk.join(" ")).unwrap();
    }
    deck.push_str("op\nwrite points.raw\nquit\n.endc\n.end\n");
    Run {
        name: name.into(),
        deck,
        outputs: vec!["points.raw".into()],
    }
}

/// the drain current and its slopes over the drain and the gate voltage at each bias point
pub fn read_points(
    folder: &Path,
    count: usize,
) -> Result<Vec<PointValues>, SizeError> {
    let plot = read(folder, "points.raw")?;
    let mut out = Vec::new();
    for k in 0..count {
        // the current into a drain source is negative for an NMOS, positive for a PMOS
        let base = one(&plot, &format!("i(vd{k}_0)"), folder)?.abs();
        let drain = one(&plot, &format!("i(vd{k}_1)"), folder)?.abs();
        let gate = one(&plot, &format!("i(vd{k}_2)"), folder)?.abs();
        out.push(PointValues {
            id: base,
            gds: (drain - base) / STEP_V,
            gm: (gate - base) / STEP_V,
        });
    }
    Ok(out)
}

fn read(folder: &Path, file: &str) -> Result<RawPlot, SizeError> {
    Ok(raw::read(&folder.join(file))?)
}

fn one(plot: &RawPlot, name: &str, folder: &Path) -> Result<f64, SizeError> {
    plot.parameter(name)
        .map_err(|e| SizeError::new(format!("{}: {e}", folder.display())))?
        .first()
        .copied()
        .ok_or_else(|| SizeError::new(format!("{}: {name} is empty", folder.display())))
}

/// a DC sweep must end at `vin`
fn sweep_end(plot: &RawPlot, vin: f64) -> Result<(), String> {
    let swept = plot
        .vector("v(v-sweep)")
        .map_err(|_| "holds no sweep v(v-sweep)".to_string())?
        .last()
        .copied()
        .ok_or("holds no sweep")?;
    if (swept - vin).abs() > 1e-6 {
        return Err(format!("the sweep ends at {swept} V, not at {vin} V"));
    }
    Ok(())
}

fn last(plot: &RawPlot, name: &str, folder: &Path) -> Result<f64, SizeError> {
    plot.parameter(name)
        .map_err(|e| SizeError::new(format!("{}: {e}", folder.display())))?
        .last()
        .copied()
        .ok_or_else(|| SizeError::new(format!("{}: {name} is empty", folder.display())))
}

/// the sweep of a DC run, which must reach the sweep's last step
pub fn read_sweep(folder: &Path, sweep: &Sweep) -> Result<RawPlot, SizeError> {
    let plot = read(folder, "dc.raw")?;
    sweep_end(&plot, sweep.steps() as f64)
        .map_err(|m| SizeError::new(format!("{}: dc.raw: {m}", folder.display())))?;
    Ok(plot)
}

fn at(plot: &RawPlot, name: &str, k: usize, folder: &Path) -> Result<f64, SizeError> {
    plot.parameter(name)
        .map_err(|e| SizeError::new(format!("{}: dc.raw: {e}", folder.display())))?
        .get(k)
        .copied()
        .ok_or_else(|| {
            SizeError::new(format!(
                "{}: dc.raw: {name} has no point {k}",
                folder.display()
            ))
        })
}

/// the nodes of the bench around the regulator that are no node of the loop's AC runs
const SWEEP_NODES: [&str; 4] = ["v(vin)", "v(vref)", "v(step)", "v(vinner)"];

/// the operating point at condition `c` of a DC sweep, with every node voltage there for the nodeset of an AC
/// run, and the step that holds it; a node outside the rails fails
pub fn read_dc(
    plot: &RawPlot,
    folder: &Path,
    sweep: &Sweep,
    c: &Condition,
) -> Result<(MeasuredOp, Vec<(String, f64)>, u32), SizeError> {
    let fail = |m: String| SizeError::new(format!("{}: dc.raw: {m}", folder.display()));
    let step = sweep.step_of(c).map_err(fail)?;
    let scale = plot
        .values
        .first()
        .ok_or_else(|| fail("holds no sweep".into()))?;
    let k = scale
        .iter()
        .position(|s| (s - step as f64).abs() < 1e-6)
        .ok_or_else(|| fail(format!("the sweep holds no step {step}")))?;
    let vin = at(plot, "v(vin)", k, folder)?;
    if (vin - c.vin).abs() > 1e-6 {
        return Err(fail(format!(
            "VIN is {vin} V at step {step}, not {} V",
            c.vin
        )));
    }
    let mut nodes = Vec::new();
    for (name, values) in plot.variables.iter().zip(&plot.values).skip(1) {
        let node = name.starts_with("v(") && !name.contains('@') && !name.contains("sweep");
        if !node || SWEEP_NODES.contains(&name.to_lowercase().as_str()) {
            continue;
        }
        let v = *values
            .get(k)
            .ok_or_else(|| fail(format!("{name} has no point {k}")))?;
        if !(-0.1..=c.vin + 0.1).contains(&v) {
            return Err(fail(format!(
                "ngspice settled with {name} at {v:.3} V at step {step}, outside 0 to {} V",
                c.vin
            )));
        }
        nodes.push((name.clone(), v));
    }
    let mut devices = Vec::new();
    for (instance, device, kind) in DEVICES {
        let mut values = [0.0; 4];
        for (i, p) in ["gm", "id", "vgs", "gds"].iter().enumerate() {
            values[i] = at(plot, &parameter(instance, device, kind, p), k, folder)?;
        }
        devices.push(values);
    }
    let op = MeasuredOp {
        vout: at(plot, "v(vout)", k, folder)?,
        iin: -at(plot, "i(vin)", k, folder)?,
        v_out_node: at(plot, "v(xdut.out)", k, folder)?,
        v_pg: at(plot, "v(xdut.pg)", k, folder)?,
        devices,
    };
    Ok((op, nodes, step))
}

/// what the regulation bench reads of a loop: the least and greatest VOUT over VIN from `vin_lo` to `vin_hi` at
/// no load and at full load, and the greatest input current at no load
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Regulation {
    pub vout_min: f64,
    pub vout_max: f64,
    pub iq: f64,
}

/// the regulation figures of a DC sweep, read on its no-load leg inside the input range and on its full-load leg
pub fn read_regulation(
    plot: &RawPlot,
    folder: &Path,
    sweep: &Sweep,
) -> Result<Regulation, SizeError> {
    let fail = |m: String| SizeError::new(format!("{}: dc.raw: {m}", folder.display()));
    let vector = |name: &str| plot.vector(name).map_err(&fail);
    let (scale, vin, vout, current) = (
        plot.values
            .first()
            .map(|v| v.as_slice())
            .ok_or_else(|| fail("holds no sweep".into()))?,
        vector("v(vin)")?,
        vector("v(vout)")?,
        vector("i(vin)")?,
    );
    let full = (sweep.up() + LOAD_STEPS) as f64;
    let mut result: Option<Regulation> = None;
    for k in 0..scale.len() {
        let (Some(&v), Some(&i), Some(&input)) = (vout.get(k), current.get(k), vin.get(k)) else {
            return Err(fail(format!("the sweep is cut at point {k}")));
        };
        let none = scale[k] <= sweep.up() as f64 + 1e-6
            && input >= sweep.vin_lo - 1e-6
            && input <= sweep.vin_hi + 1e-6;
        let loaded = scale[k] >= full - 1e-6;
        if !(none || loaded) {
            continue;
        }
        let r = result.get_or_insert(Regulation {
            vout_min: v,
            vout_max: v,
            iq: f64::NEG_INFINITY,
        });
        r.vout_min = r.vout_min.min(v);
        r.vout_max = r.vout_max.max(v);
        // the source's current flows into its positive node, so the input current is minus i(vin)
        if none {
            r.iq = r.iq.max(-i);
        }
    }
    match result {
        Some(r) if r.iq.is_finite() => Ok(r),
        _ => Err(fail(format!(
            "the sweep holds no point from {} to {} V at no load",
            sweep.vin_lo, sweep.vin_hi
        ))),
    }
}

/// what an operating point of the loop gives
#[derive(Clone, Debug, PartialEq)]
pub struct MeasuredOp {
    pub vout: f64,
    pub iin: f64,
    pub v_out_node: f64,
    pub v_pg: f64,
    /// gm, id, vgs and gds of each device of DEVICES
    pub devices: Vec<[f64; 4]>,
}

/// every node voltage of an operating point within the rails; the kit's res_xhigh_po has solutions far outside them,
/// and a file without node voltages fails
pub fn check_rails(folder: &Path, file: &str, vin: f64) -> Result<(), SizeError> {
    let plot = read(folder, file)?;
    let mut checked = 0;
    for (name, values) in plot.variables.iter().zip(&plot.values) {
        let node = name.starts_with("v(") && !name.contains('@');
        if let Some(v) = values.first().filter(|_| node) {
            if !(-0.1..=vin + 0.1).contains(v) {
                return Err(SizeError::new(format!(
                    "{}: {file}: ngspice settled with {name} at {v:.3} V, outside 0 to {vin} V",
                    folder.display()
                )));
            }
            checked += 1;
        }
    }
    if checked == 0 {
        return Err(SizeError::new(format!(
            "{}: {file} holds no node voltage",
            folder.display()
        )));
    }
    Ok(())
}

/// the loop gain of Tian's probe and the two transfers inside the loop, over frequency
#[derive(Clone, Debug)]
pub struct Tian {
    pub frequency: Vec<f64>,
    /// loop gain, magnitude and phase in degrees, phase unwrapped from 0 at the lowest frequency
    pub gain: Vec<(f64, f64)>,
    /// OUT over FB and PG over OUT, magnitudes
    pub first_stage: Vec<f64>,
    pub gate: Vec<f64>,
}

fn complex(plot: &RawPlot, name: &str, folder: &Path) -> Result<Vec<(f64, f64)>, SizeError> {
    let fail = |e: String| SizeError::new(format!("{}: {e}", folder.display()));
    let re = plot.vector(name).map_err(fail)?;
    let im = plot.imaginary(name).map_err(fail)?;
    Ok(re.iter().zip(im).map(|(a, b)| (*a, *b)).collect())
}

fn cdiv(a: (f64, f64), b: (f64, f64)) -> (f64, f64) {
    let d = b.0 * b.0 + b.1 * b.1;
    ((a.0 * b.0 + a.1 * b.1) / d, (a.1 * b.0 - a.0 * b.1) / d)
}

fn cmul(a: (f64, f64), b: (f64, f64)) -> (f64, f64) {
    (a.0 * b.0 - a.1 * b.1, a.0 * b.1 + a.1 * b.0)
}

/// T = (Tv Ti - 1) / (Tv + Ti + 2), with Tv = -v(VOUT)/v(VSENSE) under the voltage and Ti = i_x / i_y under the current
pub fn tian(
    tv_pairs: &[((f64, f64), (f64, f64))],
    probe_current: &[(f64, f64)],
) -> Vec<(f64, f64)> {
    tv_pairs
        .iter()
        .zip(probe_current)
        .map(|((vout, vsense), i)| {
            let tv = cdiv((-vout.0, -vout.1), *vsense);
            let iy = (-i.0, -i.1);
            let ix = (1.0 + i.0, i.1);
            let ti = cdiv(ix, iy);
            let product = cmul(tv, ti);
            cdiv(
                (product.0 - 1.0, product.1),
                (tv.0 + ti.0 + 2.0, tv.1 + ti.1),
            )
        })
        .collect()
}

pub fn read_tian(folder: &Path, k: usize) -> Result<Tian, SizeError> {
    let v = read(folder, &format!("tian{k}v.raw"))?;
    let i = read(folder, &format!("tian{k}i.raw"))?;
    let frequency = v
        .vector("frequency")
        .map_err(|e| SizeError::new(format!("{}: {e}", folder.display())))?
        .to_vec();
    let other = i
        .vector("frequency")
        .map_err(|e| SizeError::new(format!("{}: {e}", folder.display())))?;
    let vout = complex(&v, "v(vout)", folder)?;
    let vsense = complex(&v, "v(vsense)", folder)?;
    let current = complex(&i, "i(vprobe)", folder)?;
    let out = complex(&v, "v(xdut.out)", folder)?;
    let fb = complex(&v, "v(xdut.fb)", folder)?;
    let pg = complex(&v, "v(xdut.pg)", folder)?;
    let n = frequency.len();
    if n == 0
        || other.len() != n
        || frequency
            .iter()
            .zip(other)
            .any(|(a, b)| (a - b).abs() > 1e-9 * a.abs())
        || [&vout, &vsense, &current, &out, &fb, &pg]
            .iter()
            .any(|v| v.len() != n)
    {
        return Err(SizeError::new(format!(
            "{}: the two runs of Tian's probe {k} do not hold the same {n} frequencies",
            folder.display()
        )));
    }
    let pairs: Vec<_> = vout.iter().copied().zip(vsense.iter().copied()).collect();
    let loop_gain = tian(&pairs, &current);
    let mut gain = Vec::new();
    let mut previous = 0.0;
    let mut turns = 0.0;
    for t in &loop_gain {
        let phase = t.1.atan2(t.0).to_degrees();
        if !gain.is_empty() {
            while phase + turns - previous > 180.0 {
                turns -= 360.0;
            }
            while phase + turns - previous < -180.0 {
                turns += 360.0;
            }
        }
        previous = phase + turns;
        gain.push((t.0.hypot(t.1), previous));
    }
    let ratio = |a: &[(f64, f64)], b: &[(f64, f64)]| -> Vec<f64> {
        a.iter()
            .zip(b)
            .map(|(x, y)| {
                let r = cdiv(*x, *y);
                r.0.hypot(r.1)
            })
            .collect()
    };
    Ok(Tian {
        first_stage: ratio(&out, &fb),
        gate: ratio(&pg, &out),
        frequency,
        gain,
    })
}

impl Tian {
    /// unity-gain frequency and phase margin, interpolated on the logarithm of frequency
    pub fn crossing(&self) -> Result<(f64, f64), String> {
        for k in 1..self.gain.len() {
            let (a, b) = (self.gain[k - 1], self.gain[k]);
            if a.0 > 1.0 && b.0 <= 1.0 {
                let t = a.0.ln() / (a.0.ln() - b.0.ln());
                let f = (self.frequency[k - 1].ln()
                    + t * (self.frequency[k].ln() - self.frequency[k - 1].ln()))
                .exp();
                let phase = a.1 + t * (b.1 - a.1);
                return Ok((f, 180.0 + phase));
            }
        }
        Err("the loop gain never falls through one".into())
    }

    /// the frequency where a transfer falls 3 dB below its value at the lowest frequency
    pub fn corner_of(&self, transfer: &[f64]) -> Result<f64, String> {
        let level = transfer[0] / 2f64.sqrt();
        for k in 1..transfer.len() {
            if transfer[k - 1] > level && transfer[k] <= level {
                let t =
                    (transfer[k - 1].ln() - level.ln()) / (transfer[k - 1].ln() - transfer[k].ln());
                return Ok((self.frequency[k - 1].ln()
                    + t * (self.frequency[k].ln() - self.frequency[k - 1].ln()))
                .exp());
            }
        }
        Err("the transfer never falls 3 dB".into())
    }
}

/// the capacitance of a node over frequency, from the imaginary part of its admittance
#[derive(Clone, Debug, PartialEq)]
pub struct Capacitance {
    pub points: Vec<(f64, f64)>,
}

impl Capacitance {
    /// the capacitance at `frequency`, interpolated on the logarithm of frequency and held at the sweep's ends
    pub fn at(&self, frequency: f64) -> f64 {
        let points = &self.points;
        if frequency <= points[0].0 {
            return points[0].1;
        }
        for k in 1..points.len() {
            if frequency <= points[k].0 {
                let t = (frequency.ln() - points[k - 1].0.ln())
                    / (points[k].0.ln() - points[k - 1].0.ln());
                return points[k - 1].1 + t * (points[k].1 - points[k - 1].1);
            }
        }
        points[points.len() - 1].1
    }

    /// the capacitance at the pole that it makes with conductance `g`, found by fixed-point steps from 1 MHz
    pub fn at_pole(&self, g: f64) -> f64 {
        let mut c = self.at(1e6);
        for _ in 0..20 {
            c = self.at(g / (2.0 * std::f64::consts::PI * c));
        }
        c
    }
}

/// the nodes whose capacitance the loop model reads: the first stage's output, the pass gate, the mirror diodes and FB
pub const NODES: [&str; 6] = ["OUT", "PG", "DREF", "DFB", "NM", "FB"];

/// the capacitance of each node of NODES over frequency, in their order
pub fn read_capacitance(folder: &Path) -> Result<Vec<Capacitance>, SizeError> {
    let mut result = Vec::new();
    for name in NODES {
        let file = format!("{}.raw", name.to_lowercase());
        let node = format!("v({name})");
        let node = node.as_str();
        let plot = read(folder, &file)?;
        let z = complex(&plot, node, folder)?;
        let frequency = plot
            .vector("frequency")
            .map_err(|e| SizeError::new(format!("{}: {e}", folder.display())))?;
        if z.is_empty() || z.len() != frequency.len() {
            return Err(SizeError::new(format!(
                "{}: {file} holds no sweep",
                folder.display()
            )));
        }
        let mut points = Vec::new();
        for (f, z) in frequency.iter().zip(&z) {
            let y = cdiv((1.0, 0.0), *z);
            let c = y.1 / (2.0 * std::f64::consts::PI * f);
            if !(c > 0.0 && c.is_finite()) {
                return Err(SizeError::new(format!(
                    "{}: {node} shows a capacitance of {c:e} F at {f:e} Hz",
                    folder.display()
                )));
            }
            points.push((*f, c));
        }
        result.push(Capacitance { points });
    }
    Ok(result)
}

/// VOUT and the divider tap FB of every copy at the end of the sweep, which must reach `vin`; a copy outside the
/// rails fails
pub fn read_mismatch(
    folder: &Path,
    copies: usize,
    vin: f64,
) -> Result<Vec<(f64, f64)>, SizeError> {
    let plot = read(folder, "mismatch.raw")?;
    let fail = |m: String| SizeError::new(format!("{}: mismatch.raw: {m}", folder.display()));
    sweep_end(&plot, vin).map_err(fail)?;
    let mut values = Vec::new();
    for k in 0..copies {
        let vout = last(&plot, &format!("v(vout{k})"), folder)?;
        let fb = last(&plot, &format!("v(xdut{k}.fb)"), folder)?;
        for (node, v) in [("VOUT", vout), ("FB", fb)] {
            if !(0.0..=vin).contains(&v) {
                return Err(fail(format!(
                    "copy {k} settled with {node} at {v:.3} V, outside 0 to {vin} V"
                )));
            }
        }
        values.push((vout, fb));
    }
    Ok(values)
}

#[cfg(test)]
mod tests {
    use super::*;
    use std::collections::BTreeMap;
    use std::path::PathBuf;

    #[test]
    fn tian_combines_the_two_injections() {
        // a 100 V/V amplifier through 1 kOhm into 10 kOhm has T = 90.909; ngspice gave Tv = 100.1 and Ti = 1010 at DC
        let vsense = (0.01, 0.0);
        let vout = (-100.1 * vsense.0, 0.0);
        let i = -1.0 / (1.0 + 1010.0);
        let t = tian(&[(vout, vsense)], &[(i, 0.0)]);
        assert!((t[0].0 - 90.909).abs() < 0.01, "{:?}", t[0]);
        assert!(t[0].1.abs() < 1e-9);
    }

    fn sweep() -> Sweep {
        Sweep::new(2.7, 5.5, 90.0).unwrap()
    }

    /// a sweep's plot with VOUT and the input current given by step
    fn plot(vout: impl Fn(u32) -> f64, iin: impl Fn(u32) -> f64) -> RawPlot {
        let s = sweep();
        let (mut scale, mut vin, mut v, mut i) = (vec![], vec![], vec![], vec![]);
        for k in 0..=s.steps() {
            scale.push(k as f64);
            vin.push(if k <= 550 {
                5.5 * k as f64 / 550.0
            } else if k <= 650 {
                5.5
            } else {
                5.5 - 2.8 * (k - 650) as f64 / 280.0
            });
            v.push(vout(k));
            i.push(-iin(k));
        }
        RawPlot {
            name: "DC transfer characteristic".into(),
            variables: ["v(v-sweep)", "v(vin)", "v(vout)", "i(vin)"]
                .map(String::from)
                .to_vec(),
            values: vec![scale, vin, v, i],
            imaginary: None,
        }
    }

    #[test]
    fn sweep_steps_hold_each_condition_on_its_own_leg() {
        let s = sweep();
        assert_eq!(s.steps(), 930);
        let at = |vin: f64, load: Option<f64>| {
            s.step_of(&Condition {
                vin,
                load_ohm: load,
                cload: 1e-6,
            })
        };
        assert_eq!(at(2.7, None), Ok(270));
        assert_eq!(at(5.5, None), Ok(550));
        assert_eq!(at(5.5, Some(90.0)), Ok(650));
        assert_eq!(at(3.3, Some(90.0)), Ok(870));
        assert_eq!(at(2.7, Some(90.0)), Ok(930));
        assert!(at(3.305, None).is_err());
        assert!(at(2.0, Some(90.0)).is_err());
        assert!(at(6.0, None).is_err());
        assert!(at(3.3, Some(45.0)).unwrap_err().contains("90 Ohm"));
        assert!(Sweep::new(5.5, 2.7, 90.0).is_err());
        assert!(Sweep::new(2.7, 5.5, 0.0).is_err());
    }

    #[test]
    fn regulation_reads_the_extremes_of_both_legs_in_either_order() {
        let s = sweep();
        let folder = Path::new("dc_test");
        // the lowest output on the full-load leg and the highest on the no-load leg, then the other way round;
        // the ramp below 2.7 V, the load's own leg and the full-load current count for nothing
        let ramp = |k: u32| {
            if k < 270 || (551..650).contains(&k) {
                0.5
            } else {
                1.8
            }
        };
        let first = plot(
            |k| match k {
                400 => 1.81,
                900 => 1.79,
                k => ramp(k),
            },
            |k| match k {
                500 => 50e-6,
                900 => 20e-3,
                100 => 1.0,
                _ => 40e-6,
            },
        );
        let r = read_regulation(&first, folder, &s).unwrap();
        assert_eq!((r.vout_min, r.vout_max, r.iq), (1.79, 1.81, 50e-6));
        let second = plot(
            |k| match k {
                400 => 1.79,
                900 => 1.81,
                k => ramp(k),
            },
            |k| if k == 270 { 45e-6 } else { 40e-6 },
        );
        let r = read_regulation(&second, folder, &s).unwrap();
        assert_eq!((r.vout_min, r.vout_max, r.iq), (1.79, 1.81, 45e-6));
    }

    #[test]
    fn a_cut_or_garbled_sweep_fails() {
        let s = sweep();
        let folder = Path::new("dc_test");
        let mut cut = plot(|_| 1.8, |_| 40e-6);
        cut.values[2].truncate(300);
        assert!(
            read_regulation(&cut, folder, &s)
                .unwrap_err()
                .to_string()
                .contains("cut")
        );
        let mut no_current = plot(|_| 1.8, |_| 40e-6);
        no_current.variables[3] = "i(vout)".into();
        assert!(
            read_regulation(&no_current, folder, &s)
                .unwrap_err()
                .to_string()
                .contains("i(vin)")
        );
        let mut short = plot(|_| 1.8, |_| 40e-6);
        for v in &mut short.values {
            v.truncate(200);
        }
        assert!(
            read_regulation(&short, folder, &s)
                .unwrap_err()
                .to_string()
                .contains("no point")
        );
        let c = Condition {
            vin: 2.7,
            load_ohm: Some(90.0),
            cload: 1e-6,
        };
        assert!(
            read_dc(&short, folder, &s, &c)
                .unwrap_err()
                .to_string()
                .contains("no step 930")
        );
        let missing = std::env::temp_dir().join(format!("pomgen-dc-{}", std::process::id()));
        assert!(read_sweep(&missing, &s).is_err());
    }

    fn corner(process: &str, res: Option<&str>) -> Corner {
        Corner {
            name: "x".into(),
            process: process.into(),
            vdd: 2.7,
            temp: 125.0,
            res: res.map(String::from),
            cap: res.map(String::from),
        }
    }

    #[test]
    fn models_swap_the_passives_of_a_corner() {
        let folder = std::env::temp_dir().join(format!("pomgen-models-{}", std::process::id()));
        std::fs::create_dir_all(&folder).unwrap();
        let library = folder.join("kit.lib.spice");
        std::fs::write(
            &library,
            ".lib ss\n.param corner_factor=1\n.include continuous/parameters_res_nom.spice\n.include rescap/res_typical__cap_typical.spice\n.endl ss\n.lib ff\n.include continuous/models_fet.spice\n.endl ff\n",
        )
        .unwrap();
        assert_eq!(
            models(&library, &corner("ss", None), false).unwrap(),
            format!(".lib {} ss\n", library.display())
        );
        let high = models(&library, &corner("ss", Some("high")), false).unwrap();
        assert!(high.contains(".param corner_factor=1"), "{high}");
        assert!(
            high.contains("parameters_res_high.spice") && high.contains("res_high__cap_high.spice"),
            "{high}"
        );
        assert!(!high.contains("nom"), "{high}");
        assert!(
            models(&library, &corner("ff", Some("low")), false)
                .unwrap_err()
                .to_string()
                .contains("no passive corner")
        );
        assert!(
            models(&library, &corner("sf", Some("low")), false)
                .unwrap_err()
                .to_string()
                .contains("no section sf")
        );
        assert!(
            models(
                &folder.join("nokit.lib.spice"),
                &corner("ss", Some("high")),
                false
            )
            .is_err()
        );
        std::fs::remove_dir_all(&folder).unwrap();
    }

    #[test]
    fn capacitance_is_taken_at_its_own_pole() {
        // 3 pF below 1 MHz falling to 1 pF above 10 MHz; 1 mS puts the pole near 160 MHz, where 1 pF holds
        let c = Capacitance {
            points: vec![(1e3, 3e-12), (1e6, 3e-12), (1e7, 1e-12), (1e9, 1e-12)],
        };
        assert!((c.at_pole(1e-3) - 1e-12).abs() < 1e-15);
        assert!((c.at_pole(1e-8) - 3e-12).abs() < 1e-15);
        assert!((c.at(3.16e6) - 2e-12).abs() < 0.02e-12);
    }

    #[test]
    fn crossing_is_found_between_points() {
        let tian = Tian {
            frequency: vec![1.0, 10.0, 100.0],
            gain: vec![(100.0, 0.0), (10.0, -90.0), (0.1, -120.0)],
            first_stage: vec![10.0, 10.0, 5.0],
            gate: vec![1.0, 1.0, 1.0],
        };
        let (f, pm) = tian.crossing().unwrap();
        assert!((f - 10f64.powf(1.5)).abs() < 1e-6, "{f}");
        assert!((pm - 75.0).abs() < 1e-9, "{pm}");
        let corner = tian.corner_of(&tian.first_stage).unwrap();
        assert!(corner > 10.0 && corner < 100.0);
        let flat = Tian {
            gain: vec![(0.5, 0.0); 3],
            ..tian
        };
        assert!(flat.crossing().is_err());
    }

    /// a value as ngspice writes it, such as 1.000000000000000e+03
    fn number(v: f64) -> String {
        let text = format!("{v:.15e}");
        let (mantissa, exponent) = text.split_once('e').unwrap();
        let exponent: i32 = exponent.parse().unwrap();
        let sign = if exponent < 0 { '-' } else { '+' };
        format!("{mantissa}e{sign}{:02}", exponent.abs())
    }

    /// the text of an ASCII raw file as ngspice 45 writes it
    fn raw_text(plot: &RawPlot) -> String {
        let flags = if plot.imaginary.is_some() {
            "complex"
        } else {
            "real"
        };
        let points = plot.values[0].len();
        let mut text = format!(
            "Title: pomgen sizing: readers\nDate: Wed Dec 23 09:28:54  2026\nCommand: ngspice-45, Build Thu Jan  1 00:00:01 UTC 1970\nPlotname: {}\nFlags: {flags}\nNo. Variables: {}\nNo. Points: {points}\nVariables:\n",
            plot.name,
            plot.variables.len()
        );
        for (k, name) in plot.variables.iter().enumerate() {
            let kind = match name.as_str() {
                "time" | "frequency" => name.as_str(),
                n if n.starts_with("i(") => "current",
                _ => "voltage",
            };
            writeln!(text, "\t{k}\t{name}\t{kind}").unwrap();
        }
        text.push_str("Values:\n");
        for point in 0..points {
            for (k, column) in plot.values.iter().enumerate() {
                let value = match &plot.imaginary {
                    Some(parts) => format!("{},{}", number(column[point]), number(parts[k][point])),
                    None => number(column[point]),
                };
                if k == 0 {
                    writeln!(text, " {point}\t{value}").unwrap();
                } else {
                    writeln!(text, "\t{value}").unwrap();
                }
            }
            text.push('\n');
        }
        text
    }

    fn real_text(name: &str, columns: Vec<(String, Vec<f64>)>) -> String {
        let (variables, values) = columns.into_iter().unzip();
        raw_text(&RawPlot {
            name: name.into(),
            variables,
            values,
            imaginary: None,
        })
    }

    fn ac_text(columns: Vec<(String, Vec<(f64, f64)>)>) -> String {
        let mut plot = RawPlot {
            name: "AC Analysis".into(),
            variables: Vec::new(),
            values: Vec::new(),
            imaginary: Some(Vec::new()),
        };
        for (name, column) in columns {
            plot.variables.push(name);
            plot.values.push(column.iter().map(|c| c.0).collect());
            if let Some(parts) = &mut plot.imaginary {
                parts.push(column.iter().map(|c| c.1).collect());
            }
        }
        raw_text(&plot)
    }

    /// a folder of its own under the temporary folder, holding `files`
    fn run_folder(name: &str, files: &[(&str, String)]) -> PathBuf {
        let folder =
            std::env::temp_dir().join(format!("pomgen-readers-{}-{name}", std::process::id()));
        if folder.exists() {
            std::fs::remove_dir_all(&folder).unwrap();
        }
        std::fs::create_dir_all(&folder).unwrap();
        for (file, text) in files {
            std::fs::write(folder.join(file), text).unwrap();
        }
        folder
    }

    /// every file of a folder with its bytes
    fn listing(folder: &Path) -> BTreeMap<String, Vec<u8>> {
        std::fs::read_dir(folder)
            .unwrap()
            .map(|entry| {
                let entry = entry.unwrap();
                let name = entry.file_name().to_string_lossy().into_owned();
                (name, std::fs::read(entry.path()).unwrap())
            })
            .collect()
    }

    /// a reader's values, which must be those of the intact outputs; other values fail without naming a folder
    fn same<T: PartialEq + std::fmt::Debug>(read: T, intact: T) -> Result<(), SizeError> {
        if read != intact {
            return Err(SizeError::new(format!("read {read:?}, not {intact:?}")));
        }
        Ok(())
    }

    type Reader<'a> = &'a dyn Fn(&Path) -> Result<(), SizeError>;

    /// the error of a reader that must fail on the folder as it stands, naming the folder and leaving every
    /// file as it was
    fn fails_untouched(folder: &Path, reader: Reader, case: &str) -> String {
        let before = listing(folder);
        let error = match std::panic::catch_unwind(std::panic::AssertUnwindSafe(|| reader(folder)))
        {
            Err(_) => panic!("{case}: the reader panicked"),
            Ok(Ok(())) => panic!("{case}: the reader accepted it"),
            Ok(Err(e)) => e.to_string(),
        };
        assert!(
            error.contains(&folder.display().to_string()),
            "{case}: {error}"
        );
        assert!(listing(folder) == before, "{case}: the reader wrote");
        error
    }

    /// copies of a raw file cut short and garbled in its values and its header, each with its name; every
    /// variable of `needed` is renamed in a copy of its own
    fn damaged(text: &str, needed: &[&str]) -> Vec<(String, Vec<u8>)> {
        let values = text.find("Values:\n").unwrap();
        let list = text.find("\nVariables:\n").unwrap();
        let flags = text.find("Flags: ").unwrap();
        let mut cases: Vec<(String, Vec<u8>)> = vec![
            (
                "cut at half its length".into(),
                text[..text.len() / 2].into(),
            ),
            ("cut inside its flags".into(), text[..flags + 9].into()),
            (
                "cut inside its variables".into(),
                text[..(list + values) / 2].into(),
            ),
        ];

        // a digit of the values overwritten by a letter and by a byte that is not text
        let from = values + (text.len() - values) * 2 / 3;
        let digit = from + text[from..].find(|c: char| c.is_ascii_digit()).unwrap();
        for byte in [b'x', 0xff] {
            let mut bytes = text.as_bytes().to_vec();
            bytes[digit] = byte;
            cases.push((format!("with byte {byte:#x} in its values"), bytes));
        }

        // counts one off either way, flags swapped, needed variables renamed
        let (header, body) = text.split_at(values);
        let count = |key: &str| -> usize {
            let line = header.lines().find_map(|l| l.strip_prefix(key)).unwrap();
            line.parse().unwrap()
        };
        let mut edits = Vec::new();
        for key in ["No. Variables: ", "No. Points: "] {
            let n = count(key);
            for wrong in [n + 1, n - 1] {
                edits.push((format!("{key}{n}\n"), format!("{key}{wrong}\n")));
            }
        }
        edits.push(("Flags: real\n".into(), "Flags: complex\n".into()));
        edits.push(("Flags: complex\n".into(), "Flags: real\n".into()));
        for name in needed {
            edits.push((format!("\t{name}\t"), "\tv(garbled)\t".into()));
        }
        for (old, new) in edits {
            if header.contains(&old) {
                let bytes = format!("{}{body}", header.replacen(&old, &new, 1));
                cases.push((
                    format!("with '{}' for '{}'", new.trim(), old.trim()),
                    bytes.into(),
                ));
            }
        }
        cases
    }

    /// a reader that passes on `files` and fails on each of them missing, cut or garbled, naming the folder
    /// and writing nothing
    fn check_reader(name: &str, files: &[(&str, String, &[&str])], reader: Reader) {
        let intact: Vec<(&str, String)> = files.iter().map(|f| (f.0, f.1.clone())).collect();
        let folder = run_folder(name, &intact);
        let before = listing(&folder);
        if let Err(e) = reader(&folder) {
            panic!("{name}: the intact outputs fail: {e}");
        }
        assert!(listing(&folder) == before, "{name}: the reader wrote");
        for (file, text, needed) in files {
            let path = folder.join(file);
            std::fs::remove_file(&path).unwrap();
            let error = fails_untouched(&folder, reader, &format!("{name}: {file} missing"));
            assert!(error.contains(file), "{error}");
            for (case, bytes) in damaged(text, needed) {
                std::fs::write(&path, &bytes).unwrap();
                fails_untouched(&folder, reader, &format!("{name}: {file} {case}"));
            }
            std::fs::write(&path, text).unwrap();
        }
        std::fs::remove_dir_all(&folder).unwrap();
    }

    /// an operating point of the loop with every node inside the rails
    fn op_text(nodes: &[&str]) -> String {
        let columns = nodes
            .iter()
            .enumerate()
            .map(|(k, n)| (n.to_string(), vec![0.5 + 0.2 * k as f64]))
            .collect();
        real_text("Operating Point", columns)
    }

    fn tian_text() -> String {
        let frequency = [0.1, 1.0, 10.0, 1e2, 1e3, 1e4];
        let column = |name: &str, value: (f64, f64)| {
            let values = frequency
                .iter()
                .map(|f| (value.0 / (1.0 + f / 1e3), value.1))
                .collect();
            (name.to_string(), values)
        };
        ac_text(vec![
            (
                "frequency".into(),
                frequency.iter().map(|f| (*f, 0.0)).collect(),
            ),
            column("v(vout)", (-10.0, -0.1)),
            column("v(vsense)", (0.1, 0.0)),
            column("i(vprobe)", (-1e-3, 1e-5)),
            column("v(xdut.out)", (2.0, -0.2)),
            column("v(xdut.pg)", (-4.0, 0.3)),
            column("v(xdut.fb)", (0.05, 0.0)),
        ])
    }

    #[test]
    fn a_missing_cut_or_garbled_dc_run_fails_naming_its_folder() {
        let mut dc = plot(|_| 1.8, |_| 40e-6);
        let points = dc.values[0].len();
        for (name, v) in [
            ("v(xdut.out)", 1.0),
            ("v(xdut.pg)", 2.0),
            ("v(xdut.fb)", 1.2),
        ] {
            dc.variables.push(name.into());
            dc.values.push(vec![v; points]);
        }
        for (instance, device, kind) in DEVICES {
            for p in ["gm", "id", "vgs", "gds"] {
                dc.variables.push(parameter(instance, device, kind, p));
                dc.values.push(vec![1e-4; points]);
            }
        }
        let gm = parameter("xpass", "mpass", "pfet_g5v0d10v5", "gm");
        let needed = ["v(v-sweep)", "v(vin)", "v(vout)", "i(vin)", "v(xdut.pg)", gm.as_str()];
        let s = sweep();
        let c = Condition {
            vin: 3.3,
            load_ohm: None,
            cload: 1e-6,
        };
        let reader = |folder: &Path| {
            let plot = read_sweep(folder, &s)?;
            read_dc(&plot, folder, &s, &c)?;
            read_regulation(&plot, folder, &s)?;
            Ok(())
        };
        check_reader("dc", &[("dc.raw", raw_text(&dc), &needed)], &reader);
    }

    #[test]
    fn a_missing_cut_or_garbled_tian_run_fails_naming_its_folder() {
        let op = op_text(&[
            "v(vout)",
            "v(vsense)",
            "v(xdut.out)",
            "v(xdut.pg)",
            "v(xdut.fb)",
        ]);
        let reader = |folder: &Path| {
            check_rails(folder, "acop0.raw", 3.3)?;
            read_tian(folder, 0).map(|_| ())
        };
        let voltages = [
            "frequency",
            "v(vout)",
            "v(vsense)",
            "v(xdut.out)",
            "v(xdut.pg)",
            "v(xdut.fb)",
        ];
        check_reader(
            "tian",
            &[
                ("acop0.raw", op, &[]),
                ("tian0v.raw", tian_text(), &voltages),
                ("tian0i.raw", tian_text(), &["frequency", "i(vprobe)"]),
            ],
            &reader,
        );
    }

    #[test]
    fn tian_runs_over_other_frequencies_fail() {
        let shifted = tian_text().replace("\t1.000000000000000e+04,", "\t1.100000000000000e+04,");
        assert_ne!(shifted, tian_text());
        let folder = run_folder(
            "tian-frequencies",
            &[("tian0v.raw", tian_text()), ("tian0i.raw", shifted)],
        );
        let error = fails_untouched(&folder, &|f| read_tian(f, 0).map(|_| ()), "frequencies");
        assert!(error.contains("same 6 frequencies"), "{error}");
        std::fs::remove_dir_all(&folder).unwrap();
    }

    #[test]
    fn rails_hold_just_inside_and_fail_just_past_or_without_nodes() {
        let text = |v: f64| real_text("Operating Point", vec![("v(vout)".into(), vec![v])]);
        let folder = run_folder("rails", &[]);
        for (v, holds) in [(3.39, true), (-0.09, true), (3.41, false), (-0.11, false)] {
            std::fs::write(folder.join("op.raw"), text(v)).unwrap();
            let reader = |f: &Path| check_rails(f, "op.raw", 3.3);
            if holds {
                assert!(reader(&folder).is_ok(), "{v}");
            } else {
                let error = fails_untouched(&folder, &reader, &format!("{v} V"));
                assert!(error.contains("v(vout)"), "{error}");
            }
        }
        let currents = real_text("Operating Point", vec![("i(vin)".into(), vec![1e-3])]);
        std::fs::write(folder.join("op.raw"), currents).unwrap();
        let error = fails_untouched(&folder, &|f| check_rails(f, "op.raw", 3.3), "no node");
        assert!(error.contains("no node voltage"), "{error}");
        std::fs::remove_dir_all(&folder).unwrap();
    }

    #[test]
    fn a_missing_cut_or_garbled_startup_run_fails_naming_its_folder() {
        let time: Vec<f64> = (0..=200).map(|k| k as f64 * 1e-6).collect();
        let rb = time.iter().map(|t| 1.2 * (t / 1e-4).min(1.0)).collect();
        let text = real_text(
            "Transient Analysis",
            vec![
                ("time".into(), time.clone()),
                ("v(nb)".into(), vec![0.6; time.len()]),
                ("v(xbias.rb)".into(), rb),
            ],
        );
        let reader = |folder: &Path| read_startup(folder, 1.2, 1e-4, 0.01).map(|_| ());
        check_reader(
            "startup",
            &[("startup.raw", text, &["time", "v(xbias.rb)"])],
            &reader,
        );
    }

    #[test]
    fn a_missing_cut_or_garbled_capacitance_run_fails_naming_its_folder() {
        let frequency: Vec<f64> = (3..=9).map(|e| 10f64.powi(e)).collect();
        let nodes: Vec<String> = NODES
            .iter()
            .map(|n| format!("v({})", n.to_lowercase()))
            .collect();
        let mut all = vec!["v(vout)"];
        all.extend(nodes.iter().map(|n| n.as_str()));
        let mut files = vec![("op.raw".to_string(), op_text(&all))];
        for node in NODES {
            let own = format!("v({})", node.to_lowercase());
            let mut columns = vec![(
                "frequency".to_string(),
                frequency.iter().map(|f| (*f, 0.0)).collect(),
            )];
            for name in &all {
                // 1 pF at the driven node, whose impedance is 1 / (j 2 pi f C)
                let z = |f: &f64| {
                    if *name == own {
                        (0.0, -1.0 / (2.0 * std::f64::consts::PI * f * 1e-12))
                    } else {
                        (1e-3, 0.0)
                    }
                };
                columns.push((name.to_string(), frequency.iter().map(z).collect()));
            }
            files.push((format!("{}.raw", node.to_lowercase()), ac_text(columns)));
        }
        let needed: Vec<[&str; 2]> = nodes.iter().map(|n| ["frequency", n.as_str()]).collect();
        let mut cases: Vec<(&str, String, &[&str])> =
            vec![(files[0].0.as_str(), files[0].1.clone(), &[])];
        for (k, (file, text)) in files.iter().enumerate().skip(1) {
            cases.push((file.as_str(), text.clone(), &needed[k - 1]));
        }
        let reader = |folder: &Path| {
            check_rails(folder, "op.raw", 3.3)?;
            let c = read_capacitance(folder)?;
            let at = c
                .iter()
                .map(|c| (c.at(1e6) * 1e15).round())
                .collect::<Vec<_>>();
            same(at, vec![1000.0; NODES.len()])
        };
        check_reader("capacitance", &cases, &reader);
    }

    #[test]
    fn a_missing_cut_or_garbled_mismatch_run_fails_naming_its_folder() {
        let sweep: Vec<f64> = (0..=330).map(|k| k as f64 * SWEEP_STEP_V).collect();
        let mut columns = vec![("v(v-sweep)".to_string(), sweep.clone())];
        for k in 0..3 {
            let vout: Vec<f64> = sweep
                .iter()
                .map(|v| v.min(1.79 + 0.01 * k as f64))
                .collect();
            let fb = vout.iter().map(|v: &f64| v * 0.5).collect();
            columns.push((format!("v(vout{k})"), vout));
            columns.push((format!("v(xdut{k}.fb)"), fb));
        }
        let text = real_text("DC transfer characteristic", columns);
        let intact = vec![(1.79, 0.895), (1.80, 0.90), (1.81, 0.905)];
        let reader = |folder: &Path| same(read_mismatch(folder, 3, 3.3)?, intact.clone());
        check_reader(
            "mismatch",
            &[(
                "mismatch.raw",
                text,
                &["v(v-sweep)", "v(vout0)", "v(vout2)", "v(xdut1.fb)"],
            )],
            &reader,
        );
    }

    fn points_text() -> String {
        let mut columns = Vec::new();
        for (k, sign) in [(0, -1.0), (1, 1.0)] {
            for (j, id) in [100e-6, 101e-6, 110e-6].iter().enumerate() {
                columns.push((format!("i(vd{k}_{j})"), vec![sign * id]));
            }
        }
        real_text("Operating Point", columns)
    }

    #[test]
    fn a_missing_cut_or_garbled_points_run_fails_naming_its_folder() {
        let reader = |folder: &Path| {
            let points = read_points(folder, 2)?;
            same(points.iter().map(|p| p.id).collect(), vec![100e-6; 2])
        };
        check_reader(
            "points",
            &[("points.raw", points_text(), &["i(vd0_0)", "i(vd1_2)"])],
            &reader,
        );
    }

    #[test]
    fn a_point_count_past_memory_fails() {
        let text = points_text().replace("No. Points: 1\n", "No. Points: 1000000000000\n");
        let folder = run_folder("count", &[("points.raw", text)]);
        let reader = |f: &Path| read_points(f, 2).map(|_| ());
        fails_untouched(&folder, &reader, "point count past memory");
        std::fs::remove_dir_all(&folder).unwrap();
    }

    /// the log of the sizing's run second_inductor, as ngspice 45 printed it
    const LOOP_LOG: &str = "\nNote: No compatibility mode selected!\n\n\nCircuit: * vreg loop gain by a second method: the loop broken between vout and vsense by an inductor and driven\n\nDoing analysis at TEMP = 27.000000 and TNOM = 27.000000\n\nUsing SPARSE 1.3 as Direct Linear Solver\n Reference value :  0.00000e+00 Reference value :  1.01786e+00\nNo. of Data Rows : 113\nDoing analysis at TEMP = 27.000000 and TNOM = 27.000000\n\nUsing SPARSE 1.3 as Direct Linear Solver\n Reference value :  0.00000e+00\nNo. of Data Rows : 1\nvout_op_v = 1.78898\nop_shift_mv = 0.000778378\nDoing analysis at TEMP = 27.000000 and TNOM = 27.000000\n\nUsing SPARSE 1.3 as Direct Linear Solver\n Reference value :  1.00000e-01\nNo. of Data Rows : 401\nphase_low_deg = -0.00250373\nugf_hz = 644191\npm_deg = 94.8817\nngspice-45 done\n";

    #[test]
    fn a_missing_cut_or_garbled_loop_log_fails_naming_its_folder() {
        use crate::size::second;
        let folder = run_folder("second", &[("ngspice.log", LOOP_LOG.into())]);
        let reader = |f: &Path| {
            same(second::loop_figures(f)?, (644191.0, 94.8817))?;
            second::read(f, "vout_op_v").map(|_| ())
        };
        reader(&folder).unwrap();
        let log = folder.join("ngspice.log");
        let figure = LOOP_LOG.find("pm_deg").unwrap();
        let digit = LOOP_LOG.find("644191").unwrap() + 2;
        let mut cases: Vec<(&str, Vec<u8>)> = vec![
            ("cut at half", LOOP_LOG[..LOOP_LOG.len() / 2].into()),
            ("cut inside pm_deg", LOOP_LOG[..figure + 12].into()),
            ("empty", Vec::new()),
            (
                "pm_deg renamed",
                LOOP_LOG.replace("pm_deg", "pm_dgr").into(),
            ),
        ];
        for byte in [b'x', 0xff] {
            let mut bytes = LOOP_LOG.as_bytes().to_vec();
            bytes[digit] = byte;
            cases.push(("a digit of ugf_hz overwritten", bytes));
        }
        for (case, bytes) in cases {
            std::fs::write(&log, &bytes).unwrap();
            fails_untouched(&folder, &reader, case);
        }
        std::fs::remove_file(&log).unwrap();
        let error = fails_untouched(&folder, &reader, "missing");
        assert!(error.contains("ngspice.log"), "{error}");
        std::fs::remove_dir_all(&folder).unwrap();
    }
}
