use super::TableError;
use super::config::{TablesConfig, subckt};
use super::passive::{Tsv, resistance};
use super::raw::{self, RawPlot};
use super::spice::{self, Run};
use std::path::{Path, PathBuf};

const RUN: &str = "mismatch";
const HELD_OUT_RUN: &str = "mismatch_held_out";
const RAW: &str = "op.raw";
const FILE: &str = "mismatch.tsv";
const COLUMNS: [&str; 10] = [
    "role",
    "device",
    "quantity",
    "width_um",
    "length_um",
    "mean",
    "sigma",
    "predicted",
    "a",
    "run",
];

/// the spread of one device area over the Monte Carlo copies
#[derive(Clone, Debug, PartialEq)]
pub struct AreaSigma {
    pub width_um: f64,
    pub length_um: f64,
    pub mean: f64,
    pub sigma: f64,
}

/// sigma = a / sqrt(W L) fitted over the areas of one device
#[derive(Clone, Debug, PartialEq)]
pub struct Fit {
    pub device: String,
    /// "vth" (sigma in V) or "r" (sigma of R over its mean)
    pub quantity: String,
    pub areas: Vec<AreaSigma>,
    /// in V um for vth, in um for r
    pub a: f64,
    pub run: String,
}

/// a resistor area outside the fit, simulated with its own seed
#[derive(Clone, Debug, PartialEq)]
pub struct HeldOutResult {
    pub device: String,
    pub width_um: f64,
    pub length_um: f64,
    pub predicted: f64,
    pub measured: f64,
    pub run: String,
}

#[derive(Clone, Debug, PartialEq)]
pub struct MismatchFits {
    pub fits: Vec<Fit>,
    pub held_out: HeldOutResult,
}

impl Fit {
    pub fn sigma(&self, width_um: f64, length_um: f64) -> f64 {
        self.a / (width_um * length_um).sqrt()
    }
}

impl MismatchFits {
    pub fn get(&self, device: &str, quantity: &str) -> Result<&Fit, TableError> {
        self.fits
            .iter()
            .find(|f| f.device == device && f.quantity == quantity)
            .ok_or_else(|| TableError::new(format!("no mismatch fit of {quantity} for {device}")))
    }
}

impl HeldOutResult {
    pub fn check(&self, tolerance: f64) -> Result<(), String> {
        let difference = self.measured / self.predicted - 1.0;
        if difference.abs() <= tolerance {
            return Ok(());
        }
        Err(format!(
            "held-out {} {} x {} um: the simulated sigma {:.4e} and the fitted {:.4e} differ by {:.1} %, more than {:.1} %",
            self.device,
            self.width_um,
            self.length_um,
            self.measured,
            self.predicted,
            100.0 * difference,
            100.0 * tolerance
        ))
    }
}

/// least squares of sigma = a / sqrt(W L) through the origin
pub fn fit(areas: &[AreaSigma]) -> Result<f64, String> {
    if areas.is_empty() {
        return Err("no area to fit".into());
    }
    let (mut sum_sx, mut sum_xx) = (0.0, 0.0);
    for area in areas {
        let x = 1.0 / (area.width_um * area.length_um).sqrt();
        if !x.is_finite() || !area.sigma.is_finite() {
            return Err(format!(
                "the area {} x {} um with sigma {} cannot be fitted",
                area.width_um, area.length_um, area.sigma
            ));
        }
        sum_sx += area.sigma * x;
        sum_xx += x * x;
    }
    Ok(sum_sx / sum_xx)
}

fn mos_name(device: usize, area: usize, copy: usize) -> String {
    format!("mos_{device}_{area}_{copy}")
}

fn resistor_node(kind: usize, area: usize, copy: usize) -> String {
    format!("res_{kind}_{area}_{copy}")
}

fn held_out_node(copy: usize) -> String {
    format!("held_{copy}")
}

/// the model's own threshold inside the kit's subcircuit, as it is saved
fn vth_vector(name: &str, device: &str) -> String {
    format!("@m.x{name}.m{}[vth]", subckt(device))
}

fn resistor(
    circuit: &mut Vec<String>,
    saves: &mut Vec<String>,
    node: &str,
    device: &str,
    size: [f64; 2],
    volts: f64,
) {
    let [width, length] = size;
    circuit.push(format!(
        "x{node} {node} 0 0 {} w={width} l={length}",
        subckt(device)
    ));
    circuit.push(format!("v{node} {node} 0 dc {volts}"));
    saves.push(format!("save i(v{node})"));
}

