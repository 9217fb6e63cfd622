use super::TableError;
use super::mos::{Bias, Curve, MosTables, same};

/// a point of the tables; the section is exact, every other coordinate is interpolated
#[derive(Clone, Debug)]
pub struct Query {
    pub device: String,
    pub section: String,
    pub temp: f64,
    pub l_um: f64,
    pub w_um: f64,
    pub bias: Bias,
    pub vgs: f64,
}

/// what a point of the tables gives
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Values {
    /// drain current per micrometre of width, in A/um
    pub id_per_w: f64,
    pub gm_id: f64,
    pub gm_gds: f64,
    pub vth: f64,
    pub vt_cc: f64,
}

/// the two grid indices around `x` with the weight of the upper one; outside the grid is an error
pub fn bracket(axis: &[f64], x: f64, name: &str) -> Result<(usize, usize, f64), String> {
    let (first, last) = match (axis.first(), axis.last()) {
        (Some(&f), Some(&l)) => (f, l),
        _ => return Err(format!("the {name} axis is empty")),
    };
    if !x.is_finite() || (x < first && !same(x, first)) || (x > last && !same(x, last)) {
        return Err(format!(
            "{name} = {x} lies outside the swept {first} to {last}"
        ));
    }
    if axis.len() == 1 {
        return Ok((0, 0, 0.0));
    }
    for i in 0..axis.len() - 1 {
        if same(x, axis[i]) {
            return Ok((i, i, 0.0));
        }
        if x < axis[i + 1] && !same(x, axis[i + 1]) {
            return Ok((i, i + 1, (x - axis[i]) / (axis[i + 1] - axis[i])));
        }
    }
    let end = axis.len() - 1;
    Ok((end, end, 0.0))
}

fn axis(values: impl Iterator<Item = f64>) -> Vec<f64> {
    let mut list: Vec<f64> = Vec::new();
    for value in values {
        if !list.iter().any(|v| same(*v, value)) {
            list.push(value);
        }
    }
    list.sort_by(f64::total_cmp);
    list
}

/// the values of one curve at one gate voltage: the current on its logarithm, the rest linear
fn on_curve(curve: &Curve, vgs: f64) -> Result<Values, String> {
    let (i, j, t) = bracket(&curve.vgs, vgs, "VGS")?;
    let linear = |v: &[f64]| v[i] + t * (v[j] - v[i]);
    if curve.id[i] <= 0.0 || curve.id[j] <= 0.0 {
        return Err(format!(
            "the drain current is not positive at VGS = {vgs} V"
        ));
    }
    let id = (curve.id[i].ln() + t * (curve.id[j].ln() - curve.id[i].ln())).exp();
    let gm = linear(&curve.gm);
    let gds = linear(&curve.gds);
    if gds <= 0.0 {
        return Err(format!("gds is not positive at VGS = {vgs} V"));
    }
    Ok(Values {
        id_per_w: id / curve.w_um,
        gm_id: gm / id,
        gm_gds: gm / gds,
        vth: linear(&curve.vth),
        vt_cc: curve.vt_cc,
    })
}

fn blend(parts: &[(f64, Values)]) -> Values {
    let mut sum = Values {
        id_per_w: 0.0,
        gm_id: 0.0,
        gm_gds: 0.0,
        vth: 0.0,
        vt_cc: 0.0,
    };
    let mut log_id = 0.0;
    for (weight, v) in parts {
        log_id += weight * v.id_per_w.ln();
        sum.gm_id += weight * v.gm_id;
        sum.gm_gds += weight * v.gm_gds;
        sum.vth += weight * v.vth;
        sum.vt_cc += weight * v.vt_cc;
    }
    sum.id_per_w = log_id.exp();
    sum
}

