use super::TableError;
use serde::Deserialize;
use std::path::Path;

/// a corner of the specification, as signoff runs it
#[derive(Clone, Debug, Deserialize)]
pub struct Corner {
    pub name: String,
    pub process: String,
    pub vdd: f64,
    pub temp: f64,
    #[serde(default)]
    pub res: Option<String>,
    #[serde(default)]
    pub cap: Option<String>,
}

#[derive(Deserialize)]
struct LimitsFile {
    #[serde(default)]
    corner: Vec<Corner>,
}

/// the kit's sections that signoff loads at a corner
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Pairing {
    pub transistors: String,
    pub passives: String,
}

pub fn read(path: &Path) -> Result<Vec<Corner>, TableError> {
    let text = std::fs::read_to_string(path)
        .map_err(|e| TableError::new(format!("cannot read {}: {e}", path.display())))?;
    parse(&text).map_err(|e| TableError::new(format!("{}: {}", path.display(), e.message)))
}

pub fn parse(text: &str) -> Result<Vec<Corner>, TableError> {
    let file: LimitsFile =
        toml::from_str(text).map_err(|e| TableError::new(e.to_string().trim_end().to_string()))?;
    if file.corner.is_empty() {
        return Err(TableError::new("no [[corner]] is given"));
    }
    for corner in &file.corner {
        pairing(corner)?;
    }
    Ok(file.corner)
}

/// the transistor section is the corner's process; res and cap, both high or both low, choose hh or ll, and neither tt
pub fn pairing(corner: &Corner) -> Result<Pairing, TableError> {
    if !["tt", "ss", "ff", "sf", "fs"].contains(&corner.process.as_str()) {
        return Err(TableError::new(format!(
            "corner {}: process {} is not a section of the kit",
            corner.name, corner.process
        )));
    }
    let passives = match (corner.res.as_deref(), corner.cap.as_deref()) {
        (None, None) => "tt",
        (Some("high"), Some("high")) => "hh",
        (Some("low"), Some("low")) => "ll",
        (res, cap) => {
            return Err(TableError::new(format!(
                "corner {}: res {res:?} and cap {cap:?} must be both high or both low, or both left out",
                corner.name
            )));
        }
    };
    Ok(Pairing {
        transistors: corner.process.clone(),
        passives: passives.to_string(),
    })
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Worst {
    Least,
    Greatest,
}

/// the item and value where the value is the least or the greatest; a tie keeps the first, and an empty list or a
/// non-finite value fails
pub fn pick<T>(items: &[(T, f64)], worst: Worst) -> Result<&(T, f64), TableError> {
    let mut best: Option<&(T, f64)> = None;
    for item in items {
        if !item.1.is_finite() {
            return Err(TableError::new(format!(
                "a value of {} cannot be compared",
                item.1
            )));
        }
        let better = match (best, worst) {
            (None, _) => true,
            (Some(b), Worst::Least) => item.1 < b.1,
            (Some(b), Worst::Greatest) => item.1 > b.1,
        };
        if better {
            best = Some(item);
        }
    }
    best.ok_or_else(|| TableError::new("there is nothing to pick from"))
}

#[cfg(test)]
mod tests {
    use super::*;

    const LIMITS: &str = r#"
kind = "analog"
[[corner]]
name = "tt"
process = "tt"
vdd = 3.3
temp = 27
[[corner]]
name = "ss_hot"
process = "ss"
vdd = 2.7
temp = 125
res = "high"
cap = "high"
[[corner]]
name = "ff_cold"
process = "ff"
vdd = 5.5
temp = -40
res = "low"
cap = "low"
"#;

    #[test]
    fn pairing_follows_res_and_cap() {
        let corners = parse(LIMITS).unwrap();
        let pairs: Vec<_> = corners.iter().map(|c| pairing(c).unwrap()).collect();
        assert_eq!(
            pairs[0],
            Pairing {
                transistors: "tt".into(),
                passives: "tt".into()
            }
        );
        assert_eq!(
            pairs[1],
            Pairing {
                transistors: "ss".into(),
                passives: "hh".into()
            }
        );
        assert_eq!(
            pairs[2],
            Pairing {
                transistors: "ff".into(),
                passives: "ll".into()
            }
        );
    }

    #[test]
    fn mixed_or_unknown_corners_fail() {
        let mixed = LIMITS.replace("res = \"low\"", "res = \"high\"");
        assert!(parse(&mixed).unwrap_err().message.contains("ff_cold"));
        let alone = LIMITS.replace("cap = \"low\"\n", "");
        assert!(parse(&alone).is_err());
        let process = LIMITS.replace("process = \"ss\"", "process = \"nokit\"");
        assert!(parse(&process).unwrap_err().message.contains("nokit"));
        assert!(parse("kind = \"analog\"\n").is_err());
        assert!(parse("[[corner]]\nname = \"x\"\n").is_err());
    }

    #[test]
    fn locked_corners_pair() {
        let path = Path::new(env!("CARGO_MANIFEST_DIR")).join("signoff/vreg.limits.toml");
        let corners = read(&path).unwrap();
        let fs = corners.iter().find(|c| c.name == "fs_cold").unwrap();
        assert_eq!(
            pairing(fs).unwrap(),
            Pairing {
                transistors: "fs".into(),
                passives: "hh".into()
            }
        );
    }

    #[test]
    fn pick_finds_the_worst_in_both_orders() {
        let ascending = [("ss_hot", 1.0), ("ff_cold", 2.0)];
        let descending = [("ff_cold", 2.0), ("ss_hot", 1.0)];
        for items in [&ascending, &descending] {
            assert_eq!(*pick(items, Worst::Least).unwrap(), ("ss_hot", 1.0));
            assert_eq!(*pick(items, Worst::Greatest).unwrap(), ("ff_cold", 2.0));
        }
    }

    #[test]
    fn pick_fails_on_nothing_or_nan() {
        let empty: [(&str, f64); 0] = [];
        assert!(pick(&empty, Worst::Least).is_err());
        assert!(pick(&[("a", 1.0), ("b", f64::NAN)], Worst::Greatest).is_err());
    }
}