fn deck(config: &TablesConfig, seed: u64, circuit: &[String], saves: &[String]) -> String {
    let mismatch = &config.mismatch;
    let mut lines = vec![
        format!("pomgen mismatch seed {seed}"),
        config.lib_line(&mismatch.section),
        format!(".temp {}", mismatch.temperature),
        format!(".option seed={seed}"),
    ];
    lines.extend_from_slice(circuit);
    lines.push(".control".into());
    lines.push(spice::control_head().trim_end().into());
    lines.extend_from_slice(saves);
    lines.extend(["op".into(), format!("write {RAW}")]);
    lines.extend(["quit", ".endc", ".end"].map(String::from));
    lines.join("\n") + "\n"
}

/// the fitted areas in one run and the held-out resistor in a second one with its own seed
pub fn runs(config: &TablesConfig) -> Vec<Run> {
    let mismatch = &config.mismatch;
    let mut circuit = Vec::new();
    let mut saves = Vec::new();

    // transistors
    for (d, device) in config.mos.devices.iter().enumerate() {
        // a PMOS keeps source and body on ground with its gate and drain below them
        let sign = if device.starts_with("pfet") {
            -1.0
        } else {
            1.0
        };
        circuit.push(format!(
            "vgate_{d} gate_{d} 0 dc {}",
            sign * mismatch.gate_v
        ));
        circuit.push(format!(
            "vdrain_{d} drain_{d} 0 dc {}",
            sign * mismatch.drain_v
        ));
        for (a, [width, length]) in mismatch.mos_areas_um.iter().enumerate() {
            for c in 0..mismatch.copies {
                let name = mos_name(d, a, c);
                circuit.push(format!(
                    "x{name} drain_{d} gate_{d} 0 0 {} w={width} l={length}",
                    subckt(device)
                ));
                saves.push(format!("save {}", vth_vector(&name, device)));
            }
        }
    }

    // resistors
    for (k, kind) in mismatch.resistor_areas.iter().enumerate() {
        for (a, &size) in kind.areas_um.iter().enumerate() {
            for c in 0..mismatch.copies {
                resistor(
                    &mut circuit,
                    &mut saves,
                    &resistor_node(k, a, c),
                    &kind.device,
                    size,
                    mismatch.resistor_v,
                );
            }
        }
    }

    let held_out = &mismatch.held_out;
    let mut held_circuit = Vec::new();
    let mut held_saves = Vec::new();
    for c in 0..mismatch.copies {
        let size = [held_out.width_um, held_out.length_um];
        resistor(
            &mut held_circuit,
            &mut held_saves,
            &held_out_node(c),
            &held_out.device,
            size,
            mismatch.resistor_v,
        );
    }

    vec![
        Run {
            name: RUN.into(),
            deck: deck(config, mismatch.seed, &circuit, &saves),
            outputs: vec![RAW.into()],
        },
        Run {
            name: HELD_OUT_RUN.into(),
            deck: deck(config, held_out.seed, &held_circuit, &held_saves),
            outputs: vec![RAW.into()],
        },
    ]
}

/// mean and sample standard deviation
fn spread(samples: &[f64]) -> (f64, f64) {
    let n = samples.len() as f64;
    let mean = samples.iter().sum::<f64>() / n;
    let squares: f64 = samples.iter().map(|s| (s - mean) * (s - mean)).sum();
    (mean, (squares / (n - 1.0)).sqrt())
}

fn first(vector: &[f64], folder: &Path, name: &str) -> Result<f64, TableError> {
    vector
        .first()
        .copied()
        .ok_or_else(|| TableError::run(folder, format!("{name} is empty")))
}

fn resistances(
    plot: &RawPlot,
    folder: &Path,
    nodes: &[String],
    volts: f64,
) -> Result<Vec<f64>, TableError> {
    nodes
        .iter()
        .map(|node| resistance(plot, folder, &format!("i(v{node})"), volts))
        .collect()
}

/// relative spread of R
fn relative(ohms: &[f64]) -> (f64, f64) {
    let (mean, sigma) = spread(ohms);
    (mean, sigma / mean)
}

