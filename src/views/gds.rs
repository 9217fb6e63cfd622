use crate::layout::geometry::Cell;
use gds21::{GdsBoundary, GdsDateTime, GdsDateTimes, GdsElement, GdsLibrary, GdsPoint, GdsStruct, GdsTextElem, GdsUnits};
use std::path::Path;

/// a fixed stamp, so that a rebuild writes the same bytes
fn stamp() -> GdsDateTimes {
    let date = GdsDateTime {
        year: 100,
        month: 1,
        day: 1,
        hour: 0,
        minute: 0,
        second: 0,
    };
    GdsDateTimes {
        modified: date.clone(),
        accessed: date,
    }
}

fn point(x: i64, y: i64) -> GdsPoint {
    GdsPoint::new(x as i32, y as i32)
}

/// one library holding the cell, in 1 nm database units
pub fn library(cell: &Cell) -> GdsLibrary {
    let mut elems: Vec<GdsElement> = Vec::new();
    for (layer, shapes) in cell.by_layer() {
        let (number, datatype) = layer.gds();
        for shape in shapes {
            let r = shape.rect;
            elems.push(
                GdsBoundary {
                    layer: number,
                    datatype,
                    xy: vec![point(r.x0, r.y0), point(r.x1, r.y0), point(r.x1, r.y1), point(r.x0, r.y1), point(r.x0, r.y0)],
                    ..Default::default()
                }
                .into(),
            );
        }
    }
    for label in &cell.labels {
        let ((text_layer, text_type), (pin_layer, pin_type)) =
            label.layer.label_and_pin().expect("labels sit on routing layers");
        let r = label.rect;
        elems.push(
            GdsBoundary {
                layer: pin_layer,
                datatype: pin_type,
                xy: vec![point(r.x0, r.y0), point(r.x1, r.y0), point(r.x1, r.y1), point(r.x0, r.y1), point(r.x0, r.y0)],
                ..Default::default()
            }
            .into(),
        );
        let (x, y) = r.centre();
        elems.push(
            GdsTextElem {
                string: label.text.clone(),
                layer: text_layer,
                texttype: text_type,
                xy: point(x, y),
                ..Default::default()
            }
            .into(),
        );
    }
    let mut structure = GdsStruct::new(cell.name.clone());
    structure.dates = stamp();
    structure.elems = elems;
    let mut library = GdsLibrary::new(cell.name.clone());
    library.dates = stamp();
    library.units = GdsUnits::new(1e-3, 1e-9);
    library.structs.push(structure);
    library
}

pub fn write(cell: &Cell, path: &Path) -> Result<(), String> {
    library(cell)
        .save(path)
        .map_err(|e| format!("cannot write {}: {e:?}", path.display()))
}
