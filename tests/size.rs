use pomgen::size::context::Context;
use pomgen::size::log::Log;
use pomgen::size::{Inputs, parts, size_parts};
use std::path::{Path, PathBuf};
use std::process::Command;

fn inputs() -> Inputs {
    Inputs::read(Path::new("design/vreg.toml"), Path::new("build/tables"))
        .expect("the design and the tables that make builds")
}

fn scratch(name: &str) -> PathBuf {
    let folder = std::env::temp_dir().join(format!("pomgen-size-{name}-{}", std::process::id()));
    if folder.exists() {
        std::fs::remove_dir_all(&folder).unwrap();
    }
    std::fs::create_dir_all(&folder).unwrap();
    folder
}

/// runs `pomgen size` on a design, with `path` first on PATH when given; the run must fail and leave no output
fn size_fails(design: &Path, tables: &Path, out: &Path, path: Option<&Path>) -> String {
    let mut command = Command::new(env!("CARGO_BIN_EXE_pomgen"));
    command.args([
        "size",
        design.to_str().unwrap(),
        "--tables",
        tables.to_str().unwrap(),
        "--out",
        out.to_str().unwrap(),
        "--jobs",
        "2",
    ]);
    if let Some(folder) = path {
        command.env(
            "PATH",
            format!("{}:{}", folder.display(), std::env::var("PATH").unwrap()),
        );
    }
    let output = command.output().unwrap();
    assert!(!output.status.success(), "pomgen size passed");
    assert!(!out.exists(), "{} was written", out.display());
    String::from_utf8_lossy(&output.stderr).to_string()
}

#[test]
fn pass_width_just_past_the_maximum_fails() {
    let mut inputs = inputs();
    let (geometry, corner) = parts::pass(&inputs.context(), &mut Log::default()).unwrap();
    inputs.choices.pass.max_width_um = geometry.width_um() - 0.01;
    let error = parts::pass(&inputs.context(), &mut Log::default())
        .unwrap_err()
        .to_string();
    assert!(
        error.contains("pass device") && error.contains(&corner),
        "{error}"
    );
    inputs.choices.pass.max_width_um = geometry.width_um() + 0.01;
    assert!(parts::pass(&inputs.context(), &mut Log::default()).is_ok());
}

#[test]
fn divider_segment_just_under_its_area_fails() {
    let mut inputs = inputs();
    let divider = parts::divider(&inputs.context(), &mut Log::default()).unwrap();
    let area = divider.segment.width_um * divider.segment.length_um;
    inputs.choices.divider.min_segment_area_um2 = area + 0.01;
    let error = parts::divider(&inputs.context(), &mut Log::default())
        .unwrap_err()
        .to_string();
    assert!(error.contains("divider") && error.contains("tt"), "{error}");
    inputs.choices.divider.min_segment_area_um2 = area - 0.01;
    assert!(parts::divider(&inputs.context(), &mut Log::default()).is_ok());
}

#[test]
fn divider_ratio_just_off_the_band_centre_fails_in_either_direction() {
    // VOUT = VREF / beta with beta = 2/3, so a VREF 0.7 mV off puts the ratio 1.05 mV from the centre
    let mut inputs = inputs();
    let vref = inputs.choices.vref_v;
    for shift in [0.7e-3, -0.7e-3] {
        inputs.choices.vref_v = vref + shift;
        let error = parts::divider(&inputs.context(), &mut Log::default())
            .unwrap_err()
            .to_string();
        assert!(error.contains("divider") && error.contains("band's centre"), "{error}");
    }
    for shift in [0.6e-3, -0.6e-3] {
        inputs.choices.vref_v = vref + shift;
        assert!(parts::divider(&inputs.context(), &mut Log::default()).is_ok());
    }
}

/// the first stage's result at a headroom margin, with the tail node's least voltage from the log
fn first_stage(inputs: &Inputs, margin: f64) -> (Result<(), String>, f64) {
    let (result, log) = first_stage_log(inputs, margin);
    (result, log.used("V_TAIL,min").map_or(f64::NAN, |i| i.value))
}

/// the parts up to the first stage, with their log
fn first_stage_log(inputs: &Inputs, margin: f64) -> (Result<(), String>, Log) {
    let mut inputs_choice = inputs.choices.clone();
    inputs_choice.ota.headroom_margin_v = margin;
    let ctx = Context {
        choices: &inputs_choice,
        ..inputs.context()
    };
    let mut log = Log::default();
    let result = size_parts(&ctx, &mut log, 4, 4)
        .map(|_| ())
        .map_err(|e| e.to_string());
    (result, log)
}

