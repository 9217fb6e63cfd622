use super::{SizeError, limits};
use super::context::{Context, Geometry, NMOS, PMOS, grid, grid_up, label};
use super::log::{Log, input};
use crate::device::{SizedCapacitor, SizedMos, SizedResistor, Sizes};
use crate::tables::corners::{Corner, Worst, pick};

/// a resistor of identical straight segments
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Segments {
    pub width_um: f64,
    pub length_um: f64,
    pub count: u32,
}

#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Divider {
    pub segment: Segments,
    pub upper: u32,
    pub lower: u32,
}

impl Divider {
    pub fn beta(&self) -> f64 {
        self.lower as f64 / (self.upper + self.lower) as f64
    }
}

#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Bias {
    /// the PMOS device that feeds RB, and its copy to NB
    pub reference: Geometry,
    /// the bias amplifier's loads
    pub pmos: Geometry,
    /// the NMOS diode on NB
    pub diode: Geometry,
    pub amplifier_tail: Geometry,
    pub amplifier_pair: Geometry,
    pub resistor: Segments,
    pub start: Segments,
    /// square plate side of the capacitor on the amplifier's output PB
    pub compensation_um: f64,
}

/// every size of the loop
#[derive(Clone, Debug, PartialEq)]
pub struct Sized {
    pub pass: Geometry,
    pub md: Geometry,
    pub m5: Geometry,
    pub sink: Geometry,
    pub tail: Geometry,
    pub pair: Geometry,
    pub mirror: Geometry,
    pub bias: Bias,
    pub divider: Divider,
    /// square plate side of CFF
    pub cff_um: f64,
    /// the corner that decided the pass device
    pub pass_corner: String,
}

fn fingers_for(width_um: f64, max_finger_um: f64) -> (u32, f64) {
    let fingers = (width_um / max_finger_um - 1e-9).ceil().max(1.0) as u32;
    (fingers, grid_up(width_um / fingers as f64))
}

/// the pass device: width for twice the load current at dropout at the corner of least drive
pub fn pass(ctx: &Context, log: &mut Log) -> Result<(Geometry, String), SizeError> {
    let part = "pass device";
    let choice = &ctx.choices.pass;
    let spec = ctx.spec;
    let vdd = spec.at_one("dropout", "vdd")?;
    let iload = spec.at_one("dropout", "iload")?;
    let vout = spec.band_centre()?;
    let vsg = log.add(
        part,
        "VSG = VIN - V_gate,low",
        vec![
            input("VIN", vdd, "V", "spec: dropout at.vdd"),
            input(
                "V_gate,low",
                choice.gate_low_v,
                "V",
                "design: sizing.pass.gate_low_v",
            ),
        ],
        "VSG_pass,dropout",
        vdd - choice.gate_low_v,
        "V",
    );
    let vsd = vdd - vout;
    let unit = Geometry {
        finger_width_um: choice.finger_width_um,
        length_um: choice.length_um,
        fingers: 1,
    };

    let mut drive = Vec::new();
    let mut inputs = Vec::new();
    for corner in &spec.corners {
        let point = ctx.at(PMOS, corner, &unit, 0.0, vsg, vsd)?;
        let per_um = point.id / unit.width_um();
        inputs.push(input(
            &format!("ID/W at {}", corner.name),
            per_um * 1e6,
            "uA/um",
            format!(
                "{} at VSD {vsd:.2} V",
                ctx.tables_source(PMOS, corner, &unit)
            ),
        ));
        drive.push((corner.clone(), per_um));
    }
    let (weakest, least): (Corner, f64) = pick(&drive, Worst::Least)?.clone();
    log.add(
        part,
        "least ID/W over the corners at VSG_pass,dropout",
        inputs,
        "ID/W_pass,min",
        least * 1e6,
        "uA/um",
    );
    log.note(format!("{} gives the least drive", label(&weakest)));

    let width = log.add(
        part,
        "W = k ILOAD / (ID/W)",
        vec![
            input(
                "k",
                choice.width_factor,
                "",
                "design: sizing.pass.width_factor",
            ),
            input("ILOAD", iload * 1e3, "mA", "spec: dropout at.iload"),
            log.used("ID/W_pass,min").unwrap(),
        ],
        "W_pass,needed",
        choice.width_factor * iload / least,
        "um",
    );
    let (fingers, _) = fingers_for(width, choice.finger_width_um);
    let geometry = Geometry {
        finger_width_um: choice.finger_width_um,
        length_um: choice.length_um,
        fingers,
    };
    log.add(
        part,
        "fingers = ceil(W / W_finger)",
        vec![
            log.used("W_pass,needed").unwrap(),
            input(
                "W_finger",
                choice.finger_width_um,
                "um",
                "design: sizing.pass.finger_width_um",
            ),
        ],
        "fingers_pass",
        fingers as f64,
        "",
    );
    if geometry.width_um() > choice.max_width_um {
        return Err(SizeError::new(format!(
            "pass device: {:.0} um needed at corner {} is beyond the design's maximum of {} um",
            geometry.width_um(),
            weakest.name,
            choice.max_width_um
        )));
    }
    Ok((geometry, weakest.name.clone()))
}

