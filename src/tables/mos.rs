use super::config::{TablesConfig, subckt};
use super::raw::{self, RawPlot};
use super::spice::{self, Run, control_head};
use super::{TableError, temp_tag};
use std::fmt::Write as _;
use std::path::{Path, PathBuf};

/// how source and body are biased: source above the body's rail by `source_v`, or body tied to the source
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Bias {
    pub source_v: f64,
    pub tied: bool,
}

impl Bias {
    pub fn label(&self) -> String {
        if self.tied {
            format!("{} V, body on source", self.source_v)
        } else {
            format!("{} V", self.source_v)
        }
    }
}

/// one device at one length, finger width and bias, swept over gate voltage
#[derive(Clone, Debug)]
pub struct Curve {
    pub l_um: f64,
    pub w_um: f64,
    pub bias: Bias,
    pub vgs: Vec<f64>,
    /// drain current at the first drain voltage, in A, positive into the drain for both types
    pub id: Vec<f64>,
    pub gm: Vec<f64>,
    /// from the two drain voltages
    pub gds: Vec<f64>,
    /// the model's own at the first drain voltage
    pub gds_model: Vec<f64>,
    pub vth: Vec<f64>,
    /// gate voltage at which the drain current per square reaches the threshold current
    pub vt_cc: f64,
}

/// every curve of one device in one section and at one temperature
#[derive(Clone, Debug)]
pub struct MosTable {
    pub device: String,
    pub section: String,
    pub temp: f64,
    pub run: String,
    pub curves: Vec<Curve>,
}

#[derive(Clone, Debug)]
pub struct MosTables {
    pub tables: Vec<MosTable>,
}

impl MosTables {
    pub fn get(&self, device: &str, section: &str, temp: f64) -> Result<&MosTable, TableError> {
        self.tables
            .iter()
            .find(|t| t.device == device && t.section == section && (t.temp - temp).abs() < 1e-9)
            .ok_or_else(|| {
                TableError::new(format!(
                    "no table of {device} in section {section} at {temp} C"
                ))
            })
    }
}

impl MosTable {
    pub fn curve(&self, l_um: f64, w_um: f64, bias: Bias) -> Result<&Curve, TableError> {
        self.curves
            .iter()
            .find(|c| {
                same(c.l_um, l_um)
                    && same(c.w_um, w_um)
                    && c.bias.tied == bias.tied
                    && same(c.bias.source_v, bias.source_v)
            })
            .ok_or_else(|| {
                TableError::new(format!(
                    "{} {} {} C holds no curve at L = {l_um} um, W = {w_um} um, source {}",
                    self.device,
                    self.section,
                    self.temp,
                    bias.label()
                ))
            })
    }
}

pub fn same(a: f64, b: f64) -> bool {
    (a - b).abs() <= 1e-9 * a.abs().max(b.abs()).max(1.0)
}

/// the biases of every sweep: each source voltage with the body on its rail, then the tied one
pub fn biases(config: &TablesConfig) -> Vec<Bias> {
    let mut biases: Vec<Bias> = config
        .mos
        .source_v
        .iter()
        .map(|&v| Bias {
            source_v: v,
            tied: false,
        })
        .collect();
    biases.push(Bias {
        source_v: config.mos.tied_source_v,
        tied: true,
    });
    biases
}

struct Instance {
    device: String,
    l_um: f64,
    w_um: f64,
    bias: Bias,
    group: usize,
}

fn instances(config: &TablesConfig) -> Vec<Instance> {
    let mut list = Vec::new();
    let mut group = 0;
    for device in &config.mos.devices {
        for bias in biases(config) {
            for &l_um in &config.mos.lengths_um {
                for &w_um in &config.mos.finger_widths_um {
                    list.push(Instance {
                        device: device.clone(),
                        l_um,
                        w_um,
                        bias,
                        group,
                    });
                }
            }
            group += 1;
        }
    }
    list
}

