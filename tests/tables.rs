use pomgen::tables::config::{self, TablesConfig};
use pomgen::tables::mos;
use pomgen::tables::spice::{Run, Simulator};
use std::path::{Path, PathBuf};

fn small() -> TablesConfig {
    let text = std::fs::read_to_string("tests/cases/tables_small.toml").unwrap();
    config::parse(&text, Path::new("/opt/pdk")).unwrap()
}

fn scratch(name: &str) -> PathBuf {
    let folder = std::env::temp_dir().join(format!("pomgen-tables-{name}-{}", std::process::id()));
    if folder.exists() {
        std::fs::remove_dir_all(&folder).unwrap();
    }
    std::fs::create_dir_all(&folder).unwrap();
    folder
}

const GM: &str = "@m.x{k}.msky130_fd_pr__nfet_g5v0d10v5[gm]";

/// an ASCII raw file as ngspice writes it for the small sweep: instance 0 on the rail, instance 1 tied
fn raw(drain: f64) -> String {
    let mut names = vec!["v(v-sweep)".to_string()];
    for k in 0..2 {
        names.push(format!("i(vid{k})"));
        for parameter in ["gm", "gds", "vth"] {
            names.push(
                GM.replace("{k}", &k.to_string())
                    .replace("[gm]", &format!("[{parameter}]")),
            );
        }
    }
    let mut text = format!(
        "Title: * small\nDate: today\nPlotname: DC transfer characteristic\nFlags: real\nNo. Variables: {}\nNo. Points: 3\nVariables:\n",
        names.len()
    );
    for (i, name) in names.iter().enumerate() {
        text.push_str(&format!("\t{i}\t{name}\tvoltage\n"));
    }
    text.push_str("Values:\n");
    let currents = [1e-9, 1e-6, 1e-4];
    for (point, vgs) in [0.0, 0.5, 1.0].iter().enumerate() {
        text.push_str(&format!(" {point}\t{vgs:e}\n"));
        for _ in 0..2 {
            let id = currents[point] * (1.0 + 0.1 * (drain - 1.0));
            for value in [id, 30.0 * id, id / 50.0, 0.8] {
                text.push_str(&format!("\t{value:e}\n"));
            }
        }
        text.push('\n');
    }
    text
}

fn run_folder(root: &Path, first: &str, second: &str) -> PathBuf {
    let folder = root.join("mos_tt_27");
    std::fs::create_dir_all(&folder).unwrap();
    std::fs::write(folder.join("drain1.raw"), first).unwrap();
    std::fs::write(folder.join("drain2.raw"), second).unwrap();
    folder
}

#[test]
fn sweep_reads_and_reloads() {
    let root = scratch("good");
    let folder = run_folder(&root, &raw(1.0), &raw(1.1));
    let config = small();
    let tables = mos::collect(&config, &[folder], &root).unwrap();
    let curve = tables
        .get("nfet_g5v0d10v5", "tt", 27.0)
        .unwrap()
        .curve(
            1.0,
            4.0,
            mos::Bias {
                source_v: 0.0,
                tied: false,
            },
        )
        .unwrap();
    assert_eq!(curve.id, vec![1e-9, 1e-6, 1e-4]);
    // gds from the two drain voltages: 1 % of ID over 0.1 V
    assert!((curve.gds[2] / 1e-5 - 1.0).abs() < 1e-9, "{:?}", curve.gds);
    // the threshold current of 4e-7 A lies 0.8 of the way up the logarithm from 1e-9 to 1e-6
    let expected = 0.5 * (400f64.ln() / 1000f64.ln());
    assert!((curve.vt_cc - expected).abs() < 1e-9, "{}", curve.vt_cc);

    let again = mos::load(&config, &root.join("mos")).unwrap();
    let reloaded = again
        .get("nfet_g5v0d10v5", "tt", 27.0)
        .unwrap()
        .curve(
            1.0,
            4.0,
            mos::Bias {
                source_v: 1.8,
                tied: true,
            },
        )
        .unwrap();
    assert_eq!(reloaded.id, vec![1e-9, 1e-6, 1e-4]);
    assert!((reloaded.vt_cc - expected).abs() < 1e-6);
    std::fs::remove_dir_all(&root).unwrap();
}

fn collect_error(name: &str, first: &str, second: &str) -> (PathBuf, String) {
    let root = scratch(name);
    let folder = run_folder(&root, first, second);
    let error = mos::collect(&small(), &[folder.clone()], &root).unwrap_err();
    assert_eq!(error.folder.as_deref(), Some(folder.as_path()), "{error}");
    let message = error.to_string();
    std::fs::remove_dir_all(&root).unwrap();
    (folder, message)
}