/// MD at 1/N of the pass device, and M5 for the current of MD at dropout
pub fn second_stage(
    ctx: &Context,
    log: &mut Log,
    pass: &Geometry,
    pass_corner: &str,
) -> Result<(Geometry, Geometry), SizeError> {
    let part = "second stage";
    let choice = &ctx.choices.second_stage;
    let spec = ctx.spec;
    spec.corner(pass_corner)?;
    let md_finger = grid(pass.width_um() / choice.ratio / choice.md_fingers as f64);
    let md = Geometry {
        finger_width_um: md_finger,
        length_um: pass.length_um,
        fingers: choice.md_fingers,
    };
    log.add(
        part,
        "W_MD = W_pass / N",
        vec![
            input("W_pass", pass.width_um(), "um", "pass device"),
            input("N", choice.ratio, "", "design: sizing.second_stage.ratio"),
        ],
        "W_MD",
        md.width_um(),
        "um",
    );

    // M5 at its gm/ID target at full load at the typical corner
    let typical = ctx.typical()?;
    let iload = spec.at_one("dropout", "iload")?;
    let vout = spec.band_centre()?;
    let i_div = ctx.choices.divider.current_a;
    let p = ctx.carrying(PMOS, typical, pass, 0.0, iload + i_div, typical.vdd - vout)?;
    let p_md = ctx.at(PMOS, typical, &md, 0.0, p.vgs, p.vgs)?;
    let i_md = log.add(
        part,
        "I_MD = W_MD ID/W(VSG) where the pass device carries ILOAD + I_div",
        vec![
            input("ILOAD", iload * 1e3, "mA", "spec: dropout at.iload"),
            input(
                "I_div",
                i_div * 1e6,
                "uA",
                "design: sizing.divider.current_a",
            ),
            input("VSG", p.vgs, "V", ctx.tables_source(PMOS, typical, pass)),
            input(
                "ID/W",
                p_md.values.id_per_w * 1e6,
                "uA/um",
                ctx.tables_source(PMOS, typical, &md),
            ),
        ],
        "I_MD,full",
        p_md.id,
        "A",
    );
    let unit = Geometry {
        finger_width_um: choice.m5_max_finger_width_um,
        length_um: choice.m5_length_um,
        fingers: 1,
    };
    let (_, values) = ctx.at_gm_id(NMOS, typical, &unit, 0.0, choice.m5_gm_id)?;
    let width = log.add(
        part,
        "W_M5 = I_MD / (ID/W at gm/ID)",
        vec![
            log.used("I_MD,full").unwrap(),
            input(
                "gm/ID",
                choice.m5_gm_id,
                "1/V",
                "design: sizing.second_stage.m5_gm_id",
            ),
            input(
                "ID/W",
                values.id_per_w * 1e6,
                "uA/um",
                ctx.tables_source(NMOS, typical, &unit),
            ),
        ],
        "W_M5",
        i_md / values.id_per_w,
        "um",
    );
    let (fingers, finger) = fingers_for(width, choice.m5_max_finger_width_um);
    let m5 = Geometry {
        finger_width_um: finger,
        length_um: choice.m5_length_um,
        fingers,
    };

    // at dropout at every corner: the pass gate, the current of MD, and the gate of M5 against its saturation
    let vdd = spec.at_one("dropout", "vdd")?;
    let mut margins = Vec::new();
    let mut inputs = Vec::new();
    for c in &spec.corners {
        let p = ctx.carrying(PMOS, c, pass, 0.0, iload + i_div, vdd - vout)?;
        let p_md = ctx.at(PMOS, c, &md, 0.0, p.vgs, p.vgs)?;
        let vds = vdd - p.vgs;
        let p5 = ctx.carrying(NMOS, c, &m5, 0.0, p_md.id, vds)?;
        let margin = vds - (p5.vgs - p5.values.vth);
        inputs.push(input(
            &format!("VDS - (VGS - VT) of M5 at {}", c.name),
            margin,
            "V",
            format!(
                "pass gate {:.3} V, I_MD {:.3e} A, VGS {:.3} V; {}",
                vds,
                p_md.id,
                p5.vgs,
                ctx.tables_source(NMOS, c, &m5)
            ),
        ));
        margins.push((c.clone(), margin));
    }
    limits::m5_saturation(log, inputs, &margins)?;
    Ok((md, m5))
}

