use super::SizeError;
use super::context::{Context, NMOS, PMOS};
use super::measure::{BiasPoint, Capacitance, PointValues};
use super::parts::{Sized, bias_current};
use crate::tables::corners::Corner;
use std::f64::consts::PI;

/// the loop's operating point as the tables predict it
#[derive(Clone, Debug, PartialEq)]
pub struct Op {
    pub vin: f64,
    pub load_ohm: Option<f64>,
    pub vout: f64,
    pub i_pass: f64,
    pub vsg_pass: f64,
    pub gm_pass: f64,
    pub gds_pass: f64,
    pub i_md: f64,
    pub gm_md: f64,
    /// the conductance of PG: MD's diode and the output conductances of MD and M5
    pub g_pg: f64,
    pub vgs5: f64,
    pub gm5: f64,
    pub v_rest: f64,
    pub gm1: f64,
    pub gm_id_pair: f64,
    pub gm_id_mirror: f64,
    pub gm_id_sink: f64,
    /// transconductances of the PMOS mirror diodes and the NMOS sink diode
    pub gm_mirror: f64,
    pub gm_sink: f64,
    pub gds_out: f64,
    pub a1: f64,
    pub i_b: f64,
    /// the NMOS diode on NB: the bias current and the start-up resistor's
    pub i_nb: f64,
    pub i_tail: f64,
    pub iq: f64,
    pub r_div: f64,
    pub r_upper: f64,
    /// node voltages for the starting point of a run: tail, mirror diodes, NB and PB
    pub v_tail: f64,
    pub vsg_mirror: f64,
    pub v_nb: f64,
    pub vsg_pb: f64,
}

/// bias points with their measured values
#[derive(Clone, Debug, Default)]
pub struct Points {
    pub points: Vec<(BiasPoint, PointValues, String)>,
}

impl Points {
    fn find(
        &self,
        corner: &str,
        vin: f64,
        loaded: bool,
        device: &str,
    ) -> Option<(PointValues, String)> {
        self.points
            .iter()
            .find(|(p, _, _)| {
                p.corner == corner
                    && (p.vin - vin).abs() < 1e-9
                    && p.loaded == loaded
                    && p.device == device
            })
            .map(|(_, v, run)| (*v, run.clone()))
    }
}

/// the operating point, with the three output conductances from bias-point runs where `points` holds them
pub fn op(
    ctx: &Context,
    s: &Sized,
    corner: &Corner,
    vin: f64,
    load_ohm: Option<f64>,
) -> Result<Op, SizeError> {
    op_with(ctx, s, corner, vin, load_ohm, None).map(|(op, _)| op)
}

