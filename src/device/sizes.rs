use serde::{Deserialize, Serialize};
use std::path::Path;

/// one transistor as the sizing chose it
#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct SizedMos {
    pub name: String,
    pub kind: String,
    pub finger_width_um: f64,
    pub length_um: f64,
    pub fingers: u32,
}

/// a resistor of identical segments in series or, for the divider, in its own order
#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct SizedResistor {
    pub name: String,
    pub device: String,
    pub width_um: f64,
    pub length_um: f64,
    pub segments: u32,
    /// segments between the first end and a tap, where the resistor has one
    #[serde(default, skip_serializing_if = "Option::is_none")]
    pub tap: Option<u32>,
}

#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct SizedCapacitor {
    pub name: String,
    pub width_um: f64,
    pub length_um: f64,
}

/// every sized device of the block, the interface between `pomgen size` and `pomgen views`
#[derive(Clone, Debug, Default, PartialEq, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Sizes {
    #[serde(default)]
    pub mos: Vec<SizedMos>,
    #[serde(default)]
    pub resistor: Vec<SizedResistor>,
    #[serde(default)]
    pub capacitor: Vec<SizedCapacitor>,
}

const HEAD: &str = "# written by pomgen size from design/vreg.toml and the device tables; make refresh copies it to views/\n";

impl Sizes {
    pub fn mos(&self, name: &str) -> Result<&SizedMos, String> {
        self.mos
            .iter()
            .find(|m| m.name == name)
            .ok_or_else(|| format!("the sizes hold no transistor {name}"))
    }

    pub fn resistor(&self, name: &str) -> Result<&SizedResistor, String> {
        self.resistor
            .iter()
            .find(|r| r.name == name)
            .ok_or_else(|| format!("the sizes hold no resistor {name}"))
    }

    pub fn capacitor(&self, name: &str) -> Result<&SizedCapacitor, String> {
        self.capacitor
            .iter()
            .find(|c| c.name == name)
            .ok_or_else(|| format!("the sizes hold no capacitor {name}"))
    }

    pub fn text(&self) -> Result<String, String> {
        let body = toml::to_string(self).map_err(|e| format!("cannot write the sizes: {e}"))?;
        Ok(format!("{HEAD}\n{body}"))
    }

    pub fn parse(text: &str) -> Result<Sizes, String> {
        let sizes: Sizes =
            toml::from_str(text).map_err(|e| e.to_string().trim_end().to_string())?;
        for m in &sizes.mos {
            if !(m.finger_width_um > 0.0 && m.length_um > 0.0 && m.fingers > 0) {
                return Err(format!("transistor {} has no positive size", m.name));
            }
        }
        for r in &sizes.resistor {
            if !(r.width_um > 0.0 && r.length_um > 0.0 && r.segments > 0) {
                return Err(format!("resistor {} has no positive size", r.name));
            }
        }
        for c in &sizes.capacitor {
            if !(c.width_um > 0.0 && c.length_um > 0.0) {
                return Err(format!("capacitor {} has no positive size", c.name));
            }
        }
        Ok(sizes)
    }

    pub fn read(path: &Path) -> Result<Sizes, String> {
        let text = std::fs::read_to_string(path)
            .map_err(|e| format!("cannot read {}: {e}", path.display()))?;
        Sizes::parse(&text).map_err(|e| format!("{}: {e}", path.display()))
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn sizes() -> Sizes {
        Sizes {
            mos: vec![SizedMos {
                name: "m5".into(),
                kind: "nfet_g5v0d10v5".into(),
                finger_width_um: 4.0,
                length_um: 1.0,
                fingers: 2,
            }],
            resistor: vec![SizedResistor {
                name: "rseg".into(),
                device: "res_xhigh_po".into(),
                width_um: 1.41,
                length_um: 20.5,
                segments: 6,
                tap: Some(2),
            }],
            capacitor: vec![],
        }
    }

    #[test]
    fn text_reads_back() {
        let text = sizes().text().unwrap();
        assert!(text.starts_with("# written by pomgen size"));
        assert_eq!(Sizes::parse(&text).unwrap(), sizes());
    }

    #[test]
    fn garbled_or_empty_sizes_fail() {
        let text = sizes().text().unwrap();
        assert!(Sizes::parse(&text.replace("fingers = 2", "fingers = 0")).is_err());
        assert!(Sizes::parse(&text.replace("length_um = 1.0", "length_um = \"x\"")).is_err());
        assert!(Sizes::parse(&text.replace("[[mos]]", "[[transistor]]")).is_err());
        assert!(sizes().mos("nokit").is_err());
    }
}