#[test]
fn tail_headroom_just_short_fails_at_its_corner() {
    let inputs = inputs();
    let design_margin = inputs.choices.ota.headroom_margin_v;
    let (ok, tail) = first_stage(&inputs, design_margin);
    assert!(ok.is_ok(), "{ok:?}");
    let (mut inside, mut past) = (design_margin, tail);
    for _ in 0..30 {
        let middle = 0.5 * (inside + past);
        if first_stage(&inputs, middle).0.is_ok() {
            inside = middle;
        } else {
            past = middle;
        }
    }
    assert!(past - inside < 1e-6);
    let error = first_stage(&inputs, past + 1e-6).0.unwrap_err();
    assert!(
        error.contains("first stage") && error.contains("headroom") && error.contains("fs_cold"),
        "{error}"
    );
    assert!(first_stage(&inputs, inside).0.is_ok());
}

#[test]
fn worst_corners_are_found_in_either_order() {
    // every pick of the parts notes the corner that decided it; reversing the corners must not change one
    let mut inputs = inputs();
    let margin = inputs.choices.ota.headroom_margin_v;
    let (_, forward) = first_stage_log(&inputs, margin);
    inputs.spec.corners.reverse();
    let (_, backward) = first_stage_log(&inputs, margin);
    let notes =
        |log: &Log| -> Vec<String> { log.entries.iter().filter_map(|e| e.note.clone()).collect() };
    assert_eq!(notes(&forward).len(), 4, "{:?}", notes(&forward));
    assert_eq!(notes(&forward), notes(&backward));
    assert!(
        notes(&forward)[0].starts_with("sf_hot"),
        "{:?}",
        notes(&forward)
    );
    for (a, b) in forward.entries.iter().zip(&backward.entries) {
        assert_eq!(a.result, b.result);
        assert!(
            (a.value - b.value).abs() <= 1e-9 * a.value.abs().max(1.0),
            "{}",
            a.result
        );
    }
}

fn design_with_limits(folder: &Path, limits: &Path) -> PathBuf {
    let text = std::fs::read_to_string("design/vreg.toml").unwrap();
    let changed = text.replace(
        "limits = \"signoff/vreg.limits.toml\"",
        &format!("limits = \"{}\"", limits.display()),
    );
    assert_ne!(text, changed);
    let path = folder.join("design.toml");
    std::fs::write(&path, changed).unwrap();
    path
}

#[test]
fn garbled_missing_or_cut_specification_fails_and_writes_nothing() {
    let folder = scratch("spec");
    let text = std::fs::read_to_string("signoff/vreg.limits.toml").unwrap();
    let cases = [
        (
            "garbled",
            text.replace("min = 1.746", "min = \"low\""),
            "vout_low",
        ),
        (
            "missing",
            text.replace("name = \"dropout\"", "name = \"nokit\""),
            "dropout",
        ),
        (
            "cut",
            text[..text.find("[[spec]]\nname = \"pm\"").unwrap()].to_string(),
            "pm",
        ),
        (
            "truncated",
            text[..text.find("name = \"pm\"").unwrap()].to_string(),
            "name",
        ),
    ];
    for (name, body, key) in cases {
        let limits = folder.join(format!("{name}.limits.toml"));
        std::fs::write(&limits, body).unwrap();
        let design = design_with_limits(&folder, &limits);
        let error = size_fails(
            &design,
            Path::new("build/tables"),
            &folder.join("out"),
            None,
        );
        assert!(
            error.contains(&format!("{name}.limits.toml")),
            "{name}: {error}"
        );
        if name != "garbled" {
            assert!(error.contains(key), "{name}: {error}");
        }
        assert!(
            !folder.join("out.partial").join("vreg.md").exists(),
            "{name}: a report was written"
        );
    }
    let design = design_with_limits(&folder, &folder.join("nokit.limits.toml"));
    let error = size_fails(
        &design,
        Path::new("build/tables"),
        &folder.join("out"),
        None,
    );
    assert!(error.contains("nokit.limits.toml"), "{error}");
    std::fs::remove_dir_all(&folder).unwrap();
}

fn copy_tables(to: &Path) {
    let status = Command::new("cp")
        .args([
            "-r",
            "build/tables/mos",
            "build/tables/passives",
            "build/tables/mismatch.tsv",
        ])
        .arg(to)
        .status()
        .unwrap();
    assert!(status.success());
}

