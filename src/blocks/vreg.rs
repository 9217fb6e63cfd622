use crate::device::{Mos, MosKind};
use crate::layout::geometry::{Cell, Layer, Rect};
use crate::layout::pass::{self, Pass};
use crate::layout::pattern::Pattern;
use crate::layout::resistor::{self, ArraySpec, Segment};
use crate::layout::ring;
use crate::layout::row::{self, Group, Row};
use crate::layout::rules::{MET1_VIA_ENCLOSURE_END, MET2_SPACE};
use crate::layout::stack::{self, Meeting};
use crate::device::Sizes;

/// a schematic-only cell: its ports and its device lines
#[derive(Clone, Debug)]
pub struct Schematic {
    pub name: String,
    pub ports: Vec<String>,
    pub lines: Vec<String>,
}

impl Schematic {
    pub fn netlist(&self) -> String {
        let mut text = format!(
            "* {}\n* written by pomgen from design/vreg.toml and views/vreg.sizes.toml; make views rewrites it\n",
            self.name
        );
        text.push_str(&format!(".subckt {} {}\n", self.name, self.ports.join(" ")));
        for line in &self.lines {
            text.push_str(line);
            text.push('\n');
        }
        text.push_str(&format!(".ends {}\n", self.name));
        text
    }
}

fn nm(um: f64) -> i64 {
    (um * 1000.0).round() as i64
}

fn kind(text: &str) -> Result<MosKind, String> {
    match text {
        "nfet_g5v0d10v5" => Ok(MosKind::Nfet5v),
        "pfet_g5v0d10v5" => Ok(MosKind::Pfet5v),
        _ => Err(format!("{text} is not a transistor that pomgen draws")),
    }
}

/// sized transistor `name` between drain, gate and source, body on `body`
fn mos_device(sizes: &Sizes, name: &str, [drain, gate, source, body]: [&str; 4]) -> Result<Mos, String> {
    let sized = sizes.mos(name)?;
    Ok(Mos {
        name: name.to_string(),
        kind: kind(&sized.kind)?,
        finger_width: nm(sized.finger_width_um),
        length: nm(sized.length_um),
        fingers: sized.fingers,
        drain: drain.into(),
        gate: gate.into(),
        source: source.into(),
        body: body.into(),
        dummy: false,
    })
}

/// the current in microamperes that vreg_pass's wiring is drawn for, the full load; the sizing fails if the
/// dropout row of signoff/vreg.limits.toml asks for more
const PASS_CURRENT_UA: i64 = 20_000;

/// the pass device as vreg_pass draws and lists it: drain VOUT, gate PG, source and body VIN
pub fn pass_device(sizes: &Sizes) -> Result<Mos, String> {
    mos_device(sizes, "mpass", ["VOUT", "PG", "VIN", "VIN"])
}

/// vreg_pass drawn at its sized values, with ports PG, VOUT and VIN
pub fn pass_cell(sizes: &Sizes) -> Result<Pass, String> {
    pass::draw("vreg_pass", &pass_device(sizes)?, PASS_CURRENT_UA)
}

fn ports(list: &str) -> Vec<String> {
    list.split_whitespace().map(String::from).collect()
}

/// the top cell vreg, which is not drawn yet
pub fn schematics(_sizes: &Sizes) -> Result<Vec<Schematic>, String> {
    let mut cells = Vec::new();

    cells.push(Schematic {
        name: "vreg".into(),
        ports: ports("VIN GND VREF VOUT VSENSE"),
        lines: [
            "xbias VIN VREF NB PB GND vreg_bias",
            "xcpb PB VIN vreg_cpb",
            "xpair VREF FB DREF DFB TAIL GND vreg_pair",
            "xmirror DREF DFB OUT NM VIN vreg_mirror",
            "xsink OUT NM TAIL NB GND vreg_sink",
            "xstage2 OUT PG VIN GND vreg_stage2",
            "xpass PG VOUT VIN vreg_pass",
            "xdivider VSENSE FB GND vreg_divider",
            "xcff VSENSE FB vreg_cff",
        ]
        .map(String::from)
        .to_vec(),
    });
    Ok(cells)
}

