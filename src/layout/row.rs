use super::geometry::{Cell, Label, Layer, Rect};
use super::mos::{self, Drawn, Finger, Island, Terminal};
use super::ring::{self, RingKind};
use super::rules::*;
use crate::design::RowSpec;
use crate::device::Mos;

/// width of a routing track on metal 1: one contact with its enclosure
pub fn track_width() -> i64 {
    MCON_SIZE.nm + 2 * MET1_MCON_ENCLOSURE.nm
}

/// centre-to-centre distance of routing tracks, with slack over the metal 1 spacing
pub fn track_pitch() -> i64 {
    track_width() + MET1_SPACE.nm + TRACK_SLACK
}

const TRACK_SLACK: i64 = 200;

/// clearance from the diffusion to the first track, above and below
const TRACK_GAP: i64 = 400;

/// clearance from the row's contents to the inner edge of its guard ring
const RING_GAP: i64 = 600;

/// a matched row as drawn, with every device of its netlist
pub struct Row {
    pub cell: Cell,
    pub devices: Vec<Mos>,
    pub ports: Vec<String>,
}

fn dummy_island(spec: &RowSpec, count: usize, name: &str) -> Island {
    Island {
        kind: spec.kind,
        width: spec.finger_width,
        length: spec.length,
        fingers: (0..count)
            .map(|_| Finger {
                gate: spec.rail.clone(),
                device: name.to_string(),
            })
            .collect(),
        regions: vec![spec.rail.clone(); count + 1],
    }
}

fn matched_island(spec: &RowSpec) -> Island {
    let source = spec.devices[0].1.source.clone();
    let mut fingers = Vec::new();
    let mut regions = vec![source.clone()];
    for &letter in &spec.pattern.units {
        let device = spec.device(letter).expect("pattern letters are checked against devices");
        for _ in 0..2 {
            fingers.push(Finger {
                gate: device.gate.clone(),
                device: device.name.clone(),
            });
        }
        regions.push(device.drain.clone());
        regions.push(source.clone());
    }
    Island {
        kind: spec.kind,
        width: spec.finger_width,
        length: spec.length,
        fingers,
        regions,
    }
}

fn dummy_device(spec: &RowSpec, name: &str, fingers: usize) -> Mos {
    Mos {
        name: name.to_string(),
        kind: spec.kind,
        finger_width: spec.finger_width,
        length: spec.length,
        fingers: fingers as u32,
        drain: spec.rail.clone(),
        gate: spec.rail.clone(),
        source: spec.rail.clone(),
        body: spec.rail.clone(),
        dummy: true,
    }
}

/// nets in order of first appearance, leaving out the rail
fn nets_of(terminals: &[Terminal], rail: &str) -> Vec<String> {
    let mut nets: Vec<String> = Vec::new();
    for t in terminals {
        if t.net != rail && !nets.contains(&t.net) {
            nets.push(t.net.clone());
        }
    }
    nets
}

/// a horizontal metal 1 track over the x positions it serves, with a contact at each
fn track(cell: &mut Cell, net: &str, y0: i64, xs: &[i64]) -> Rect {
    let half = MCON_SIZE.nm / 2;
    let reach = half + MET1_MCON_ENCLOSURE_END.nm;
    let x0 = xs.iter().min().unwrap() - reach;
    let x1 = xs.iter().max().unwrap() + reach;
    let rect = Rect::new(x0, y0, x1, y0 + track_width());
    cell.add_net(Layer::Met1, rect, net);
    let yc = y0 + MET1_MCON_ENCLOSURE.nm;
    for &x in xs {
        cell.add_net(Layer::Mcon, Rect::new(x - half, yc, x + half, yc + MCON_SIZE.nm), net);
    }
    rect
}

/// a vertical local-interconnect wire of contact width
fn wire(cell: &mut Cell, net: &str, x: i64, ya: i64, yb: i64) {
    let half = LI_WIDTH.nm.max(MCON_SIZE.nm) / 2;
    cell.add_net(Layer::Li, Rect::new(x - half, ya, x + half, yb), net);
}