/// the tables at `query`, interpolated over temperature, length, width and source voltage
pub fn at(tables: &MosTables, query: &Query) -> Result<Values, TableError> {
    let fail = |e: String| {
        TableError::new(format!(
            "{} in section {}: {e}",
            query.device, query.section
        ))
    };
    let temps = axis(
        tables
            .tables
            .iter()
            .filter(|t| t.device == query.device && t.section == query.section)
            .map(|t| t.temp),
    );
    let (t0, t1, wt) = bracket(&temps, query.temp, "temperature").map_err(fail)?;
    let mut parts = Vec::new();
    for (temp, weight_t) in [(temps[t0], 1.0 - wt), (temps[t1], wt)] {
        if weight_t == 0.0 {
            continue;
        }
        let table = tables.get(&query.device, &query.section, temp)?;
        let lengths = axis(table.curves.iter().map(|c| c.l_um));
        let widths = axis(table.curves.iter().map(|c| c.w_um));
        let sources = axis(
            table
                .curves
                .iter()
                .filter(|c| c.bias.tied == query.bias.tied)
                .map(|c| c.bias.source_v),
        );
        let (l0, l1, wl) = bracket(&lengths, query.l_um, "L").map_err(fail)?;
        let (w0, w1, ww) = bracket(&widths, query.w_um, "W").map_err(fail)?;
        let (s0, s1, ws) =
            bracket(&sources, query.bias.source_v, "source voltage").map_err(fail)?;
        for (l, weight_l) in [(lengths[l0], 1.0 - wl), (lengths[l1], wl)] {
            for (w, weight_w) in [(widths[w0], 1.0 - ww), (widths[w1], ww)] {
                for (s, weight_s) in [(sources[s0], 1.0 - ws), (sources[s1], ws)] {
                    let weight = weight_t * weight_l * weight_w * weight_s;
                    if weight == 0.0 {
                        continue;
                    }
                    let bias = Bias {
                        source_v: s,
                        tied: query.bias.tied,
                    };
                    let curve = table.curve(l, w, bias)?;
                    parts.push((weight, on_curve(curve, query.vgs).map_err(fail)?));
                }
            }
        }
    }
    Ok(blend(&parts))
}

/// what an inverse lookup solves for
#[derive(Clone, Copy, Debug)]
pub enum Target {
    /// drain current per micrometre of width, in A/um
    IdPerW(f64),
    /// gm/ID in 1/V, on the side of the curve above its weak-inversion plateau
    GmId(f64),
}

