use crate::design::Design;
use crate::layout::{checks, row};
use crate::views::{gds, lef, spice};
use std::path::Path;

/// every view of one cell, rendered in memory before anything is written
pub struct Views {
    pub cell: crate::layout::geometry::Cell,
    pub netlist: String,
    pub lef: String,
}

/// draws every cell of the design and renders its views
pub fn render(design: &Design) -> Result<Vec<Views>, String> {
    let mut out = Vec::new();
    for spec in &design.rows {
        let drawn = row::draw(spec);
        checks::high_voltage_marks(&drawn.cell)?;
        let netlist = spice::subckt(&spec.cell, &drawn.ports, &drawn.devices);
        let lef = lef::text(&drawn.cell, &drawn.ports, std::slice::from_ref(&spec.rail))?;
        out.push(Views {
            cell: drawn.cell,
            netlist,
            lef,
        });
    }
    Ok(out)
}

/// writes build/gds, build/spice and build/lef under `out`
pub fn write(views: &[Views], out: &Path) -> Result<(), String> {
    for folder in ["gds", "spice", "lef"] {
        std::fs::create_dir_all(out.join(folder))
            .map_err(|e| format!("cannot make {}: {e}", out.join(folder).display()))?;
    }
    for view in views {
        let name = &view.cell.name;
        gds::write(&view.cell, &out.join("gds").join(format!("{name}.gds")))?;
        for (folder, text) in [("spice", &view.netlist), ("lef", &view.lef)] {
            let path = out.join(folder).join(format!("{name}.{folder}"));
            std::fs::write(&path, text).map_err(|e| format!("cannot write {}: {e}", path.display()))?;
        }
    }
    Ok(())
}
