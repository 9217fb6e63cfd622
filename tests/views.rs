use pomgen::blocks::{self, Views, vreg};
use pomgen::design::Design;
use pomgen::layout::geometry::{Cell, Layer, Rect};
use pomgen::layout::{pass, row};
use pomgen::device::Sizes;
use std::path::{Path, PathBuf};
use std::process::Command;

/// the design at the committed sizes, as `pomgen views` draws it
fn design() -> Design {
    let mut design = Design::read(Path::new("design/vreg.toml")).expect("the design file parses");
    let sizes = Sizes::read(Path::new("views/vreg.sizes.toml")).expect("the committed sizes parse");
    design.apply(&sizes).expect("the sizes fit the rows");
    design
}

/// gates of one device as the layout draws them: poly tagged with the device, cut by diffusion
fn drawn_gates(cell: &pomgen::layout::geometry::Cell, device: &str) -> Vec<(i64, i64)> {
    let mut gates = Vec::new();
    for poly in cell.on(Layer::Poly).filter(|s| s.device.as_deref() == Some(device)) {
        for diff in cell.on(Layer::Diff) {
            if let Some(gate) = poly.rect.intersection(&diff.rect) {
                gates.push((gate.height(), gate.width()));
            }
        }
    }
    gates
}

/// every drawn cell as `pomgen views` renders it
fn drawn_cells() -> Vec<(String, pomgen::layout::geometry::Cell, String)> {
    let design = Design::read(Path::new("design/vreg.toml")).expect("the design file parses");
    let sizes = Sizes::read(Path::new("views/vreg.sizes.toml")).expect("the committed sizes parse");
    pomgen::blocks::render(&design, &sizes)
        .expect("the views render")
        .into_iter()
        .filter_map(|v| v.cell.map(|cell| (v.name, cell, v.netlist)))
        .collect()
}

/// name, finger width and length in nm, and fingers of each transistor line of a netlist
fn netlist_transistors(netlist: &str) -> Vec<(String, i64, i64, usize)> {
    let nm = |field: &str, key: &str| {
        let value: f64 = field.strip_prefix(key).unwrap().parse().unwrap();
        (value * 1000.0).round() as i64
    };
    netlist
        .lines()
        .filter(|l| l.starts_with('X') && l.contains("fet_g5v0d10v5"))
        .map(|line| {
            let fields: Vec<&str> = line.split_whitespace().collect();
            let find = |key: &str| *fields.iter().find(|f| f.starts_with(key)).unwrap();
            let fingers: usize = find("m=").strip_prefix("m=").unwrap().parse().unwrap();
            let mult: usize = find("mult=").strip_prefix("mult=").unwrap().parse().unwrap();
            assert_eq!(fingers, mult, "{line}: mult and m differ");
            (fields[0][1..].to_string(), nm(find("W="), "W="), nm(find("L="), "L="), fingers)
        })
        .collect()
}

/// the netlist that `pomgen views` writes and the shapes it draws agree on every transistor of every drawn cell
#[test]
fn netlist_sizes_equal_drawn_gates() {
    let cells = drawn_cells();
    assert!(cells.len() >= 4, "pair, mirror, sink and second stage are drawn");
    for (name, cell, netlist) in &cells {
        let transistors = netlist_transistors(netlist);
        for (device, width, length, fingers) in &transistors {
            let gates = drawn_gates(cell, device);
            assert_eq!(gates.len(), *fingers, "{name}: {device} has {fingers} fingers in the netlist and {} drawn", gates.len());
            for (w, l) in gates {
                assert_eq!((w, l), (*width, *length), "{name}: {device} finger width and length");
            }
        }
        let tagged: usize = transistors.iter().map(|t| t.3).sum();
        let drawn = cell.on(Layer::Poly).filter(|s| s.device.is_some()).count();
        assert_eq!(tagged, drawn, "{name}: every drawn gate belongs to a device of the netlist");
    }
}