/// the currents of the bias cell and its devices
pub fn bias(ctx: &Context, log: &mut Log) -> Result<Bias, SizeError> {
    let part = "bias cell";
    let choice = &ctx.choices.bias;
    let typical = ctx.typical()?;
    let section = ctx.passives_of(typical)?;
    let r = ctx
        .passives
        .resistor(&section, typical.temp, &choice.device, choice.width_um)?;
    let ohms = log.add(
        part,
        "R_B = VREF / I_B",
        vec![
            input("VREF", ctx.choices.vref_v, "V", "design: sizing.vref_v"),
            input(
                "I_B",
                choice.current_a * 1e6,
                "uA",
                "design: sizing.bias.current_a",
            ),
        ],
        "R_B",
        ctx.choices.vref_v / choice.current_a,
        "Ohm",
    );
    let per = ohms / choice.segments as f64;
    let length = grid((per - 2.0 * r.end_ohm) * choice.width_um / r.sheet_ohm);
    log.add(
        part,
        "L_seg = (R_B / n - 2 R_end) W / R_sheet",
        vec![
            log.used("R_B").unwrap(),
            input(
                "n",
                choice.segments as f64,
                "",
                "design: sizing.bias.segments",
            ),
            input(
                "R_end",
                r.end_ohm,
                "Ohm",
                format!("tables: {} {section} {} C", choice.device, typical.temp),
            ),
            input("W", choice.width_um, "um", "design: sizing.bias.width_um"),
            input(
                "R_sheet",
                r.sheet_ohm,
                "Ohm/sq",
                format!("tables: {} {section} {} C", choice.device, typical.temp),
            ),
        ],
        "L_B,segment",
        length,
        "um",
    );
    let nmos = |fingers: u32| Geometry {
        finger_width_um: choice.nmos_finger_width_um,
        length_um: choice.nmos_length_um,
        fingers,
    };
    let pmos = Geometry {
        finger_width_um: choice.matched_finger_width_um,
        length_um: choice.pmos_length_um,
        fingers: choice.matched_fingers,
    };
    let reference = Geometry {
        finger_width_um: choice.matched_finger_width_um,
        length_um: choice.reference_length_um,
        fingers: choice.matched_fingers,
    };

    // the amplifier's output PB sits at VIN less the VSG of mpr; it must stay above the pair's tail
    let vdd = ctx.spec.at_one("dropout", "vdd")?;
    let mut gates = Vec::new();
    let mut inputs = Vec::new();
    for c in &ctx.spec.corners {
        let p = ctx.carrying(
            PMOS,
            c,
            &reference,
            0.0,
            choice.current_a,
            vdd - ctx.choices.vref_v,
        )?;
        inputs.push(input(
            &format!("VSG_pr at {}", c.name),
            p.vgs,
            "V",
            ctx.tables_source(PMOS, c, &reference),
        ));
        gates.push((c.clone(), p.vgs));
    }
    let (top, highest) = pick(&gates, Worst::Greatest)?.clone();
    let v_pb = log.add(
        part,
        "V_PB = VIN - VSG_pr(I_B), least",
        {
            inputs.push(input("VIN", vdd, "V", "spec: dropout at.vdd"));
            inputs
        },
        "V_PB,min",
        vdd - highest,
        "V",
    );
    log.note(format!("{} needs the largest VSG", label(&top)));
    if v_pb < choice.pb_low_v {
        return Err(SizeError::new(format!(
            "bias cell: PB falls to {v_pb:.3} V at corner {}, under the design's {} V",
            top.name, choice.pb_low_v
        )));
    }

    let start_section = ctx.passives_of(typical)?;
    let start = Segments {
        width_um: choice.start_width_um,
        length_um: choice.start_length_um,
        count: choice.start_segments,
    };
    let start_ohm = ctx.segment_ohm(
        &choice.start_device,
        typical,
        start.width_um,
        start.length_um,
    )? * start.count as f64;
    log.add(
        part,
        "R_start = n (R_sheet L / W + 2 R_end)",
        vec![
            input(
                "n",
                start.count as f64,
                "",
                "design: sizing.bias.start_segments",
            ),
            input(
                "L",
                start.length_um,
                "um",
                "design: sizing.bias.start_length_um",
            ),
            input(
                "W",
                start.width_um,
                "um",
                format!(
                    "design: sizing.bias.start_width_um, tables {} {start_section}",
                    choice.start_device
                ),
            ),
        ],
        "R_start",
        start_ohm,
        "Ohm",
    );
    Ok(Bias {
        reference,
        pmos,
        diode: nmos(1),
        amplifier_tail: nmos(choice.amplifier_tail_fingers),
        amplifier_pair: Geometry {
            finger_width_um: choice.matched_finger_width_um,
            length_um: choice.nmos_length_um,
            fingers: choice.matched_fingers,
        },
        resistor: Segments {
            width_um: choice.width_um,
            length_um: length,
            count: choice.segments,
        },
        start,
        compensation_um: 0.0,
    })
}