#[test]
fn missing_or_garbled_table_fails_and_writes_nothing() {
    let folder = scratch("tables");
    let tables = folder.join("tables");
    std::fs::create_dir_all(&tables).unwrap();
    copy_tables(&tables);
    let out = folder.join("out");

    std::fs::remove_file(tables.join("passives/hh_125.tsv")).unwrap();
    let error = size_fails(Path::new("design/vreg.toml"), &tables, &out, None);
    assert!(error.contains("hh_125.tsv"), "{error}");

    copy_tables(&tables);
    // the fitted constant of the first row becomes a word
    let text = std::fs::read_to_string(tables.join("mismatch.tsv")).unwrap();
    let mut lines: Vec<String> = text.lines().map(String::from).collect();
    let mut fields: Vec<&str> = lines[1].split('\t').collect();
    fields[8] = "eight";
    lines[1] = fields.join("\t");
    std::fs::write(tables.join("mismatch.tsv"), lines.join("\n") + "\n").unwrap();
    let error = size_fails(Path::new("design/vreg.toml"), &tables, &out, None);
    assert!(error.contains("mismatch.tsv"), "{error}");
    std::fs::remove_dir_all(&folder).unwrap();
}

#[test]
fn cut_ngspice_output_fails_and_writes_nothing() {
    let folder = scratch("ngspice");
    let bin = folder.join("bin");
    std::fs::create_dir_all(&bin).unwrap();
    std::fs::copy("tests/cases/fake_ngspice.sh", bin.join("ngspice")).unwrap();
    let error = size_fails(
        Path::new("design/vreg.toml"),
        Path::new("build/tables"),
        &folder.join("out"),
        Some(&bin),
    );
    assert!(
        error.contains(".raw") || error.contains("the file ends"),
        "{error}"
    );
    std::fs::remove_dir_all(&folder).unwrap();
}

#[test]
fn pb_just_under_its_lowest_fails_at_its_corner() {
    let mut inputs = inputs();
    let mut log = Log::default();
    parts::bias(&inputs.context(), &mut log).unwrap();
    let lowest = log.used("V_PB,min").unwrap().value;
    let note = log
        .entries
        .iter()
        .find(|e| e.result == "V_PB,min")
        .unwrap()
        .note
        .clone()
        .unwrap();
    let corner = note.split_whitespace().next().unwrap().to_string();
    inputs.choices.bias.pb_low_v = lowest + 0.001;
    let error = parts::bias(&inputs.context(), &mut Log::default())
        .unwrap_err()
        .to_string();
    assert!(
        error.contains("bias cell") && error.contains(&corner),
        "{error}"
    );
    inputs.choices.bias.pb_low_v = lowest - 0.001;
    assert!(parts::bias(&inputs.context(), &mut Log::default()).is_ok());
}

/// the loop's parts at the design's choices, for the budget checks that take them all
fn sized(inputs: &Inputs) -> parts::Sized {
    size_parts(&inputs.context(), &mut Log::default(), 4, 4).unwrap()
}

#[test]
fn offset_just_over_its_budget_fails() {
    let mut inputs = inputs();
    let sized = sized(&inputs);
    let mut log = Log::default();
    let value = parts::offset(&inputs.context(), &mut log, &sized, 15.0, 6.0, 20.0).unwrap();
    inputs.choices.ota_offset_mv = value - 0.01;
    let error = parts::offset(
        &inputs.context(),
        &mut Log::default(),
        &sized,
        15.0,
        6.0,
        20.0,
    )
    .unwrap_err()
    .to_string();
    assert!(
        error.contains("first stage") && error.contains("offset") && error.contains("typical"),
        "{error}"
    );
    inputs.choices.ota_offset_mv = value + 0.01;
    assert!(
        parts::offset(
            &inputs.context(),
            &mut Log::default(),
            &sized,
            15.0,
            6.0,
            20.0
        )
        .is_ok()
    );
    // a larger gm/ID of the mirrors against the pair's raises the offset
    let higher = parts::offset(
        &inputs.context(),
        &mut Log::default(),
        &sized,
        15.0,
        9.0,
        20.0,
    )
    .unwrap_or(f64::INFINITY);
    assert!(higher > value);
}

#[test]
fn divider_mismatch_just_over_its_budget_fails() {
    let mut inputs = inputs();
    let mut log = Log::default();
    parts::divider(&inputs.context(), &mut log).unwrap();
    let value = log.used("3sigma_VOUT,divider").unwrap().value;
    inputs.choices.divider_mismatch_mv = value - 0.01;
    let error = parts::divider(&inputs.context(), &mut Log::default())
        .unwrap_err()
        .to_string();
    assert!(error.contains("divider") && error.contains("tt"), "{error}");
    inputs.choices.divider_mismatch_mv = value + 0.01;
    assert!(parts::divider(&inputs.context(), &mut Log::default()).is_ok());
}

#[test]
fn pair_finger_just_over_its_maximum_fails() {
    let mut inputs = inputs();
    let finger = sized(&inputs).pair.finger_width_um;
    inputs.choices.ota.max_finger_width_um = finger - 0.005;
    let (result, _) = first_stage_log(&inputs, inputs.choices.ota.headroom_margin_v);
    let error = result.unwrap_err();
    assert!(
        error.contains("first stage") && error.contains("pair") && error.contains("tt"),
        "{error}"
    );
}
