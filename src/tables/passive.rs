use super::config::{TablesConfig, subckt};
use super::raw::{self, RawPlot};
use super::spice::{self, Run};
use super::{TableError, temp_tag};
use std::collections::BTreeSet;
use std::path::{Path, PathBuf};

const MIM: &str = "cap_mim_m3_1";
const RESISTORS_RAW: &str = "resistors.raw";
const MIM_RAW: &str = "mim.raw";
const COLUMNS: [&str; 8] = [
    "section", "temp", "run", "device", "width_um", "quantity", "volts", "value",
];

/// one resistor kind at one drawn width
#[derive(Clone, Debug, PartialEq)]
pub struct ResistorValues {
    pub device: String,
    pub width_um: f64,
    /// ohms per square at the drawn width
    pub sheet_ohm: f64,
    /// ohms of each end; it also absorbs the difference between drawn and effective length, so it can be negative
    pub end_ohm: f64,
    /// volts across a short body and R(V)/R(low_v), rising in volts
    pub voltage: Vec<(f64, f64)>,
}

#[derive(Clone, Debug, PartialEq)]
pub struct MimValues {
    pub area_f_per_um2: f64,
    pub perimeter_f_per_um: f64,
}

/// the passives of one section at one temperature
#[derive(Clone, Debug, PartialEq)]
pub struct PassiveTable {
    pub section: String,
    pub temp: f64,
    pub run: String,
    pub resistors: Vec<ResistorValues>,
    pub mim: MimValues,
}

#[derive(Clone, Debug, PartialEq)]
pub struct PassiveTables {
    pub tables: Vec<PassiveTable>,
}

fn same(a: f64, b: f64) -> bool {
    (a - b).abs() <= 1e-6 * a.abs().max(b.abs()).max(1.0)
}

impl PassiveTable {
    pub fn resistor(&self, device: &str, width_um: f64) -> Result<&ResistorValues, TableError> {
        self.resistors.iter().find(|r| r.device == device && same(r.width_um, width_um)).ok_or_else(|| {
            let widths: Vec<f64> = self.resistors.iter().filter(|r| r.device == device).map(|r| r.width_um).collect();
            TableError::new(format!(
                "the passive table {} at {} C has no {device} {width_um} um wide (widths {widths:?})",
                self.section, self.temp
            ))
        })
    }
}

impl PassiveTables {
    pub fn get(&self, section: &str, temp: f64) -> Result<&PassiveTable, TableError> {
        self.tables
            .iter()
            .find(|t| t.section == section && same(t.temp, temp))
            .ok_or_else(|| {
                let held: Vec<String> = self
                    .tables
                    .iter()
                    .map(|t| format!("{} {}", t.section, t.temp))
                    .collect();
                TableError::new(format!(
                    "no passive table for {section} at {temp} C (tables: {})",
                    held.join(", ")
                ))
            })
    }

    pub fn resistor(
        &self,
        section: &str,
        temp: f64,
        device: &str,
        width_um: f64,
    ) -> Result<&ResistorValues, TableError> {
        self.get(section, temp)?.resistor(device, width_um)
    }

    pub fn sheet(
        &self,
        section: &str,
        temp: f64,
        device: &str,
        width_um: f64,
    ) -> Result<f64, TableError> {
        Ok(self.resistor(section, temp, device, width_um)?.sheet_ohm)
    }

    pub fn mim(&self, section: &str, temp: f64) -> Result<&MimValues, TableError> {
        Ok(&self.get(section, temp)?.mim)
    }
}

fn run_name(section: &str, temp: f64) -> String {
    format!("passive_{section}_{}", temp_tag(temp))
}

fn file_name(section: &str, temp: f64) -> String {
    format!("{section}_{}.tsv", temp_tag(temp))
}

fn length_node(kind: usize, width: usize, length: usize) -> String {
    format!("len_{kind}_{width}_{length}")
}

fn voltage_node(kind: usize, width: usize, step: usize) -> String {
    format!("volt_{kind}_{width}_{step}")
}

fn mim_node(size: usize) -> String {
    format!("mim_{size}")
}