/// the gate voltage at which the tables give `target`, by bisection over the swept gate voltages
pub fn solve(tables: &MosTables, query: &Query, target: Target) -> Result<(f64, Values), TableError> {
    let table = tables
        .tables
        .iter()
        .find(|t| t.device == query.device && t.section == query.section);
    let (low, high) = match table.and_then(|t| t.curves.first()) {
        Some(curve) => (curve.vgs[0], *curve.vgs.last().unwrap()),
        None => (0.0, 5.0),
    };
    let value = |vgs: f64| -> Result<Values, TableError> {
        let mut q = query.clone();
        q.vgs = vgs;
        at(tables, &q)
    };
    // gm/ID rises to a plateau in weak inversion and falls above it; the search starts past the plateau
    let mut start = low + 0.05;
    if let Target::GmId(_) = target {
        let mut best = f64::MIN;
        let steps = 100;
        for k in 0..=steps {
            let vgs = low + 0.05 + (high - low - 0.05) * k as f64 / steps as f64;
            let v = value(vgs)?;
            if v.gm_id > best {
                best = v.gm_id;
                start = vgs;
            }
        }
    }
    // a rising function of the gate voltage: the current, or the overdrive that gm/ID falls with
    let rising = |v: &Values| match target {
        Target::IdPerW(x) => v.id_per_w.ln() - x.ln(),
        Target::GmId(x) => x - v.gm_id,
    };
    let (mut a, mut b) = (start, high);
    let (fa, fb) = (rising(&value(a)?), rising(&value(b)?));
    let wanted = match target {
        Target::IdPerW(x) => format!("ID/W = {x:e} A/um"),
        Target::GmId(x) => format!("gm/ID = {x} 1/V"),
    };
    if !(fa <= 0.0 && fb >= 0.0) {
        return Err(TableError::new(format!(
            "{} in section {} at {} C, L = {} um, W = {} um: {wanted} is not reached between VGS = {a:.3} and {b:.3} V",
            query.device, query.section, query.temp, query.l_um, query.w_um
        )));
    }
    for _ in 0..60 {
        let middle = 0.5 * (a + b);
        if rising(&value(middle)?) < 0.0 {
            a = middle;
        } else {
            b = middle;
        }
    }
    let vgs = 0.5 * (a + b);
    Ok((vgs, value(vgs)?))
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::tables::mos::MosTable;

    fn curve(l_um: f64, w_um: f64, source_v: f64, scale: f64) -> Curve {
        let vgs: Vec<f64> = (0..=50).map(|i| i as f64 * 0.1).collect();
        let id: Vec<f64> = vgs
            .iter()
            .map(|v| scale * w_um / l_um * 1e-9 * (4.0 * v).exp())
            .collect();
        Curve {
            l_um,
            w_um,
            bias: Bias {
                source_v,
                tied: false,
            },
            gm: id.iter().map(|i| 4.0 * i).collect(),
            gds: id.iter().map(|i| i / 50.0).collect(),
            gds_model: id.iter().map(|i| i / 50.0).collect(),
            vth: vgs.iter().map(|_| 0.8 + 0.1 * source_v).collect(),
            vt_cc: 0.9,
            vgs,
            id,
        }
    }

    fn tables() -> MosTables {
        let mut list = Vec::new();
        for (temp, scale) in [(-40.0, 1.0), (27.0, 2.0), (125.0, 4.0)] {
            let mut curves = Vec::new();
            for l in [0.5, 1.0] {
                for w in [1.0, 4.0] {
                    for s in [0.0, 1.2] {
                        curves.push(curve(l, w, s, scale));
                    }
                }
            }
            list.push(MosTable {
                device: "nfet_g5v0d10v5".into(),
                section: "tt".into(),
                temp,
                run: "test".into(),
                curves,
            });
        }
        MosTables { tables: list }
    }

    fn query() -> Query {
        Query {
            device: "nfet_g5v0d10v5".into(),
            section: "tt".into(),
            temp: 27.0,
            l_um: 1.0,
            w_um: 4.0,
            bias: Bias {
                source_v: 0.0,
                tied: false,
            },
            vgs: 1.0,
        }
    }

    #[test]
    fn grid_point_is_exact() {
        let v = at(&tables(), &query()).unwrap();
        let expected = 2.0 * 1e-9 * (4.0f64).exp();
        assert!((v.id_per_w / expected - 1.0).abs() < 1e-9, "{v:?}");
        assert!((v.gm_id - 4.0).abs() < 1e-9);
        assert!((v.gm_gds - 200.0).abs() < 1e-6);
    }

    #[test]
    fn between_points_is_interpolated() {
        let mut q = query();
        q.vgs = 1.05;
        q.bias.source_v = 0.6;
        let v = at(&tables(), &q).unwrap();
        let expected = 2.0 * 1e-9 * (4.2f64).exp();
        assert!((v.id_per_w / expected - 1.0).abs() < 1e-9, "{v:?}");
        assert!((v.vth - 0.86).abs() < 1e-9, "{v:?}");
        q.temp = -6.5;
        let v = at(&tables(), &q).unwrap();
        assert!(
            (v.id_per_w / (2f64.sqrt() * 1e-9 * (4.2f64).exp()) - 1.0).abs() < 1e-9,
            "{v:?}"
        );
    }

    #[test]
    fn just_past_each_end_fails() {
        let cases: [(&str, fn(&mut Query, bool)); 5] = [
            ("temperature", |q, high| {
                q.temp = if high { 125.001 } else { -40.001 }
            }),
            ("L", |q, high| q.l_um = if high { 1.001 } else { 0.499 }),
            ("W", |q, high| q.w_um = if high { 4.001 } else { 0.999 }),
            ("source voltage", |q, high| {
                q.bias.source_v = if high { 1.201 } else { -0.001 }
            }),
            ("VGS", |q, high| q.vgs = if high { 5.001 } else { -0.001 }),
        ];
        for (name, change) in cases {
            for high in [false, true] {
                let mut q = query();
                change(&mut q, high);
                let error = at(&tables(), &q).unwrap_err().to_string();
                assert!(
                    error.contains(&format!("{name} = ")) && error.contains("outside"),
                    "{name}: {error}"
                );
            }
        }
    }

    #[test]
    fn each_end_itself_is_inside() {
        let mut q = query();
        q.temp = 125.0;
        q.l_um = 0.5;
        q.w_um = 1.0;
        q.bias.source_v = 1.2;
        q.vgs = 5.0;
        assert!(at(&tables(), &q).is_ok());
        q.vgs = 0.0;
        assert!(at(&tables(), &q).is_ok());
    }

    #[test]
    fn missing_section_or_tied_curve_fails() {
        let mut q = query();
        q.section = "ss".into();
        assert!(at(&tables(), &q).is_err());
        let mut q = query();
        q.bias.tied = true;
        assert!(at(&tables(), &q).is_err());
    }

    #[test]
    fn solve_inverts_the_current_and_gm_id() {
        let q = query();
        let v = at(&tables(), &q).unwrap();
        let (vgs, _) = solve(&tables(), &q, Target::IdPerW(v.id_per_w)).unwrap();
        assert!((vgs - 1.0).abs() < 1e-6, "{vgs}");
        let mut low = q.clone();
        low.vgs = 0.0;
        assert!(solve(&tables(), &q, Target::IdPerW(1e3)).is_err());
        assert!(solve(&tables(), &low, Target::GmId(40.0)).is_err());
    }
}