#[test]
fn truncated_output_names_its_run() {
    let good = raw(1.1);
    let (folder, message) = collect_error("truncated", &raw(1.0), &good[..good.len() - 40]);
    assert!(
        message.contains(&folder.display().to_string()) && message.contains("drain2.raw"),
        "{message}"
    );
}

#[test]
fn garbled_output_names_its_run() {
    let garbled = raw(1.0).replacen("8e-1", "8q-1", 1);
    let (_, message) = collect_error("garbled", &garbled, &raw(1.1));
    assert!(message.contains("'8q-1' is not a number"), "{message}");
}

#[test]
fn missing_column_names_its_run() {
    let missing = raw(1.0).replace(&GM.replace("{k}", "1"), "@m.x1.other[gm]");
    let (_, message) = collect_error("column", &missing, &raw(1.1));
    assert!(
        message.contains("@m.x1.msky130_fd_pr__nfet_g5v0d10v5[gm]"),
        "{message}"
    );
}

#[test]
fn missing_output_file_names_its_run() {
    let root = scratch("missing");
    let folder = root.join("mos_tt_27");
    std::fs::create_dir_all(&folder).unwrap();
    let error = mos::collect(&small(), &[folder.clone()], &root).unwrap_err();
    assert_eq!(error.folder.as_deref(), Some(folder.as_path()));
    std::fs::remove_dir_all(&root).unwrap();
}

#[test]
fn garbled_table_fails_to_load() {
    let root = scratch("load");
    let folder = run_folder(&root, &raw(1.0), &raw(1.1));
    let config = small();
    mos::collect(&config, &[folder], &root).unwrap();
    let path = root.join("mos/nfet_g5v0d10v5/tt_27.tsv");
    let text = std::fs::read_to_string(&path).unwrap();
    std::fs::write(&path, text.replacen("1.000000e-6", "1.0000x0e-6", 1)).unwrap();
    let error = mos::load(&config, &root.join("mos"))
        .unwrap_err()
        .to_string();
    assert!(error.contains("tt_27.tsv line"), "{error}");
    std::fs::remove_file(&path).unwrap();
    let error = mos::load(&config, &root.join("mos"))
        .unwrap_err()
        .to_string();
    assert!(
        error.contains("cannot read") && error.contains("tt_27.tsv"),
        "{error}"
    );
    std::fs::remove_dir_all(&root).unwrap();
}

#[test]
fn deck_that_errors_names_its_run() {
    let root = scratch("deck");
    let deck = "* a deck with an unknown subcircuit\nv1 a 0 1\nx1 a 0 nokit_resistor\n.control\nop\nwrite out.raw\nquit\n.endc\n.end\n";
    let run = Run {
        name: "bad".into(),
        deck: deck.into(),
        outputs: vec!["out.raw".into()],
    };
    let error = Simulator {
        program: "ngspice".into(),
        jobs: 1,
    }
    .run_all(&root, &[run])
    .unwrap_err();
    assert_eq!(error.folder.as_deref(), Some(root.join("bad").as_path()));
    assert!(error.to_string().contains("nokit_resistor"), "{error}");
    std::fs::remove_dir_all(&root).unwrap();
}

#[test]
fn deck_without_its_output_fails() {
    let root = scratch("output");
    let deck =
        "* a deck that writes nothing\nv1 a 0 1\nr1 a 0 1k\n.control\nop\nquit\n.endc\n.end\n";
    let run = Run {
        name: "quiet".into(),
        deck: deck.into(),
        outputs: vec!["out.raw".into()],
    };
    let error = Simulator {
        program: "ngspice".into(),
        jobs: 1,
    }
    .run_all(&root, &[run])
    .unwrap_err();
    assert!(error.to_string().contains("wrote no out.raw"), "{error}");
    std::fs::remove_dir_all(&root).unwrap();
}

#[test]
fn failed_build_leaves_no_tables() {
    let root = scratch("partial");
    let out = root.join("tables");
    std::fs::create_dir_all(out.join("mos")).unwrap();
    std::fs::write(out.join("mos/stale.tsv"), "from an earlier build\n").unwrap();
    let simulator = Simulator { program: "/nonexistent/ngspice".into(), jobs: 2 };
    let error = pomgen::tables::build(Path::new("design/vreg.toml"), &out, &simulator).unwrap_err();
    assert!(error.to_string().contains("cannot start /nonexistent/ngspice"), "{error}");
    assert!(error.folder.is_some_and(|f| f.starts_with(root.join("tables.partial/runs"))));
    assert!(!out.exists(), "a failed build left {}", out.display());
    std::fs::remove_dir_all(&root).unwrap();
}