fn voltages(config: &TablesConfig) -> Vec<f64> {
    let passives = &config.passives;
    std::iter::once(passives.low_v)
        .chain(passives.short_body_v.iter().copied())
        .collect()
}

fn deck(config: &TablesConfig, section: &str, temp: f64) -> String {
    let passives = &config.passives;
    let mut circuit = Vec::new();
    let mut resistor_saves = Vec::new();
    let mut mim_saves = Vec::new();
    let mut resistor = |node: String, device: &str, width: f64, length: f64, volts: f64| {
        circuit.push(format!(
            "x{node} {node} 0 0 {} w={width} l={length}",
            subckt(device)
        ));
        circuit.push(format!("v{node} {node} 0 dc {volts}"));
        resistor_saves.push(format!("save i(v{node})"));
    };

    for (k, sweep) in passives.resistors.iter().enumerate() {
        for (i, &width) in sweep.widths_um.iter().enumerate() {
            for (j, &length) in sweep.lengths_um.iter().enumerate() {
                resistor(
                    length_node(k, i, j),
                    &sweep.device,
                    width,
                    length,
                    passives.low_v,
                );
            }
            for (m, &volts) in voltages(config).iter().enumerate() {
                resistor(
                    voltage_node(k, i, m),
                    &sweep.device,
                    width,
                    passives.short_length_um,
                    volts,
                );
            }
        }
    }

    for (i, [width, length]) in passives.mim_sizes_um.iter().enumerate() {
        let node = mim_node(i);
        circuit.push(format!(
            "x{node} {node} 0 {} w={width} l={length}",
            subckt(MIM)
        ));
        circuit.push(format!("v{node} {node} 0 dc 0 ac 1"));
        mim_saves.push(format!("save i(v{node})"));
    }

    let frequency = passives.mim_frequency_hz;
    let mut lines = vec![
        format!("pomgen passives {section} {temp}"),
        config.lib_line(section),
        format!(".temp {temp}"),
    ];
    lines.extend(circuit);
    lines.push(".control".into());
    lines.push(spice::control_head().trim_end().into());
    lines.extend(resistor_saves);
    lines.extend(["op".into(), format!("write {RESISTORS_RAW}")]);

    // save commands add up, so the resistor currents are deleted before the AC analysis
    lines.push("delete all".into());
    lines.extend(mim_saves);
    lines.extend([
        format!("ac lin 1 {frequency} {frequency}"),
        format!("write {MIM_RAW}"),
    ]);
    lines.extend(["quit", ".endc", ".end"].map(String::from));
    lines.join("\n") + "\n"
}

/// one deck per passive section and temperature
pub fn runs(config: &TablesConfig) -> Vec<Run> {
    let mut runs = Vec::new();
    for section in &config.passive_sections {
        for &temp in &config.temperatures {
            runs.push(Run {
                name: run_name(section, temp),
                deck: deck(config, section, temp),
                outputs: vec![RESISTORS_RAW.to_string(), MIM_RAW.to_string()],
            });
        }
    }
    runs
}

/// the least-squares solution of rows * x = values for two unknowns
fn least_squares(rows: &[[f64; 2]], values: &[f64]) -> Result<[f64; 2], String> {
    let (mut a, mut b, mut c, mut p, mut q) = (0.0, 0.0, 0.0, 0.0, 0.0);
    for ([x, y], v) in rows.iter().zip(values) {
        a += x * x;
        b += x * y;
        c += y * y;
        p += x * v;
        q += y * v;
    }
    let determinant = a * c - b * b;
    if !determinant.is_finite() || determinant.abs() <= 1e-12 * a * c {
        return Err(format!("{} points do not fix two coefficients", rows.len()));
    }
    let solution = [(p * c - q * b) / determinant, (a * q - b * p) / determinant];
    if solution.iter().all(|s| s.is_finite()) {
        Ok(solution)
    } else {
        Err("the fit is not finite".into())
    }
}

/// sheet and end resistance from R(L) = sheet * L / W + 2 * end
fn length_fit(width_um: f64, points: &[(f64, f64)]) -> Result<(f64, f64), String> {
    let rows: Vec<[f64; 2]> = points.iter().map(|&(length, _)| [length, 1.0]).collect();
    let values: Vec<f64> = points.iter().map(|&(_, ohms)| ohms).collect();
    let [slope, intercept] = least_squares(&rows, &values)?;
    Ok((slope * width_um, intercept / 2.0))
}