/// clearance between the outlines of an NMOS row and a PMOS row in one cell, over the well and marker spacings
const ROW_CLEARANCE: i64 = 2000;

/// the matched rows of one cell with the devices that the cell holds beside them
///
/// The sink mirror's cell also holds the first stage's tail, drawn in two rows of half its fingers
/// under the mirror; the three rings are on GND and share their facing sides.
pub fn complete(name: &str, mut rows: Vec<Row>, sizes: &Sizes) -> Result<Row, String> {
    match (name, rows.len()) {
        ("vreg_sink", 1) => sink(rows.remove(0), sizes),
        ("vreg_bias", _) => bias(rows, sizes),
        (_, 1) => Ok(rows.remove(0)),
        _ => Err(format!("{name}: pomgen does not know how to put {} rows in one cell", rows.len())),
    }
}

/// the sink mirror with the first stage's tail under it
fn sink(matched: Row, sizes: &Sizes) -> Result<Row, String> {
    let tail = mos_device(sizes, "mtail", ["TAIL", "NB", "GND", "GND"])?;
    if tail.fingers % 2 != 0 {
        return Err(format!("vreg_sink: the tail's {} fingers do not split into two rows", tail.fingers));
    }
    let half = Mos {
        fingers: tail.fingers / 2,
        ..tail.clone()
    };
    let tail_ports = ports("TAIL NB GND");
    let rows = [
        matched,
        row::draw_device("vreg_sink", &half, "GND", &tail_ports),
        row::draw_device("vreg_sink", &half, "GND", &tail_ports),
    ];
    let (mut cell, outlines) = stack::stack("vreg_sink", &rows, &[Meeting::SharedRing, Meeting::SharedRing]);
    for (k, net) in ["TAIL", "NB"].iter().enumerate() {
        let track = |row: usize| {
            stack::track_of(&cell, net, outlines[row]).ok_or_else(|| format!("vreg_sink: tail row {row} has no {net} track"))
        };
        let (upper, lower) = (track(1)?, track(2)?);
        let x0 = upper.x0.max(lower.x0);
        let x1 = upper.x1.min(lower.x1);
        let x = x0 + (x1 - x0) * (k as i64 + 1) / 3;
        stack::join_at(&mut cell, net, lower, x, upper, x);
    }
    let [matched, _, _] = rows;
    let mut devices = matched.devices;
    devices.push(tail);
    Ok(Row {
        cell,
        devices,
        ports: ports("OUT NM TAIL NB GND"),
        rails: matched.rails,
        groups: matched.groups,
        lines: Vec::new(),
    })
}

/// the drawn cells that hold no matched row
pub fn cells(sizes: &Sizes) -> Result<Vec<Row>, String> {
    Ok(vec![stage2(sizes)?])
}

/// M5 under its own ptap ring and MD under an ntap ring in the n-well above it, joined at PG on metal 2
fn stage2(sizes: &Sizes) -> Result<Row, String> {
    let m5 = mos_device(sizes, "m5", ["PG", "OUT", "GND", "GND"])?;
    let md = mos_device(sizes, "md", ["PG", "PG", "VIN", "VIN"])?;
    let rows = [
        row::draw_device("vreg_stage2", &md, "VIN", &ports("PG VIN")),
        row::draw_device("vreg_stage2", &m5, "GND", &ports("OUT PG GND")),
    ];
    let (mut cell, outlines) = stack::stack("vreg_stage2", &rows, &[Meeting::Apart(ROW_CLEARANCE)]);
    let track = |cell: &Cell, k: usize| {
        stack::track_of(cell, "PG", outlines[k]).ok_or_else(|| format!("vreg_stage2: row {k} has no PG track"))
    };
    let (upper, lower) = (track(&cell, 0)?, track(&cell, 1)?);
    stack::join(&mut cell, "PG", lower, upper);
    Ok(Row {
        cell,
        devices: vec![m5, md],
        ports: ports("OUT PG VIN GND"),
        rails: ports("VIN GND"),
        groups: Vec::new(),
        lines: Vec::new(),
    })
}

