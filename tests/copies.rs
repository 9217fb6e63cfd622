//! Three copies of vreg_pair, each with one device of the input pair 10 % wider or narrower, run through
//! signoff's loop-gain, supply-rejection and load-step decks in signoff's compatibility mode.

use pomgen::size::measure::models;
use pomgen::size::second::{bench_run, printed};
use pomgen::tables::corners::{self, Corner};
use pomgen::tables::spice::{SIGNOFF_SPICEINIT, Simulator};
use std::collections::BTreeMap;
use std::path::{Path, PathBuf};
use std::sync::{Condvar, Mutex};

const PAIR: &str = "views/vreg_pair.spice";

/// a copy of vreg_pair in tests/cases with the finger width of one device scaled
struct PairCopy {
    name: &'static str,
    device: &'static str,
    factor: f64,
}

const MFB_WIDE: PairCopy = PairCopy {
    name: "mfb_wide",
    device: "mfb",
    factor: 1.1,
};
const MFB_NARROW: PairCopy = PairCopy {
    name: "mfb_narrow",
    device: "mfb",
    factor: 0.9,
};
const MREF_WIDE: PairCopy = PairCopy {
    name: "mref_wide",
    device: "mref",
    factor: 1.1,
};

impl PairCopy {
    fn path(&self) -> String {
        format!("tests/cases/vreg_pair_{}.spice", self.name)
    }
}

/// one run of a bench deck
struct Case {
    deck: &'static str,
    corner: &'static str,
    iload: f64,
    cload: f64,
}

fn cases() -> Vec<Case> {
    let mut cases = Vec::new();
    for (corner, iload) in [("ss_cold", 0.0), ("ff_hot", 0.02), ("sf_hot", 0.02)] {
        for cload in [0.68e-6, 2.2e-6] {
            cases.push(Case {
                deck: "loopgain",
                corner,
                iload,
                cload,
            });
        }
    }
    cases.push(Case {
        deck: "psrr",
        corner: "ff_cold",
        iload: 0.02,
        cload: 1e-6,
    });
    cases.push(Case {
        deck: "loadstep",
        corner: "fs_cold",
        iload: 0.02,
        cload: 1e-6,
    });
    cases
}

/// the committed views of the regulator's cells, with the pair's text in place of views/vreg_pair.spice
fn netlists(pair: &str) -> String {
    let mut paths: Vec<PathBuf> = std::fs::read_dir("views")
        .unwrap()
        .map(|entry| entry.unwrap().path())
        .filter(|path| {
            let name = path.file_name().unwrap().to_str().unwrap();
            name.ends_with(".spice") && (name == "vreg.spice" || name.starts_with("vreg_"))
        })
        .collect();
    paths.sort();
    assert!(paths.contains(&PathBuf::from(PAIR)), "{paths:?}");
    let mut text = String::new();
    for path in paths {
        if path == Path::new(PAIR) {
            text.push_str(pair);
        } else {
            text.push_str(&std::fs::read_to_string(&path).unwrap());
        }
        text.push('\n');
    }
    text
}

fn corner(name: &str) -> Corner {
    corners::read(Path::new("signoff/vreg.limits.toml"))
        .unwrap()
        .into_iter()
        .find(|c| c.name == name)
        .unwrap_or_else(|| panic!("signoff/vreg.limits.toml has no corner {name}"))
}

/// at most four ngspice processes at once over every test of this file, which cargo runs in threads of its own
static SLOTS: (Mutex<usize>, Condvar) = (Mutex::new(4), Condvar::new());

fn take_slot() {
    let mut free = SLOTS.0.lock().unwrap();
    while *free == 0 {
        free = SLOTS.1.wait(free).unwrap();
    }
    *free -= 1;
}

fn give_slot() {
    *SLOTS.0.lock().unwrap() += 1;
    SLOTS.1.notify_one();
}