/// the capacitor on PB, the slow pole of the bias cell's loop: PB drives mpr, whose drain RB feeds the amplifier
pub fn bias_compensation(ctx: &Context, log: &mut Log, bias: &mut Bias) -> Result<(), SizeError> {
    let part = "bias cell";
    let choice = &ctx.choices.bias;
    let typical = ctx.typical()?;
    let i_b = bias_current(ctx, bias, typical)?;
    let half = i_b * bias.amplifier_tail.fingers as f64 / bias.diode.fingers as f64 / 2.0;
    let vref = ctx.choices.vref_v;
    let mut source = 0.0;
    let mut amplifier = ctx.carrying(NMOS, typical, &bias.amplifier_pair, source, half, 1.0)?;
    for _ in 0..4 {
        source = (vref - amplifier.vgs).max(0.0);
        amplifier = ctx.carrying(NMOS, typical, &bias.amplifier_pair, source, half, 1.0)?;
    }
    let reference = ctx.carrying(
        PMOS,
        typical,
        &bias.reference,
        0.0,
        i_b,
        typical.vdd - ctx.choices.vref_v,
    )?;
    let r_b = ctx.choices.vref_v / i_b;
    let c_pb = log.add(
        part,
        "C_PB = gm_amp gm_pr R_B / (2 pi f_B)",
        vec![
            input(
                "gm_amp",
                amplifier.gm * 1e6,
                "uS",
                format!(
                    "{} at its half of the amplifier's tail",
                    ctx.tables_source(NMOS, typical, &bias.amplifier_pair)
                ),
            ),
            input(
                "gm_pr",
                reference.gm * 1e6,
                "uS",
                ctx.tables_source(PMOS, typical, &bias.reference),
            ),
            input("R_B", r_b, "Ohm", "bias cell at the typical corner"),
            input(
                "f_B",
                choice.loop_frequency_hz,
                "Hz",
                "design: sizing.bias.loop_frequency_hz",
            ),
        ],
        "C_PB",
        amplifier.gm * reference.gm * r_b / (2.0 * std::f64::consts::PI * choice.loop_frequency_hz),
        "F",
    );
    let section = ctx.passives_of(typical)?;
    let mim = ctx.passives.mim(&section, typical.temp)?;
    let source = format!("tables: cap_mim_m3_1 {section} {} C", typical.temp);
    bias.compensation_um = log.add(
        part,
        "s = (-4 C_p + sqrt(16 C_p^2 + 4 C_a C_PB)) / (2 C_a)",
        vec![
            log.used("C_PB").unwrap(),
            input("C_a", mim.area_f_per_um2 * 1e15, "fF/um2", source.clone()),
            input("C_p", mim.perimeter_f_per_um * 1e15, "fF/um", source),
        ],
        "s_PB",
        grid_up(square_side(
            mim.area_f_per_um2,
            mim.perimeter_f_per_um,
            c_pb,
        )),
        "um",
    );
    Ok(())
}

/// the side of a square MIM plate of `farads`, from C = C_a s^2 + 4 C_p s
pub fn square_side(area: f64, perimeter: f64, farads: f64) -> f64 {
    (-4.0 * perimeter + (16.0 * perimeter * perimeter + 4.0 * area * farads).sqrt()) / (2.0 * area)
}

/// the bias current at a corner, from the resistor at that corner's passives
pub fn bias_current(ctx: &Context, bias: &Bias, corner: &Corner) -> Result<f64, SizeError> {
    let r = ctx.segment_ohm(
        &ctx.choices.bias.device,
        corner,
        bias.resistor.width_um,
        bias.resistor.length_um,
    )?;
    Ok(ctx.choices.vref_v / (r * bias.resistor.count as f64))
}