/// area and perimeter capacitance from C = Ca * W * L + Cp * 2 * (W + L)
fn mim_fit(points: &[(f64, f64, f64)]) -> Result<MimValues, String> {
    let rows: Vec<[f64; 2]> = points
        .iter()
        .map(|&(w, l, _)| [w * l, 2.0 * (w + l)])
        .collect();
    let values: Vec<f64> = points.iter().map(|&(_, _, farads)| farads).collect();
    let [area, perimeter] = least_squares(&rows, &values)?;
    Ok(MimValues {
        area_f_per_um2: area,
        perimeter_f_per_um: perimeter,
    })
}

/// the resistance that an ammeter's operating-point current gives at `volts`; it must be finite and positive
pub(super) fn resistance(
    plot: &RawPlot,
    folder: &Path,
    name: &str,
    volts: f64,
) -> Result<f64, TableError> {
    let current = plot
        .vector(name)
        .map_err(|e| TableError::run(folder, e))?
        .first()
        .copied()
        .unwrap_or(f64::NAN);
    let ohms = -volts / current;
    if ohms.is_finite() && ohms > 0.0 {
        Ok(ohms)
    } else {
        Err(TableError::run(
            folder,
            format!("{name} is {current} A at {volts} V, which gives no resistance"),
        ))
    }
}

/// the capacitance that an ammeter's AC current at 1 V and `frequency` gives
fn capacitance(
    plot: &RawPlot,
    folder: &Path,
    name: &str,
    frequency: f64,
) -> Result<f64, TableError> {
    let current = plot
        .imaginary(name)
        .map_err(|e| TableError::run(folder, e))?
        .first()
        .copied()
        .unwrap_or(f64::NAN);
    let farads = current.abs() / (2.0 * std::f64::consts::PI * frequency);
    if farads.is_finite() && farads > 0.0 {
        Ok(farads)
    } else {
        Err(TableError::run(
            folder,
            format!("{name} has an imaginary part of {current} A, which gives no capacitance"),
        ))
    }
}

fn measure(
    config: &TablesConfig,
    section: &str,
    temp: f64,
    folder: &Path,
) -> Result<PassiveTable, TableError> {
    let passives = &config.passives;
    let fail = |message: String| TableError::run(folder, message);
    let resistors_plot = raw::read(&folder.join(RESISTORS_RAW))?;
    let mim_plot = raw::read(&folder.join(MIM_RAW))?;

    let resistance =
        |node: &str, volts: f64| resistance(&resistors_plot, folder, &format!("i(v{node})"), volts);

    let mut resistors = Vec::new();
    for (k, sweep) in passives.resistors.iter().enumerate() {
        for (i, &width) in sweep.widths_um.iter().enumerate() {
            let mut points = Vec::new();
            for (j, &length) in sweep.lengths_um.iter().enumerate() {
                points.push((length, resistance(&length_node(k, i, j), passives.low_v)?));
            }
            let (sheet_ohm, end_ohm) = length_fit(width, &points)
                .map_err(|e| fail(format!("{} {width} um: {e}", sweep.device)))?;

            let mut voltage = Vec::new();
            for (m, &volts) in voltages(config).iter().enumerate() {
                voltage.push((volts, resistance(&voltage_node(k, i, m), volts)?));
            }
            let low = voltage[0].1;
            for point in voltage.iter_mut() {
                point.1 /= low;
            }
            voltage.sort_by(|a, b| a.0.total_cmp(&b.0));
            resistors.push(ResistorValues {
                device: sweep.device.clone(),
                width_um: width,
                sheet_ohm,
                end_ohm,
                voltage,
            });
        }
    }
    resistors.sort_by(|a, b| {
        a.device
            .cmp(&b.device)
            .then(a.width_um.total_cmp(&b.width_um))
    });

    let frequency = passives.mim_frequency_hz;
    let mut sizes = Vec::new();
    for (i, &[width, length]) in passives.mim_sizes_um.iter().enumerate() {
        let name = format!("i(v{})", mim_node(i));
        let farads = capacitance(&mim_plot, folder, &name, frequency)?;
        sizes.push((width, length, farads));
    }
    let mim = mim_fit(&sizes).map_err(|e| fail(format!("{MIM}: {e}")))?;

    Ok(PassiveTable {
        section: section.to_string(),
        temp,
        run: run_name(section, temp),
        resistors,
        mim,
    })
}