/// the outermost gates of every row are dummies tied to the rail
#[test]
fn dummies_close_both_ends() {
    for spec in &design().rows {
        let drawn = row::draw(spec);
        let mut gates: Vec<_> = drawn.cell.on(Layer::Poly).filter(|s| s.device.is_some()).collect();
        gates.sort_by_key(|s| s.rect.x0);
        for end in [gates[0], gates[gates.len() - 1]] {
            let device = end.device.as_deref().unwrap();
            let mos = drawn.devices.iter().find(|m| m.name == device).unwrap();
            assert!(mos.dummy, "{}: the end gate belongs to {device}", spec.cell);
            assert_eq!(end.net.as_deref(), Some(spec.rail.as_str()));
            assert!([&mos.gate, &mos.source, &mos.body].iter().all(|n| **n == spec.rail));
        }
    }
}

#[test]
fn every_port_is_labelled_on_metal1() {
    for spec in &design().rows {
        let drawn = row::draw(spec);
        for port in &drawn.ports {
            let label = drawn
                .cell
                .labels
                .iter()
                .find(|l| &l.text == port)
                .unwrap_or_else(|| panic!("{}: port {port} has no label", spec.cell));
            assert_eq!(label.layer, Layer::Met1);
            let on_net = drawn.cell.on(Layer::Met1).any(|s| {
                s.net.as_deref() == Some(port.as_str()) && s.rect.contains(&label.rect)
            });
            assert!(on_net, "{}: label {port} is not on its own metal 1", spec.cell);
        }
    }
}

#[test]
fn cells_sit_at_the_origin_on_the_grid() {
    for spec in &design().rows {
        let drawn = row::draw(spec);
        let bbox = drawn.cell.bbox().unwrap();
        assert_eq!((bbox.x0, bbox.y0), (0, 0), "{}", spec.cell);
        for shape in &drawn.cell.shapes {
            let r = shape.rect;
            for v in [r.x0, r.y0, r.x1, r.y1] {
                assert_eq!(v % 5, 0, "{}: {:?} off the 5 nm grid", spec.cell, shape);
            }
        }
    }
}

fn pomgen(design: &Path, out: &Path) -> std::process::Output {
    Command::new(env!("CARGO_BIN_EXE_pomgen"))
        .args(["views", design.to_str().unwrap(), "--sizes", "views/vreg.sizes.toml", "--out", out.to_str().unwrap()])
        .output()
        .expect("pomgen runs")
}

fn scratch(name: &str) -> PathBuf {
    let folder = std::env::temp_dir().join(format!("pomgen-test-{}-{name}", std::process::id()));
    let _ = std::fs::remove_dir_all(&folder);
    folder
}

/// a bad design file fails with a message naming the fault and writes nothing
#[test]
fn bad_design_files_fail_and_write_nothing() {
    let cases = [
        ("missing_kit.toml", "missing field `kit`"),
        ("nokit.toml", "kit 'nokit' is not supported"),
        ("garbled_length.toml", "invalid type: string \"two\", expected f64"),
        ("unknown_key.toml", "unknown field `rial`"),
        ("missing_pattern.toml", "missing field `pattern`"),
        ("broken_centroid.toml", "centroid of B is 2.50 but centroid of A is 0.50"),
        ("short_length.toml", "length 495 nm is below 500 nm"),
        ("truncated.toml", "key with no value"),
        ("narrow_finger.toml", "finger width 415 nm is below 420 nm"),
        ("finger_count.toml", "device mref has 6 fingers but the pattern holds 2 units of two"),
        ("two_sources.toml", "devices mref and mfb have different sources (TAIL and GND)"),
        ("unused_port.toml", "port SPARE is not on any device"),
        ("rail_not_port.toml", "rail GND is not a port"),
        ("off_grid.toml", "length_um = 2.002 um is not on the 5 nm grid"),
    ];
    for (case, message) in cases {
        let out = scratch(case);
        let result = pomgen(&Path::new("tests/cases").join(case), &out);
        let stderr = String::from_utf8_lossy(&result.stderr);
        assert!(!result.status.success(), "{case} was accepted");
        assert!(stderr.contains(message), "{case}: expected '{message}' in: {stderr}");
        assert!(stderr.contains(case), "{case}: the message does not name the file: {stderr}");
        assert!(!out.exists(), "{case}: something was written to {}", out.display());
    }
}

#[test]
fn missing_design_file_fails() {
    let out = scratch("missing");
    let result = pomgen(Path::new("tests/cases/no_such_design.toml"), &out);
    assert!(!result.status.success());
    assert!(String::from_utf8_lossy(&result.stderr).contains("cannot read"));
    assert!(!out.exists());
}