/// fits every device of the mismatch run, predicts the held-out area and writes `out`/mismatch.tsv
pub fn collect(
    config: &TablesConfig,
    folders: &[PathBuf],
    out: &Path,
) -> Result<MismatchFits, TableError> {
    let mismatch = &config.mismatch;
    let folder = spice::folder(folders, RUN)?;
    let plot = raw::read(&folder.join(RAW))?;
    let mut fits = Vec::new();
    let mut add = |device: &str, quantity: &str, areas: Vec<AreaSigma>| -> Result<(), TableError> {
        let a = fit(&areas)
            .map_err(|e| TableError::run(folder, format!("{device} {quantity}: {e}")))?;
        fits.push(Fit {
            device: device.into(),
            quantity: quantity.into(),
            areas,
            a,
            run: RUN.into(),
        });
        Ok(())
    };

    for (d, device) in config.mos.devices.iter().enumerate() {
        let mut areas = Vec::new();
        for (a, &[width_um, length_um]) in mismatch.mos_areas_um.iter().enumerate() {
            let mut samples = Vec::new();
            for c in 0..mismatch.copies {
                let name = vth_vector(&mos_name(d, a, c), device);
                let vector = plot
                    .parameter(&name)
                    .map_err(|e| TableError::run(folder, e))?;
                samples.push(first(vector, folder, &name)?);
            }
            let (mean, sigma) = spread(&samples);
            areas.push(AreaSigma {
                width_um,
                length_um,
                mean,
                sigma,
            });
        }
        add(device, "vth", areas)?;
    }

    for (k, kind) in mismatch.resistor_areas.iter().enumerate() {
        let mut areas = Vec::new();
        for (a, &[width_um, length_um]) in kind.areas_um.iter().enumerate() {
            let nodes: Vec<String> = (0..mismatch.copies)
                .map(|c| resistor_node(k, a, c))
                .collect();
            let (mean, sigma) = relative(&resistances(&plot, folder, &nodes, mismatch.resistor_v)?);
            areas.push(AreaSigma {
                width_um,
                length_um,
                mean,
                sigma,
            });
        }
        add(&kind.device, "r", areas)?;
    }
    for entry in fits.iter_mut() {
        entry.areas.sort_by(|x, y| {
            x.width_um
                .total_cmp(&y.width_um)
                .then(x.length_um.total_cmp(&y.length_um))
        });
    }
    fits.sort_by(|x, y| x.device.cmp(&y.device).then(x.quantity.cmp(&y.quantity)));

    let held_out = &mismatch.held_out;
    let held_folder = spice::folder(folders, HELD_OUT_RUN)?;
    let held_plot = raw::read(&held_folder.join(RAW))?;
    let nodes: Vec<String> = (0..mismatch.copies).map(held_out_node).collect();
    let (_, measured) = relative(&resistances(
        &held_plot,
        held_folder,
        &nodes,
        mismatch.resistor_v,
    )?);
    let fitted = fits
        .iter()
        .find(|f| f.device == held_out.device && f.quantity == "r")
        .ok_or_else(|| {
            TableError::new(format!(
                "the held-out {} has no resistor fit",
                held_out.device
            ))
        })?;
    let result = MismatchFits {
        held_out: HeldOutResult {
            device: held_out.device.clone(),
            width_um: held_out.width_um,
            length_um: held_out.length_um,
            predicted: fitted.sigma(held_out.width_um, held_out.length_um),
            measured,
            run: HELD_OUT_RUN.into(),
        },
        fits,
    };

    let path = out.join(FILE);
    std::fs::create_dir_all(out)
        .map_err(|e| TableError::new(format!("cannot create {}: {e}", out.display())))?;
    std::fs::write(&path, render(&result))
        .map_err(|e| TableError::new(format!("cannot write {}: {e}", path.display())))?;
    Ok(result)
}

fn number(value: f64) -> String {
    format!("{value:.6e}")
}

fn render(fits: &MismatchFits) -> String {
    let mut text = COLUMNS.join("\t") + "\n";
    for fit in &fits.fits {
        for area in &fit.areas {
            let fields = [
                "fit".to_string(),
                fit.device.clone(),
                fit.quantity.clone(),
                number(area.width_um),
                number(area.length_um),
                number(area.mean),
                number(area.sigma),
                number(fit.sigma(area.width_um, area.length_um)),
                number(fit.a),
                fit.run.clone(),
            ];
            text += &(fields.join("\t") + "\n");
        }
    }

    // the held-out run has no fit of its own, so its row carries the fit that predicted it
    let held = &fits.held_out;
    let a = held.predicted * (held.width_um * held.length_um).sqrt();
    let fields = [
        "held_out".to_string(),
        held.device.clone(),
        "r".to_string(),
        number(held.width_um),
        number(held.length_um),
        "-".to_string(),
        number(held.measured),
        number(held.predicted),
        number(a),
        held.run.clone(),
    ];
    text + &fields.join("\t") + "\n"
}