fn number(value: f64) -> String {
    format!("{value:.6e}")
}

/// one line of a table's file; width and volts are absent where they do not apply
struct Row<'a> {
    device: &'a str,
    width_um: Option<f64>,
    quantity: &'static str,
    volts: Option<f64>,
    value: f64,
}

/// the rows of a table's file, sorted by device, width, quantity and volts
fn render(table: &PassiveTable) -> String {
    let mut rows = Vec::new();
    for r in &table.resistors {
        let row = |quantity, volts, value| Row {
            device: &r.device,
            width_um: Some(r.width_um),
            quantity,
            volts,
            value,
        };
        rows.push(row("end_ohm", None, r.end_ohm));
        rows.push(row("sheet_ohm", None, r.sheet_ohm));
        for &(volts, ratio) in &r.voltage {
            rows.push(row("voltage_ratio", Some(volts), ratio));
        }
    }
    let mim = &table.mim;
    rows.push(Row {
        device: MIM,
        width_um: None,
        quantity: "area_f_per_um2",
        volts: None,
        value: mim.area_f_per_um2,
    });
    rows.push(Row {
        device: MIM,
        width_um: None,
        quantity: "perimeter_f_per_um",
        volts: None,
        value: mim.perimeter_f_per_um,
    });
    let order = |x: Option<f64>, y: Option<f64>| {
        x.unwrap_or(f64::NEG_INFINITY)
            .total_cmp(&y.unwrap_or(f64::NEG_INFINITY))
    };
    rows.sort_by(|a, b| {
        a.device
            .cmp(b.device)
            .then(order(a.width_um, b.width_um))
            .then(a.quantity.cmp(b.quantity))
            .then(order(a.volts, b.volts))
    });

    let optional = |x: Option<f64>| x.map(number).unwrap_or_else(|| "-".to_string());
    let mut text = COLUMNS.join("\t") + "\n";
    for row in rows {
        let fields = [
            table.section.clone(),
            number(table.temp),
            table.run.clone(),
            row.device.to_string(),
            optional(row.width_um),
            row.quantity.to_string(),
            optional(row.volts),
            number(row.value),
        ];
        text += &(fields.join("\t") + "\n");
    }
    text
}

fn write(table: &PassiveTable, dir: &Path) -> Result<(), TableError> {
    let path = dir.join(file_name(&table.section, table.temp));
    std::fs::write(&path, render(table))
        .map_err(|e| TableError::new(format!("cannot write {}: {e}", path.display())))
}

/// reads every run's raw files and writes one table per section and temperature to `out`/passives
pub fn collect(
    config: &TablesConfig,
    folders: &[PathBuf],
    out: &Path,
) -> Result<PassiveTables, TableError> {
    let dir = out.join("passives");
    std::fs::create_dir_all(&dir)
        .map_err(|e| TableError::new(format!("cannot create {}: {e}", dir.display())))?;
    let mut tables = Vec::new();
    for section in &config.passive_sections {
        for &temp in &config.temperatures {
            let folder = spice::folder(folders, &run_name(section, temp))?;
            let table = measure(config, section, temp, folder)?;
            write(&table, &dir)?;
            tables.push(table);
        }
    }
    tables.sort_by(|a, b| a.section.cmp(&b.section).then(a.temp.total_cmp(&b.temp)));
    Ok(PassiveTables { tables })
}

/// a TSV file with a header line, read into named columns; every error names the file
pub(super) struct Tsv {
    path: PathBuf,
    columns: Vec<String>,
    pub rows: Vec<(usize, Vec<String>)>,
}