#[test]
fn views_are_written_for_every_cell() {
    let out = scratch("good");
    let result = pomgen(Path::new("design/vreg.toml"), &out);
    assert!(result.status.success(), "{}", String::from_utf8_lossy(&result.stderr));
    for cell in ["vreg_pair", "vreg_mirror", "vreg_divider", "vreg_cff", "vreg_pass"] {
        for (folder, ext) in [("gds", "gds"), ("spice", "spice"), ("lef", "lef")] {
            let path = out.join(folder).join(format!("{cell}.{ext}"));
            assert!(path.exists(), "{} missing", path.display());
        }
        let gds = gds21::GdsLibrary::open(out.join("gds").join(format!("{cell}.gds"))).unwrap();
        assert_eq!(gds.structs.len(), 1);
        assert_eq!(gds.structs[0].name, cell);
    }
    std::fs::remove_dir_all(&out).unwrap();
}

/// the divider and CFF as `pomgen views` renders them, with their netlists
fn passives() -> Vec<Views> {
    let design = Design::read(Path::new("design/vreg.toml")).unwrap();
    let sizes = Sizes::read(Path::new("views/vreg.sizes.toml")).unwrap();
    blocks::render(&design, &sizes)
        .unwrap()
        .into_iter()
        .filter(|v| ["vreg_divider", "vreg_cff", "vreg_cpb"].contains(&v.name.as_str()))
        .collect()
}

/// instance lines of a netlist: name, nets, model and each parameter in nm
struct Instance {
    name: String,
    nets: Vec<String>,
    model: String,
    width: i64,
    length: i64,
}

fn instances(netlist: &str) -> Vec<Instance> {
    let mut out = Vec::new();
    for line in netlist.lines().filter(|l| l.starts_with('X')) {
        let words: Vec<&str> = line.split_whitespace().collect();
        let model = words
            .iter()
            .position(|w| w.starts_with("sky130_fd_pr__"))
            .expect("a kit model");
        let parameter = |key: &str| {
            let text = words
                .iter()
                .find_map(|w| w.strip_prefix(key))
                .unwrap_or_else(|| panic!("{line}: no {key}"));
            (text.parse::<f64>().unwrap() * 1000.0).round() as i64
        };
        out.push(Instance {
            name: words[0][1..].to_string(),
            nets: words[1..model].iter().map(|w| w.to_string()).collect(),
            model: words[model].to_string(),
            width: parameter("w="),
            length: parameter("l="),
        });
    }
    out
}

fn tagged<'a>(cell: &'a Cell, layer: Layer, device: &str) -> Vec<&'a Rect> {
    cell.on(layer)
        .filter(|s| s.device.as_deref() == Some(device))
        .map(|s| &s.rect)
        .collect()
}

#[test]
fn resistor_bodies_equal_the_netlist() {
    let mut counted = Vec::new();
    for (name, cell, netlist) in &drawn_cells() {
        let lines: String = netlist.lines().filter(|l| l.starts_with('X') && l.contains("__res_")).map(|l| format!("{l}\n")).collect();
        let list = instances(&lines);
        counted.push((name.clone(), list.len()));
        for device in &list {
            resistor_body_equals(cell, device);
        }
    }
    counted.sort();
    let expected = [("vreg_bias", 16 + 20 + 4), ("vreg_divider", 6 + 2)];
    for (cell, count) in expected {
        assert!(counted.contains(&(cell.to_string(), count)), "{cell}: segments and dummies in {counted:?}");
    }
}

/// the body of one segment as drawn: its marker, its contacts at both ends and its poly
fn resistor_body_equals(cell: &Cell, device: &Instance) {
    {
        let bodies = tagged(cell, Layer::PolyRes, &device.name);
        assert_eq!(bodies.len(), 1, "{} has one body", device.name);
        let body = bodies[0];
        assert_eq!(body.width(), device.width, "{} width", device.name);
        assert_eq!(body.height(), device.length, "{} length", device.name);
        // the body runs from contact to contact, which is what LVS reads as l
        let slots: Vec<&Rect> = cell
            .on(Layer::Licon)
            .map(|s| &s.rect)
            .filter(|r| r.x0 >= body.x0 && r.x1 <= body.x1)
            .collect();
        assert!(
            slots.iter().any(|r| r.y1 == body.y0),
            "{}: no contact at the lower end",
            device.name
        );
        assert!(
            slots.iter().any(|r| r.y0 == body.y1),
            "{}: no contact at the upper end",
            device.name
        );
        assert!(
            slots.iter().all(|r| r.y1 <= body.y0 || r.y0 >= body.y1),
            "{}: a contact on the body",
            device.name
        );
        let poly: Vec<&Rect> = cell
            .on(Layer::Poly)
            .map(|s| &s.rect)
            .filter(|r| r.contains(body))
            .collect();
        assert_eq!(poly.len(), 1);
        assert_eq!(poly[0].width(), device.width);
    }
}