/// reads the mismatch.tsv that `collect` wrote
pub fn load(path: &Path) -> Result<MismatchFits, TableError> {
    let tsv = Tsv::read(path, &COLUMNS)?;
    let mut fits: Vec<Fit> = Vec::new();
    let mut held_out = None;

    for (n, fields) in &tsv.rows {
        let n = *n;
        let device = tsv.text(fields, "device").to_string();
        let quantity = tsv.text(fields, "quantity").to_string();
        let width_um = tsv.number(n, fields, "width_um")?;
        let length_um = tsv.number(n, fields, "length_um")?;
        let sigma = tsv.number(n, fields, "sigma")?;
        let predicted = tsv.number(n, fields, "predicted")?;
        let a = tsv.number(n, fields, "a")?;
        let run = tsv.text(fields, "run").to_string();
        match tsv.text(fields, "role") {
            "fit" => {
                let area = AreaSigma {
                    width_um,
                    length_um,
                    mean: tsv.number(n, fields, "mean")?,
                    sigma,
                };
                match fits
                    .iter_mut()
                    .find(|f| f.device == device && f.quantity == quantity)
                {
                    Some(fit) if fit.a == a && fit.run == run => fit.areas.push(area),
                    Some(_) => {
                        return Err(tsv.error(
                            n,
                            format!("a or run differs from the other rows of {device} {quantity}"),
                        ));
                    }
                    None => fits.push(Fit {
                        device,
                        quantity,
                        areas: vec![area],
                        a,
                        run,
                    }),
                }
            }
            "held_out" if held_out.is_none() => {
                held_out = Some(HeldOutResult {
                    device,
                    width_um,
                    length_um,
                    predicted,
                    measured: sigma,
                    run,
                });
            }
            "held_out" => return Err(tsv.error(n, "a second held_out row")),
            other => {
                return Err(tsv.error(n, format!("role '{other}' is neither fit nor held_out")));
            }
        }
    }

    let held_out = held_out
        .ok_or_else(|| TableError::new(format!("{} has no held_out row", path.display())))?;
    if fits.is_empty() {
        return Err(TableError::new(format!(
            "{} has no fit row",
            path.display()
        )));
    }
    Ok(MismatchFits { fits, held_out })
}

/// a `.param` value of the kit's model files, such as sw_mm_vth0_sky130_fd_pr__nfet_g5v0d10v5
pub fn kit_parameter(text: &str, name: &str) -> Result<f64, String> {
    let mut found = None;
    for line in text.lines() {
        let line = line.trim_start_matches(['+', '.']).trim_start();
        let Some(rest) = line.strip_prefix(name) else {
            continue;
        };
        let Some(value) = rest.trim_start().strip_prefix('=') else {
            continue;
        };
        let value = value.split(';').next().unwrap_or("").trim();
        let number = value
            .parse::<f64>()
            .map_err(|_| format!("{name} = '{value}' is not a number"))?;
        if found.replace(number).is_some() {
            return Err(format!("{name} is given twice"));
        }
    }
    found.ok_or_else(|| format!("{name} is not given"))
}

/// the kit's own mismatch constant of a transistor's threshold, in V um, from models_global.spice beside the library
pub fn kit_vth_constant(config: &TablesConfig, device: &str) -> Result<f64, TableError> {
    let path = config
        .library_path
        .parent()
        .map(|dir| dir.join("continuous").join("models_global.spice"))
        .ok_or_else(|| TableError::new("the library has no folder"))?;
    let text = std::fs::read_to_string(&path)
        .map_err(|e| TableError::new(format!("cannot read {}: {e}", path.display())))?;
    kit_parameter(&text, &format!("sw_mm_vth0_{}", subckt(device)))
        .map_err(|e| TableError::new(format!("{}: {e}", path.display())))
}

#[cfg(test)]
mod tests {
    use super::*;

    fn area(width_um: f64, length_um: f64, sigma: f64) -> AreaSigma {
        AreaSigma {
            width_um,
            length_um,
            mean: 0.8,
            sigma,
        }
    }

    fn held(measured: f64) -> HeldOutResult {
        HeldOutResult {
            device: "res_xhigh_po".into(),
            width_um: 2.85,
            length_um: 7.0,
            predicted: 0.01,
            measured,
            run: HELD_OUT_RUN.into(),
        }
    }

    fn fits() -> MismatchFits {
        MismatchFits {
            fits: vec![Fit {
                device: "nfet_g5v0d10v5".into(),
                quantity: "vth".into(),
                areas: vec![area(1.0, 0.5, 0.0116), area(4.0, 1.0, 0.0041)],
                a: 0.0082,
                run: RUN.into(),
            }],
            held_out: held(0.0105),
        }
    }

    fn written(name: &str, edit: impl Fn(String) -> String) -> PathBuf {
        let dir =
            std::env::temp_dir().join(format!("pomgen-mismatch-{}-{name}", std::process::id()));
        std::fs::create_dir_all(&dir).unwrap();
        let path = dir.join(FILE);
        std::fs::write(&path, edit(render(&fits()))).unwrap();
        path
    }