/// the operating point and the bias points it rests on
pub fn op_with(
    ctx: &Context,
    s: &Sized,
    corner: &Corner,
    vin: f64,
    load_ohm: Option<f64>,
    points: Option<&Points>,
) -> Result<(Op, Vec<BiasPoint>), SizeError> {
    let mut bias_points = Vec::new();
    let vref = ctx.choices.vref_v;
    let beta = s.divider.beta();
    let segment = ctx.segment_ohm(
        &ctx.choices.divider.device,
        corner,
        s.divider.segment.width_um,
        s.divider.segment.length_um,
    )?;
    let r_div = segment * s.divider.segment.count as f64;
    let r_upper = segment * s.divider.upper as f64;

    let loaded = load_ohm.is_some();
    let mut missing: Vec<String> = Vec::new();
    let mut point = |device: &str,
                     kind: &'static str,
                     geometry: crate::size::context::Geometry,
                     vgs: f64,
                     vds: f64| {
        bias_points.push(BiasPoint {
            corner: corner.name.clone(),
            vin,
            loaded,
            device: device.into(),
            kind,
            geometry,
            vgs,
            vds,
        });
        // with the runs at hand, a point that none of them holds is an error, never a fallback to the tables
        match points.map(|p| p.find(&corner.name, vin, loaded, device)) {
            Some(Some((v, _))) => Some(v),
            Some(None) => {
                missing.push(device.to_string());
                None
            }
            None => None,
        }
    };
    // the current of `copy` over that of `reference` where both were run, else one
    let ratio = |copy: Option<PointValues>, reference: Option<PointValues>| match (copy, reference)
    {
        (Some(c), Some(r)) if c.id > 0.0 && r.id > 0.0 => c.id / r.id,
        _ => 1.0,
    };

    // the bias cell: mpr carries VREF/RB from the amplifier's output PB, mpn copies it at its own drain
    // voltage, and rstart adds to the NB diode
    let i_b = bias_current(ctx, &s.bias, corner)?;
    let vsg_pb = ctx
        .carrying(PMOS, corner, &s.bias.reference, 0.0, i_b, vin - vref)?
        .vgs;
    let start = ctx.segment_ohm(
        &ctx.choices.bias.start_device,
        corner,
        s.bias.start.width_um,
        s.bias.start.length_um,
    )? * s.bias.start.count as f64;
    let mut v_nb = 0.8;
    for _ in 0..4 {
        let i_nb = i_b + (vin - v_nb) / start;
        v_nb = ctx
            .carrying(NMOS, corner, &s.bias.diode, 0.0, i_nb, v_nb)?
            .vgs;
    }
    let reference = point("mpr", PMOS, s.bias.reference, vsg_pb, vin - vref);
    let copy = point("mpn", PMOS, s.bias.reference, vsg_pb, vin - v_nb);
    let i_copy = i_b * ratio(copy, reference);
    let i_start = (vin - v_nb) / start;
    let i_nb = i_copy + i_start;
    let i_tail = i_nb * s.tail.fingers as f64 / s.bias.diode.fingers as f64;
    let i_amplifier = i_nb * s.bias.amplifier_tail.fingers as f64 / s.bias.diode.fingers as f64;
    let half = i_tail / 2.0;

    // the first stage at balance
    let mut vsg_m = 1.0;
    for _ in 0..4 {
        vsg_m = ctx.carrying(PMOS, corner, &s.mirror, 0.0, half, vsg_m)?.vgs;
    }
    let mut tail = 0.3;
    let mut pair = None;
    for _ in 0..6 {
        let p = ctx.carrying(
            NMOS,
            corner,
            &s.pair,
            tail,
            half,
            (vin - vsg_m - tail).max(0.1),
        )?;
        tail = (vref - p.vgs).max(0.0);
        pair = Some(p);
    }
    let pair = pair.unwrap();
    let mut v_rest = 0.8;
    for _ in 0..4 {
        v_rest = ctx.carrying(NMOS, corner, &s.sink, 0.0, half, v_rest)?.vgs;
    }
    let diode = point("mdref", PMOS, s.mirror, vsg_m, vsg_m);
    let to_nm = point("mofb", PMOS, s.mirror, vsg_m, vin - v_rest);
    let i_nm = half * ratio(to_nm, diode);

    let mut vout = vref / beta;
    let mut result = None;
    for round in 0..4 {
        let last = round == 3;
        let i_load = load_ohm.map_or(0.0, |r| vout / r);
        let i_pass = i_load + vout / r_div;
        let pass = ctx.carrying(PMOS, corner, &s.pass, 0.0, i_pass, vin - vout)?;
        let md_table = ctx.at(PMOS, corner, &s.md, 0.0, pass.vgs, pass.vgs)?;

        // MD against the pass device at their own drain voltages, where the run holds both
        let (md_point, pass_point) = if last {
            (
                point("md", PMOS, s.md, pass.vgs, pass.vgs),
                point("mpass", PMOS, s.pass, pass.vgs, vin - vout),
            )
        } else {
            (None, None)
        };
        let i_md = match (md_point, pass_point) {
            (Some(m), Some(p)) if m.id > 0.0 && p.id > 0.0 => i_pass * m.id / p.id,
            _ => md_table.id,
        };
        let m5 = ctx.carrying(NMOS, corner, &s.m5, 0.0, i_md, vin - pass.vgs)?;
        let m5_point = if last {
            point("m5", NMOS, s.m5, m5.vgs, vin - pass.vgs)
        } else {
            None
        };
        // a measured conductance, scaled to the current that the loop forces through the device
        let scaled = |value: Option<PointValues>, current: f64, table: f64| -> f64 {
            match value {
                Some(v) if v.id > 0.0 => v.gds * current / v.id,
                _ => table,
            }
        };
        // a transconductance from its bias point, carried to the device's current in the loop along gm ~ I^x,
        // with x from 1/2 in strong inversion (gm/ID under 8) to 1 in weak inversion (over 20)
        let transconductance = |value: Option<PointValues>, current: f64, table: f64| -> f64 {
            match value {
                Some(v) if v.id > 0.0 && v.gm > 0.0 => {
                    let x = 0.5 + 0.5 * ((v.gm / v.id - 8.0) / 12.0).clamp(0.0, 1.0);
                    v.gm * (current / v.id).powf(x)
                }
                _ => table,
            }
        };
        let gm_md = transconductance(md_point, i_md, md_table.values.gm_id * i_md);
        let gm5 = transconductance(m5_point, i_md, m5.gm);
        // PG sees MD's diode and the output conductances of MD and M5, which is large at 5.5 V
        let g_pg = gm_md + scaled(md_point, i_md, 0.0) + scaled(m5_point, i_md, m5.gds);
        let gm_pass = transconductance(pass_point, i_pass, pass.gm);
        let p_out = ctx.at(PMOS, corner, &s.mirror, 0.0, vsg_m, vin - m5.vgs)?;
        let n_out = ctx.at(NMOS, corner, &s.sink, 0.0, v_rest, m5.vgs)?;
        let sink = ctx.at(NMOS, corner, &s.sink, 0.0, v_rest, v_rest)?;
        let (p_point, n_point) = if last {
            (
                point("moref", PMOS, s.mirror, vsg_m, vin - m5.vgs),
                point("msinko", NMOS, s.sink, v_rest, m5.vgs),
            )
        } else {
            (None, None)
        };
        let gds_out = scaled(p_point, half, p_out.gds * half / p_out.id)
            + scaled(n_point, half, n_out.gds * half / n_out.id);
        let gds_pass = scaled(pass_point, i_pass, pass.gds);
        // each side's signal reaches OUT through its mirrors, whose gains are their output's gm over their diode's
        let gain = |out: Option<PointValues>, diode: Option<PointValues>| match (out, diode) {
            (Some(o), Some(d)) if d.gm > 0.0 => o.gm / d.gm,
            _ => 1.0,
        };
        let sink_diode = if last {
            point("msinkd", NMOS, s.sink, v_rest, v_rest)
        } else {
            None
        };
        let mirrors = if last {
            let ref_side = gain(p_point, diode);
            let fb_side = gain(to_nm, diode) * gain(n_point, sink_diode);
            0.5 * (ref_side + fb_side)
        } else {
            1.0
        };
        let gm1 = pair.values.gm_id * half;
        let a1 = gm1 * mirrors / gds_out;
        // OUT balances the REF side's copy against the FB side's copy through two mirrors; with every
        // device run at its own drain voltage the balance gives the input offset, else the gain does
        let vid = match (p_point, n_point, to_nm, sink_diode) {
            (Some(p), Some(n), Some(f), Some(d)) if p.id > 0.0 && d.id > 0.0 => {
                let r = f.id * n.id / (d.id * p.id);
                (r - 1.0) / (r + 1.0) * 2.0 * half / gm1
            }
            _ => (m5.vgs - v_rest) / a1,
        };
        vout = (vref - vid) / beta;
        let iq = i_pass + i_md + 3.0 * half + i_nm + i_b + i_copy + i_amplifier + i_start;
        result = Some(Op {
            vin,
            load_ohm,
            vout,
            i_pass,
            vsg_pass: pass.vgs,
            gm_pass,
            gds_pass,
            i_md,
            gm_md,
            g_pg,
            vgs5: m5.vgs,
            gm5,
            v_rest,
            gm1,
            gm_id_pair: pair.values.gm_id,
            gm_id_mirror: p_out.values.gm_id,
            gm_id_sink: sink.values.gm_id,
            gm_mirror: p_out.values.gm_id * half,
            gm_sink: sink.values.gm_id * i_nm,
            gds_out,
            a1,
            i_b,
            i_nb,
            i_tail,
            iq,
            r_div,
            r_upper,
            v_tail: tail,
            vsg_mirror: vsg_m,
            v_nb,
            vsg_pb,
        });
    }
    if !missing.is_empty() {
        return Err(SizeError::new(format!(
            "no bias-point run holds {} at {}, {vin} V, {}",
            missing.join(", "),
            corner.name,
            if loaded { "full load" } else { "no load" }
        )));
    }
    Ok((result.unwrap(), bias_points))
}

