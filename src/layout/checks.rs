use super::geometry::{Cell, Layer, Rect};
use super::rules::{HVI_DIFF_ENCLOSURE, HVNTM_NDIFF_ENCLOSURE, HVNTM_PTAP_SPACE, Rule};

/// squared distance between two rectangles, zero where they touch or overlap
fn distance_squared(a: &Rect, b: &Rect) -> i64 {
    let dx = (b.x0 - a.x1).max(a.x0 - b.x1).max(0);
    let dy = (b.y0 - a.y1).max(a.y0 - b.y1).max(0);
    dx * dx + dy * dy
}

fn enclosed(cell: &Cell, inner: &Rect, outer: Layer, rule: Rule, what: &str) -> Result<(), String> {
    let needed = inner.grow(rule.nm);
    if cell.on(outer).any(|s| s.rect.contains(&needed)) {
        Ok(())
    } else {
        Err(format!(
            "{}: {what} at {:?} is not enclosed by {:?} by {} nm ({})",
            cell.name, inner, outer, rule.nm, rule.name
        ))
    }
}

/// the 5 V markers that the kit's decks leave unchecked
///
/// Neither the KLayout deck nor Magic checks that hvntm is drawn around the n+ diffusion of a
/// 5 V NMOS, and LVS passes without it, so the generator's own shapes are checked here: every
/// n+ diffusion lies inside hvntm and hvi with their enclosures, and hvntm keeps its space from
/// every p+ tap.
pub fn high_voltage_marks(cell: &Cell) -> Result<(), String> {
    let p_taps: Vec<&Rect> = cell
        .on(Layer::Tap)
        .filter(|t| cell.on(Layer::Psdm).any(|p| p.rect.intersection(&t.rect).is_some()))
        .map(|t| &t.rect)
        .collect();
    for diff in cell.on(Layer::Diff) {
        enclosed(cell, &diff.rect, Layer::Hvi, HVI_DIFF_ENCLOSURE, "diffusion")?;
        let n_type = cell.on(Layer::Nsdm).any(|n| n.rect.intersection(&diff.rect).is_some());
        if n_type {
            enclosed(cell, &diff.rect, Layer::Hvntm, HVNTM_NDIFF_ENCLOSURE, "n+ diffusion")?;
        }
    }
    for hvntm in cell.on(Layer::Hvntm) {
        for tap in &p_taps {
            let space = HVNTM_PTAP_SPACE.nm;
            if distance_squared(&hvntm.rect, tap) < space * space {
                return Err(format!(
                    "{}: hvntm at {:?} lies closer than {} nm to the p+ tap at {:?} ({})",
                    cell.name, hvntm.rect, space, tap, HVNTM_PTAP_SPACE.name
                ));
            }
        }
    }
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;

    fn nmos() -> Cell {
        let mut cell = Cell::new("probe");
        let diff = Rect::new(0, 0, 2000, 1000);
        cell.add(Layer::Diff, diff);
        cell.add(Layer::Nsdm, diff.grow(125));
        cell.add(Layer::Hvntm, diff.grow(185));
        cell.add(Layer::Hvi, diff.grow(1000));
        let tap = Rect::new(-600, -2000, 2600, -1000);
        cell.add(Layer::Tap, tap);
        cell.add(Layer::Psdm, tap.grow(125));
        cell
    }

    #[test]
    fn drawn_marks_pass() {
        high_voltage_marks(&nmos()).unwrap();
    }

    #[test]
    fn hvntm_just_short_fails() {
        let mut cell = nmos();
        for s in cell.shapes.iter_mut().filter(|s| s.layer == Layer::Hvntm) {
            s.rect.x1 -= 5;
        }
        let error = high_voltage_marks(&cell).unwrap_err();
        assert!(error.contains("hvntm.3"), "{error}");
    }

    #[test]
    fn missing_hvntm_fails() {
        let mut cell = nmos();
        cell.shapes.retain(|s| s.layer != Layer::Hvntm);
        assert!(high_voltage_marks(&cell).unwrap_err().contains("not enclosed by Hvntm"));
    }

    #[test]
    fn missing_hvi_fails() {
        let mut cell = nmos();
        cell.shapes.retain(|s| s.layer != Layer::Hvi);
        assert!(high_voltage_marks(&cell).unwrap_err().contains("diff/tap.22"));
    }

    #[test]
    fn hvntm_space_to_a_ptap_on_both_sides_of_the_limit() {
        let mut near = nmos();
        let tap = Rect::new(-600, 1000 + 185 + 180, 2600, 1000 + 185 + 180 + 300);
        near.add(Layer::Tap, tap);
        near.add(Layer::Psdm, tap.grow(125));
        assert!(high_voltage_marks(&near).unwrap_err().contains("hvntm.6a"));
        let mut partly = nmos();
        partly.add(Layer::Tap, tap);
        partly.add(Layer::Psdm, Rect::new(tap.x0 - 125, tap.y0, tap.x0 + 200, tap.y1));
        assert!(high_voltage_marks(&partly).unwrap_err().contains("hvntm.6a"));
        let mut clear = nmos();
        let tap = Rect::new(-600, 1000 + 185 + 185, 2600, 1000 + 185 + 185 + 300);
        clear.add(Layer::Tap, tap);
        clear.add(Layer::Psdm, tap.grow(125));
        high_voltage_marks(&clear).unwrap();
    }

    #[test]
    fn pmos_needs_no_hvntm() {
        let mut cell = Cell::new("probe");
        let diff = Rect::new(0, 0, 2000, 1000);
        cell.add(Layer::Diff, diff);
        cell.add(Layer::Psdm, diff.grow(125));
        cell.add(Layer::Hvi, diff.grow(1000));
        high_voltage_marks(&cell).unwrap();
    }
}