/// the figures that one run printed, or why it printed none
fn run(tag: &str, label: &str, pair: &str, case: &Case) -> Result<BTreeMap<String, f64>, String> {
    let corner = corner(case.corner);
    let library = PathBuf::from(std::env::var("PDK_ROOT").map_err(|_| "PDK_ROOT is not set")?)
        .join("sky130A/libs.tech/combined/sky130.lib.spice");
    let models = models(&library, &corner, false).map_err(|e| e.to_string())?;
    let deck = std::fs::read_to_string(format!("benches/vreg/{}.spice", case.deck)).unwrap();
    let params = [
        ("vdd", corner.vdd),
        ("iload", case.iload),
        ("cload", case.cload),
    ];
    let run = bench_run(tag, &deck, &models, &corner, &params, &netlists(pair))
        .map_err(|e| e.to_string())?;
    let folder = std::env::temp_dir().join(format!("pomgen-copies-{tag}-{}", std::process::id()));
    let simulator = Simulator {
        jobs: 1,
        ..Simulator::default()
    };
    take_slot();
    let result = simulator.run_one_with(&folder, &run, SIGNOFF_SPICEINIT);
    give_slot();
    let log = std::fs::read_to_string(folder.join("ngspice.log")).unwrap_or_default();
    std::fs::remove_dir_all(&folder).ok();
    let tail: Vec<&str> = log.lines().rev().take(40).collect();
    result.map_err(|e| {
        format!(
            "{e}\n{}",
            tail.into_iter().rev().collect::<Vec<_>>().join("\n")
        )
    })?;
    let figures = printed(&log)?;
    eprintln!("{label}: {figures:?}");
    Ok(figures)
}

/// what a run of `deck` missed among the figures that it printed
fn misses(deck: &str, figures: &BTreeMap<String, f64>) -> Vec<String> {
    let (shift, figure) = match deck {
        "loopgain" => ("op_shift_mv", "pm_deg"),
        "psrr" => ("op_shift_mv", "psrr_db"),
        _ => ("start_shift_mv", "droop_mv"),
    };
    let mut misses = Vec::new();
    for name in [shift, figure, "vout_settled_v", "span_mv"] {
        if !figures.contains_key(name) {
            misses.push(format!("prints no {name}"));
        }
    }
    if !misses.is_empty() {
        return misses;
    }
    let value = figures[figure];
    let checks = [
        (
            figures[shift] < 2.0,
            format!("{shift} {} is not below 2", figures[shift]),
        ),
        (
            (1.746..=1.854).contains(&figures["vout_settled_v"]),
            format!(
                "vout_settled_v {} lies outside 1.746 to 1.854 V",
                figures["vout_settled_v"]
            ),
        ),
        (
            figures["span_mv"] < 0.05,
            format!("span_mv {} is not below 0.05", figures["span_mv"]),
        ),
        match deck {
            "loopgain" => (value > 0.0, format!("pm_deg {value} is the failing figure")),
            "psrr" => (
                value > 0.0,
                format!("psrr_db {value} is the failing figure"),
            ),
            _ => (
                value < 1000.0,
                format!("droop_mv {value} is the failing figure"),
            ),
        },
        match deck {
            "loopgain" => (
                (45.0..=180.0).contains(&value),
                format!("pm_deg {value} lies outside 45 to 180"),
            ),
            "psrr" => (value > 40.0, format!("psrr_db {value} is not above 40")),
            _ => (value < 50.0, format!("droop_mv {value} is not below 50")),
        },
    ];
    misses.extend(
        checks
            .into_iter()
            .filter(|(met, _)| !met)
            .map(|(_, miss)| miss),
    );
    misses
}