#[test]
fn divider_keeps_its_nodes_and_body() {
    let views = passives();
    let divider = views.iter().find(|v| v.name == "vreg_divider").unwrap();
    assert!(
        divider
            .netlist
            .contains(".subckt vreg_divider VSENSE FB GND\n")
    );
    let chain: Vec<Vec<String>> = instances(&divider.netlist)
        .into_iter()
        .map(|i| i.nets)
        .collect();
    let expected = [
        ["VSENSE", "D1", "GND"],
        ["D1", "FB", "GND"],
        ["FB", "D3", "GND"],
        ["D3", "D4", "GND"],
        ["D4", "D5", "GND"],
        ["D5", "GND", "GND"],
        ["GND", "GND", "GND"],
        ["GND", "GND", "GND"],
    ];
    assert_eq!(
        chain,
        expected.map(|l| l.map(String::from).to_vec()).to_vec()
    );
}

/// the outermost segments are dummies whose every shape lies on the rail
#[test]
fn divider_dummies_close_both_ends() {
    let views = passives();
    let divider = views.iter().find(|v| v.name == "vreg_divider").unwrap();
    let cell = divider.cell.as_ref().unwrap();
    let dummies: Vec<String> = instances(&divider.netlist)
        .into_iter()
        .filter(|i| i.nets.iter().all(|n| n == "GND"))
        .map(|i| i.name)
        .collect();
    assert_eq!(dummies.len(), 2);
    let mut bodies: Vec<(&Rect, String)> = cell
        .on(Layer::PolyRes)
        .map(|s| (&s.rect, s.device.clone().unwrap()))
        .collect();
    bodies.sort_by_key(|(r, _)| r.x0);
    for (body, name) in [&bodies[0], &bodies[bodies.len() - 1]] {
        assert!(dummies.contains(name), "{name} closes an end");
        let column = Rect::new(body.x0, i64::MIN / 4, body.x1, i64::MAX / 4);
        for layer in [Layer::Licon, Layer::Li, Layer::Mcon, Layer::Met1] {
            for shape in cell
                .on(layer)
                .filter(|s| s.rect.intersection(&column).is_some() && column.contains(&s.rect))
            {
                assert_eq!(
                    shape.net.as_deref(),
                    Some("GND"),
                    "{name}: {:?} at {:?}",
                    layer,
                    shape.rect
                );
            }
        }
        let ring: Vec<&Rect> = cell
            .on(Layer::Tap)
            .filter(|s| s.net.as_deref() == Some("GND"))
            .map(|s| &s.rect)
            .collect();
        let strapped = |above: bool| {
            cell.on(Layer::Met1).any(|s| {
                s.net.as_deref() == Some("GND")
                    && column.contains(&s.rect)
                    && ring
                        .iter()
                        .any(|t| s.rect.intersection(t).is_some() && (t.y0 > body.y1) == above)
            })
        };
        assert!(
            strapped(true) && strapped(false),
            "{name}: both heads run into the ring"
        );
    }
}