impl Tsv {
    pub(super) fn read(path: &Path, columns: &[&str]) -> Result<Tsv, TableError> {
        let text = std::fs::read_to_string(path)
            .map_err(|e| TableError::new(format!("cannot read {}: {e}", path.display())))?;
        let mut lines = text.lines().enumerate().map(|(i, line)| (i + 1, line));
        let header: Vec<String> = match lines.next() {
            Some((_, line)) => line.split('\t').map(str::to_string).collect(),
            None => return Err(TableError::new(format!("{} is empty", path.display()))),
        };
        for column in columns {
            if !header.iter().any(|h| h == column) {
                return Err(TableError::new(format!(
                    "{} has no column {column}",
                    path.display()
                )));
            }
        }
        let mut rows = Vec::new();
        for (n, line) in lines {
            let fields: Vec<String> = line.split('\t').map(str::to_string).collect();
            if fields.len() != header.len() {
                return Err(TableError::new(format!(
                    "{}: line {n} has {} fields, not {}",
                    path.display(),
                    fields.len(),
                    header.len()
                )));
            }
            rows.push((n, fields));
        }
        Ok(Tsv {
            path: path.to_path_buf(),
            columns: header,
            rows,
        })
    }

    pub(super) fn error(&self, line: usize, message: impl std::fmt::Display) -> TableError {
        TableError::new(format!("{}: line {line}: {message}", self.path.display()))
    }

    pub(super) fn text<'a>(&self, fields: &'a [String], column: &str) -> &'a str {
        let index = self
            .columns
            .iter()
            .position(|c| c == column)
            .expect("columns are checked on reading");
        &fields[index]
    }

    pub(super) fn number(
        &self,
        line: usize,
        fields: &[String],
        column: &str,
    ) -> Result<f64, TableError> {
        let text = self.text(fields, column);
        text.parse::<f64>()
            .ok()
            .filter(|v| v.is_finite())
            .ok_or_else(|| self.error(line, format!("{column} '{text}' is not a number")))
    }
}

/// one resistor's rows as they are read
struct PartialResistor {
    device: String,
    width_um: f64,
    sheet_ohm: Option<f64>,
    end_ohm: Option<f64>,
    voltage: Vec<(f64, f64)>,
}

fn parse(path: &Path) -> Result<PassiveTable, TableError> {
    let tsv = Tsv::read(path, &COLUMNS)?;
    let Some((first_line, first)) = tsv.rows.first() else {
        return Err(TableError::new(format!("{} holds no row", path.display())));
    };
    let section = tsv.text(first, "section").to_string();
    let run = tsv.text(first, "run").to_string();
    let temp = tsv.number(*first_line, first, "temp")?;
    let mut resistors: Vec<PartialResistor> = Vec::new();
    let (mut area, mut perimeter) = (None, None);

    for (n, fields) in &tsv.rows {
        let n = *n;
        if tsv.text(fields, "section") != section
            || tsv.text(fields, "run") != run
            || tsv.number(n, fields, "temp")? != temp
        {
            return Err(tsv.error(n, "section, temp or run differs from the first row"));
        }
        let device = tsv.text(fields, "device");
        let quantity = tsv.text(fields, "quantity");
        let value = tsv.number(n, fields, "value")?;
        if device == MIM {
            match quantity {
                "area_f_per_um2" => area = Some(value),
                "perimeter_f_per_um" => perimeter = Some(value),
                other => return Err(tsv.error(n, format!("{MIM} has no quantity {other}"))),
            }
            continue;
        }

        let width_um = tsv.number(n, fields, "width_um")?;
        let index = match resistors
            .iter()
            .position(|r| r.device == device && r.width_um == width_um)
        {
            Some(index) => index,
            None => {
                resistors.push(PartialResistor {
                    device: device.to_string(),
                    width_um,
                    sheet_ohm: None,
                    end_ohm: None,
                    voltage: Vec::new(),
                });
                resistors.len() - 1
            }
        };
        let resistor = &mut resistors[index];
        match quantity {
            "sheet_ohm" => resistor.sheet_ohm = Some(value),
            "end_ohm" => resistor.end_ohm = Some(value),
            "voltage_ratio" => resistor
                .voltage
                .push((tsv.number(n, fields, "volts")?, value)),
            other => return Err(tsv.error(n, format!("{device} has no quantity {other}"))),
        }
    }

    let expected = file_name(&section, temp);
    if path
        .file_name()
        .is_none_or(|name| name != expected.as_str())
    {
        return Err(TableError::new(format!(
            "{} holds {section} at {temp} C, so it should be named {expected}",
            path.display()
        )));
    }
    let mut complete = Vec::new();
    for mut r in resistors {
        r.voltage.sort_by(|a, b| a.0.total_cmp(&b.0));
        match (r.sheet_ohm, r.end_ohm) {
            (Some(sheet_ohm), Some(end_ohm)) if !r.voltage.is_empty() => {
                complete.push(ResistorValues {
                    device: r.device,
                    width_um: r.width_um,
                    sheet_ohm,
                    end_ohm,
                    voltage: r.voltage,
                })
            }
            _ => {
                return Err(TableError::new(format!(
                    "{} lacks the sheet, end or voltage rows of {} {} um",
                    path.display(),
                    r.device,
                    r.width_um
                )));
            }
        }
    }
    let (Some(area_f_per_um2), Some(perimeter_f_per_um)) = (area, perimeter) else {
        return Err(TableError::new(format!(
            "{} lacks the {MIM} rows",
            path.display()
        )));
    };
    Ok(PassiveTable {
        section,
        temp,
        run,
        resistors: complete,
        mim: MimValues {
            area_f_per_um2,
            perimeter_f_per_um,
        },
    })
}

