use super::SizeError;
use super::context::label;
use super::log::{Input, Log};
use crate::tables::corners::{Corner, Worst, pick};

/// a corner, an input voltage and a load in mA
pub type Case = (Corner, f64, f64);

/// the log entry of a limit: part, equation, result and unit
type Entry<'a> = (&'a str, &'a str, &'a str, &'a str);

/// the least of `values`, recorded with its inputs and a note that names its corner, must reach `limit`; below
/// it, `fail` words the error from the corner and the value
fn at_least(
    log: &mut Log,
    (part, equation, result, unit): Entry,
    inputs: Vec<Input>,
    values: &[(Corner, f64)],
    note: &str,
    limit: f64,
    fail: impl FnOnce(&Corner, f64) -> String,
) -> Result<(), SizeError> {
    let (corner, value) = pick(values, Worst::Least)?.clone();
    log.add(part, equation, inputs, result, value, unit);
    log.note(format!("{} {note}", label(&corner)));
    if value < limit {
        return Err(SizeError::new(format!("{part}: {}", fail(&corner, value))));
    }
    Ok(())
}

/// M5 in saturation at dropout at every corner: VDS - (VGS - VT), least, at least zero
pub fn m5_saturation(
    log: &mut Log,
    inputs: Vec<Input>,
    margins: &[(Corner, f64)],
) -> Result<(), SizeError> {
    at_least(
        log,
        (
            "second stage",
            "saturation margin of M5 at dropout, least",
            "M5 margin,dropout",
            "V",
        ),
        inputs,
        margins,
        "leaves M5 the least",
        0.0,
        |corner, least| {
            format!(
                "M5 leaves saturation at dropout at corner {} by {:.3} V",
                corner.name, -least
            )
        },
    )
}

/// |VOUT - VREF / beta| over corners, inputs and loads, largest, within the design's budget
pub fn static_error(
    log: &mut Log,
    inputs: Vec<Input>,
    errors: &[(Case, f64)],
    budget_mv: f64,
) -> Result<(), SizeError> {
    let ((worst, vin, load_ma), largest) = pick(errors, Worst::Greatest)?.clone();
    log.add(
        "first stage",
        "|VOUT - VREF / beta| over corners, inputs and loads, with the input offset from the balance of OUT, largest",
        inputs,
        "static error",
        largest,
        "mV",
    );
    log.note(format!(
        "{} at {vin} V and {load_ma} mA has the largest",
        label(&worst)
    ));
    if largest > budget_mv {
        return Err(SizeError::new(format!(
            "first stage: the static error reaches {largest:.2} mV at corner {} at {vin} V and {load_ma} mA, over the design's {budget_mv} mV",
            worst.name
        )));
    }
    Ok(())
}

/// the sink mirror's rest voltage less the nearer end of M5's gate range, least, at least zero
pub fn rest_margin(
    log: &mut Log,
    inputs: Vec<Input>,
    margins: &[(Corner, f64)],
) -> Result<(), SizeError> {
    at_least(
        log,
        (
            "first stage",
            "the sink's rest voltage less the nearer end of M5's gate range, least",
            "rest margin",
            "V",
        ),
        inputs,
        margins,
        "puts the rest nearest an end",
        0.0,
        |corner, margin| {
            format!(
                "the sink mirror rests outside the gate range of M5 at corner {} by {:.3} V",
                corner.name, -margin
            )
        },
    )
}

/// the gate pole over f_u at full load and the least capacitor, least, at least the design's factor
pub fn gate_pole(
    log: &mut Log,
    inputs: Vec<Input>,
    ratios: &[(Corner, f64)],
    factor: f64,
) -> Result<(), SizeError> {
    at_least(
        log,
        (
            "second stage",
            "gmD / (2 pi C_gate) over f_u at full load and the least capacitor, least",
            "p_gate / f_u",
            "",
        ),
        inputs,
        ratios,
        "brings the gate pole closest to f_u",
        factor,
        |corner, ratio| {
            format!(
                "the gate pole lies at {ratio:.2} f_u at corner {}, under the design's {factor} f_u",
                corner.name
            )
        },
    )
}

/// the first-stage pole over f_u at full load and the least capacitor, least, at least the design's factor
pub fn first_pole(
    log: &mut Log,
    inputs: Vec<Input>,
    ratios: &[(Corner, f64)],
    factor: f64,
) -> Result<(), SizeError> {
    at_least(
        log,
        (
            "first stage",
            "1 / (2 pi Rout C1) over f_u at full load and the least capacitor, least",
            "p1 / f_u",
            "",
        ),
        inputs,
        ratios,
        "brings the first-stage pole closest to f_u",
        factor,
        |corner, ratio| {
            format!(
                "the pole lies at {ratio:.2} f_u at corner {}, under the design's {factor} f_u",
                corner.name
            )
        },
    )
}