/// the row's dummies renamed after its group, so that the dummies of several rows in one cell keep names of their own
fn named_dummies(mut row: Row) -> Row {
    let group = row.groups[0].name.clone();
    let rename = |name: &str| format!("{group}_{name}");
    let dummies: Vec<String> = row.devices.iter().filter(|m| m.dummy).map(|m| m.name.clone()).collect();
    for device in row.devices.iter_mut().filter(|m| m.dummy) {
        device.name = rename(&device.name);
    }
    for shape in &mut row.cell.shapes {
        if let Some(device) = shape.device.as_mut().filter(|d| dummies.contains(d)) {
            *device = rename(device);
        }
    }
    for name in &mut row.groups[0].dummies {
        *name = rename(name);
    }
    row
}

/// the nets that join rows of the bias cell, and the rows (top to bottom) that each joins
const BIAS_SPINES: [(&str, &[usize]); 5] = [
    ("NB", &[0, 3, 4]),
    ("BT", &[2, 4]),
    ("PB", &[0, 1, 2]),
    ("RB", &[0, 2]),
    ("BA", &[1, 2]),
];

/// the bias cell's transistors: the reference mirror and the amplifier's loads in the n-well, under them the
/// amplifier's pair, the NB diode and the amplifier's tail
fn bias_transistors(rows: Vec<Row>, sizes: &Sizes) -> Result<(Cell, Vec<Rect>, Vec<Mos>, Vec<Group>), String> {
    let by_group = |group: &str| {
        rows.iter()
            .position(|r| r.groups.iter().any(|g| g.name == group))
            .map(|k| rows[k].clone())
            .ok_or_else(|| format!("vreg_bias: the design has no row {group}"))
    };
    let reference = named_dummies(by_group("reference")?);
    let load = named_dummies(by_group("load")?);
    let pair = named_dummies(by_group("pair")?);
    let mnb = mos_device(sizes, "mnb", ["NB", "NB", "GND", "GND"])?;
    let mbt = mos_device(sizes, "mbt", ["BT", "NB", "GND", "GND"])?;
    let stacked = [
        reference,
        load,
        pair,
        row::draw_device("vreg_bias", &mnb, "GND", &ports("NB GND")),
        row::draw_device("vreg_bias", &mbt, "GND", &ports("BT NB GND")),
    ];
    let meetings = [Meeting::SharedRing, Meeting::Apart(ROW_CLEARANCE), Meeting::SharedRing, Meeting::SharedRing];
    let (cell, outlines) = stack::stack("vreg_bias", &stacked, &meetings);
    let mut devices = Vec::new();
    let mut groups = Vec::new();
    for row in &stacked {
        devices.extend(row.devices.iter().cloned());
        groups.extend(row.groups.iter().cloned());
    }
    Ok((cell, outlines, devices, groups))
}

/// a resistor of the sizes as a string of segments from `from` to `to`, in order along the array
fn string_spec(sizes: &Sizes, name: &str, from: &str, to: &str) -> Result<ArraySpec, String> {
    let sized = sizes.resistor(name)?;
    let count = sized.segments;
    let node = |k: u32| {
        if k == 0 {
            from.to_string()
        } else if k == count {
            to.to_string()
        } else {
            format!("{}{k}", name.to_uppercase())
        }
    };
    let order = format!("D {}D", "A ".repeat(count as usize));
    Ok(ArraySpec {
        cell: "vreg_bias".into(),
        name: name.into(),
        device: sized.device.clone(),
        width: nm(sized.width_um),
        length: nm(sized.length_um),
        pattern: Pattern::parse(&order)?,
        segments: (0..count)
            .map(|k| {
                (
                    'A',
                    Segment {
                        name: format!("{name}{k}"),
                        ends: [node(k), node(k + 1)],
                    },
                )
            })
            .collect(),
        rail: "GND".into(),
        ports: {
            let mut list = vec![from.to_string()];
            for net in [to, "GND"] {
                if !list.iter().any(|p| p == net) {
                    list.push(net.to_string());
                }
            }
            list
        },
    })
}

