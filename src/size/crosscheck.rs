use super::choices::Tolerance;
use serde::{Deserialize, Serialize};
use std::collections::BTreeMap;
use std::path::Path;

/// one figure of the regulation bench as pomgen's own DC sweep found it, in the unit that signoff prints
#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct SweptFigure {
    /// the row of the specification that reads the figure
    pub row: String,
    pub figure: String,
    pub value: f64,
    pub unit: String,
    pub tolerance: Tolerance,
}

/// the figures of pomgen's own DC sweep at one corner, written by `pomgen size` beside the sizing
#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Swept {
    pub corner: String,
    pub run: String,
    /// the row's conditions that the sweep shares with signoff's runs
    pub at: BTreeMap<String, f64>,
    pub figures: Vec<SweptFigure>,
}

const HEAD: &str = "# written by pomgen size from its own DC sweep; pomgen crosscheck compares it with signoff's figures\n";

impl Swept {
    pub fn read(path: &Path) -> Result<Swept, String> {
        let text = std::fs::read_to_string(path)
            .map_err(|e| format!("cannot read {}: {e}", path.display()))?;
        let swept: Swept = toml::from_str(&text)
            .map_err(|e| format!("{}: {}", path.display(), e.to_string().trim_end()))?;
        if swept.figures.is_empty() {
            return Err(format!("{} holds no figure", path.display()));
        }
        Ok(swept)
    }

    pub fn write(&self, path: &Path) -> Result<(), String> {
        let text = toml::to_string(self).map_err(|e| e.to_string())?;
        std::fs::write(path, format!("{HEAD}\n{text}"))
            .map_err(|e| format!("cannot write {}: {e}", path.display()))
    }
}

/// one line of the values that signoff writes for its datasheet (spec/values.csv)
#[derive(Clone, Debug, PartialEq)]
pub struct Value {
    pub row: String,
    pub place: String,
    pub value: f64,
    pub unit: String,
    pub netlist: String,
}

/// the fields of one CSV line, where a field in double quotes may hold commas
fn fields(line: &str) -> Result<Vec<String>, String> {
    let mut out = Vec::new();
    let mut field = String::new();
    let mut quoted = false;
    let mut chars = line.chars().peekable();
    while let Some(c) = chars.next() {
        match c {
            '"' if quoted && chars.peek() == Some(&'"') => {
                field.push('"');
                chars.next();
            }
            '"' => quoted = !quoted,
            ',' if !quoted => out.push(std::mem::take(&mut field)),
            c => field.push(c),
        }
    }
    if quoted {
        return Err("a quoted field is not closed".into());
    }
    out.push(field);
    Ok(out)
}

const COLUMNS: [&str; 5] = ["row", "where", "value", "unit", "netlist"];

/// signoff's values; a missing column, a short line or a value that is no number fails
pub fn parse_values(text: &str) -> Result<Vec<Value>, String> {
    let mut lines = text
        .lines()
        .enumerate()
        .filter(|(_, l)| !l.trim().is_empty());
    let (_, head) = lines.next().ok_or("holds no header")?;
    let head = fields(head)?;
    if head != COLUMNS {
        return Err(format!(
            "the header is '{}', not '{}'",
            head.join(","),
            COLUMNS.join(",")
        ));
    }
    let mut values = Vec::new();
    for (n, line) in lines {
        let f = fields(line).map_err(|e| format!("line {}: {e}", n + 1))?;
        if f.len() != COLUMNS.len() {
            return Err(format!(
                "line {}: {} fields, not {}",
                n + 1,
                f.len(),
                COLUMNS.len()
            ));
        }
        let value = f[2]
            .trim()
            .parse::<f64>()
            .ok()
            .filter(|v| v.is_finite())
            .ok_or_else(|| format!("line {}: '{}' is not a number", n + 1, f[2]))?;
        values.push(Value {
            row: f[0].clone(),
            place: f[1].clone(),
            value,
            unit: f[3].clone(),
            netlist: f[4].clone(),
        });
    }
    Ok(values)
}

/// the corner and the conditions of a place such as "tt cload=1e-06 iload=0.02"; a place with more after a
/// comma, as a statistic over samples has, is none
fn place(text: &str) -> Option<(String, BTreeMap<String, String>)> {
    if text.contains(',') {
        return None;
    }
    let mut words = text.split_whitespace();
    let corner = words.next()?.to_string();
    let mut at = BTreeMap::new();
    for word in words {
        let (key, value) = word.split_once('=')?;
        at.insert(key.to_string(), value.to_string());
    }
    Some((corner, at))
}

