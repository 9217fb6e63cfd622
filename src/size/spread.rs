use super::SizeError;

/// the output error of each mismatch copy split at its divider tap into the part that the OTA's offset makes
/// and the part that the divider's ratio makes, each as 3 sigma over the copies in mV, with their correlation
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Spread {
    pub total: f64,
    pub offset: f64,
    pub divider: f64,
    pub correlation: f64,
}

/// VOUT = FB / beta_k = VREF / beta + (FB - VREF) / beta_k + VREF (1 / beta_k - 1 / beta), with beta_k = FB / VOUT
/// of each copy and beta their mean: the second term is the offset's, the third the divider's, and the two add
/// exactly to the copy's error
pub fn spread(copies: &[(f64, f64)], vref: f64) -> Result<Spread, SizeError> {
    if copies.len() < 3 {
        return Err(SizeError::new(format!(
            "{} mismatch copies cannot give a spread",
            copies.len()
        )));
    }
    if let Some((vout, fb)) = copies
        .iter()
        .find(|(vout, fb)| !(vout.is_finite() && fb.is_finite() && *vout > 0.0 && *fb > 0.0))
    {
        return Err(SizeError::new(format!(
            "a mismatch copy has VOUT {vout} V and FB {fb} V, which give no divider ratio"
        )));
    }
    let betas: Vec<f64> = copies.iter().map(|(vout, fb)| fb / vout).collect();
    let beta = mean(&betas);
    let offset: Vec<f64> = copies
        .iter()
        .zip(&betas)
        .map(|((_, fb), b)| (fb - vref) / b)
        .collect();
    let divider: Vec<f64> = betas.iter().map(|b| vref / b - vref / beta).collect();
    let total: Vec<f64> = copies.iter().map(|(vout, _)| *vout).collect();
    let (so, sd) = (sigma(&offset), sigma(&divider));
    let (mo, md) = (mean(&offset), mean(&divider));
    let covariance = offset
        .iter()
        .zip(&divider)
        .map(|(o, d)| (o - mo) * (d - md))
        .sum::<f64>()
        / (copies.len() - 1) as f64;
    Ok(Spread {
        total: 3e3 * sigma(&total),
        offset: 3e3 * so,
        divider: 3e3 * sd,
        correlation: if so > 0.0 && sd > 0.0 {
            covariance / (so * sd)
        } else {
            0.0
        },
    })
}

fn mean(values: &[f64]) -> f64 {
    values.iter().sum::<f64>() / values.len() as f64
}

/// the sample standard deviation
pub fn sigma(values: &[f64]) -> f64 {
    let m = mean(values);
    (values.iter().map(|v| (v - m).powi(2)).sum::<f64>() / (values.len() - 1) as f64).sqrt()
}

#[cfg(test)]
mod tests {
    use super::*;

    /// copies with a given offset at FB and divider ratio: VOUT = (VREF + offset) / beta
    fn copies(offsets: &[f64], betas: &[f64]) -> Vec<(f64, f64)> {
        offsets
            .iter()
            .zip(betas)
            .map(|(o, b)| ((1.2 + o) / b, 1.2 + o))
            .collect()
    }

    #[test]
    fn an_offset_alone_and_a_divider_alone_land_in_their_own_terms() {
        // offsets of -2, 0 and +2 mV at FB through beta 2/3 give 3 mV, -0 and +3 mV at VOUT: sigma 3 mV
        let offsets = copies(&[-2e-3, 0.0, 2e-3], &[2.0 / 3.0; 3]);
        let s = spread(&offsets, 1.2).unwrap();
        assert!((s.offset - 9.0).abs() < 1e-6, "{s:?}");
        assert!(s.divider.abs() < 1e-9 && (s.total - 9.0).abs() < 1e-6);
        // ratios of 1.2 / 1.79, 1.2 / 1.80 and 1.2 / 1.81 with no offset: VOUT 1.79, 1.80, 1.81, sigma 10 mV
        let ratios = copies(&[0.0; 3], &[1.2 / 1.79, 1.2 / 1.80, 1.2 / 1.81]);
        let s = spread(&ratios, 1.2).unwrap();
        assert!((s.divider - 30.0).abs() < 0.01, "{s:?}");
        assert!(s.offset.abs() < 1e-9 && (s.total - 30.0).abs() < 1e-6);
    }

    #[test]
    fn the_terms_add_with_their_correlation_to_the_total() {
        let both = copies(&[-2e-3, 1e-3, 0.5e-3, 3e-3], &[0.665, 0.668, 0.667, 0.666]);
        let s = spread(&both, 1.2).unwrap();
        let sum =
            (s.offset.powi(2) + s.divider.powi(2) + 2.0 * s.correlation * s.offset * s.divider)
                .sqrt();
        assert!((sum - s.total).abs() < 1e-6 * s.total, "{s:?}");
        assert!(s.correlation < 0.0 && s.correlation > -1.0, "{s:?}");
        // the same copies in the opposite order give the same spread
        let reversed: Vec<_> = both.iter().rev().cloned().collect();
        let r = spread(&reversed, 1.2).unwrap();
        assert!((r.total - s.total).abs() < 1e-9 && (r.correlation - s.correlation).abs() < 1e-9);
    }

    #[test]
    fn too_few_copies_or_a_copy_without_a_ratio_fails() {
        assert!(spread(&[(1.8, 1.2), (1.8, 1.2)], 1.2).is_err());
        assert!(spread(&[(1.8, 1.2), (0.0, 1.2), (1.8, 1.2)], 1.2).is_err());
        assert!(spread(&[(1.8, 1.2), (1.8, f64::NAN), (1.8, 1.2)], 1.2).is_err());
    }
}