fn is_pmos(device: &str) -> bool {
    device.starts_with("pfet")
}

pub fn run_name(section: &str, temp: f64) -> String {
    format!("mos_{section}_{}", temp_tag(temp))
}

fn parameter(k: usize, device: &str, name: &str) -> String {
    format!("@m.x{k}.m{}[{name}]", subckt(device))
}

/// one deck per section and temperature: every device, length, width and bias on a shared gate sweep
fn deck(config: &TablesConfig, section: &str, temp: f64) -> String {
    let mos = &config.mos;
    let list = instances(config);
    let mut text = String::new();
    writeln!(
        text,
        "* pomgen device tables: 5 V transistors, section {section}, {temp} C"
    )
    .unwrap();
    writeln!(text, "{}", config.lib_line(section)).unwrap();
    writeln!(text, ".temp {temp}").unwrap();
    writeln!(text, "vgs sweep_gate 0 0").unwrap();
    writeln!(text, "vds sweep_drain 0 {}", mos.drain_v).unwrap();

    // each group copies the swept gate and drain voltages onto its own source; a PMOS gets them negated
    let groups = list.iter().map(|i| i.group).max().map_or(0, |g| g + 1);
    for group in 0..groups {
        let first = list.iter().find(|i| i.group == group).unwrap();
        let sign = if is_pmos(&first.device) { -1.0 } else { 1.0 };
        writeln!(
            text,
            "vs{group} s{group} 0 {}",
            sign * first.bias.source_v + 0.0
        )
        .unwrap();
        writeln!(text, "eg{group} g{group} s{group} sweep_gate 0 {sign}").unwrap();
        writeln!(text, "ed{group} d{group} s{group} sweep_drain 0 {sign}").unwrap();
    }
    for (k, instance) in list.iter().enumerate() {
        let group = instance.group;
        let body = if instance.bias.tied {
            format!("s{group}")
        } else {
            "0".to_string()
        };
        writeln!(text, "vid{k} d{group} dd{k} 0").unwrap();
        writeln!(
            text,
            "x{k} dd{k} g{group} s{group} {body} {} w={} l={} nf=1",
            subckt(&instance.device),
            instance.w_um,
            instance.l_um
        )
        .unwrap();
    }

    writeln!(text, ".control").unwrap();
    text.push_str(control_head());
    let mut saves = Vec::new();
    for (k, instance) in list.iter().enumerate() {
        saves.push(format!("i(vid{k})"));
        for name in ["gm", "gds", "vth"] {
            saves.push(parameter(k, &instance.device, name));
        }
    }
    for chunk in saves.chunks(8) {
        writeln!(text, "save {}", chunk.join(" ")).unwrap();
    }
    let sweep = format!("dc vgs 0 {} {}", mos.gate_top_v, mos.gate_step_v);
    writeln!(text, "{sweep}\nwrite drain1.raw").unwrap();
    writeln!(text, "alter vds dc = {}", mos.second_drain_v).unwrap();
    writeln!(text, "{sweep}\nwrite drain2.raw\nquit\n.endc\n.end").unwrap();
    text
}

pub fn runs(config: &TablesConfig) -> Vec<Run> {
    let mut runs = Vec::new();
    for section in &config.sections {
        for &temp in &config.temperatures {
            runs.push(Run {
                name: run_name(section, temp),
                deck: deck(config, section, temp),
                outputs: vec!["drain1.raw".into(), "drain2.raw".into()],
            });
        }
    }
    runs
}