#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Complex {
    pub re: f64,
    pub im: f64,
}

impl Complex {
    pub fn new(re: f64, im: f64) -> Complex {
        Complex { re, im }
    }
    pub fn mul(self, o: Complex) -> Complex {
        Complex::new(
            self.re * o.re - self.im * o.im,
            self.re * o.im + self.im * o.re,
        )
    }
    pub fn div(self, o: Complex) -> Complex {
        let d = o.re * o.re + o.im * o.im;
        Complex::new(
            (self.re * o.re + self.im * o.im) / d,
            (self.im * o.re - self.re * o.im) / d,
        )
    }
    pub fn abs(self) -> f64 {
        self.re.hypot(self.im)
    }
    pub fn arg_deg(self) -> f64 {
        self.im.atan2(self.re).to_degrees()
    }
}

/// the small-signal loop around an operating point
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Loop {
    pub beta: f64,
    pub c1: f64,
    pub c_gate: f64,
    pub a1: f64,
    /// first-stage pole and gate pole, in Hz
    pub p1: f64,
    pub pg: f64,
    pub gm5_over_gmd: f64,
    pub gm_pass: f64,
    /// conductance on VOUT besides the capacitor: load, pass device and divider
    pub g_out: f64,
    pub c_out: f64,
    pub esr: f64,
    /// the poles of the mirror diodes DREF, DFB and NM, in Hz; half the signal passes DREF, the other half DFB and NM
    pub mirrors: Option<(f64, f64, f64)>,
    /// the divider as upper and lower resistance, CFF and the rest of FB's capacitance
    pub feedback: Option<(f64, f64, f64, f64)>,
}

