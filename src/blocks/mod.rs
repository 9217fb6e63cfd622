pub mod passives;
pub mod vreg;

use crate::design::Design;
use crate::layout::geometry::Layer;
use crate::layout::{checks, pass};
use crate::layout::row::{self, Row};
use crate::device::Sizes;
use crate::views::{gds, lef, spice};
use std::path::Path;

/// every view of one cell, rendered in memory before anything is written; a schematic-only cell has no layout
pub struct Views {
    pub name: String,
    pub cell: Option<crate::layout::geometry::Cell>,
    pub netlist: String,
    pub lef: Option<String>,
}

/// draws every row of the design at its sized values, with the devices that share a cell with a row, the other drawn
/// cells, and the netlists of the cells that are not drawn yet
pub fn render(design: &Design, sizes: &Sizes) -> Result<Vec<Views>, String> {
    let mut design = design.clone();
    design.apply(sizes).map_err(|e| e.to_string())?;
    let mut out = Vec::new();
    let mut cells: Vec<&str> = Vec::new();
    for spec in &design.rows {
        if !cells.contains(&spec.cell.as_str()) {
            cells.push(&spec.cell);
        }
    }
    for name in cells {
        let rows: Vec<Row> = design.rows.iter().filter(|r| r.cell == name).map(row::draw).collect();
        out.push(views_of(vreg::complete(name, rows, sizes)?)?);
    }
    for drawn in vreg::cells(sizes)? {
        out.push(views_of(drawn)?);
    }
    let drawn = vreg::pass_cell(sizes)?;
    checks::high_voltage_marks(&drawn.cell)?;
    pass::check(&drawn.cell.name, &pass::measure(&drawn)?)?;
    out.push(Views {
        name: drawn.cell.name.clone(),
        netlist: spice::subckt(&drawn.cell.name, &drawn.ports, std::slice::from_ref(&drawn.device), &[], &[]),
        lef: Some(lef::text_on(
            &drawn.cell,
            &drawn.ports,
            std::slice::from_ref(&drawn.device.source),
            &[Layer::Met1, Layer::Met3],
        )?),
        cell: Some(drawn.cell),
    });
    out.extend(passives::views(sizes)?);
    for schematic in vreg::schematics(sizes)? {
        out.push(Views {
            name: schematic.name.clone(),
            cell: None,
            netlist: schematic.netlist(),
            lef: None,
        });
    }
    Ok(out)
}

fn views_of(drawn: Row) -> Result<Views, String> {
    checks::high_voltage_marks(&drawn.cell)?;
    let marks: Vec<String> = drawn.groups.iter().map(|g| g.mark()).collect();
    let name = drawn.cell.name.clone();
    let netlist = spice::subckt(&name, &drawn.ports, &drawn.devices, &marks, &drawn.lines);
    let lef = lef::text(&drawn.cell, &drawn.ports, &drawn.rails)?;
    Ok(Views {
        name,
        cell: Some(drawn.cell),
        netlist,
        lef: Some(lef),
    })
}

/// every netlist in one text, subcircuits before the cells that use them
pub fn library(views: &[Views]) -> String {
    views.iter().map(|v| v.netlist.as_str()).collect::<Vec<_>>().join("\n")
}

/// writes build/gds, build/spice and build/lef under `out`
pub fn write(views: &[Views], out: &Path) -> Result<(), String> {
    for folder in ["gds", "spice", "lef"] {
        std::fs::create_dir_all(out.join(folder))
            .map_err(|e| format!("cannot make {}: {e}", out.join(folder).display()))?;
    }
    let put = |path: &Path, text: &str| {
        std::fs::write(path, text).map_err(|e| format!("cannot write {}: {e}", path.display()))
    };
    for view in views {
        let name = &view.name;
        if let Some(cell) = &view.cell {
            gds::write(cell, &out.join("gds").join(format!("{name}.gds")))?;
        }
        put(&out.join("spice").join(format!("{name}.spice")), &view.netlist)?;
        if let Some(lef) = &view.lef {
            put(&out.join("lef").join(format!("{name}.lef")), lef)?;
        }
    }
    Ok(())
}