/// gate voltage at which `current` is first reached, interpolated on the logarithm of the current
pub fn crossing(vgs: &[f64], id: &[f64], current: f64) -> Result<f64, String> {
    if vgs.len() != id.len() || vgs.len() < 2 {
        return Err("the sweep holds fewer than two points".into());
    }
    if id[0] >= current {
        return Err(format!(
            "the current is {:.3e} A at the first gate voltage, above {current:.3e} A",
            id[0]
        ));
    }
    for i in 1..vgs.len() {
        if id[i] >= current {
            let (low, high) = (id[i - 1], id[i]);
            if low <= 0.0 {
                return Err(format!("the current is not positive at {} V", vgs[i - 1]));
            }
            let fraction = (current / low).ln() / (high / low).ln();
            return Ok(vgs[i - 1] + fraction * (vgs[i] - vgs[i - 1]));
        }
    }
    Err(format!("the current never reaches {current:.3e} A"))
}

fn curve_from(
    config: &TablesConfig,
    k: usize,
    instance: &Instance,
    first: &RawPlot,
    second: &RawPlot,
) -> Result<Curve, String> {
    let sign = if is_pmos(&instance.device) { -1.0 } else { 1.0 };
    let ammeter = format!("i(vid{k})");
    let vgs = first.vector("v(v-sweep)")?.to_vec();
    if second.vector("v(v-sweep)")? != vgs.as_slice() {
        return Err("the two drain sweeps have different gate voltages".into());
    }
    let id: Vec<f64> = first.vector(&ammeter)?.iter().map(|i| sign * i).collect();
    let id2: Vec<f64> = second.vector(&ammeter)?.iter().map(|i| sign * i).collect();
    let step = config.mos.second_drain_v - config.mos.drain_v;
    let gds = id.iter().zip(&id2).map(|(a, b)| (b - a) / step).collect();
    let gm = first
        .parameter(&parameter(k, &instance.device, "gm"))?
        .to_vec();
    let gds_model = first
        .parameter(&parameter(k, &instance.device, "gds"))?
        .to_vec();
    let vth = first
        .parameter(&parameter(k, &instance.device, "vth"))?
        .to_vec();
    let current = config.mos.threshold_current_a * instance.w_um / instance.l_um;
    let vt_cc = crossing(&vgs, &id, current).map_err(|e| {
        format!(
            "{} L = {} um, W = {} um, source {}: {e}",
            instance.device,
            instance.l_um,
            instance.w_um,
            instance.bias.label()
        )
    })?;
    Ok(Curve {
        l_um: instance.l_um,
        w_um: instance.w_um,
        bias: instance.bias,
        vgs,
        id,
        gm,
        gds,
        gds_model,
        vth,
        vt_cc,
    })
}

/// reads the raw files of every sweep and writes the tables under `out/mos`
pub fn collect(
    config: &TablesConfig,
    folders: &[PathBuf],
    out: &Path,
) -> Result<MosTables, TableError> {
    let list = instances(config);
    let mut tables = Vec::new();
    for section in &config.sections {
        for &temp in &config.temperatures {
            let name = run_name(section, temp);
            let folder = spice::folder(folders, &name)?;
            let first = raw::read(&folder.join("drain1.raw"))?;
            let second = raw::read(&folder.join("drain2.raw"))?;
            for device in &config.mos.devices {
                let mut curves = Vec::new();
                for (k, instance) in list.iter().enumerate().filter(|(_, i)| &i.device == device) {
                    curves.push(
                        curve_from(config, k, instance, &first, &second)
                            .map_err(|e| TableError::run(folder, e))?,
                    );
                }
                tables.push(MosTable {
                    device: device.clone(),
                    section: section.clone(),
                    temp,
                    run: name.clone(),
                    curves,
                });
            }
        }
    }
    let tables = MosTables { tables };
    write(&tables, &out.join("mos"))?;
    Ok(tables)
}

const HEADER: &str = "l_um\tw_um\tsource_v\tbody\tvgs_v\tid_a\tgm_s\tgds_s\tgds_model_s\tvth_v";
const VT_HEADER: &str = "section\ttemp_c\tl_um\tw_um\tsource_v\tbody\tvt_cc_v\trun";

fn body_name(bias: Bias) -> &'static str {
    if bias.tied { "source" } else { "rail" }
}