/// the current-mirror OTA: pair, mirror, sink mirror near the gate of M5, and the tail at the least headroom
#[allow(clippy::too_many_arguments)]
pub fn ota(
    ctx: &Context,
    log: &mut Log,
    bias: &mut Bias,
    m5: &Geometry,
    pair_fingers: u32,
    mirror_fingers: u32,
    rest_current: f64,
    rest_vds: f64,
) -> Result<(Geometry, Geometry, Geometry, Geometry), SizeError> {
    let part = "first stage";
    let choice = &ctx.choices.ota;
    let typical = ctx.typical()?;
    let i_b = bias_current(ctx, bias, typical)?;
    let i_tail = log.add(
        part,
        "I_tail = r I_B",
        vec![
            input("r", choice.tail_ratio, "", "design: sizing.ota.tail_ratio"),
            input("I_B", i_b * 1e6, "uA", "bias cell at the typical corner"),
        ],
        "I_tail",
        choice.tail_ratio * i_b,
        "A",
    );
    let half = i_tail / 2.0;
    let vref = ctx.choices.vref_v;

    // pair: gm/ID at the typical corner, area from the offset budget
    let sized = |length: f64,
                 device: &str,
                 gm_id: f64,
                 fingers: u32,
                 source_v: f64,
                 name: &str,
                 log: &mut Log|
     -> Result<Geometry, SizeError> {
        let unit = Geometry {
            finger_width_um: 4.0,
            length_um: length,
            fingers: 1,
        };
        let (_, values) = ctx.at_gm_id(device, typical, &unit, source_v, gm_id)?;
        let from_gm_id = half / values.id_per_w;
        let from_area = choice.min_area_um2 / length;
        let width = log.add(
            part,
            "W = max(I_half / (ID/W at gm/ID), A_min / L)",
            vec![
                input("I_half", half * 1e6, "uA", "I_tail / 2"),
                input(
                    "gm/ID",
                    gm_id,
                    "1/V",
                    format!("design: sizing.ota.{name}_gm_id"),
                ),
                input(
                    "ID/W",
                    values.id_per_w * 1e6,
                    "uA/um",
                    ctx.tables_source(device, typical, &unit),
                ),
                input(
                    "A_min",
                    choice.min_area_um2,
                    "um2",
                    "design: sizing.ota.min_area_um2",
                ),
                input(
                    "L",
                    length,
                    "um",
                    format!("design: sizing.ota.{name}_length_um"),
                ),
            ],
            &format!("W_{name}"),
            from_gm_id.max(from_area),
            "um",
        );
        let finger = grid_up(width / fingers as f64);
        if finger > choice.max_finger_width_um {
            return Err(SizeError::new(format!(
                "first stage: the {name}'s finger of {finger} um at corner {} is beyond the design's maximum of {} um",
                typical.name, choice.max_finger_width_um
            )));
        }
        Ok(Geometry {
            finger_width_um: finger,
            length_um: length,
            fingers,
        })
    };
    // the pair's source sits at VREF less its VGS at the gm/ID target
    let probe = Geometry {
        finger_width_um: 4.0,
        length_um: choice.pair_length_um,
        fingers: 1,
    };
    let mut source = 0.0;
    for _ in 0..4 {
        let (vgs, _) = ctx.at_gm_id(NMOS, typical, &probe, source, choice.pair_gm_id)?;
        source = (vref - vgs).max(0.0);
    }
    let pair = sized(
        choice.pair_length_um,
        NMOS,
        choice.pair_gm_id,
        pair_fingers,
        source,
        "pair",
        log,
    )?;
    let mirror = sized(
        choice.mirror_length_um,
        PMOS,
        choice.mirror_gm_id,
        mirror_fingers,
        0.0,
        "mirror",
        log,
    )?;

    // the tail node at every corner at the lowest input; the least sets the tail
    let vdd = ctx.spec.at_one("dropout", "vdd")?;
    let mut nodes = Vec::new();
    let mut inputs = Vec::new();
    for c in &ctx.spec.corners {
        let half_c = choice.tail_ratio * bias_current(ctx, bias, c)? / 2.0;
        let mut vsg_m = 1.0;
        for _ in 0..4 {
            vsg_m = ctx.carrying(PMOS, c, &mirror, 0.0, half_c, vsg_m)?.vgs;
        }
        let mut tail = source;
        for _ in 0..6 {
            let p = ctx.carrying(NMOS, c, &pair, tail, half_c, vdd - vsg_m - tail)?;
            tail = (vref - p.vgs).max(0.0);
        }
        inputs.push(input(
            &format!("V_TAIL at {}", c.name),
            tail,
            "V",
            ctx.tables_source(NMOS, c, &pair),
        ));
        nodes.push((c.clone(), tail));
    }
    let (lowest, v_tail) = pick(&nodes, Worst::Least)?.clone();
    log.add(
        part,
        "V_TAIL = VREF - VGS_pair(I_half, source at V_TAIL), least",
        inputs,
        "V_TAIL,min",
        v_tail,
        "V",
    );
    log.note(format!("{} leaves the least headroom", label(&lowest)));
    let vdsat = v_tail - choice.headroom_margin_v;
    if vdsat <= 0.0 {
        return Err(SizeError::new(format!(
            "first stage: the tail's headroom is short at corner {}: the tail node sits at {v_tail:.3} V, less {} V of margin",
            lowest.name, choice.headroom_margin_v
        )));
    }
    let gm_id_tail = log.add(
        part,
        "gm/ID_tail = 2 / (V_TAIL,min - margin)",
        vec![
            log.used("V_TAIL,min").unwrap(),
            input(
                "margin",
                choice.headroom_margin_v,
                "V",
                "design: sizing.ota.headroom_margin_v",
            ),
        ],
        "gm/ID_tail",
        2.0 / vdsat,
        "1/V",
    );
    let unit = Geometry {
        finger_width_um: ctx.choices.bias.nmos_finger_width_um,
        length_um: choice.tail_length_um,
        fingers: 1,
    };
    let (_, values) = ctx
        .at_gm_id(NMOS, &lowest, &unit, 0.0, gm_id_tail)
        .map_err(|e| {
            SizeError::new(format!(
                "first stage: the tail's headroom is short at corner {}: {e}",
                lowest.name
            ))
        })?;
    let per_finger = values.id_per_w * unit.finger_width_um;
    let i_tail_low = choice.tail_ratio * bias_current(ctx, bias, &lowest)?;
    let diode_fingers = log.add(
        part,
        "fingers of the NB diode = ceil(I_B / (ID/W W_finger))",
        vec![
            input(
                "I_B",
                i_tail_low / choice.tail_ratio * 1e6,
                "uA",
                format!("bias cell at {}", lowest.name),
            ),
            input(
                "ID/W",
                values.id_per_w * 1e6,
                "uA/um",
                ctx.tables_source(NMOS, &lowest, &unit),
            ),
            input(
                "W_finger",
                unit.finger_width_um,
                "um",
                "design: sizing.bias.nmos_finger_width_um",
            ),
        ],
        "fingers_NB",
        (i_tail_low / choice.tail_ratio / per_finger)
            .ceil()
            .max(1.0),
        "",
    ) as u32;
    bias.diode = Geometry {
        fingers: diode_fingers,
        ..unit
    };
    bias.amplifier_tail = Geometry {
        fingers: ctx.choices.bias.amplifier_tail_fingers,
        ..unit
    };
    let tail = Geometry {
        fingers: diode_fingers * choice.tail_ratio.round() as u32,
        ..unit
    };

    // sink mirror: its diode at I_half rests at the gate voltage that M5 needs at the rest load
    let p5 = ctx.carrying(NMOS, typical, m5, 0.0, rest_current, rest_vds)?;
    let unit = Geometry {
        finger_width_um: 4.0,
        length_um: choice.sink_length_um,
        fingers: 1,
    };
    let at_rest = ctx.at(NMOS, typical, &unit, 0.0, p5.vgs, p5.vgs)?;
    let width = log.add(
        part,
        "W_sink = I_half / (ID/W at VGS_M5(rest))",
        vec![
            input("I_half", half * 1e6, "uA", "I_tail / 2"),
            input(
                "VGS_M5(rest)",
                p5.vgs,
                "V",
                ctx.tables_source(NMOS, typical, m5),
            ),
            input(
                "ID/W",
                at_rest.values.id_per_w * 1e6,
                "uA/um",
                ctx.tables_source(NMOS, typical, &unit),
            ),
        ],
        "W_sink",
        half / at_rest.values.id_per_w,
        "um",
    );
    let fingers = choice.sink_fingers.max(1);
    let finger = grid_up(width / fingers as f64);
    let sink = Geometry {
        finger_width_um: finger,
        length_um: choice.sink_length_um,
        fingers,
    };
    Ok((pair, mirror, sink, tail))
}

