use super::SizeError;
use super::choices::{Choices, Tolerance};
use super::report::number;
use crate::tables::report::sig;

/// a figure that the sizing predicts and ngspice measures
#[derive(Clone, Debug, PartialEq)]
pub struct Figure {
    pub name: String,
    pub corner: String,
    pub condition: String,
    pub kind: String,
    pub unit: String,
    pub predicted: f64,
    pub measured: f64,
    pub run: String,
}

impl Tolerance {
    /// the largest difference allowed against `measured`
    pub fn allowed(&self, measured: f64) -> f64 {
        self.absolute.max(self.relative * measured.abs())
    }

    pub fn holds(&self, predicted: f64, measured: f64) -> bool {
        predicted.is_finite()
            && measured.is_finite()
            && (predicted - measured).abs() <= self.allowed(measured)
    }

    /// whether a prediction at twice or half the measurement, or of the opposite sign, would fail
    pub fn catches(&self, measured: f64) -> bool {
        !self.holds(2.0 * measured, measured)
            && !self.holds(0.5 * measured, measured)
            && !self.holds(-measured, measured)
    }
}

impl Figure {
    pub fn difference(&self) -> f64 {
        self.predicted - self.measured
    }
}

/// each figure predicted at one corner held against the same figure measured at another, as a prediction taken
/// at the wrong corner would be: the pairs that fail, those that pass, and for each figure whether it can tell
/// the two corners apart
#[derive(Clone, Debug, Default, PartialEq)]
pub struct WrongCorner {
    pub caught: Vec<String>,
    pub missed: Vec<String>,
    pub by_figure: Vec<String>,
}

/// a condition without its input voltage, which differs between the corners
fn without_input(condition: &str) -> &str {
    condition.split_once(", ").map_or(condition, |(_, rest)| rest)
}

/// the pairs of `predicted_at` and `measured_at`; the build fails when no pair tells the corners apart
pub fn wrong_corner(
    figures: &[Figure],
    predicted_at: &str,
    measured_at: &str,
    choices: &Choices,
) -> Result<WrongCorner, SizeError> {
    let mut out = WrongCorner::default();
    // by figure: pairs, pairs caught, and of the pairs that pass the one nearest its tolerance, as its
    // difference and its tolerance over the measured value
    let mut names: Vec<(String, usize, usize, Option<(f64, f64)>)> = Vec::new();
    for a in figures.iter().filter(|f| f.corner == predicted_at) {
        let Some(b) = figures.iter().find(|f| {
            f.corner == measured_at
                && f.name == a.name
                && without_input(&f.condition) == without_input(&a.condition)
        }) else {
            continue;
        };
        let tolerance = choices.tolerance(&a.kind)?;
        let line = format!(
            "{} ({}): {} predicted at {predicted_at} against {} measured at {measured_at}",
            a.name,
            a.condition,
            number(a.predicted, &a.unit),
            number(b.measured, &b.unit)
        );
        let k = match names.iter().position(|n| n.0 == a.name) {
            Some(k) => k,
            None => {
                names.push((a.name.clone(), 0, 0, None));
                names.len() - 1
            }
        };
        let entry = &mut names[k];
        entry.1 += 1;
        if !tolerance.holds(a.predicted, b.measured) {
            out.caught.push(line);
            entry.2 += 1;
            continue;
        }
        out.missed.push(line);
        let scale = b.measured.abs();
        let pair = (
            (a.predicted - b.measured).abs() / scale,
            tolerance.allowed(b.measured) / scale,
        );
        if entry.3.is_none_or(|(apart, allowed)| pair.0 / pair.1 > apart / allowed) {
            entry.3 = Some(pair);
        }
    }
    for (name, pairs, caught, nearest) in names {
        out.by_figure.push(match nearest {
            Some((apart, allowed)) if caught == 0 => format!(
                "{name} cannot alone: of its {pairs} pairs the nearest lies {} % apart, against the {} % that its tolerance allows there",
                sig(apart * 100.0),
                sig(allowed * 100.0)
            ),
            _ => format!("{name}: {caught} of {pairs} pairs tell {predicted_at} from {measured_at}"),
        });
    }
    if out.caught.is_empty() {
        return Err(SizeError::new(format!(
            "no figure tells {predicted_at} from {measured_at} within its tolerance: {}",
            out.missed.join("; ")
        )));
    }
    Ok(out)
}


#[cfg(test)]
mod tests {
    use super::*;

    fn choices() -> Choices {
        let design = std::path::Path::new(env!("CARGO_MANIFEST_DIR")).join("design/vreg.toml");
        Choices::parse(&std::fs::read_to_string(design).unwrap()).unwrap()
    }

    /// name, kind, unit, condition without the input, and the predicted and measured values at tt (3.3 V)
    /// and ff_cold (5.5 V), from the report of the sizing of fb5237a
    const PAIRS: [(&str, &str, &str, &str, [f64; 4]); 8] = [
        ("f_u", "frequency", "Hz", "0 mA, 0.680 uF", [1430.0, 1300.0, 2330.0, 1990.0]),
        ("f_u", "frequency", "Hz", "0 mA, 2.20 uF", [442.0, 402.0, 722.0, 617.0]),
        ("f_u", "frequency", "Hz", "20 mA, 0.680 uF", [1.08e6, 9.96e5, 1.56e6, 1.37e6]),
        ("phase margin", "phase", "deg", "20 mA, 0.680 uF", [88.0, 88.8, 88.6, 90.1]),
        ("A1", "gain", "", "20 mA, 0.680 uF", [105.0, 98.7, 100.0, 95.7]),
        ("gate pole", "frequency", "Hz", "0 mA, 0.680 uF", [2.72e5, 2.48e5, 1.41e5, 1.24e5]),
        ("first-stage pole", "frequency", "Hz", "0 mA, 0.680 uF", [1.18e7, 1.00e7, 1.66e7, 1.43e7]),
        ("first-stage pole", "frequency", "Hz", "20 mA, 0.680 uF", [6.45e6, 6.19e6, 1.05e7, 9.55e6]),
    ];