impl Loop {
    /// the loop with each node capacitance read at its own pole
    /// `c_ff_run` is the CFF of the runs that measured the capacitances, which FB's measured capacitance holds
    pub fn from(
        op: &Op,
        beta: f64,
        caps: &[Capacitance],
        c_ff_run: f64,
        c_out: f64,
        esr: f64,
        c_ff: Option<f64>,
    ) -> Loop {
        let c1 = caps[0].at_pole(op.gds_out);
        let c_gate = caps[1].at_pole(op.g_pg);
        let mut l = Loop::new(op, beta, c1, c_gate, c_out, esr);
        let pole = |g: f64, c: &Capacitance| g / (2.0 * PI * c.at_pole(g));
        l.mirrors = Some((
            pole(op.gm_mirror, &caps[2]),
            pole(op.gm_mirror, &caps[3]),
            pole(op.gm_sink, &caps[4]),
        ));
        let r_lower = op.r_div - op.r_upper;
        let c_fb = (caps[5].at_pole(1.0 / op.r_upper + 1.0 / r_lower) - c_ff_run).max(0.0);
        l.feedback = Some((op.r_upper, r_lower, c_ff.unwrap_or(0.0), c_fb));
        l
    }

    pub fn new(op: &Op, beta: f64, c1: f64, c_gate: f64, c_out: f64, esr: f64) -> Loop {
        let g_out = op.load_ohm.map_or(0.0, |r| 1.0 / r) + op.gds_pass + 1.0 / op.r_div;
        Loop {
            beta,
            a1: op.a1,
            c1,
            c_gate,
            p1: op.gds_out / (2.0 * PI * c1),
            pg: op.g_pg / (2.0 * PI * c_gate),
            gm5_over_gmd: op.gm5 / op.g_pg,
            gm_pass: op.gm_pass,
            g_out,
            c_out,
            esr,
            mirrors: None,
            feedback: None,
        }
    }