#[test]
fn capacitor_plates_equal_the_netlist() {
    let views = passives();
    let sizes = Sizes::read(Path::new("views/vreg.sizes.toml")).unwrap();
    for (cell_name, name, header, nets) in [
        ("vreg_cff", "cff", ".subckt vreg_cff VSENSE FB\n", ["FB", "VSENSE"]),
        ("vreg_cpb", "cpb", ".subckt vreg_cpb PB VIN\n", ["PB", "VIN"]),
    ] {
        let view = views.iter().find(|v| v.name == cell_name).unwrap();
        let cell = view.cell.as_ref().unwrap();
        assert!(view.netlist.contains(header), "{cell_name}: {}", view.netlist);
        let list = instances(&view.netlist);
        assert!(!list.is_empty());
        let mut area = 0;
        for device in &list {
            assert_eq!(device.model, "sky130_fd_pr__cap_mim_m3_1");
            assert_eq!(device.nets, nets.to_vec(), "{}: top plate first", device.name);
            let plates = tagged(cell, Layer::Capm, &device.name);
            assert_eq!(plates.len(), 1, "{} has one plate", device.name);
            assert_eq!((plates[0].width(), plates[0].height()), (device.width, device.length));
            area += plates[0].width() * plates[0].height();
        }
        assert_eq!(cell.on(Layer::Capm).count(), list.len(), "{cell_name}: every plate is in the netlist");
        let drawn: i64 = cell.on(Layer::Capm).map(|s| s.rect.width() * s.rect.height()).sum();
        assert_eq!(drawn, area);

        // each plate's side is rounded down to the 5 nm grid, so the plates may fall short of the sized area by
        // less than a grid step along every side of every plate
        let sized = sizes.capacitor(name).unwrap();
        let (width, length) = ((sized.width_um * 1000.0).round() as i64, (sized.length_um * 1000.0).round() as i64);
        let short = width * length - area;
        let sides: i64 = list.iter().map(|d| d.width + d.length).sum();
        assert!(short >= 0 && short < 5 * sides, "{cell_name}: plates of {area} nm2 against {} sized", width * length);
    }
}

#[test]
fn passive_ports_are_labelled_on_their_metal() {
    for view in passives() {
        let cell = view.cell.as_ref().unwrap();
        let ports: Vec<String> = view
            .netlist
            .lines()
            .find_map(|l| l.strip_prefix(".subckt "))
            .unwrap()
            .split_whitespace()
            .skip(1)
            .map(String::from)
            .collect();
        for port in &ports {
            let label = cell
                .labels
                .iter()
                .find(|l| &l.text == port)
                .unwrap_or_else(|| panic!("{}: port {port} has no label", view.name));
            assert!(
                label.layer.lef_name().is_some_and(|n| n.starts_with("met")),
                "{}: {port} on {:?}",
                view.name,
                label.layer
            );
            let on_net = cell
                .on(label.layer)
                .any(|s| s.net.as_deref() == Some(port.as_str()) && s.rect.contains(&label.rect));
            assert!(
                on_net,
                "{}: label {port} is not on its own {:?}",
                view.name, label.layer
            );
        }
        assert_eq!(cell.labels.len(), ports.len(), "{}", view.name);
    }
}

#[test]
fn passive_cells_sit_at_the_origin_on_the_grid() {
    for view in passives() {
        let cell = view.cell.as_ref().unwrap();
        let bbox = cell.bbox().unwrap();
        assert_eq!((bbox.x0, bbox.y0), (0, 0), "{}", view.name);
        let rects = cell
            .shapes
            .iter()
            .map(|s| s.rect)
            .chain(cell.labels.iter().map(|l| l.rect));
        for r in rects {
            for v in [r.x0, r.y0, r.x1, r.y1] {
                assert_eq!(v % 5, 0, "{}: {:?} off the 5 nm grid", view.name, r);
            }
        }
    }
}

#[test]
fn divider_below_the_kits_width_fails() {
    let design = Design::read(Path::new("design/vreg.toml")).unwrap();
    let mut sizes = Sizes::read(Path::new("views/vreg.sizes.toml")).unwrap();
    sizes
        .resistor
        .iter_mut()
        .find(|r| r.name == "rdiv")
        .unwrap()
        .width_um = 0.345;
    let error = blocks::render(&design, &sizes)
        .err()
        .expect("a divider below 0.35 um is refused");
    assert!(
        error.contains(
            "vreg_divider: res_xhigh_po width 345 nm is below the kit's minimum of 350 nm (rpm.1b)"
        ),
        "{error}"
    );
}

#[test]
fn cff_below_the_kits_width_fails() {
    let design = Design::read(Path::new("design/vreg.toml")).unwrap();
    let mut sizes = Sizes::read(Path::new("views/vreg.sizes.toml")).unwrap();
    sizes
        .capacitor
        .iter_mut()
        .find(|c| c.name == "cff")
        .unwrap()
        .width_um = 0.995;
    let error = blocks::render(&design, &sizes)
        .err()
        .expect("a plate below 1 um is refused");
    assert!(
        error.contains("vreg_cff: cap_mim_m3_1 width 995 nm is below 1000 nm (capm.1)"),
        "{error}"
    );
}