/// the divider: identical segments, length from the measured sheet, area from the mismatch budget
pub fn divider(ctx: &Context, log: &mut Log) -> Result<Divider, SizeError> {
    let part = "divider";
    let choice = &ctx.choices.divider;
    let spec = ctx.spec;
    let typical = ctx.typical()?;
    let vout = spec.band_centre()?;
    let count = choice.upper_segments + choice.lower_segments;
    let beta = choice.lower_segments as f64 / count as f64;
    let ratio = ctx.choices.vref_v / beta;
    if (ratio - vout).abs() > 1e-3 {
        return Err(SizeError::new(format!(
            "divider: {} over {} segments gives {ratio:.4} V, not the band's centre {vout:.4} V",
            choice.lower_segments, count
        )));
    }
    let total = log.add(
        part,
        "R_total = VOUT / I_div",
        vec![
            input(
                "VOUT",
                vout,
                "V",
                "spec: centre of vout_low.min and vout_high.max",
            ),
            input(
                "I_div",
                choice.current_a * 1e6,
                "uA",
                "design: sizing.divider.current_a",
            ),
        ],
        "R_div",
        vout / choice.current_a,
        "Ohm",
    );
    let section = ctx.passives_of(typical)?;
    let r = ctx
        .passives
        .resistor(&section, typical.temp, &choice.device, choice.width_um)?;
    let source = format!(
        "tables: {} {section} {} C, W {} um",
        choice.device, typical.temp, choice.width_um
    );
    let length = log.add(
        part,
        "L_seg = (R_total / n - 2 R_end) W / R_sheet",
        vec![
            log.used("R_div").unwrap(),
            input("n", count as f64, "", "design: sizing.divider segments"),
            input("R_end", r.end_ohm, "Ohm", source.clone()),
            input(
                "W",
                choice.width_um,
                "um",
                "design: sizing.divider.width_um",
            ),
            input("R_sheet", r.sheet_ohm, "Ohm/sq", source),
        ],
        "L_div,segment",
        grid((total / count as f64 - 2.0 * r.end_ohm) * choice.width_um / r.sheet_ohm),
        "um",
    );
    let area = choice.width_um * length;
    if area < choice.min_segment_area_um2 {
        return Err(SizeError::new(format!(
            "divider: a segment of {area:.2} um2 at corner {} is under the design's {} um2",
            typical.name, choice.min_segment_area_um2
        )));
    }

    // VOUT = VREF (n_u + n_d) / n_d; each segment varies by sigma_r
    let fit = ctx.mismatch.get(&choice.device, "r")?;
    let sigma_r = fit.sigma(choice.width_um, length);
    let nu = choice.upper_segments as f64;
    let nd = choice.lower_segments as f64;
    let three_sigma = log.add(
        part,
        "3 sigma_VOUT = 3 VOUT sigma_r sqrt(n_u + n_u^2 / n_d) / (n_u + n_d)",
        vec![
            input(
                "A_r",
                fit.a * 100.0,
                "% um",
                format!("mismatch fit of {} ({})", choice.device, fit.run),
            ),
            input("W L", area, "um2", "segment"),
            input("sigma_r", sigma_r * 100.0, "%", "A_r / sqrt(W L)"),
            input("n_u", nu, "", "design: sizing.divider.upper_segments"),
            input("n_d", nd, "", "design: sizing.divider.lower_segments"),
        ],
        "3sigma_VOUT,divider",
        3.0 * vout * sigma_r * (nu + nu * nu / nd).sqrt() / (nu + nd) * 1e3,
        "mV",
    );
    if three_sigma > ctx.choices.divider_mismatch_mv {
        return Err(SizeError::new(format!(
            "divider: segments of {area:.2} um2 give {three_sigma:.2} mV at 3 sigma at corner {}, over the design's {} mV",
            typical.name, ctx.choices.divider_mismatch_mv
        )));
    }
    Ok(Divider {
        segment: Segments {
            width_um: choice.width_um,
            length_um: length,
            count,
        },
        upper: choice.upper_segments,
        lower: choice.lower_segments,
    })
}