    /// the loop gain at `f`, with phase as the sum of its factors' phases so that it does not wrap
    pub fn at(&self, f: f64) -> (f64, f64) {
        let pole = |p: f64| Complex::new(1.0, f / p);
        let mut magnitude = self.beta * self.a1 * self.gm5_over_gmd * self.gm_pass;
        let mut phase = 0.0;
        for p in [self.p1, self.pg] {
            magnitude /= pole(p).abs();
            phase -= pole(p).arg_deg();
        }
        if let Some((dref, dfb, nm)) = self.mirrors {
            let one = Complex::new(1.0, 0.0);
            let half = Complex::new(0.5, 0.0);
            let direct = half.div(pole(dref));
            let across = half.div(pole(dfb).mul(pole(nm)));
            let sum = Complex::new(direct.re + across.re, direct.im + across.im);
            magnitude *= sum.abs();
            phase += sum.div(one).arg_deg();
        }
        if let Some((upper, lower, c_ff, c_fb)) = self.feedback {
            // FB over VSENSE against its value at DC: (1/Ru + s Cff) / (1/Ru + 1/Rl + s (Cff + Cfb)) / beta
            let w = 2.0 * PI * f;
            let top = Complex::new(1.0 / upper, w * c_ff);
            let bottom = Complex::new(1.0 / upper + 1.0 / lower, w * (c_ff + c_fb));
            let ratio = top.div(bottom);
            magnitude *= ratio.abs() / self.beta;
            phase += ratio.arg_deg();
        }
        // output: g_out in parallel with ESR and C
        let z_cap = Complex::new(self.esr, -1.0 / (2.0 * PI * f * self.c_out));
        let y = Complex::new(self.g_out, 0.0).add_inverse(z_cap);
        let z = Complex::new(1.0, 0.0).div(y);
        magnitude *= z.abs();
        phase += z.arg_deg();
        (magnitude, phase)
    }

    pub fn dc_gain(&self) -> f64 {
        self.beta * self.a1 * self.gm5_over_gmd * self.gm_pass / self.g_out
    }

    /// the unity-gain frequency and the phase margin, from a sweep of 200 points a decade and a bisection
    pub fn crossing(&self) -> Result<(f64, f64), String> {
        let mut f0 = 0.01;
        if self.at(f0).0 <= 1.0 {
            return Err("the loop gain is below one at 0.01 Hz".into());
        }
        let step = 10f64.powf(1.0 / 200.0);
        while f0 < 1e10 {
            let f1 = f0 * step;
            if self.at(f1).0 <= 1.0 {
                let (mut a, mut b) = (f0, f1);
                for _ in 0..60 {
                    let m = (a * b).sqrt();
                    if self.at(m).0 > 1.0 {
                        a = m;
                    } else {
                        b = m;
                    }
                }
                let f = (a * b).sqrt();
                return Ok((f, 180.0 + self.at(f).1));
            }
            f0 = f1;
        }
        Err("the loop gain does not fall to one below 10 GHz".into())
    }
}

trait AddInverse {
    fn add_inverse(self, z: Complex) -> Complex;
}

impl AddInverse for Complex {
    /// self plus 1/z
    fn add_inverse(self, z: Complex) -> Complex {
        let inverse = Complex::new(1.0, 0.0).div(z);
        Complex::new(self.re + inverse.re, self.im + inverse.im)
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn single_pole() -> Loop {
        Loop {
            beta: 1.0,
            c1: 1e-13,
            c_gate: 1e-12,
            a1: 1.0,
            p1: 1e12,
            pg: 1e12,
            gm5_over_gmd: 1.0,
            gm_pass: 1e-3,
            g_out: 1e-6,
            c_out: 1e-9,
            esr: 0.0,
            mirrors: None,
            feedback: None,
        }
    }

    #[test]
    fn one_pole_crosses_at_gm_over_two_pi_c() {
        // T = gm / (g + s C): crossing near gm / (2 pi C) with 90 degrees of margin
        let (f, pm) = single_pole().crossing().unwrap();
        let expected = 1e-3 / (2.0 * PI * 1e-9);
        assert!((f / expected - 1.0).abs() < 1e-3, "{f} against {expected}");
        assert!((pm - 90.0).abs() < 0.5, "{pm}");
        assert!((single_pole().dc_gain() - 1000.0).abs() < 1e-9);
    }

    #[test]
    fn a_second_pole_at_the_crossing_takes_45_degrees() {
        let mut l = single_pole();
        let (f, _) = l.crossing().unwrap();
        l.p1 = f;
        let (f2, pm) = l.crossing().unwrap();
        assert!(f2 < f);
        assert!(pm > 45.0 && pm < 60.0, "{pm}");
        l.p1 = f / 100.0;
        let (_, pm) = l.crossing().unwrap();
        assert!(pm < 10.0, "{pm}");
    }
}
