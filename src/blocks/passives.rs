use super::Views;
use crate::layout::capacitor::{self, CapacitorSpec};
use crate::layout::pattern::Pattern;
use crate::layout::resistor::{self, ArraySpec, Segment};
use crate::device::Sizes;
use crate::views::{lef, spice};

/// order of the divider's segments: U above FB, L below, D a dummy on GND
pub const DIVIDER_ORDER: &str = "D L U L L U L D";

fn nm(um: f64) -> i64 {
    (um * 1000.0).round() as i64
}

fn ports(list: &str) -> Vec<String> {
    list.split_whitespace().map(String::from).collect()
}

/// the divider rdiv from VSENSE through FB to GND, segment k between nodes k and k + 1
pub fn divider(sizes: &Sizes) -> Result<ArraySpec, String> {
    let sized = sizes.resistor("rdiv")?;
    let upper = sized.tap.unwrap_or(0);
    let count = sized.segments;
    if upper == 0 || upper >= count {
        return Err(format!(
            "the divider has {count} segments, so {upper} cannot lie above FB"
        ));
    }
    let node = |k: u32| {
        if k == 0 {
            "VSENSE".to_string()
        } else if k == upper {
            "FB".to_string()
        } else if k == count {
            "GND".to_string()
        } else {
            format!("D{k}")
        }
    };
    let segments = (0..count)
        .map(|k| {
            let letter = if k < upper { 'U' } else { 'L' };
            (
                letter,
                Segment {
                    name: format!("rdiv{k}"),
                    ends: [node(k), node(k + 1)],
                },
            )
        })
        .collect();
    Ok(ArraySpec {
        cell: "vreg_divider".into(),
        name: "rdiv".into(),
        device: sized.device.clone(),
        width: nm(sized.width_um),
        length: nm(sized.length_um),
        pattern: Pattern::parse(DIVIDER_ORDER)?,
        segments,
        rail: "GND".into(),
        ports: ports("VSENSE FB GND"),
    })
}

/// CFF across the divider's upper part, top plate on FB
pub fn cff(sizes: &Sizes) -> Result<CapacitorSpec, String> {
    capacitor_spec(sizes, "cff", "vreg_cff", "FB", "VSENSE", "VSENSE FB")
}

/// the bias cell's capacitor from PB to VIN, top plate on PB
pub fn cpb(sizes: &Sizes) -> Result<CapacitorSpec, String> {
    capacitor_spec(sizes, "cpb", "vreg_cpb", "PB", "VIN", "PB VIN")
}

/// one capacitor cell, with its ports in the order that vreg instantiates it
fn capacitor_spec(sizes: &Sizes, name: &str, cell: &str, top: &str, bottom: &str, order: &str) -> Result<CapacitorSpec, String> {
    let sized = sizes.capacitor(name)?;
    Ok(CapacitorSpec {
        cell: cell.into(),
        name: name.into(),
        width: nm(sized.width_um),
        length: nm(sized.length_um),
        top: top.into(),
        bottom: bottom.into(),
        ports: ports(order),
    })
}

/// the drawn divider, CFF and cpb with their netlists and LEF
pub fn views(sizes: &Sizes) -> Result<Vec<Views>, String> {
    let spec = divider(sizes)?;
    let array = resistor::draw(&spec)?;
    let mut lines = Vec::new();
    for device in &array.devices {
        if device.ends.iter().all(|n| *n == spec.rail) {
            lines.push("* dummy segment, every terminal on the rail".to_string());
        }
        lines.push(device.spice_line());
    }
    let divider = Views {
        name: spec.cell.clone(),
        netlist: spice::subckt_of_lines(&spec.cell, &array.ports, &lines),
        lef: Some(lef::text(
            &array.cell,
            &array.ports,
            std::slice::from_ref(&spec.rail),
        )?),
        cell: Some(array.cell),
    };

    let mut out = vec![divider];
    for spec in [cff(sizes)?, cpb(sizes)?] {
        let plates = capacitor::draw(&spec)?;
        let lines: Vec<String> = plates.devices.iter().map(|c| c.spice_line()).collect();
        out.push(Views {
            name: spec.cell.clone(),
            netlist: spice::subckt_of_lines(&spec.cell, &plates.ports, &lines),
            lef: Some(lef::text(&plates.cell, &plates.ports, &[])?),
            cell: Some(plates.cell),
        });
    }
    Ok(out)
}
