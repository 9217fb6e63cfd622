use super::choices::Tolerance;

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

#[cfg(test)]
mod tests {
    use super::*;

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