/// draws a common-centroid row with dummies at both ends, its tracks and its guard ring
pub fn draw(spec: &RowSpec) -> Row {
    let mut cell = Cell::new(&spec.cell);
    let islands = [
        dummy_island(spec, spec.pattern.left_dummies, "dummy_left"),
        matched_island(spec),
        dummy_island(spec, spec.pattern.right_dummies, "dummy_right"),
    ];
    let mut drawn: Vec<Drawn> = Vec::new();
    let mut x = 0;
    for island in &islands {
        let d = mos::draw(&mut cell, island, x);
        x = d.diffusion.x1 + DIFF_SPACE_HV.nm.max(POLY_DIFF_SPACE.nm + mos::end_region());
        drawn.push(d);
    }
    let diffusion = drawn.iter().map(|d| d.diffusion).reduce(|a, b| a.union(&b)).unwrap();
    mos::implants(&mut cell, spec.kind, diffusion);
    let regions: Vec<Terminal> = drawn.iter().flat_map(|d| d.regions.clone()).collect();
    let gates: Vec<Terminal> = drawn.iter().flat_map(|d| d.gates.clone()).collect();

    // tracks above for sources and drains, below for gates
    let top_nets = nets_of(&regions, &spec.rail);
    let bottom_nets = nets_of(&gates, &spec.rail);
    let jumpers: Vec<String> = top_nets.iter().filter(|n| bottom_nets.contains(n)).cloned().collect();
    let jumper_x = |net: &str| {
        let k = jumpers.iter().position(|n| n == net).unwrap() as i64;
        diffusion.x0 - RING_GAP - k * track_pitch()
    };
    let pitch = track_pitch();
    let top_base = spec.finger_width + TRACK_GAP;
    let bottom_base = mos::gate_landing_bottom() - TRACK_GAP - track_width();
    let mut labelled: Vec<(String, Rect)> = Vec::new();
    let mut top_tracks = Vec::new();
    for (k, net) in top_nets.iter().enumerate() {
        let y0 = top_base + k as i64 * pitch;
        let mut xs: Vec<i64> = regions.iter().filter(|t| &t.net == net).map(|t| t.x).collect();
        for t in regions.iter().filter(|t| &t.net == net) {
            wire(&mut cell, net, t.x, t.y - LI_LICON_ENCLOSURE_END.nm, y0 + track_width());
        }
        if jumpers.contains(net) {
            xs.push(jumper_x(net));
        }
        let rect = track(&mut cell, net, y0, &xs);
        labelled.push((net.clone(), rect));
        top_tracks.push((net.clone(), rect));
    }
    for (k, net) in bottom_nets.iter().enumerate() {
        let y0 = bottom_base - k as i64 * pitch;
        let mut xs: Vec<i64> = gates.iter().filter(|t| &t.net == net).map(|t| t.x).collect();
        for t in gates.iter().filter(|t| &t.net == net) {
            wire(&mut cell, net, t.x, y0, t.y);
        }
        if jumpers.contains(net) {
            let xj = jumper_x(net);
            xs.push(xj);
            let top = top_tracks.iter().find(|(n, _)| n == net).unwrap().1;
            wire(&mut cell, net, xj, y0, top.y1);
        }
        let rect = track(&mut cell, net, y0, &xs);
        if !labelled.iter().any(|(n, _)| n == net) {
            labelled.push((net.clone(), rect));
        }
    }

    // guard ring, with the rail's straps and gates run into it
    let content = cell
        .bbox_of(&[
            Layer::Diff,
            Layer::Poly,
            Layer::Licon,
            Layer::Npc,
            Layer::Li,
            Layer::Mcon,
            Layer::Met1,
            Layer::Nsdm,
            Layer::Psdm,
            Layer::Hvntm,
        ])
        .unwrap();
    let inner = content.grow(RING_GAP);
    let kind = if spec.kind.is_p() { RingKind::Ntap } else { RingKind::Ptap };
    let outer = ring::draw(&mut cell, kind, inner, &spec.rail);
    let middle = ring::ring_width() / 2;
    for t in regions.iter().filter(|t| t.net == spec.rail) {
        wire(&mut cell, &spec.rail, t.x, t.y - LI_LICON_ENCLOSURE_END.nm, inner.y1 + middle);
    }
    for t in gates.iter().filter(|t| t.net == spec.rail) {
        wire(&mut cell, &spec.rail, t.x, inner.y0 - middle, t.y);
    }
    let left_side = ring::sides(inner)[2];
    labelled.push((spec.rail.clone(), left_side));

    // well and high-voltage marker over the whole row
    if spec.kind.is_p() {
        cell.add(Layer::Nwell, outer.grow(NWELL_NTAP_ENCLOSURE_HV.nm));
        cell.add(Layer::Hvi, outer.grow(NWELL_NTAP_ENCLOSURE_HV.nm));
    } else {
        cell.add(Layer::Hvi, outer.grow(HVI_DIFF_ENCLOSURE.nm));
    }

    // port labels on metal 1
    for port in &spec.ports {
        if let Some((_, rect)) = labelled.iter().find(|(n, _)| n == port) {
            let (xc, yc) = rect.centre();
            let size = track_width();
            cell.labels.push(Label {
                layer: Layer::Met1,
                rect: Rect::centred(xc, yc, size, size),
                text: port.clone(),
            });
        }
    }

    let mut devices: Vec<Mos> = spec.devices.iter().map(|(_, m)| m.clone()).collect();
    devices.push(dummy_device(spec, "dummy_left", spec.pattern.left_dummies));
    devices.push(dummy_device(spec, "dummy_right", spec.pattern.right_dummies));
    cell.to_origin();
    Row {
        cell,
        devices,
        ports: spec.ports.clone(),
    }
}