#[test]
fn missing_or_garbled_passive_sizes_fail() {
    let design = Design::read(Path::new("design/vreg.toml")).unwrap();
    let sizes = Sizes::read(Path::new("views/vreg.sizes.toml")).unwrap();
    let mut missing = sizes.clone();
    missing.resistor.retain(|r| r.name != "rdiv");
    assert!(
        blocks::render(&design, &missing)
            .err()
            .unwrap()
            .contains("the sizes hold no resistor rdiv")
    );
    let mut missing = sizes.clone();
    missing.capacitor.retain(|c| c.name != "cff");
    assert!(
        blocks::render(&design, &missing)
            .err()
            .unwrap()
            .contains("the sizes hold no capacitor cff")
    );
    let mut untapped = sizes.clone();
    untapped
        .resistor
        .iter_mut()
        .find(|r| r.name == "rdiv")
        .unwrap()
        .tap = None;
    assert!(
        blocks::render(&design, &untapped)
            .err()
            .unwrap()
            .contains("0 cannot lie above FB")
    );
    let mut short = sizes.clone();
    short
        .resistor
        .iter_mut()
        .find(|r| r.name == "rdiv")
        .unwrap()
        .segments = 5;
    let error = blocks::render(&design, &short).err().unwrap();
    assert!(
        error.contains("holds 4 segments of L but 3 are listed"),
        "{error}"
    );
}

#[test]
fn passive_pins_sit_on_their_metals() {
    for view in passives() {
        let lef = view.lef.as_ref().unwrap();
        let pin = |name: &str| {
            let start = lef.find(&format!("PIN {name} ")).unwrap_or_else(|| panic!("{}: no pin {name}", view.name));
            let end = lef[start..].find(&format!("END {name} ")).unwrap() + start;
            lef[start..end].to_string()
        };
        if let Some((bottom, top)) = match view.name.as_str() {
            "vreg_cff" => Some(("VSENSE", "FB")),
            "vreg_cpb" => Some(("VIN", "PB")),
            _ => None,
        } {
            assert!(pin(bottom).contains("LAYER met3 ;") && !pin(bottom).contains("met4"));
            assert!(pin(top).contains("LAYER met4 ;") && !pin(top).contains("met3"));
            assert!(!lef.contains("li1"), "the capacitor has no local interconnect to obstruct");
        } else {
            for name in ["VSENSE", "FB", "GND"] {
                assert!(pin(name).contains("LAYER met1 ;"), "{name}");
            }
            assert!(pin("GND").contains("USE GROUND"));
            assert!(lef.contains("LAYER li1 ;"));
        }
    }
}

fn sizes() -> Sizes {
    Sizes::read(Path::new("views/vreg.sizes.toml")).expect("the committed sizes parse")
}

/// W, L, mult and m of the one device line of a netlist
fn netlist_device(netlist: &str) -> (i64, i64, usize, usize) {
    let line = netlist.lines().find(|l| l.starts_with('X')).expect("a device line");
    let value = |key: &str| {
        let text = line
            .split_whitespace()
            .find_map(|w| w.strip_prefix(key))
            .unwrap_or_else(|| panic!("no {key} in {line}"));
        text.parse::<f64>().unwrap_or_else(|_| panic!("{key}{text} is no number"))
    };
    let (w, l) = ((value("W=") * 1000.0).round() as i64, (value("L=") * 1000.0).round() as i64);
    (w, l, value("mult=") as usize, value("m=") as usize)
}

#[test]
fn pass_netlist_sizes_equal_drawn_gates() {
    let views = blocks::render(&design(), &sizes()).unwrap();
    let view = views.iter().find(|v| v.name == "vreg_pass").expect("vreg_pass is rendered");
    assert!(view.netlist.contains("Xmpass VOUT PG VIN VIN sky130_fd_pr__pfet_g5v0d10v5 W=20 L=0.5 mult=50 m=50\n"));
    let (width, length, mult, fingers) = netlist_device(&view.netlist);
    assert_eq!(mult, fingers);
    let gates = drawn_gates(view.cell.as_ref().unwrap(), "mpass");
    assert_eq!(gates.len(), fingers);
    for gate in gates {
        assert_eq!(gate, (width, length));
    }
}