/// reads the tables that `collect` wrote into `dir` (the passives folder); every section must hold every temperature
pub fn load(dir: &Path) -> Result<PassiveTables, TableError> {
    let entries = std::fs::read_dir(dir)
        .map_err(|e| TableError::new(format!("cannot read {}: {e}", dir.display())))?;
    let mut paths = Vec::new();
    for entry in entries {
        let path = entry
            .map_err(|e| TableError::new(format!("cannot read {}: {e}", dir.display())))?
            .path();
        if path.extension().is_some_and(|x| x == "tsv") {
            paths.push(path);
        }
    }
    if paths.is_empty() {
        return Err(TableError::new(format!(
            "{} holds no passive table",
            dir.display()
        )));
    }
    paths.sort();

    let mut tables = Vec::new();
    for path in &paths {
        tables.push(parse(path)?);
    }
    let sections: BTreeSet<&str> = tables.iter().map(|t| t.section.as_str()).collect();
    let mut temps: Vec<f64> = tables.iter().map(|t| t.temp).collect();
    temps.sort_by(f64::total_cmp);
    temps.dedup();
    for section in &sections {
        for &temp in &temps {
            if !tables
                .iter()
                .any(|t| t.section == *section && t.temp == temp)
            {
                let missing = dir.join(file_name(section, temp));
                return Err(TableError::new(format!("{} is missing", missing.display())));
            }
        }
    }

    tables.sort_by(|a, b| a.section.cmp(&b.section).then(a.temp.total_cmp(&b.temp)));
    Ok(PassiveTables { tables })
}

/// the passive check: a resistor length and a MIM size outside the fits, at the check section and temperature
pub fn check_run(config: &TablesConfig) -> Run {
    let check = &config.checks;
    let [width, length] = check.mim_size_um;
    let lines = [
        "* pomgen device tables: direct resistor and MIM sizes outside the fits".to_string(),
        config.lib_line(&check.section),
        format!(".temp {}", check.temperature),
        format!(
            "xres res 0 0 {} w={} l={}",
            subckt(&check.resistor_device),
            check.resistor_width_um,
            check.resistor_length_um
        ),
        format!("vres res 0 dc {}", config.passives.low_v),
        format!(
            "xshort_low short_low 0 0 {} w={} l={}",
            subckt(&check.resistor_device),
            check.resistor_width_um,
            config.passives.short_length_um
        ),
        format!("vshort_low short_low 0 dc {}", config.passives.low_v),
        format!(
            "xshort_high short_high 0 0 {} w={} l={}",
            subckt(&check.resistor_device),
            check.resistor_width_um,
            config.passives.short_length_um
        ),
        format!("vshort_high short_high 0 dc {}", highest(config)),
        format!("xmim mim 0 {} w={width} l={length}", subckt(MIM)),
        "vmim mim 0 dc 0 ac 1".to_string(),
        ".control".to_string(),
        spice::control_head().trim_end().to_string(),
        "save i(vres) i(vshort_low) i(vshort_high)".to_string(),
        "op".to_string(),
        format!("write {RESISTORS_RAW}"),
        "delete all".to_string(),
        "save i(vmim)".to_string(),
        format!("ac lin 1 {0} {0}", config.passives.mim_frequency_hz),
        format!("write {MIM_RAW}"),
        "quit\n.endc\n.end".to_string(),
    ];
    Run {
        name: "check_passives".into(),
        deck: lines.join("\n") + "\n",
        outputs: vec![RESISTORS_RAW.to_string(), MIM_RAW.to_string()],
    }
}