/// the OTA's offset at VOUT, 3 sigma, from the pair and the three mirrors
pub fn offset(
    ctx: &Context,
    log: &mut Log,
    sized: &Sized,
    gm_id_pair: f64,
    gm_id_mirror: f64,
    gm_id_sink: f64,
) -> Result<f64, SizeError> {
    let part = "first stage";
    let n = ctx.mismatch.get(NMOS, "vth")?;
    let p = ctx.mismatch.get(PMOS, "vth")?;
    let s_pair = 2f64.sqrt() * n.sigma(sized.pair.width_um(), sized.pair.length_um);
    let s_mirror = 2f64.sqrt() * p.sigma(sized.mirror.width_um(), sized.mirror.length_um);
    let s_sink = 2f64.sqrt() * n.sigma(sized.sink.width_um(), sized.sink.length_um);
    let k_mirror = gm_id_mirror / gm_id_pair;
    let k_sink = gm_id_sink / gm_id_pair;
    let sigma_in =
        (s_pair.powi(2) + 2.0 * (k_mirror * s_mirror).powi(2) + (k_sink * s_sink).powi(2)).sqrt();
    let beta = sized.divider.beta();
    let value = log.add(
        part,
        "3 sigma_VOUT = 3 sqrt(s_pair^2 + 2 (k_p s_mirror)^2 + (k_n s_sink)^2) / beta",
        vec![
            input("A_n", n.a * 1e3, "mV um", format!("mismatch fit of {NMOS}")),
            input("A_p", p.a * 1e3, "mV um", format!("mismatch fit of {PMOS}")),
            input(
                "s_pair",
                s_pair * 1e3,
                "mV",
                "sqrt(2) A_n / sqrt(W L) of the pair",
            ),
            input(
                "s_mirror",
                s_mirror * 1e3,
                "mV",
                "sqrt(2) A_p / sqrt(W L) of each PMOS mirror",
            ),
            input(
                "s_sink",
                s_sink * 1e3,
                "mV",
                "sqrt(2) A_n / sqrt(W L) of the sink mirror",
            ),
            input(
                "k_p",
                k_mirror,
                "",
                "gm/ID of the mirror over that of the pair, typical corner",
            ),
            input(
                "k_n",
                k_sink,
                "",
                "gm/ID of the sink over that of the pair, typical corner",
            ),
            input("beta", beta, "", "divider"),
        ],
        "3sigma_VOUT,ota",
        3.0 * sigma_in / beta * 1e3,
        "mV",
    );
    if value > ctx.choices.ota_offset_mv {
        return Err(SizeError::new(format!(
            "first stage: the offset gives {value:.2} mV at VOUT at 3 sigma at the typical corner, over the design's {} mV",
            ctx.choices.ota_offset_mv
        )));
    }
    Ok(value)
}