fn file_name(table: &MosTable) -> String {
    format!(
        "{}/{}_{}.tsv",
        table.device,
        table.section,
        temp_tag(table.temp)
    )
}

fn write(tables: &MosTables, dir: &Path) -> Result<(), TableError> {
    let io = |path: &Path, e: std::io::Error| {
        TableError::new(format!("cannot write {}: {e}", path.display()))
    };
    for device in tables
        .tables
        .iter()
        .map(|t| t.device.clone())
        .collect::<std::collections::BTreeSet<_>>()
    {
        let folder = dir.join(&device);
        std::fs::create_dir_all(&folder).map_err(|e| io(&folder, e))?;
        let mut vt = format!("{VT_HEADER}\n");
        for table in tables.tables.iter().filter(|t| t.device == device) {
            let mut text = format!("# run {}\n{HEADER}\n", table.run);
            for curve in &table.curves {
                for i in 0..curve.vgs.len() {
                    writeln!(
                        text,
                        "{}\t{}\t{}\t{}\t{:.4}\t{:.6e}\t{:.6e}\t{:.6e}\t{:.6e}\t{:.6e}",
                        curve.l_um,
                        curve.w_um,
                        curve.bias.source_v,
                        body_name(curve.bias),
                        curve.vgs[i],
                        curve.id[i],
                        curve.gm[i],
                        curve.gds[i],
                        curve.gds_model[i],
                        curve.vth[i]
                    )
                    .unwrap();
                }
                writeln!(
                    vt,
                    "{}\t{}\t{}\t{}\t{}\t{}\t{:.6e}\t{}",
                    table.section,
                    table.temp,
                    curve.l_um,
                    curve.w_um,
                    curve.bias.source_v,
                    body_name(curve.bias),
                    curve.vt_cc,
                    table.run
                )
                .unwrap();
            }
            let path = dir.join(file_name(table));
            std::fs::write(&path, text).map_err(|e| io(&path, e))?;
        }
        let path = folder.join("vt.tsv");
        std::fs::write(&path, vt).map_err(|e| io(&path, e))?;
    }
    Ok(())
}

fn field(fields: &[&str], index: usize, path: &Path, line: usize) -> Result<f64, TableError> {
    fields
        .get(index)
        .and_then(|f| f.parse::<f64>().ok())
        .filter(|v| v.is_finite())
        .ok_or_else(|| {
            TableError::new(format!(
                "{} line {line}: column {} is not a number",
                path.display(),
                index + 1
            ))
        })
}

