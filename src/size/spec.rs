use super::SizeError;
use crate::tables::corners::{self, Corner};
use serde::Deserialize;
use std::path::{Path, PathBuf};

/// one row of the specification, as the sizing reads it
#[derive(Clone, Debug, Deserialize)]
pub struct Row {
    pub name: String,
    /// BENCH.FIGURE
    #[serde(default)]
    pub figure: String,
    #[serde(default)]
    pub unit: String,
    /// mismatch samples, where the row asks for them
    #[serde(default)]
    pub samples: Option<u32>,
    #[serde(default)]
    pub min: Option<f64>,
    #[serde(default)]
    pub max: Option<f64>,
    #[serde(default)]
    pub at: toml::Table,
}

#[derive(Deserialize)]
struct File {
    #[serde(default)]
    spec: Vec<Row>,
}

/// the corners and rows of the locked specification
#[derive(Clone, Debug)]
pub struct Spec {
    pub path: PathBuf,
    pub corners: Vec<Corner>,
    pub rows: Vec<Row>,
}

impl Spec {
    pub fn read(path: &Path) -> Result<Spec, SizeError> {
        let text = std::fs::read_to_string(path)
            .map_err(|e| SizeError::new(format!("cannot read {}: {e}", path.display())))?;
        Spec::parse(&text, path)
    }

    pub fn parse(text: &str, path: &Path) -> Result<Spec, SizeError> {
        let fail = |m: String| SizeError::new(format!("{}: {m}", path.display()));
        let corners = corners::parse(text).map_err(|e| fail(e.message))?;
        let file: File =
            toml::from_str(text).map_err(|e| fail(e.to_string().trim_end().to_string()))?;
        Ok(Spec {
            path: path.to_path_buf(),
            corners,
            rows: file.spec,
        })
    }

    pub fn row(&self, name: &str) -> Result<&Row, SizeError> {
        self.rows.iter().find(|r| r.name == name).ok_or_else(|| {
            SizeError::new(format!(
                "{}: no [[spec]] row named {name}",
                self.path.display()
            ))
        })
    }

    pub fn corner(&self, name: &str) -> Result<&Corner, SizeError> {
        self.corners.iter().find(|c| c.name == name).ok_or_else(|| {
            SizeError::new(format!(
                "{}: no [[corner]] named {name}",
                self.path.display()
            ))
        })
    }

    /// the centre of the output band, between vout_low's least and vout_high's greatest output
    pub fn band_centre(&self) -> Result<f64, SizeError> {
        Ok(0.5 * (self.limit("vout_low", "min")? + self.limit("vout_high", "max")?))
    }

    /// a row's bound, named like `vout_low.min`
    pub fn limit(&self, row: &str, bound: &str) -> Result<f64, SizeError> {
        let found = self.row(row)?;
        let value = match bound {
            "min" => found.min,
            "max" => found.max,
            _ => None,
        };
        value.ok_or_else(|| {
            SizeError::new(format!("{}: row {row} has no {bound}", self.path.display()))
        })
    }

    /// the numbers of a row's `at` key, one or a list
    pub fn at(&self, row: &str, key: &str) -> Result<Vec<f64>, SizeError> {
        let found = self.row(row)?;
        let fail = || {
            SizeError::new(format!(
                "{}: row {row} has no number at.{key}",
                self.path.display()
            ))
        };
        let number = |v: &toml::Value| v.as_float().or_else(|| v.as_integer().map(|i| i as f64));
        match found.at.get(key) {
            Some(toml::Value::Array(list)) if !list.is_empty() => {
                list.iter().map(|v| number(v).ok_or_else(fail)).collect()
            }
            Some(v) => number(v).map(|x| vec![x]).ok_or_else(fail),
            None => Err(fail()),
        }
    }

    /// a row's `at` key that must hold one number
    pub fn at_one(&self, row: &str, key: &str) -> Result<f64, SizeError> {
        match self.at(row, key)?.as_slice() {
            [x] => Ok(*x),
            list => Err(SizeError::new(format!(
                "{}: row {row} gives {} values at.{key} where one is read",
                self.path.display(),
                list.len()
            ))),
        }
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn locked() -> Spec {
        let path = Path::new(env!("CARGO_MANIFEST_DIR")).join("signoff/vreg.limits.toml");
        Spec::read(&path).unwrap()
    }

    #[test]
    fn locked_rows_read() {
        let spec = locked();
        assert_eq!(spec.limit("vout_low", "min").unwrap(), 1.746);
        assert_eq!(spec.at("pm", "cload").unwrap(), vec![6.8e-7, 2.2e-6]);
        assert_eq!(spec.at_one("dropout", "vdd").unwrap(), 2.7);
        assert_eq!(spec.corners.len(), 7);
    }

    #[test]
    fn missing_or_garbled_rows_fail_with_file_and_key() {
        let spec = locked();
        let error = spec.limit("nokit", "min").unwrap_err().to_string();
        assert!(
            error.contains("vreg.limits.toml") && error.contains("nokit"),
            "{error}"
        );
        assert!(spec.limit("vout_low", "max").is_err());
        assert!(
            spec.at("pm", "vdd")
                .unwrap_err()
                .to_string()
                .contains("at.vdd")
        );
        assert!(spec.at_one("pm", "cload").is_err());
        let path = Path::new("nokit.limits.toml");
        let error = Spec::parse("[[spec]]\nname = 3\n", path)
            .unwrap_err()
            .to_string();
        assert!(error.contains("nokit.limits.toml"), "{error}");
        let text = std::fs::read_to_string(&locked().path).unwrap();
        let cut = &text[..text.len() / 3];
        assert!(
            Spec::parse(cut, path).is_err() || Spec::parse(cut, path).unwrap().row("iq").is_err()
        );
    }
}