/// the metal 1 shape of a net inside `within` that a via lands on best: the widest across, then the largest, ring sides left out
fn landing(cell: &Cell, net: &str, within: Rect, ring: Option<Rect>) -> Option<Rect> {
    cell.on(Layer::Met1)
        .filter(|s| s.net.as_deref() == Some(net) && within.contains(&s.rect))
        .map(|s| s.rect)
        .filter(|r| ring.is_none_or(|inner| inner.contains(r)))
        .max_by_key(|r| (r.width().min(r.height()), r.width() * r.height()))
}

/// clearance between the rows above and the resistor arrays below, which holds the metal 1 channel
const CHANNEL_GAP: i64 = 1000;

/// the bias cell: its transistors in rows, RB and rstart as arrays under them, and one metal 1 line a net in
/// the channel between, reached by metal 2 from above and below
fn bias(rows: Vec<Row>, sizes: &Sizes) -> Result<Row, String> {
    let (mut cell, outlines, devices, groups) = bias_transistors(rows, sizes)?;
    let mut lines = Vec::new();
    let mut arrays = Vec::new();
    for (name, from, to) in [("rb", "RB", "GND"), ("rstart", "VIN", "NB")] {
        let array = resistor::draw(&string_spec(sizes, name, from, to)?)?;
        for device in &array.devices {
            lines.push(device.spice_line());
        }
        arrays.push(array.cell);
    }

    let rows_bottom = cell.bbox().unwrap().y0;
    let channel = ["GND", "VIN", "NB", "RB"];
    let line_pitch = row::track_pitch();
    let line_y = |k: usize| rows_bottom - CHANNEL_GAP - (k as i64 + 1) * line_pitch;

    // rows that hold a net are joined by a vertical metal 2 wire at an x of its own, left to right in the order
    // of BIAS_SPINES; a net that the channel carries runs on down to its line
    let pitch = stack::spine_pitch();
    let interiors: Vec<Rect> = outlines
        .iter()
        .map(|o| stack::interior(&cell, *o).ok_or_else(|| "vreg_bias: a row has no ring".to_string()))
        .collect::<Result<_, _>>()?;
    let left = interiors.iter().map(|r| r.x0).max().unwrap() + pitch;
    let spine_x = |net: &str| BIAS_SPINES.iter().position(|(n, _)| *n == net).map(|k| left + k as i64 * pitch);
    for (k, (net, holders)) in BIAS_SPINES.iter().enumerate() {
        let x = left + k as i64 * pitch;
        let mut landings = Vec::new();
        for &row in *holders {
            if x + pitch > interiors[row].x1 {
                return Err(format!("vreg_bias: the wire of {net} at x = {x} nm lies outside row {row}"));
            }
            let track = stack::track_of(&cell, net, interiors[row])
                .ok_or_else(|| format!("vreg_bias: row {row} has no {net} track"))?;
            landings.push(track);
        }
        let down_to = channel.iter().position(|n| n == net).map(line_y);
        stack::spine(&mut cell, net, x, &landings, down_to);
    }

    // the ring nets, down from the lowest ring side of each to its line
    let gnd_ring = stack::ring_bottom(&cell, "GND", outlines[4]).ok_or("vreg_bias: the tail row has no GND ring")?;
    let vin_ring = stack::ring_bottom(&cell, "VIN", outlines[1]).ok_or("vreg_bias: the loads have no VIN ring")?;
    let ring_column = ring::ring_width() / 2;
    let from_rows: [(&str, i64); 4] = [
        ("GND", gnd_ring.x0 + ring_column),
        ("VIN", vin_ring.x1 - ring_column),
        ("NB", spine_x("NB").unwrap()),
        ("RB", spine_x("RB").unwrap()),
    ];
    for (net, x, side) in [("GND", from_rows[0].1, gnd_ring), ("VIN", from_rows[1].1, vin_ring)] {
        let k = channel.iter().position(|n| *n == net).unwrap();
        stack::spine(&mut cell, net, x, &[side], Some(line_y(k)));
    }

    // the arrays, side by side under the channel from the cell's left edge; a wire up from an array ends at
    // its own line, and the lines are ordered so that no such wire meets a wire down from the rows of
    // another net (checked below)
    let mut x = cell.bbox().unwrap().x0;
    let channel_bottom = line_y(channel.len() - 1) - line_pitch;
    let mut placed = Vec::new();
    for mut array in arrays {
        let bbox = array.bbox().unwrap();
        array.translate(x - bbox.x0, channel_bottom - CHANNEL_GAP - bbox.y1);
        let outline = array.bbox().unwrap();
        x = outline.x1 + ROW_CLEARANCE;
        cell.shapes.extend(array.shapes);
        cell.labels.extend(array.labels);
        placed.push(outline);
    }

    // the channel's lines, and the wires up to them from the arrays
    let down = [(0, "GND"), (0, "RB"), (1, "GND"), (1, "VIN"), (1, "NB")];
    let mut reach: Vec<(&str, i64, i64)> = from_rows.iter().map(|(n, x)| (*n, *x, *x)).collect();
    for (a, net) in down {
        let outline = placed[a];
        let inner = stack::interior(&cell, outline);
        let land = if net == "GND" {
            stack::ring_top(&cell, net, outline)
        } else {
            landing(&cell, net, outline, inner)
        }
        .ok_or_else(|| format!("vreg_bias: array {a} has no {net} on metal 1"))?;
        let k = channel.iter().position(|n| *n == net).unwrap();
        let x = land.centre().0;
        stack::spine(&mut cell, net, x, &[land], Some(line_y(k)));
        let entry = reach.iter_mut().find(|(n, _, _)| *n == net).unwrap();
        entry.1 = entry.1.min(x);
        entry.2 = entry.2.max(x);
    }
    for (net, x0, x1) in &reach {
        let k = channel.iter().position(|n| n == net).unwrap();
        let y = line_y(k);
        let half = row::track_width() / 2;
        let reach = stack::met2_width() / 2 + MET1_VIA_ENCLOSURE_END.nm;
        cell.add_net(Layer::Met1, Rect::new(x0 - reach, y - half, x1 + reach, y - half + row::track_width()), net);
    }

    crossings(&cell)?;

    let cell_ports = ports("VIN VREF NB PB GND");
    cell.labels.retain(|l| cell_ports.contains(&l.text));
    cell.to_origin();
    Ok(Row {
        cell,
        devices,
        ports: cell_ports,
        rails: ports("VIN GND"),
        groups,
        lines,
    })
}