    #[test]
    fn fit_matches_a_hand_calculation() {
        let exact = [
            area(1.0, 0.5, 0.008 / 0.5f64.sqrt()),
            area(4.0, 4.0, 0.008 / 4.0),
        ];
        assert!((fit(&exact).unwrap() - 0.008).abs() < 1e-15);
        let doubled: Vec<AreaSigma> = exact
            .iter()
            .map(|x| area(x.width_um, x.length_um, 2.0 * x.sigma))
            .collect();
        assert!((fit(&doubled).unwrap() - 0.016).abs() < 1e-15);
    }

    #[test]
    fn fit_refuses_bad_input() {
        assert!(fit(&[]).is_err());
        assert!(fit(&[area(1.0, 0.0, 0.01)]).is_err());
        assert!(fit(&[area(1.0, 1.0, f64::NAN)]).is_err());
    }

    #[test]
    fn check_holds_the_tolerance_both_ways() {
        assert!(held(0.01 * (1.25 - 1e-6)).check(0.25).is_ok());
        assert!(held(0.01 * (0.75 + 1e-6)).check(0.25).is_ok());
        let error = held(0.01 * (1.25 + 1e-6)).check(0.25).unwrap_err();
        assert!(
            error.contains("1.2500e-2") && error.contains("1.0000e-2"),
            "{error}"
        );
        let error = held(0.01 * (0.75 - 1e-6)).check(0.25).unwrap_err();
        assert!(
            error.contains("7.5000e-3") && error.contains("1.0000e-2"),
            "{error}"
        );
    }

    #[test]
    fn table_reads_back() {
        let path = written("back", |text| text);
        let loaded = load(&path).unwrap();
        assert_eq!(loaded, fits());
        assert_eq!(loaded.get("nfet_g5v0d10v5", "vth").unwrap().a, 0.0082);
        assert!(loaded.get("nfet_g5v0d10v5", "r").is_err());
        std::fs::remove_dir_all(path.parent().unwrap()).ok();
    }

    #[test]
    fn missing_file_is_named() {
        let path = std::env::temp_dir()
            .join(format!("pomgen-mismatch-{}-none", std::process::id()))
            .join(FILE);
        let error = load(&path).unwrap_err().to_string();
        assert!(error.contains(&path.display().to_string()), "{error}");
    }

    #[test]
    fn missing_column_is_named() {
        let path = written("column", |text| {
            text.replacen("\tpredicted\t", "\tprediction\t", 1)
        });
        let error = load(&path).unwrap_err().to_string();
        assert!(
            error.contains(&format!("{} has no column predicted", path.display())),
            "{error}"
        );
        std::fs::remove_dir_all(path.parent().unwrap()).ok();
    }

    #[test]
    fn garbled_number_is_named() {
        let path = written("number", |text| {
            text.replacen("4.100000e-3", "4.1OO000e-3", 1)
        });
        let error = load(&path).unwrap_err().to_string();
        assert!(
            error.contains(&format!("{}: line 3: sigma '4.1OO000e-3'", path.display())),
            "{error}"
        );
        std::fs::remove_dir_all(path.parent().unwrap()).ok();
    }

    #[test]
    fn kit_parameter_is_read_once() {
        let text = "* globals\n.param\n+ sw_mm_vth0_sky130_fd_pr__nfet_g5v0d10v5 = 8.200e-03 ;  5V Nmos VT\n+ sw_mm_vth0_sky130_fd_pr__nfet_g5v0d10v5_extra = 1.0\n";
        assert_eq!(
            kit_parameter(text, "sw_mm_vth0_sky130_fd_pr__nfet_g5v0d10v5"),
            Ok(8.2e-3)
        );
        assert!(
            kit_parameter(text, "sw_mm_vth0_sky130_fd_pr__pfet_g5v0d10v5")
                .unwrap_err()
                .contains("not given")
        );
        let garbled = text.replace("8.200e-03", "8.2x-03");
        assert!(
            kit_parameter(&garbled, "sw_mm_vth0_sky130_fd_pr__nfet_g5v0d10v5")
                .unwrap_err()
                .contains("not a number")
        );
        let twice = format!("{text}+ sw_mm_vth0_sky130_fd_pr__nfet_g5v0d10v5 = 1e-3\n");
        assert!(
            kit_parameter(&twice, "sw_mm_vth0_sky130_fd_pr__nfet_g5v0d10v5")
                .unwrap_err()
                .contains("twice")
        );
    }
}