/// the highest voltage across a short body
pub fn highest(config: &TablesConfig) -> f64 {
    voltages(config)
        .into_iter()
        .fold(f64::NEG_INFINITY, f64::max)
}

/// what the passive check run measured
#[derive(Clone, Copy, Debug)]
pub struct PassiveCheck {
    pub ohms: f64,
    pub farads: f64,
    /// R at the highest voltage across a short body over R at low_v
    pub ratio: f64,
}

pub fn read_check(config: &TablesConfig, folders: &[PathBuf]) -> Result<PassiveCheck, TableError> {
    let folder = spice::folder(folders, "check_passives")?;
    let resistors = raw::read(&folder.join(RESISTORS_RAW))?;
    let mim = raw::read(&folder.join(MIM_RAW))?;
    let low = config.passives.low_v;
    let ohms = resistance(&resistors, folder, "i(vres)", low)?;
    let ratio = resistance(&resistors, folder, "i(vshort_high)", highest(config))?
        / resistance(&resistors, folder, "i(vshort_low)", low)?;
    let farads = capacitance(&mim, folder, "i(vmim)", config.passives.mim_frequency_hz)?;
    Ok(PassiveCheck {
        ohms,
        farads,
        ratio,
    })
}

/// the tables of every passive section and temperature that `config` sweeps; one missing is an error
pub fn load_all(config: &TablesConfig, dir: &Path) -> Result<PassiveTables, TableError> {
    let tables = load(dir)?;
    for section in &config.passive_sections {
        for &temp in &config.temperatures {
            if tables.get(section, temp).is_err() {
                let missing = dir.join(file_name(section, temp));
                return Err(TableError::new(format!("{} is missing", missing.display())));
            }
        }
    }
    Ok(tables)
}

#[cfg(test)]
mod tests {
    use super::*;

    fn table(section: &str, temp: f64) -> PassiveTable {
        PassiveTable {
            section: section.into(),
            temp,
            run: run_name(section, temp),
            resistors: vec![ResistorValues {
                device: "res_high_po".into(),
                width_um: 0.35,
                sheet_ohm: 371.25,
                end_ohm: 120.5,
                voltage: vec![(0.1, 1.0), (1.5, 0.999), (5.4, 0.998)],
            }],
            mim: MimValues {
                area_f_per_um2: 2.0e-15,
                perimeter_f_per_um: 1.5e-16,
            },
        }
    }

    fn folder(name: &str) -> PathBuf {
        let dir =
            std::env::temp_dir().join(format!("pomgen-passive-{}-{name}", std::process::id()));
        std::fs::remove_dir_all(&dir).ok();
        std::fs::create_dir_all(&dir).unwrap();
        for section in ["ll", "tt"] {
            for temp in [-40.0, 27.0] {
                write(&table(section, temp), &dir).unwrap();
            }
        }
        dir
    }

    #[test]
    fn least_squares_matches_a_hand_calculation() {
        let [slope, intercept] =
            least_squares(&[[0.0, 1.0], [1.0, 1.0], [2.0, 1.0]], &[1.0, 3.0, 4.0]).unwrap();
        assert!((slope - 1.5).abs() < 1e-12, "{slope}");
        assert!((intercept - 7.0 / 6.0).abs() < 1e-12, "{intercept}");
    }

