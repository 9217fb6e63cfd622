mod sizes;

pub use sizes::{SizedCapacitor, SizedMos, SizedResistor, Sizes};
use serde::Deserialize;
use std::fmt;

/// the 5 V transistors of the kit that pomgen draws
#[derive(Clone, Copy, Debug, PartialEq, Eq, Deserialize)]
pub enum MosKind {
    #[serde(rename = "nfet_g5v0d10v5")]
    Nfet5v,
    #[serde(rename = "pfet_g5v0d10v5")]
    Pfet5v,
}

impl MosKind {
    pub fn model(self) -> &'static str {
        match self {
            MosKind::Nfet5v => "sky130_fd_pr__nfet_g5v0d10v5",
            MosKind::Pfet5v => "sky130_fd_pr__pfet_g5v0d10v5",
        }
    }

    pub fn is_p(self) -> bool {
        self == MosKind::Pfet5v
    }
}

impl fmt::Display for MosKind {
    fn fmt(&self, f: &mut fmt::Formatter) -> fmt::Result {
        match self {
            MosKind::Nfet5v => write!(f, "nfet_g5v0d10v5"),
            MosKind::Pfet5v => write!(f, "pfet_g5v0d10v5"),
        }
    }
}

/// one transistor as drawn: every finger has the same width and length
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Mos {
    /// instance name without the subcircuit prefix, for example "ma"
    pub name: String,
    pub kind: MosKind,
    /// width of one finger in nm
    pub finger_width: i64,
    /// gate length in nm
    pub length: i64,
    /// number of fingers, each a parallel device in the netlist
    pub fingers: u32,
    pub drain: String,
    pub gate: String,
    pub source: String,
    pub body: String,
    /// a dummy has gate, source and drain on its rail
    pub dummy: bool,
}

/// nanometres written as micrometres with no trailing zeros
pub fn um(nm: i64) -> String {
    let sign = if nm < 0 { "-" } else { "" };
    let nm = nm.abs();
    let whole = nm / 1000;
    let frac = nm % 1000;
    if frac == 0 {
        format!("{sign}{whole}")
    } else {
        let digits = format!("{frac:03}");
        format!("{sign}{whole}.{}", digits.trim_end_matches('0'))
    }
}

impl Mos {
    /// the instance line of the schematic netlist; fingers are parallel devices, so m carries them
    ///
    /// The kit's transistor subcircuits scale the threshold mismatch by their own parameter mult,
    /// which m does not set, so the line gives both. With m alone, a device of N fingers would draw
    /// the mismatch of one finger.
    pub fn spice_line(&self) -> String {
        format!(
            "X{} {} {} {} {} {} W={} L={} mult={} m={}",
            self.name,
            self.drain,
            self.gate,
            self.source,
            self.body,
            self.kind.model(),
            um(self.finger_width),
            um(self.length),
            self.fingers,
            self.fingers
        )
    }

    /// gate area of the whole device in square nanometres
    pub fn gate_area(&self) -> i64 {
        self.finger_width * self.length * self.fingers as i64
    }
}

/// one resistor segment of the kit's poly resistors, body terminal on its rail
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Resistor {
    pub name: String,
    /// kit device such as res_xhigh_po
    pub device: String,
    /// drawn width and length in nm
    pub width: i64,
    pub length: i64,
    pub ends: [String; 2],
    pub body: String,
}

impl Resistor {
    pub fn spice_line(&self) -> String {
        format!(
            "X{} {} {} {} sky130_fd_pr__{} w={} l={}",
            self.name,
            self.ends[0],
            self.ends[1],
            self.body,
            self.device,
            um(self.width),
            um(self.length)
        )
    }
}

/// a cap_mim_m3_1 plate pair; the top plate comes first
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Capacitor {
    pub name: String,
    pub width: i64,
    pub length: i64,
    pub top: String,
    pub bottom: String,
}

impl Capacitor {
    pub fn spice_line(&self) -> String {
        format!(
            "X{} {} {} sky130_fd_pr__cap_mim_m3_1 w={} l={}",
            self.name,
            self.top,
            self.bottom,
            um(self.width),
            um(self.length)
        )
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn device() -> Mos {
        Mos {
            name: "ma".into(),
            kind: MosKind::Nfet5v,
            finger_width: 5000,
            length: 2000,
            fingers: 4,
            drain: "DREF".into(),
            gate: "REF".into(),
            source: "TAIL".into(),
            body: "GND".into(),
            dummy: false,
        }
    }

    #[test]
    fn spice_line_in_micrometres() {
        assert_eq!(
            device().spice_line(),
            "Xma DREF REF TAIL GND sky130_fd_pr__nfet_g5v0d10v5 W=5 L=2 mult=4 m=4"
        );
    }

    #[test]
    fn micrometres_keep_fractions() {
        assert_eq!(um(500), "0.5");
        assert_eq!(um(1250), "1.25");
        assert_eq!(um(-85), "-0.085");
        assert_eq!(um(0), "0");
    }

    #[test]
    fn gate_area_counts_fingers() {
        assert_eq!(device().gate_area(), 40_000_000);
    }

    #[test]
    fn passive_lines_in_micrometres() {
        let r = Resistor {
            name: "rup0".into(),
            device: "res_xhigh_po".into(),
            width: 1410,
            length: 20_500,
            ends: ["VSENSE".into(), "N1".into()],
            body: "GND".into(),
        };
        assert_eq!(r.spice_line(), "Xrup0 VSENSE N1 GND sky130_fd_pr__res_xhigh_po w=1.41 l=20.5");
        let c = Capacitor {
            name: "cff".into(),
            width: 60_000,
            length: 60_000,
            top: "VSENSE".into(),
            bottom: "FB".into(),
        };
        assert_eq!(c.spice_line(), "Xcff VSENSE FB sky130_fd_pr__cap_mim_m3_1 w=60 l=60");
    }
}
