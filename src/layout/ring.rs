use super::geometry::{Cell, Layer, Rect};
use super::mos::{cuts, snap};
use super::rules::*;

/// what a guard ring is made of
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum RingKind {
    /// p+ tap to the substrate, around NMOS
    Ptap,
    /// n+ tap to the n-well, around PMOS
    Ntap,
}

/// width of the tap, local interconnect and metal 1 of a ring side
pub fn ring_width() -> i64 {
    let contacted = LICON_SIZE.nm + 2 * LICON_TAP_ENCLOSURE_END.nm;
    let grid = GRID * 2;
    ((contacted.max(TAP_WIDTH_HV.nm) + grid - 1) / grid) * grid
}

/// the four sides of a ring whose inner edge is `inner`: bottom, top, left, right
pub fn sides(inner: Rect) -> [Rect; 4] {
    sides_of_width(inner, ring_width())
}

fn sides_of_width(inner: Rect, w: i64) -> [Rect; 4] {
    let outer = inner.grow(w);
    [
        Rect::new(outer.x0, outer.y0, outer.x1, inner.y0),
        Rect::new(outer.x0, inner.y1, outer.x1, outer.y1),
        Rect::new(outer.x0, inner.y0, inner.x0, inner.y1),
        Rect::new(inner.x1, inner.y0, outer.x1, inner.y1),
    ]
}

/// draws a closed tap ring with its inner edge on `inner`, contacted to local interconnect and metal 1
pub fn draw(cell: &mut Cell, kind: RingKind, inner: Rect, net: &str) -> Rect {
    let w = ring_width();
    let outer = inner.grow(w);
    let implant = match kind {
        RingKind::Ptap => Layer::Psdm,
        RingKind::Ntap => Layer::Nsdm,
    };
    for (i, side) in sides(inner).iter().enumerate() {
        cell.add_net(Layer::Tap, *side, net);
        cell.add_net(Layer::Li, *side, net);
        cell.add_net(Layer::Met1, *side, net);
        let horizontal = i < 2;
        contacts(cell, *side, horizontal, Layer::Licon, LICON_SIZE.nm, LICON_SPACE.nm, LICON_TAP_ENCLOSURE_END.nm, net);
        contacts(cell, *side, horizontal, Layer::Mcon, MCON_SIZE.nm, MCON_SPACE.nm, MET1_MCON_ENCLOSURE_END.nm, net);
    }
    let band = IMPLANT_TAP_ENCLOSURE.nm;
    for side in sides_of_width(inner.grow(-band), w + 2 * band) {
        cell.add(implant, side);
    }
    outer
}

/// one line of cuts along the middle of a ring side
///
/// The vertical sides keep a cut's spacing clear of the corners, where the horizontal
/// sides' cuts sit.
#[allow(clippy::too_many_arguments)]
fn contacts(cell: &mut Cell, side: Rect, horizontal: bool, layer: Layer, size: i64, space: i64, margin: i64, net: &str) {
    let half = size / 2;
    if horizontal {
        let yc = snap(side.centre().1);
        for x in cuts(side.x0, side.x1, size, space, margin) {
            cell.add_net(layer, Rect::new(x, yc - half, x + size, yc - half + size), net);
        }
    } else {
        let xc = snap(side.centre().0);
        for y in cuts(side.y0, side.y1, size, space, space) {
            cell.add_net(layer, Rect::new(xc - half, y, xc - half + size, y + size), net);
        }
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn ring_is_closed() {
        let inner = Rect::new(0, 0, 10_000, 6_000);
        let [bottom, top, left, right] = sides(inner);
        assert_eq!(bottom.x0, left.x0);
        assert_eq!(bottom.x1, right.x1);
        assert_eq!(left.y0, bottom.y1);
        assert_eq!(left.y1, top.y0);
        assert_eq!(right.y1, top.y0);
        assert_eq!(top.x0, left.x0);
    }

    #[test]
    fn ring_holds_a_contact() {
        assert!(ring_width() >= LICON_SIZE.nm + 2 * LICON_TAP_ENCLOSURE_END.nm);
        assert!(ring_width() >= MCON_SIZE.nm + 2 * MET1_MCON_ENCLOSURE_END.nm);
    }
}