/// flood fill from the centre of the diffusion through everything but tap, on a grid finer than any tap
fn ring_closed(cell: &Cell) -> bool {
    let step = 50;
    let bbox = cell.bbox().unwrap().grow(step);
    let taps: Vec<Rect> = cell.on(Layer::Tap).map(|s| s.rect).collect();
    let (nx, ny) = ((bbox.width() / step) as usize, (bbox.height() / step) as usize);
    let blocked = |i: usize, j: usize| {
        let (x, y) = (bbox.x0 + i as i64 * step + step / 2, bbox.y0 + j as i64 * step + step / 2);
        taps.iter().any(|t| t.x0 <= x && x <= t.x1 && t.y0 <= y && y <= t.y1)
    };
    let diffusion = cell.bbox_of(&[Layer::Diff]).unwrap();
    let (cx, cy) = diffusion.centre();
    let start = (((cx - bbox.x0) / step) as usize, ((cy - bbox.y0) / step) as usize);
    let mut seen = vec![false; nx * ny];
    let mut stack = vec![start];
    while let Some((i, j)) = stack.pop() {
        if seen[j * nx + i] || blocked(i, j) {
            continue;
        }
        if i == 0 || j == 0 || i == nx - 1 || j == ny - 1 {
            return false;
        }
        seen[j * nx + i] = true;
        stack.extend([(i - 1, j), (i + 1, j), (i, j - 1), (i, j + 1)]);
    }
    true
}

#[test]
fn pass_ring_is_closed_and_a_missing_side_opens_it() {
    let drawn = vreg::pass_cell(&sizes()).unwrap();
    assert!(ring_closed(&drawn.cell));
    let mut open = drawn.cell.clone();
    let left = open.on(Layer::Tap).map(|s| s.rect).min_by_key(|r| r.x0).unwrap();
    open.shapes.retain(|s| !(s.layer == Layer::Tap && s.rect == left));
    assert!(!ring_closed(&open));
}

#[test]
fn pass_ports_are_labelled_on_their_own_metal() {
    let drawn = vreg::pass_cell(&sizes()).unwrap();
    assert_eq!(drawn.ports, ["PG", "VOUT", "VIN"]);
    for (port, layer) in [("PG", Layer::Met1), ("VOUT", Layer::Met3), ("VIN", Layer::Met3)] {
        let label = drawn.cell.labels.iter().find(|l| l.text == port).unwrap_or_else(|| panic!("no label {port}"));
        assert_eq!(label.layer, layer, "{port}");
        let on_net = drawn
            .cell
            .on(layer)
            .any(|s| s.net.as_deref() == Some(port) && s.rect.contains(&label.rect));
        assert!(on_net, "label {port} is not on its own metal");
    }
}

#[test]
fn pass_sits_at_the_origin_on_the_grid() {
    let drawn = vreg::pass_cell(&sizes()).unwrap();
    let bbox = drawn.cell.bbox().unwrap();
    assert_eq!((bbox.x0, bbox.y0), (0, 0));
    let rects = drawn.cell.shapes.iter().map(|s| s.rect).chain(drawn.cell.labels.iter().map(|l| l.rect));
    for r in rects {
        for v in [r.x0, r.y0, r.x1, r.y1] {
            assert_eq!(v % 5, 0, "{r:?} off the 5 nm grid");
        }
    }
}

#[test]
fn pass_wiring_carries_its_current_and_a_narrower_trunk_does_not() {
    let drawn = vreg::pass_cell(&sizes()).unwrap();
    assert_eq!(drawn.wiring.current_ua, 20_000);
    let mut lines = pass::measure(&drawn).unwrap();
    pass::check("vreg_pass", &lines).unwrap();
    for line in lines.iter().filter(|l| l.need.is_some()) {
        let need = line.need.unwrap();
        assert!(need.rule.carries(line.current_ua, line.drawn), "{line:?}");
        assert!(!need.rule.carries(line.current_ua, need.least - 1), "{line:?}");
    }
    let trunk = lines.iter_mut().find(|l| l.what == "trunk to the pin").unwrap();
    trunk.drawn = trunk.need.unwrap().least - 1;
    assert!(pass::check("vreg_pass", &lines).unwrap_err().contains("trunk"));
}