/// each figure of the sweep against signoff's figure of the same row on the schematic at the same corner and
/// conditions; a figure that signoff did not print once there, or that lies further than its tolerance, fails
pub fn compare(swept: &Swept, values: &[Value]) -> Result<Vec<String>, String> {
    let mut lines = Vec::new();
    let mut failed = Vec::new();
    for f in &swept.figures {
        let found: Vec<(&Value, BTreeMap<String, String>)> = values
            .iter()
            .filter(|v| v.row == f.row && v.netlist == "schematic")
            .filter_map(|v| place(&v.place).map(|(corner, at)| (v, corner, at)))
            .filter(|(_, corner, _)| *corner == swept.corner)
            .map(|(v, _, at)| (v, at))
            .collect();
        let (value, at) = match found.as_slice() {
            [one] => one,
            [] => {
                return Err(format!(
                    "signoff's values hold no figure of row {} on the schematic at {}",
                    f.row, swept.corner
                ));
            }
            _ => {
                return Err(format!(
                    "signoff's values hold {} figures of row {} on the schematic at {}, not one",
                    found.len(),
                    f.row,
                    swept.corner
                ));
            }
        };
        for (key, wanted) in &swept.at {
            let given = at.get(key).and_then(|v| v.parse::<f64>().ok());
            if given.is_none_or(|g| (g - wanted).abs() > 1e-9 * wanted.abs().max(1.0)) {
                return Err(format!(
                    "signoff ran row {} at {} with {key} = {}, and the sweep at {wanted}",
                    f.row,
                    swept.corner,
                    at.get(key).map(String::as_str).unwrap_or("nothing")
                ));
            }
        }
        if value.unit != f.unit {
            return Err(format!(
                "signoff prints row {} in {}, and the sweep in {}",
                f.row, value.unit, f.unit
            ));
        }
        let line = format!(
            "{} ({}) at {}: signoff {} {}, sweep {} {} ({}), {:+.3e} {} against {:.3e} {}",
            f.figure,
            f.row,
            swept.corner,
            value.value,
            f.unit,
            f.value,
            f.unit,
            swept.run,
            value.value - f.value,
            f.unit,
            f.tolerance.allowed(f.value),
            f.unit
        );
        if f.tolerance.holds(value.value, f.value) {
            lines.push(line);
        } else {
            failed.push(line);
        }
    }
    if failed.is_empty() {
        Ok(lines)
    } else {
        Err(format!(
            "signoff's regulation figures differ from pomgen's own DC sweep beyond their tolerance:\n  {}",
            failed.join("\n  ")
        ))
    }
}

/// reads both files and compares them
pub fn run(swept: &Path, values: &Path) -> Result<Vec<String>, String> {
    let swept = Swept::read(swept)?;
    let text = std::fs::read_to_string(values)
        .map_err(|e| format!("cannot read {}: {e}", values.display()))?;
    let values = parse_values(&text).map_err(|e| format!("{}: {e}", values.display()))?;
    compare(&swept, &values)
}

#[cfg(test)]
mod tests {
    use super::*;

    const VALUES: &str = "row,where,value,unit,netlist
vout_low,tt cload=1e-06 iload=0.02 vin_hi=5.5 vin_lo=2.7,1.7889,V,schematic
vout_low,ss_hot cload=1e-06 iload=0.02 vin_hi=5.5 vin_lo=2.7,1.78367,V,schematic
mc_vout_low,\"tt cload=1e-06 iload=0.02 vin_hi=5.5 vin_lo=2.7, 3sigma of 40 samples\",1.7664,V,schematic
vout_high,tt cload=1e-06 iload=0.02 vin_hi=5.5 vin_lo=2.7,1.80711,V,schematic
iq,tt cload=1e-06 iload=0.02 vin_hi=5.5 vin_lo=2.7,47.3413,uA,schematic
";

    fn figure(row: &str, name: &str, value: f64, unit: &str, absolute: f64) -> SweptFigure {
        SweptFigure {
            row: row.into(),
            figure: name.into(),
            value,
            unit: unit.into(),
            tolerance: Tolerance {
                kind: "signoff".into(),
                relative: 0.0,
                absolute,
                unit: unit.into(),
            },
        }
    }

    fn swept(vout_min: f64, vout_max: f64, iq: f64) -> Swept {
        Swept {
            corner: "tt".into(),
            run: "dc_tt".into(),
            at: BTreeMap::from([
                ("vin_lo".into(), 2.7),
                ("vin_hi".into(), 5.5),
                ("iload".into(), 0.02),
            ]),
            figures: vec![
                figure("vout_low", "vout_min_v", vout_min, "V", 5e-4),
                figure("vout_high", "vout_max_v", vout_max, "V", 5e-4),
                figure("iq", "iq_ua", iq, "uA", 1.0),
            ],
        }
    }