    /// both corners' figures of the pairs whose name passes `keep`
    fn figures(keep: impl Fn(&str) -> bool) -> Vec<Figure> {
        let mut out = Vec::new();
        for (name, kind, unit, rest, v) in PAIRS.iter().filter(|p| keep(p.0)) {
            for (corner, vin, predicted, measured) in [("tt", 3.3, v[0], v[1]), ("ff_cold", 5.5, v[2], v[3])] {
                out.push(Figure {
                    name: name.to_string(),
                    corner: corner.into(),
                    condition: format!("{vin} V, {rest}"),
                    kind: kind.to_string(),
                    unit: unit.to_string(),
                    predicted,
                    measured,
                    run: format!("ac_{corner}"),
                });
            }
        }
        out
    }

    #[test]
    fn the_poles_tell_the_typical_corner_from_ff_cold_and_f_u_alone_cannot() {
        let found = wrong_corner(&figures(|_| true), "tt", "ff_cold", &choices()).unwrap();
        assert_eq!(found.caught.len(), 2, "{found:?}");
        assert!(found.caught[0].starts_with("gate pole (3.3 V, 0 mA, 0.680 uF): 2.72e5 Hz predicted at tt against 1.24e5 Hz"));
        assert!(found.caught[1].starts_with("first-stage pole (3.3 V, 20 mA"));
        assert_eq!(found.missed.len(), 6);
        // f_u's nearest pair is 442 Hz against 617 Hz, 28.4 % apart
        assert_eq!(
            found.by_figure[0],
            "f_u cannot alone: of its 3 pairs the nearest lies 28.4 % apart, against the 30.0 % that its tolerance allows there"
        );
        assert_eq!(found.by_figure[3], "gate pole: 1 of 1 pairs tell tt from ff_cold");
        assert_eq!(found.by_figure[4], "first-stage pole: 1 of 2 pairs tell tt from ff_cold");
    }

    #[test]
    fn predictions_taken_at_ff_cold_fail_against_the_typical_measurements() {
        // each typical figure carries the prediction of ff_cold, as a sizing that read the wrong tables would
        let both = figures(|_| true);
        let mixed: Vec<Figure> = both
            .iter()
            .filter(|f| f.corner == "tt")
            .map(|f| {
                let ff = both
                    .iter()
                    .find(|g| g.corner == "ff_cold" && g.name == f.name && without_input(&g.condition) == without_input(&f.condition))
                    .unwrap();
                Figure { predicted: ff.predicted, ..f.clone() }
            })
            .collect();
        let error = crate::size::verdict(&mixed, &choices()).unwrap_err().to_string();
        assert!(error.contains("gate pole at tt"), "{error}");
        assert!(error.contains("first-stage pole at tt, 3.3 V, 20 mA"), "{error}");
        let found = wrong_corner(&both, "ff_cold", "tt", &choices()).unwrap();
        assert!(!found.caught.is_empty());
    }

    #[test]
    fn a_set_in_which_every_pair_holds_fails() {
        let close = figures(|name| name == "f_u" || name == "phase margin" || name == "A1");
        let error = wrong_corner(&close, "tt", "ff_cold", &choices())
            .unwrap_err()
            .to_string();
        assert!(error.starts_with("no figure tells tt from ff_cold"), "{error}");
        assert!(wrong_corner(&[], "tt", "ff_cold", &choices()).is_err());
    }

    #[test]
    fn a_figure_of_a_kind_without_tolerance_fails() {
        let mut set = figures(|name| name == "gate pole");
        for f in &mut set {
            f.kind = "nokind".into();
        }
        assert!(wrong_corner(&set, "tt", "ff_cold", &choices()).is_err());
    }

    fn tolerance(relative: f64, absolute: f64) -> Tolerance {
        Tolerance {
            kind: "frequency".into(),
            relative,
            absolute,
            unit: "Hz".into(),
        }
    }

    #[test]
    fn factor_of_two_and_swapped_sign_fail() {
        let t = tolerance(0.3, 0.0);
        assert!(t.holds(1.2e6, 1.0e6));
        assert!(!t.holds(2.0e6, 1.0e6));
        assert!(!t.holds(0.5e6, 1.0e6));
        assert!(!t.holds(-1.0e6, 1.0e6));
        assert!(t.catches(1.0e6));
        let error = tolerance(0.3, 2.0);
        assert!(!error.holds(-6.0, 6.0));
        assert!(error.holds(-0.5, 0.5));
        assert!(!error.catches(0.5));
    }

    #[test]
    fn just_past_the_limit_fails() {
        let t = tolerance(0.3, 0.0);
        assert!(t.holds(1.299, 1.0));
        assert!(!t.holds(1.301, 1.0));
        assert!(!t.holds(0.699, 1.0));
        assert!(!t.holds(f64::NAN, 1.0));
        let floor = tolerance(0.0, 0.005);
        assert!(floor.holds(1.804, 1.8));
        assert!(!floor.holds(1.806, 1.8));
    }
}
