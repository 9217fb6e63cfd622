use super::TableError;
use serde::Deserialize;
use std::path::{Path, PathBuf};

/// the `[tables]` part of a design file: what is swept, and the seeds and counts of the Monte Carlo runs
#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct TablesConfig {
    /// the model library, relative to the kit under PDK_ROOT
    pub library: String,
    pub sections: Vec<String>,
    pub passive_sections: Vec<String>,
    pub temperatures: Vec<f64>,
    pub mos: MosSweep,
    pub passives: PassiveSweep,
    pub mismatch: MismatchRuns,
    pub checks: CheckPoints,
    #[serde(skip)]
    pub library_path: PathBuf,
}

#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct MosSweep {
    pub devices: Vec<String>,
    pub lengths_um: Vec<f64>,
    pub finger_widths_um: Vec<f64>,
    /// source voltages with the body on ground (NMOS) or on the top rail (PMOS)
    pub source_v: Vec<f64>,
    /// source voltage of the point whose body is tied to its source (isolated p-well)
    pub tied_source_v: f64,
    pub gate_step_v: f64,
    pub gate_top_v: f64,
    pub drain_v: f64,
    pub second_drain_v: f64,
    /// drain current per square that defines the constant-current threshold
    pub threshold_current_a: f64,
}

#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct PassiveSweep {
    pub resistors: Vec<ResistorSweep>,
    /// small voltage at which sheet and end resistance are measured
    pub low_v: f64,
    pub short_length_um: f64,
    pub short_body_v: Vec<f64>,
    pub mim_sizes_um: Vec<[f64; 2]>,
    pub mim_frequency_hz: f64,
}

#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct ResistorSweep {
    pub device: String,
    pub widths_um: Vec<f64>,
    pub lengths_um: Vec<f64>,
}

#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct MismatchRuns {
    pub section: String,
    pub temperature: f64,
    pub seed: u64,
    pub copies: usize,
    pub gate_v: f64,
    pub drain_v: f64,
    pub resistor_v: f64,
    /// width and length in um of each transistor area
    pub mos_areas_um: Vec<[f64; 2]>,
    pub resistor_areas: Vec<ResistorAreas>,
    pub held_out: HeldOut,
}

#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct ResistorAreas {
    pub device: String,
    pub areas_um: Vec<[f64; 2]>,
}

/// a resistor area left out of the fit, simulated with its own seed
#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct HeldOut {
    pub device: String,
    pub width_um: f64,
    pub length_um: f64,
    pub seed: u64,
    /// largest relative difference between the fitted and the simulated sigma
    pub tolerance: f64,
}

/// the points of the tables that a direct operating point simulates again
#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct CheckPoints {
    pub section: String,
    pub temperature: f64,
    pub length_um: f64,
    pub finger_width_um: f64,
    pub source_v: f64,
    pub gate_v: f64,
    /// largest relative difference of ID/W and gm/ID
    pub tolerance: f64,
    /// largest relative difference between the two-point gds of the table and the model's own
    pub gds_tolerance: f64,
    /// largest difference of VT in volts
    pub vth_tolerance_v: f64,
    /// a resistor and a MIM size that the passive fits did not see, simulated directly
    pub resistor_device: String,
    pub resistor_width_um: f64,
    pub resistor_length_um: f64,
    pub mim_size_um: [f64; 2],
    pub passive_tolerance: f64,
    /// largest relative difference of a fitted transistor A from the kit's own mismatch parameter
    pub kit_mismatch_tolerance: f64,
}

#[derive(Deserialize)]
struct Wrapper {
    tables: Option<toml::Value>,
}

pub fn read(design: &Path) -> Result<TablesConfig, TableError> {
    let text = std::fs::read_to_string(design)
        .map_err(|e| TableError::new(format!("cannot read {}: {e}", design.display())))?;
    let pdk_root = std::env::var("PDK_ROOT")
        .map_err(|_| TableError::new("PDK_ROOT is not set, so the kit's models cannot be found"))?;
    parse(&text, Path::new(&pdk_root))
        .map_err(|e| TableError::new(format!("{}: {}", design.display(), e.message)))
}

fn bad(message: String) -> TableError {
    TableError::new(message)
}