/// every case on a copy, each in a thread of its own; a run waits for one of the four slots
fn check(copy: &PairCopy) {
    let pair = std::fs::read_to_string(copy.path()).unwrap();
    let cases = cases();
    let results: Vec<(String, Result<BTreeMap<String, f64>, String>)> =
        std::thread::scope(|scope| {
            let handles: Vec<_> = cases
                .iter()
                .map(|case| {
                    let pair = &pair;
                    scope.spawn(move || {
                        let label = format!(
                            "{} {} at {}, {:.0} mA, {:.2} uF",
                            copy.name,
                            case.deck,
                            case.corner,
                            case.iload * 1e3,
                            case.cload * 1e6
                        );
                        let tag = format!(
                            "{}-{}-{}-{:.0}ma-{:.0}nf",
                            copy.name,
                            case.deck,
                            case.corner,
                            case.iload * 1e3,
                            case.cload * 1e9
                        );
                        let result = run(&tag, &label, pair, case);
                        (label, result)
                    })
                })
                .collect();
            handles.into_iter().map(|h| h.join().unwrap()).collect()
        });
    let mut failures = Vec::new();
    for ((label, result), case) in results.iter().zip(&cases) {
        match result {
            Ok(figures) => {
                for miss in misses(case.deck, figures) {
                    failures.push(format!("{label}: {miss}"));
                }
            }
            Err(error) => failures.push(format!("{label}: the run failed: {error}")),
        }
    }
    assert!(failures.is_empty(), "{}", failures.join("\n"));
}

#[test]
fn the_pair_with_mfb_wider_passes_every_deck() {
    check(&MFB_WIDE);
}

#[test]
fn the_pair_with_mfb_narrower_passes_every_deck() {
    check(&MFB_NARROW);
}

#[test]
fn the_pair_with_mref_wider_passes_every_deck() {
    check(&MREF_WIDE);
}

/// the finger width of `device` in a netlist of vreg_pair, and its line
fn width<'a>(text: &'a str, device: &str) -> (f64, &'a str) {
    let start = format!("X{device} ");
    let line = text
        .lines()
        .find(|l| l.starts_with(&start))
        .unwrap_or_else(|| panic!("no line of {device}"));
    let value = line
        .split_whitespace()
        .find_map(|word| word.strip_prefix("W="))
        .unwrap_or_else(|| panic!("no W= in {line}"));
    (value.parse().unwrap(), line)
}

#[test]
fn each_copy_differs_from_the_committed_pair_in_one_width() {
    let committed = std::fs::read_to_string(PAIR).unwrap();
    for copy in [MFB_WIDE, MFB_NARROW, MREF_WIDE] {
        let path = copy.path();
        let text = std::fs::read_to_string(&path).unwrap();
        let again = format!(
            "{path} no longer matches {PAIR} but for {} at {} times its width; it must be made again from the committed cell",
            copy.device, copy.factor
        );
        let old: Vec<&str> = committed.lines().collect();
        let new: Vec<&str> = text.lines().collect();
        assert_eq!(old.len(), new.len(), "{again}");
        assert_eq!(old[0], new[0], "{again}");
        assert!(
            new[1].starts_with("* test copy") && new[1].contains(copy.device),
            "{path}: its second line must say that it is a test copy and what changed"
        );
        assert!(
            new.iter().any(|l| l.starts_with("*.matched ")),
            "{path}: no *.matched line"
        );
        let changed: Vec<usize> = (2..old.len()).filter(|&k| old[k] != new[k]).collect();
        let (_, line) = width(&committed, copy.device);
        let numbers: Vec<usize> = changed.iter().map(|k| k + 1).collect();
        assert_eq!(changed.len(), 1, "{again}: lines {numbers:?} differ");
        assert_eq!(old[changed[0]], line, "{again}");
        for device in ["mfb", "mref"] {
            let (before, old_line) = width(&committed, device);
            let (after, new_line) = width(&text, device);
            let factor = if device == copy.device {
                copy.factor
            } else {
                1.0
            };
            // the copies give widths to the nanometre, as the views do
            assert!(
                (after - factor * before).abs() < 0.0006,
                "{again}: {device} has W={after} where {:.3} is expected from W={before} in the committed cell",
                factor * before
            );
            let rest = |l: &str| {
                l.split_whitespace()
                    .filter(|w| !w.starts_with("W="))
                    .collect::<Vec<_>>()
                    .join(" ")
            };
            assert_eq!(rest(old_line), rest(new_line), "{again}");
        }
    }
}