/// CFF's plate: C = C_area s^2 + 4 C_perimeter s for a square of side s
pub fn cff(ctx: &Context, log: &mut Log, f_u: f64, divider: &Divider) -> Result<f64, SizeError> {
    let part = "CFF";
    let typical = ctx.typical()?;
    let upper = divider.upper as f64
        * ctx.segment_ohm(
            &ctx.choices.divider.device,
            typical,
            divider.segment.width_um,
            divider.segment.length_um,
        )?;
    let f_z = log.add(
        part,
        "f_z = f_u / k",
        vec![
            input(
                "f_u",
                f_u,
                "Hz",
                "loop model at the typical corner, 20 mA, nominal capacitor, without CFF",
            ),
            input(
                "k",
                ctx.choices.cff.zero_ratio,
                "",
                "design: sizing.cff.zero_ratio",
            ),
        ],
        "f_z",
        f_u / ctx.choices.cff.zero_ratio,
        "Hz",
    );
    let c = log.add(
        part,
        "C_FF = 1 / (2 pi R_upper f_z)",
        vec![
            input("R_upper", upper, "Ohm", "divider at the typical corner"),
            log.used("f_z").unwrap(),
        ],
        "C_FF",
        1.0 / (2.0 * std::f64::consts::PI * upper * f_z),
        "F",
    );
    let section = ctx.passives_of(typical)?;
    let mim = ctx.passives.mim(&section, typical.temp)?;
    let (a, p) = (mim.area_f_per_um2, mim.perimeter_f_per_um);
    let side = square_side(a, p, c);
    let source = format!("tables: cap_mim_m3_1 {section} {} C", typical.temp);
    Ok(log.add(
        part,
        "s = (-4 C_p + sqrt(16 C_p^2 + 4 C_a C_FF)) / (2 C_a)",
        vec![
            log.used("C_FF").unwrap(),
            input("C_a", a * 1e15, "fF/um2", source.clone()),
            input("C_p", p * 1e15, "fF/um", source),
        ],
        "s_CFF",
        grid_up(side),
        "um",
    ))
}

fn sized_mos(name: &str, kind: &str, g: &Geometry) -> SizedMos {
    SizedMos {
        name: name.into(),
        kind: kind.into(),
        finger_width_um: g.finger_width_um,
        length_um: g.length_um,
        fingers: g.fingers,
    }
}

fn sized_resistor(name: &str, device: &str, s: &Segments, tap: Option<u32>) -> SizedResistor {
    SizedResistor {
        name: name.into(),
        device: device.into(),
        width_um: s.width_um,
        length_um: s.length_um,
        segments: s.count,
        tap,
    }
}

impl Sized {
    /// the devices by the names that the netlists give them
    pub fn sizes(&self, choices: &super::choices::Choices) -> Sizes {
        let mut mos = vec![
            sized_mos("mpass", PMOS, &self.pass),
            sized_mos("md", PMOS, &self.md),
            sized_mos("m5", NMOS, &self.m5),
            sized_mos("msinkd", NMOS, &self.sink),
            sized_mos("msinko", NMOS, &self.sink),
            sized_mos("mtail", NMOS, &self.tail),
        ];
        for name in ["mref", "mfb"] {
            mos.push(sized_mos(name, NMOS, &self.pair));
        }
        for name in ["mdref", "mdfb", "moref", "mofb"] {
            mos.push(sized_mos(name, PMOS, &self.mirror));
        }
        for name in ["mpr", "mpn"] {
            mos.push(sized_mos(name, PMOS, &self.bias.reference));
        }
        for name in ["mla", "mlb"] {
            mos.push(sized_mos(name, PMOS, &self.bias.pmos));
        }
        mos.push(sized_mos("mnb", NMOS, &self.bias.diode));
        mos.push(sized_mos("mbt", NMOS, &self.bias.amplifier_tail));
        for name in ["mba", "mbb"] {
            mos.push(sized_mos(name, NMOS, &self.bias.amplifier_pair));
        }
        Sizes {
            mos,
            resistor: vec![
                sized_resistor(
                    "rdiv",
                    &choices.divider.device,
                    &self.divider.segment,
                    Some(self.divider.upper),
                ),
                sized_resistor("rb", &choices.bias.device, &self.bias.resistor, None),
                sized_resistor("rstart", &choices.bias.start_device, &self.bias.start, None),
            ],
            capacitor: vec![
                SizedCapacitor {
                    name: "cff".into(),
                    width_um: self.cff_um,
                    length_um: self.cff_um,
                },
                SizedCapacitor {
                    name: "cpb".into(),
                    width_um: self.bias.compensation_um,
                    length_um: self.bias.compensation_um,
                },
            ],
        }
    }
}