/// the bias cell's settling time after its ramp, longest, within the design's limit
pub fn bias_startup(settles: &[(Corner, f64)], limit_s: f64, band: f64) -> Result<(), SizeError> {
    let (slowest, settle) = pick(settles, Worst::Greatest)?.clone();
    if settle > limit_s {
        return Err(SizeError::new(format!(
            "bias cell: RB settles within {} % of VREF {:.1} us after the ramp at corner {}, beyond the design's {:.1} us",
            band * 100.0,
            settle * 1e6,
            slowest.name,
            limit_s * 1e6
        )));
    }
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;

    mod common {
        include!("../../tests/common/mod.rs");
    }
    use common::named as corner;

    /// the value at tt and ss_hot in both orders
    fn both(tt: f64, ss: f64) -> [Vec<(Corner, f64)>; 2] {
        [
            vec![(corner("tt"), tt), (corner("ss_hot"), ss)],
            vec![(corner("ss_hot"), ss), (corner("tt"), tt)],
        ]
    }

    type Check = fn(&mut Log, Vec<Input>, &[(Corner, f64)]) -> Result<(), SizeError>;

    /// a check of a least value at `limit`: just above it holds, just below it fails naming the part and
    /// ss_hot, whichever order the corners come in, and the log records the least
    fn least_at(check: Check, limit: f64, part: &str) {
        for values in both(limit + 0.5, limit + 1e-3) {
            let mut log = Log::default();
            check(&mut log, vec![], &values).unwrap();
            let entry = log.entries.last().unwrap();
            assert_eq!(entry.value, limit + 1e-3);
            assert!(entry.note.as_ref().unwrap().starts_with("ss_hot"));
        }
        for values in both(limit + 0.5, limit - 1e-3) {
            let error = check(&mut Log::default(), vec![], &values)
                .unwrap_err()
                .to_string();
            assert!(
                error.starts_with(part) && error.contains("corner ss_hot"),
                "{error}"
            );
        }
    }

    #[test]
    fn m5_just_out_of_saturation_at_dropout_fails_at_its_corner() {
        least_at(m5_saturation, 0.0, "second stage: M5 leaves saturation");
    }

    #[test]
    fn the_rest_just_outside_the_gate_range_fails_at_its_corner() {
        least_at(
            rest_margin,
            0.0,
            "first stage: the sink mirror rests outside",
        );
    }

    #[test]
    fn a_pole_just_under_its_factor_fails_at_its_corner() {
        least_at(
            |log, inputs, ratios| gate_pole(log, inputs, ratios, 3.0),
            3.0,
            "second stage: the gate pole",
        );
        least_at(
            |log, inputs, ratios| first_pole(log, inputs, ratios, 3.0),
            3.0,
            "first stage: the pole",
        );
    }

    #[test]
    fn a_static_error_just_over_its_budget_fails_at_its_corner_input_and_load() {
        let cases = |tt: f64, ss: f64| {
            [
                vec![
                    ((corner("tt"), 2.7, 0.0), tt),
                    ((corner("ss_hot"), 5.5, 20.0), ss),
                ],
                vec![
                    ((corner("ss_hot"), 5.5, 20.0), ss),
                    ((corner("tt"), 2.7, 0.0), tt),
                ],
            ]
        };
        for errors in cases(1.0, 8.999) {
            let mut log = Log::default();
            static_error(&mut log, vec![], &errors, 9.0).unwrap();
            assert_eq!(log.entries[0].value, 8.999);
            assert!(log.entries[0].note.as_ref().unwrap().starts_with("ss_hot"));
        }
        for errors in cases(1.0, 9.001) {
            let error = static_error(&mut Log::default(), vec![], &errors, 9.0)
                .unwrap_err()
                .to_string();
            assert!(
                error.starts_with("first stage: the static error")
                    && error.contains("corner ss_hot at 5.5 V and 20 mA"),
                "{error}"
            );
        }
    }

    #[test]
    fn a_bias_start_up_just_over_its_time_fails_at_its_corner() {
        for settles in both(10e-6, 49.9e-6) {
            bias_startup(&settles, 50e-6, 0.01).unwrap();
        }
        for settles in both(10e-6, 50.1e-6) {
            let error = bias_startup(&settles, 50e-6, 0.01).unwrap_err().to_string();
            assert!(
                error.starts_with("bias cell: RB settles") && error.contains("corner ss_hot"),
                "{error}"
            );
        }
    }

    #[test]
    fn no_value_or_a_value_that_cannot_be_compared_fails() {
        assert!(m5_saturation(&mut Log::default(), vec![], &[]).is_err());
        let nan = [(corner("tt"), f64::NAN)];
        assert!(rest_margin(&mut Log::default(), vec![], &nan).is_err());
        assert!(bias_startup(&nan, 50e-6, 0.01).is_err());
    }
}