    #[test]
    fn length_fit_gives_sheet_and_end() {
        let points: Vec<(f64, f64)> = [10.0, 20.0, 40.0]
            .iter()
            .map(|&l| (l, 2000.0 * l / 0.5 + 2.0 * 80.0))
            .collect();
        let (sheet, end) = length_fit(0.5, &points).unwrap();
        assert!((sheet - 2000.0).abs() < 1e-9, "{sheet}");
        assert!((end - 80.0).abs() < 1e-9, "{end}");
        assert!(length_fit(0.5, &[(10.0, 1.0), (10.0, 1.1)]).is_err());
    }

    #[test]
    fn mim_fit_splits_area_and_perimeter() {
        let sizes: Vec<(f64, f64, f64)> = [(10.0, 10.0), (20.0, 20.0), (40.0, 10.0)]
            .iter()
            .map(|&(w, l)| (w, l, 2e-15 * w * l + 1.5e-16 * 2.0 * (w + l)))
            .collect();
        let mim = mim_fit(&sizes).unwrap();
        assert!((mim.area_f_per_um2 / 2e-15 - 1.0).abs() < 1e-9);
        assert!((mim.perimeter_f_per_um / 1.5e-16 - 1.0).abs() < 1e-9);
    }

    #[test]
    fn tables_read_back() {
        let dir = folder("back");
        let tables = load(&dir).unwrap();
        assert_eq!(tables.tables.len(), 4);
        assert_eq!(tables.get("tt", 27.0).unwrap(), &table("tt", 27.0));
        assert_eq!(
            tables.sheet("ll", -40.0, "res_high_po", 0.35).unwrap(),
            371.25
        );
        assert!(tables.sheet("ll", -40.0, "res_high_po", 1.41).is_err());
        assert!(tables.get("hh", 27.0).is_err());
        std::fs::remove_dir_all(&dir).ok();
    }

    #[test]
    fn missing_file_is_named() {
        let dir = folder("file");
        std::fs::remove_file(dir.join("tt_m40.tsv")).unwrap();
        let error = load(&dir).unwrap_err().to_string();
        assert!(error.contains("tt_m40.tsv is missing"), "{error}");
        let error = load(&dir.join("none")).unwrap_err().to_string();
        assert!(error.contains("none"), "{error}");
        std::fs::remove_dir_all(&dir).ok();
    }

    #[test]
    fn missing_column_is_named() {
        let dir = folder("column");
        let path = dir.join("ll_27.tsv");
        let text = std::fs::read_to_string(&path).unwrap();
        std::fs::write(&path, text.replacen("\tvolts\t", "\tvolt\t", 1)).unwrap();
        let error = load(&dir).unwrap_err().to_string();
        assert!(error.contains("ll_27.tsv has no column volts"), "{error}");
        std::fs::remove_dir_all(&dir).ok();
    }

    #[test]
    fn garbled_number_is_named() {
        let dir = folder("number");
        let path = dir.join("tt_27.tsv");
        let text = std::fs::read_to_string(&path).unwrap();
        std::fs::write(&path, text.replacen("3.712500e2", "3.71x500e2", 1)).unwrap();
        let error = load(&dir).unwrap_err().to_string();
        assert!(
            error.contains("tt_27.tsv: line 5: value '3.71x500e2' is not a number"),
            "{error}"
        );
        std::fs::remove_dir_all(&dir).ok();
    }

    #[test]
    fn whole_missing_section_is_named() {
        let dir = folder("section");
        let text = std::fs::read_to_string(
            Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/tables_small.toml"),
        )
        .unwrap();
        let mut config = super::super::config::parse(&text, Path::new("/opt/pdk")).unwrap();
        config.passive_sections = vec!["ll".into(), "tt".into()];
        config.temperatures = vec![-40.0, 27.0];
        assert!(load_all(&config, &dir).is_ok());
        config.passive_sections.push("hh".into());
        let error = load_all(&config, &dir).unwrap_err().to_string();
        assert!(error.contains("hh_m40.tsv is missing"), "{error}");
        std::fs::remove_dir_all(&dir).ok();
    }
}
