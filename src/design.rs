use crate::device::{Mos, MosKind};
use crate::layout::pattern::Pattern;
use crate::layout::rules;
use serde::Deserialize;
use std::fmt;
use std::path::Path;

/// the only kit that pomgen draws for
pub const KIT: &str = "sky130";

#[derive(Debug, PartialEq, Eq)]
pub struct DesignError(pub String);

impl fmt::Display for DesignError {
    fn fmt(&self, f: &mut fmt::Formatter) -> fmt::Result {
        write!(f, "{}", self.0)
    }
}

impl std::error::Error for DesignError {}

fn fail<T>(message: String) -> Result<T, DesignError> {
    Err(DesignError(message))
}

#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
struct DesignFile {
    kit: String,
    block: String,
    #[serde(default)]
    row: Vec<RowFile>,
    #[serde(default)]
    #[allow(dead_code)]
    tables: Option<toml::Value>,
    #[serde(default)]
    #[allow(dead_code)]
    sizing: Option<toml::Value>,
}

#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
struct RowFile {
    cell: String,
    /// the row's name within its cell, where a cell holds more than one row
    #[serde(default)]
    group: Option<String>,
    kind: MosKind,
    #[serde(default)]
    finger_width_um: Option<f64>,
    #[serde(default)]
    length_um: Option<f64>,
    pattern: String,
    rail: String,
    ports: Vec<String>,
    device: Vec<DeviceFile>,
}

#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
struct DeviceFile {
    name: String,
    letter: String,
    gate: String,
    drain: String,
    source: String,
    fingers: u32,
}

/// a matched row of one device kind, ready to draw
#[derive(Clone, Debug)]
pub struct RowSpec {
    pub cell: String,
    /// the row's name within its cell: its group in the *.matched line
    pub group: String,
    pub kind: MosKind,
    /// finger width in nm
    pub finger_width: i64,
    /// gate length in nm
    pub length: i64,
    pub pattern: Pattern,
    pub rail: String,
    pub ports: Vec<String>,
    /// the matched devices, in the order of their letters in the design file
    pub devices: Vec<(char, Mos)>,
    /// false while the finger width and length wait for the sizing
    pub sized: bool,
}

impl RowSpec {
    pub fn device(&self, letter: char) -> Option<&Mos> {
        self.devices.iter().find(|(l, _)| *l == letter).map(|(_, m)| m)
    }
}

#[derive(Clone, Debug)]
pub struct Design {
    pub block: String,
    pub rows: Vec<RowSpec>,
}

/// micrometres from the design file to whole nanometres on the kit's grid
fn to_nm(value: f64, what: &str) -> Result<i64, DesignError> {
    if !value.is_finite() || value <= 0.0 {
        return fail(format!("{what} must be a positive number of micrometres, not {value}"));
    }
    let nm = (value * 1000.0).round() as i64;
    if ((nm as f64) - value * 1000.0).abs() > 1e-6 || nm % rules::GRID != 0 {
        return fail(format!(
            "{what} = {value} um is not on the {} nm grid",
            rules::GRID
        ));
    }
    Ok(nm)
}

impl Design {
    pub fn read(path: &Path) -> Result<Design, DesignError> {
        let text = std::fs::read_to_string(path)
            .map_err(|e| DesignError(format!("cannot read {}: {e}", path.display())))?;
        Design::parse(&text).map_err(|e| DesignError(format!("{}: {}", path.display(), e.0)))
    }

    pub fn parse(text: &str) -> Result<Design, DesignError> {
        let file: DesignFile =
            toml::from_str(text).map_err(|e| DesignError(e.to_string().trim_end().to_string()))?;
        if file.kit != KIT {
            return fail(format!(
                "kit '{}' is not supported: pomgen draws for {KIT} only",
                file.kit
            ));
        }
        if file.row.is_empty() {
            return fail("the design has no [[row]]".into());
        }
        let mut rows = Vec::new();
        for row in &file.row {
            let spec = row_spec(row).map_err(|e| DesignError(format!("row {}: {}", row.cell, e.0)))?;
            if rows.iter().any(|r: &RowSpec| r.cell == spec.cell && r.group == spec.group) {
                return fail(format!("row {} of cell {} is given twice", spec.group, spec.cell));
            }
            rows.push(spec);
        }
        Ok(Design {
            block: file.block,
            rows,
        })
    }
}

fn at_least(value: i64, rule: rules::Rule, what: &str) -> Result<(), DesignError> {
    if value < rule.nm {
        return fail(format!("{what} {value} nm is below {} nm ({})", rule.nm, rule.name));
    }
    Ok(())
}