    fn values() -> Vec<Value> {
        parse_values(VALUES).unwrap()
    }

    #[test]
    fn figures_inside_their_tolerance_pass_and_the_statistic_rows_are_left_alone() {
        let lines = compare(&swept(1.7886, 1.8074, 46.5), &values()).unwrap();
        assert_eq!(lines.len(), 3, "{lines:?}");
        assert!(lines[0].contains("vout_min_v"), "{lines:?}");
    }

    #[test]
    fn a_figure_just_past_its_tolerance_fails_on_either_side() {
        let v = values();
        for (s, name) in [
            (swept(1.7889 + 5.1e-4, 1.80711, 47.3413), "vout_min_v"),
            (swept(1.7889 - 5.1e-4, 1.80711, 47.3413), "vout_min_v"),
            (swept(1.7889, 1.80711 + 5.1e-4, 47.3413), "vout_max_v"),
            (swept(1.7889, 1.80711 - 5.1e-4, 47.3413), "vout_max_v"),
            (swept(1.7889, 1.80711, 47.3413 + 1.01), "iq_ua"),
            (swept(1.7889, 1.80711, 47.3413 - 1.01), "iq_ua"),
        ] {
            let e = compare(&s, &v).unwrap_err();
            assert!(e.contains(name), "{e}");
        }
        assert!(
            compare(
                &swept(1.7889 + 4.9e-4, 1.80711 - 4.9e-4, 47.3413 + 0.99),
                &v
            )
            .is_ok()
        );
    }

    #[test]
    fn a_missing_row_corner_or_condition_fails() {
        let v = values();
        let mut s = swept(1.7889, 1.80711, 47.3413);
        s.corner = "ff_cold".into();
        assert!(
            compare(&s, &v)
                .unwrap_err()
                .contains("no figure of row vout_low")
        );
        let mut s = swept(1.7889, 1.80711, 47.3413);
        s.at.insert("vin_hi".into(), 5.0);
        assert!(compare(&s, &v).unwrap_err().contains("vin_hi"));
        let mut s = swept(1.7889, 1.80711, 47.3413);
        s.figures[2].unit = "mA".into();
        assert!(compare(&s, &v).unwrap_err().contains("uA"));
        let twice: Vec<Value> = v.iter().chain(v.iter()).cloned().collect();
        assert!(
            compare(&swept(1.7889, 1.80711, 47.3413), &twice)
                .unwrap_err()
                .contains("not one")
        );
        let extracted: Vec<Value> = v
            .iter()
            .cloned()
            .map(|mut x| {
                x.netlist = "extracted".into();
                x
            })
            .collect();
        assert!(compare(&swept(1.7889, 1.80711, 47.3413), &extracted).is_err());
    }

    #[test]
    fn garbled_or_missing_values_fail() {
        assert!(parse_values("").is_err());
        assert!(parse_values("row,value\nvout_low,1.8\n").is_err());
        let short = "row,where,value,unit,netlist\nvout_low,tt,1.8,V\n";
        assert!(parse_values(short).unwrap_err().contains("line 2"));
        let word = "row,where,value,unit,netlist\nvout_low,tt,high,V,schematic\n";
        assert!(parse_values(word).unwrap_err().contains("not a number"));
        let open = "row,where,value,unit,netlist\nvout_low,\"tt,1.8,V,schematic\n";
        assert!(parse_values(open).is_err());
        let folder = std::env::temp_dir().join(format!("pomgen-crosscheck-{}", std::process::id()));
        std::fs::create_dir_all(&folder).unwrap();
        let path = folder.join("swept.toml");
        assert!(
            run(&path, &folder.join("values.csv"))
                .unwrap_err()
                .contains("cannot read")
        );
        swept(1.7889, 1.80711, 47.3413).write(&path).unwrap();
        assert!(
            run(&path, &folder.join("values.csv"))
                .unwrap_err()
                .contains("cannot read")
        );
        std::fs::write(folder.join("values.csv"), VALUES).unwrap();
        assert_eq!(run(&path, &folder.join("values.csv")).unwrap().len(), 3);
        std::fs::write(&path, "corner = \"tt\"\n").unwrap();
        assert!(Swept::read(&path).is_err());
        std::fs::remove_dir_all(&folder).unwrap();
    }
}