/// reads the tables of `devices` back from `dir` (build/tables/mos), for every section and temperature of `config`
pub fn load(config: &TablesConfig, dir: &Path) -> Result<MosTables, TableError> {
    let mut tables = Vec::new();
    for device in &config.mos.devices {
        let vt_path = dir.join(device).join("vt.tsv");
        let vt_text = std::fs::read_to_string(&vt_path)
            .map_err(|e| TableError::new(format!("cannot read {}: {e}", vt_path.display())))?;
        let mut vt_lines = vt_text.lines().enumerate();
        if vt_lines.next().map(|(_, l)| l) != Some(VT_HEADER) {
            return Err(TableError::new(format!(
                "{}: the header is not {VT_HEADER}",
                vt_path.display()
            )));
        }
        let mut thresholds = Vec::new();
        for (n, line) in vt_lines {
            let fields: Vec<&str> = line.split('\t').collect();
            if fields.len() != 8 {
                return Err(TableError::new(format!(
                    "{} line {}: {} columns, not 8",
                    vt_path.display(),
                    n + 1,
                    fields.len()
                )));
            }
            let temp = field(&fields, 1, &vt_path, n + 1)?;
            let l_um = field(&fields, 2, &vt_path, n + 1)?;
            let w_um = field(&fields, 3, &vt_path, n + 1)?;
            let source_v = field(&fields, 4, &vt_path, n + 1)?;
            let vt_cc = field(&fields, 6, &vt_path, n + 1)?;
            let bias = Bias {
                source_v,
                tied: fields[5] == "source",
            };
            thresholds.push((fields[0].to_string(), temp, l_um, w_um, bias, vt_cc));
        }

        for section in &config.sections {
            for &temp in &config.temperatures {
                let mut table = MosTable {
                    device: device.clone(),
                    section: section.clone(),
                    temp,
                    run: String::new(),
                    curves: Vec::new(),
                };
                let path = dir.join(file_name(&table));
                let text = std::fs::read_to_string(&path)
                    .map_err(|e| TableError::new(format!("cannot read {}: {e}", path.display())))?;
                let mut lines = text.lines().enumerate();
                table.run = match lines.next() {
                    Some((_, line)) if line.starts_with("# run ") => line[6..].to_string(),
                    _ => {
                        return Err(TableError::new(format!(
                            "{}: the first line does not name its run",
                            path.display()
                        )));
                    }
                };
                if lines.next().map(|(_, l)| l) != Some(HEADER) {
                    return Err(TableError::new(format!(
                        "{}: the header is not {HEADER}",
                        path.display()
                    )));
                }
                for (n, line) in lines {
                    let fields: Vec<&str> = line.split('\t').collect();
                    if fields.len() != 10 {
                        return Err(TableError::new(format!(
                            "{} line {}: {} columns, not 10",
                            path.display(),
                            n + 1,
                            fields.len()
                        )));
                    }
                    let mut values = [0.0; 10];
                    for (i, value) in values.iter_mut().enumerate() {
                        if i != 3 {
                            *value = field(&fields, i, &path, n + 1)?;
                        }
                    }
                    let bias = Bias {
                        source_v: values[2],
                        tied: fields[3] == "source",
                    };
                    let fresh = table.curves.last().is_none_or(|c: &Curve| {
                        !(same(c.l_um, values[0]) && same(c.w_um, values[1]) && c.bias == bias)
                    });
                    if fresh {
                        let vt_cc = thresholds
                            .iter()
                            .find(|t| {
                                &t.0 == section
                                    && same(t.1, temp)
                                    && same(t.2, values[0])
                                    && same(t.3, values[1])
                                    && t.4 == bias
                            })
                            .map(|t| t.5)
                            .ok_or_else(|| {
                                TableError::new(format!(
                                    "{} holds no threshold for line {} of {}",
                                    vt_path.display(),
                                    n + 1,
                                    path.display()
                                ))
                            })?;
                        table.curves.push(Curve {
                            l_um: values[0],
                            w_um: values[1],
                            bias,
                            vgs: vec![],
                            id: vec![],
                            gm: vec![],
                            gds: vec![],
                            gds_model: vec![],
                            vth: vec![],
                            vt_cc,
                        });
                    }
                    let curve = table.curves.last_mut().unwrap();
                    curve.vgs.push(values[4]);
                    curve.id.push(values[5]);
                    curve.gm.push(values[6]);
                    curve.gds.push(values[7]);
                    curve.gds_model.push(values[8]);
                    curve.vth.push(values[9]);
                }
                if table.curves.is_empty() {
                    return Err(TableError::new(format!(
                        "{} holds no curve",
                        path.display()
                    )));
                }
                tables.push(table);
            }
        }
    }
    Ok(MosTables { tables })
}