pub fn parse(text: &str, pdk_root: &Path) -> Result<TablesConfig, TableError> {
    let wrapper: Wrapper =
        toml::from_str(text).map_err(|e| bad(e.to_string().trim_end().to_string()))?;
    let table = wrapper
        .tables
        .ok_or_else(|| bad("the design file has no [tables] section".into()))?;
    let mut config: TablesConfig = table
        .try_into()
        .map_err(|e: toml::de::Error| bad(format!("[tables]: {}", e.to_string().trim_end())))?;
    config.library_path = pdk_root.join("sky130A").join(&config.library);
    config.check()?;
    Ok(config)
}

fn ascending(name: &str, values: &[f64]) -> Result<(), TableError> {
    if values.is_empty() {
        return Err(bad(format!("[tables] {name} is empty")));
    }
    if values.iter().any(|v| !v.is_finite()) || values.windows(2).any(|w| w[0] >= w[1]) {
        return Err(bad(format!(
            "[tables] {name} must rise strictly: {values:?}"
        )));
    }
    Ok(())
}

fn positive(name: &str, value: f64) -> Result<(), TableError> {
    if value.is_finite() && value > 0.0 {
        Ok(())
    } else {
        Err(bad(format!(
            "[tables] {name} must be positive, not {value}"
        )))
    }
}

impl TablesConfig {
    fn check(&self) -> Result<(), TableError> {
        if self.sections.is_empty() || self.passive_sections.is_empty() {
            return Err(bad(
                "[tables] sections and passive_sections must not be empty".into(),
            ));
        }
        ascending("temperatures", &self.temperatures)?;
        let mos = &self.mos;
        ascending("mos.lengths_um", &mos.lengths_um)?;
        ascending("mos.finger_widths_um", &mos.finger_widths_um)?;
        ascending("mos.source_v", &mos.source_v)?;
        for (name, value) in [
            ("mos.gate_step_v", mos.gate_step_v),
            ("mos.gate_top_v", mos.gate_top_v),
            ("mos.drain_v", mos.drain_v),
            ("mos.threshold_current_a", mos.threshold_current_a),
            ("passives.low_v", self.passives.low_v),
            ("passives.short_length_um", self.passives.short_length_um),
            ("passives.mim_frequency_hz", self.passives.mim_frequency_hz),
            (
                "mismatch.held_out.tolerance",
                self.mismatch.held_out.tolerance,
            ),
            ("checks.tolerance", self.checks.tolerance),
            ("checks.gds_tolerance", self.checks.gds_tolerance),
            ("checks.vth_tolerance_v", self.checks.vth_tolerance_v),
            ("checks.resistor_width_um", self.checks.resistor_width_um),
            ("checks.resistor_length_um", self.checks.resistor_length_um),
            ("checks.passive_tolerance", self.checks.passive_tolerance),
            (
                "checks.kit_mismatch_tolerance",
                self.checks.kit_mismatch_tolerance,
            ),
        ] {
            positive(name, value)?;
        }
        if mos.second_drain_v <= mos.drain_v {
            return Err(bad(
                "[tables] mos.second_drain_v must lie above mos.drain_v".into(),
            ));
        }
        if mos.source_v[0] != 0.0 {
            return Err(bad("[tables] mos.source_v must start at 0".into()));
        }
        for device in &mos.devices {
            if !["nfet_g5v0d10v5", "pfet_g5v0d10v5"].contains(&device.as_str()) {
                return Err(bad(format!(
                    "[tables] device {device} is not a 5 V transistor of sky130"
                )));
            }
        }
        for resistor in &self.passives.resistors {
            ascending(
                &format!("{} widths_um", resistor.device),
                &resistor.widths_um,
            )?;
            ascending(
                &format!("{} lengths_um", resistor.device),
                &resistor.lengths_um,
            )?;
            if resistor.lengths_um.len() < 2 {
                return Err(bad(format!(
                    "[tables] {} needs two lengths for the end resistance",
                    resistor.device
                )));
            }
        }
        if self.passives.mim_sizes_um.len() < 2 {
            return Err(bad(
                "[tables] passives.mim_sizes_um needs two sizes for area and perimeter".into(),
            ));
        }
        if self.mismatch.copies < 10 {
            return Err(bad("[tables] mismatch.copies must be at least 10".into()));
        }
        Ok(())
    }

    /// the `.lib` line of a section
    pub fn lib_line(&self, section: &str) -> String {
        format!(".lib {} {}", self.library_path.display(), section)
    }
}

/// the kit's subcircuit of a device name such as nfet_g5v0d10v5
pub fn subckt(device: &str) -> String {
    format!("sky130_fd_pr__{device}")
}