/// fails where metal 2 of two nets overlaps or comes closer than its spacing
fn crossings(cell: &Cell) -> Result<(), String> {
    let wires: Vec<_> = cell.on(Layer::Met2).collect();
    for (k, a) in wires.iter().enumerate() {
        for b in &wires[k + 1..] {
            if a.net != b.net && a.rect.grow(MET2_SPACE.nm).intersection(&b.rect).is_some() {
                return Err(format!(
                    "{}: metal 2 of {} at {:?} meets metal 2 of {} at {:?}",
                    cell.name,
                    a.net.as_deref().unwrap_or("?"),
                    a.rect,
                    b.net.as_deref().unwrap_or("?"),
                    b.rect
                ));
            }
        }
    }
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;

    fn wires(gap: i64, other: &str) -> Cell {
        let mut cell = Cell::new("probe");
        cell.add_net(Layer::Met2, Rect::new(0, 0, 260, 5000), "NB");
        cell.add_net(Layer::Met2, Rect::new(260 + gap, 1000, 520 + gap, 3000), other);
        cell
    }

    #[test]
    fn metal2_of_two_nets_keeps_its_spacing() {
        crossings(&wires(MET2_SPACE.nm, "RB")).unwrap();
        let error = crossings(&wires(MET2_SPACE.nm - 5, "RB")).unwrap_err();
        assert!(error.contains("metal 2 of NB") && error.contains("metal 2 of RB"), "{error}");
        assert!(crossings(&wires(-100, "RB")).is_err());
        crossings(&wires(-100, "NB")).unwrap();
    }
}