fn row_spec(row: &RowFile) -> Result<RowSpec, DesignError> {
    let (finger_width, length, sized) = match (row.finger_width_um, row.length_um) {
        (Some(width), Some(length)) => (
            to_nm(width, "finger_width_um")?,
            to_nm(length, "length_um")?,
            true,
        ),
        (None, None) => (rules::GATE_WIDTH.nm, rules::GATE_LENGTH_HV.nm, false),
        _ => return fail("finger_width_um and length_um are given together or both left to the sizing".into()),
    };
    at_least(finger_width, rules::GATE_WIDTH, "finger width")?;
    at_least(length, rules::GATE_LENGTH_HV, "length")?;
    let pattern = Pattern::parse(&row.pattern).map_err(DesignError)?;
    if !row.ports.contains(&row.rail) {
        return fail(format!("rail {} is not a port", row.rail));
    }
    let mut devices = Vec::new();
    for device in &row.device {
        let mut letters = device.letter.chars();
        let letter = match (letters.next(), letters.next()) {
            (Some(c), None) if c.is_ascii_uppercase() && c != Pattern::DUMMY => c,
            _ => {
                return fail(format!(
                    "device {}: letter '{}' must be one capital other than {}",
                    device.name,
                    device.letter,
                    Pattern::DUMMY
                ))
            }
        };
        if devices.iter().any(|(l, _): &(char, Mos)| *l == letter) {
            return fail(format!("letter {letter} is given to two devices"));
        }
        for net in [&device.gate, &device.drain, &device.source] {
            if !row.ports.contains(net) {
                return fail(format!("device {}: net {net} is not a port", device.name));
            }
        }
        let units = pattern.count(letter) as u32;
        if device.fingers != 2 * units {
            return fail(format!(
                "device {} has {} fingers but the pattern holds {} units of two",
                device.name, device.fingers, units
            ));
        }
        devices.push((
            letter,
            Mos {
                name: device.name.clone(),
                kind: row.kind,
                finger_width,
                length,
                fingers: device.fingers,
                drain: device.drain.clone(),
                gate: device.gate.clone(),
                source: device.source.clone(),
                body: row.rail.clone(),
                dummy: false,
            },
        ));
    }
    if let Some((_, first)) = devices.first() {
        if let Some((_, other)) = devices.iter().find(|(_, m)| m.source != first.source) {
            return fail(format!(
                "devices {} and {} have different sources ({} and {}), but the units of a row share them",
                first.name, other.name, first.source, other.source
            ));
        }
    }
    for port in &row.ports {
        let used = port == &row.rail
            || devices.iter().any(|(_, m)| [&m.gate, &m.drain, &m.source].contains(&port));
        if !used {
            return fail(format!("port {port} is not on any device"));
        }
    }
    for letter in pattern.letters() {
        if !devices.iter().any(|(l, _)| *l == letter) {
            return fail(format!("pattern letter {letter} names no device"));
        }
    }
    pattern.check_centroids().map_err(DesignError)?;
    let group = row
        .group
        .clone()
        .unwrap_or_else(|| row.cell.trim_start_matches("vreg_").to_string());
    Ok(RowSpec {
        cell: row.cell.clone(),
        group,
        kind: row.kind,
        finger_width,
        length,
        pattern,
        rail: row.rail.clone(),
        ports: row.ports.clone(),
        devices,
        sized,
    })
}

impl RowSpec {
    /// takes finger width and length from the sizing; every device of a row must agree, and fingers follow the pattern
    pub fn apply(&mut self, sizes: &crate::device::Sizes) -> Result<(), DesignError> {
        let mut common: Option<(i64, i64)> = None;
        for (_, device) in &mut self.devices {
            let sized = sizes
                .mos(&device.name)
                .map_err(|e| DesignError(format!("row {}: {e}", self.cell)))?;
            if sized.kind != self.kind.to_string() {
                return fail(format!(
                    "row {}: {} is sized as {} but the row holds {}",
                    self.cell, device.name, sized.kind, self.kind
                ));
            }
            if sized.fingers != device.fingers {
                return fail(format!(
                    "row {}: {} is sized with {} fingers but its pattern holds {}",
                    self.cell, device.name, sized.fingers, device.fingers
                ));
            }
            let size = (
                to_nm(sized.finger_width_um, "finger_width_um")?,
                to_nm(sized.length_um, "length_um")?,
            );
            if common.is_some_and(|c| c != size) {
                return fail(format!(
                    "row {}: {} is sized unlike the other devices of the row",
                    self.cell, device.name
                ));
            }
            common = Some(size);
        }
        let (finger_width, length) =
            common.ok_or_else(|| DesignError(format!("row {} has no device", self.cell)))?;
        at_least(finger_width, rules::GATE_WIDTH, "finger width")?;
        at_least(length, rules::GATE_LENGTH_HV, "length")?;
        self.finger_width = finger_width;
        self.length = length;
        for (_, device) in &mut self.devices {
            device.finger_width = finger_width;
            device.length = length;
        }
        self.sized = true;
        Ok(())
    }
}

impl Design {
    pub fn apply(&mut self, sizes: &crate::device::Sizes) -> Result<(), DesignError> {
        for row in &mut self.rows {
            row.apply(sizes)?;
        }
        Ok(())
    }
}