/// a direct operating point of each device at the check point, biased from absolute rails instead of the sweep's sources
pub fn check_runs(config: &TablesConfig) -> Vec<Run> {
    let check = &config.checks;
    let mos = &config.mos;
    let middle = (mos.drain_v + mos.second_drain_v) / 2.0;
    let rail = 5.0;
    config
        .mos
        .devices
        .iter()
        .map(|device| {
            let mut text = String::new();
            writeln!(
                text,
                "* pomgen device tables: direct operating point of {device}"
            )
            .unwrap();
            writeln!(text, "{}", config.lib_line(&check.section)).unwrap();
            writeln!(text, ".temp {}", check.temperature).unwrap();
            let (source, gate, drain, body) = if is_pmos(device) {
                let source = rail - check.source_v;
                (source, source - check.gate_v, source - mos.drain_v, rail)
            } else {
                (
                    check.source_v,
                    check.source_v + check.gate_v,
                    check.source_v + mos.drain_v,
                    0.0,
                )
            };
            writeln!(
                text,
                "vs s 0 {source}\nvg g 0 {gate}\nvd dd 0 {drain}\nvb b 0 {body}"
            )
            .unwrap();
            writeln!(text, "vid dd d 0").unwrap();
            writeln!(
                text,
                "x0 d g s b {} w={} l={} nf=1",
                subckt(device),
                check.finger_width_um,
                check.length_um
            )
            .unwrap();
            writeln!(text, ".control").unwrap();
            text.push_str(control_head());
            let saves = ["gm", "gds", "vth"]
                .map(|n| parameter(0, device, n))
                .join(" ");
            writeln!(text, "save i(vid) {saves}\nop\nwrite first.raw").unwrap();
            let shifted = if is_pmos(device) {
                source - middle
            } else {
                check.source_v + middle
            };
            writeln!(
                text,
                "alter vd dc = {shifted}\nop\nwrite middle.raw\nquit\n.endc\n.end"
            )
            .unwrap();
            Run {
                name: format!("check_{device}"),
                deck: text,
                outputs: vec!["first.raw".into(), "middle.raw".into()],
            }
        })
        .collect()
}

/// the direct operating point of one device: ID and gm at the first drain voltage, gds between the two
#[derive(Clone, Debug)]
pub struct Direct {
    pub device: String,
    pub run: String,
    pub id: f64,
    pub gm: f64,
    pub vth: f64,
    pub gds_middle: f64,
}

pub fn read_check(device: &str, folders: &[PathBuf]) -> Result<Direct, TableError> {
    let run = format!("check_{device}");
    let folder = spice::folder(folders, &run)?;
    let first = raw::read(&folder.join("first.raw"))?;
    let middle = raw::read(&folder.join("middle.raw"))?;
    let sign = if is_pmos(device) { -1.0 } else { 1.0 };
    let one = |plot: &RawPlot, name: &str| -> Result<f64, TableError> {
        let values = if name.starts_with('@') {
            plot.parameter(name)
        } else {
            plot.vector(name)
        }
        .map_err(|e| TableError::run(folder, e))?;
        values
            .first()
            .copied()
            .ok_or_else(|| TableError::run(folder, format!("{name} holds no value")))
    };
    Ok(Direct {
        device: device.to_string(),
        run,
        id: sign * one(&first, "i(vid)")?,
        gm: one(&first, &parameter(0, device, "gm"))?,
        vth: one(&first, &parameter(0, device, "vth"))?,
        gds_middle: one(&middle, &parameter(0, device, "gds"))?,
    })
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn crossing_interpolates_on_the_logarithm() {
        let vgs = [0.0, 0.1, 0.2];
        let id = [1e-9, 1e-8, 1e-6];
        let v = crossing(&vgs, &id, 1e-7).unwrap();
        assert!((v - 0.15).abs() < 1e-12, "{v}");
        assert!((crossing(&vgs, &id, 1e-8).unwrap() - 0.1).abs() < 1e-12);
    }

    #[test]
    fn crossing_outside_the_sweep_fails() {
        let vgs = [0.0, 0.1, 0.2];
        let id = [1e-9, 1e-8, 1e-6];
        assert!(
            crossing(&vgs, &id, 2e-6)
                .unwrap_err()
                .contains("never reaches")
        );
        assert!(
            crossing(&vgs, &id, 1e-9)
                .unwrap_err()
                .contains("first gate voltage")
        );
        assert!(crossing(&vgs, &id[..2], 1e-9).is_err());
    }
}
