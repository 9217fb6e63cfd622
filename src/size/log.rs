/// a value that went into an equation, with where it came from
#[derive(Clone, Debug, PartialEq)]
pub struct Input {
    pub name: String,
    pub value: f64,
    pub unit: String,
    /// a table and corner, a specification row, a design choice, a run or an earlier entry
    pub source: String,
}

pub fn input(name: &str, value: f64, unit: &str, source: impl Into<String>) -> Input {
    Input {
        name: name.into(),
        value,
        unit: unit.into(),
        source: source.into(),
    }
}

#[derive(Clone, Debug, PartialEq)]
pub struct Entry {
    pub part: String,
    pub equation: String,
    pub inputs: Vec<Input>,
    pub result: String,
    pub value: f64,
    pub unit: String,
    /// the note of a pick: which corner decided it, and why
    pub note: Option<String>,
}

/// the equations of the sizing, in the order they were worked
#[derive(Clone, Debug, Default)]
pub struct Log {
    pub entries: Vec<Entry>,
}

impl Log {
    /// records one equation and returns its result
    pub fn add(
        &mut self,
        part: &str,
        equation: &str,
        inputs: Vec<Input>,
        result: &str,
        value: f64,
        unit: &str,
    ) -> f64 {
        self.entries.push(Entry {
            part: part.into(),
            equation: equation.into(),
            inputs,
            result: result.into(),
            value,
            unit: unit.into(),
            note: None,
        });
        value
    }

    /// attaches a note to the last entry
    pub fn note(&mut self, text: impl Into<String>) {
        if let Some(last) = self.entries.last_mut() {
            last.note = Some(text.into());
        }
    }

    /// the value of an earlier result, which must be in the log
    pub fn value(&self, result: &str) -> Result<f64, super::SizeError> {
        self.used(result)
            .map(|i| i.value)
            .ok_or_else(|| super::SizeError::new(format!("the log holds no {result}")))
    }

    /// an earlier result as an input of a later equation
    pub fn used(&self, result: &str) -> Option<Input> {
        self.entries
            .iter()
            .rev()
            .find(|e| e.result == result)
            .map(|e| Input {
                name: e.result.clone(),
                value: e.value,
                unit: e.unit.clone(),
                source: format!("{}: {}", e.part, e.equation),
            })
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn add_returns_the_result_and_used_finds_the_latest() {
        let mut log = Log::default();
        let w = log.add(
            "pass device",
            "W = k I / (ID/W)",
            vec![input("k", 2.0, "", "design")],
            "W_pass",
            800.0,
            "um",
        );
        assert_eq!(w, 800.0);
        log.add("pass device", "W rounded", vec![], "W_pass", 820.0, "um");
        log.note("sf_hot decided it");
        assert_eq!(log.used("W_pass").unwrap().value, 820.0);
        assert!(log.used("nokit").is_none());
        assert_eq!(log.value("W_pass").unwrap(), 820.0);
        assert!(log.value("nokit").is_err());
        assert_eq!(log.entries[1].note.as_deref(), Some("sf_hot decided it"));
    }
}
