//! The measurements inside the bench decks, checked against values computed from the elements of stand-ins for vreg made
//! of ideal elements (tests/cases/standin_*.spice). signoff runs the decks on the real schematic; these
//! runs check only what the decks compute from a circuit whose answer is known.

use pomgen::size::second::{bench_run, printed};
use pomgen::tables::corners::Corner;
use pomgen::tables::spice::Simulator;
use std::collections::BTreeMap;
use std::f64::consts::PI;
use std::path::PathBuf;

fn corner() -> Corner {
    Corner {
        name: "tt".into(),
        process: "tt".into(),
        vdd: 3.3,
        temp: 27.0,
        res: None,
        cap: None,
    }
}

/// runs a committed bench deck on a stand-in with the given parameters and returns what it printed
fn run(deck: &str, standin: &str, params: &[(&str, f64)], tag: &str) -> BTreeMap<String, f64> {
    let folder: PathBuf = std::env::temp_dir().join(format!(
        "pomgen-benches-{tag}-{}",
        std::process::id()
    ));
    let text = std::fs::read_to_string(deck).unwrap();
    let cells = std::fs::read_to_string(standin).unwrap();
    let run = bench_run(tag, &text, "", &corner(), params, &cells).unwrap();
    let simulator = Simulator {
        jobs: 1,
        ..Simulator::default()
    };
    simulator
        .run_one(&folder, &run)
        .unwrap_or_else(|e| panic!("{tag}: {e}"));
    let log = std::fs::read_to_string(folder.join("ngspice.log")).unwrap();
    std::fs::remove_dir_all(&folder).unwrap();
    printed(&log).unwrap()
}

/// the stand-in's output at input `vin` and a load of `r` Ohm (None: no load)
fn standin_vout(vin: f64, rout: f64, r: Option<f64>) -> f64 {
    let source = 1.8 + 0.01 * (vin - 3.0);
    match r {
        Some(r) => source * r / (r + rout),
        None => source,
    }
}

#[test]
fn regulation_picks_the_lowest_and_highest_output_whichever_load_gives_them() {
    let (lo, hi, iload) = (2.7, 5.5, 0.02);
    let r = 1.8 / iload;
    // with rout = 2 Ohm the full load gives the lowest output; with -2 Ohm it gives the highest
    for rout in [2.0, -2.0] {
        let f = run(
            "benches/vreg/regulation.spice",
            "tests/cases/standin_regulation.spice",
            &[
                ("vdd", 3.3),
                ("vin_lo", lo),
                ("vin_hi", hi),
                ("iload", iload),
                ("cload", 1e-6),
                ("rout", rout),
            ],
            &format!("regulation{}", if rout > 0.0 { "down" } else { "up" }),
        );
        let all = [
            standin_vout(lo, rout, None),
            standin_vout(hi, rout, None),
            standin_vout(lo, rout, Some(r)),
            standin_vout(hi, rout, Some(r)),
        ];
        let least = all.iter().copied().fold(f64::INFINITY, f64::min);
        let most = all.iter().copied().fold(f64::NEG_INFINITY, f64::max);
        assert!(
            (f["vout_min_v"] - least).abs() < 1e-4,
            "rout {rout}: {} against {least}",
            f["vout_min_v"]
        );
        assert!(
            (f["vout_max_v"] - most).abs() < 1e-4,
            "rout {rout}: {} against {most}",
            f["vout_max_v"]
        );
        // the input current at no load is highest at vin_hi: 40 uA + 2 uA/V x 5.5 V
        assert!((f["iq_ua"] - 51.0).abs() < 0.05, "{}", f["iq_ua"]);
    }
}

struct Loop {
    gm1: f64,
    r1: f64,
    c1: f64,
    gm2: f64,
    load: f64,
    cload: f64,
    /// the resistor on VSENSE, which the loop's own node sees only when the loop is closed
    rsense: Option<f64>,
}

impl Loop {
    /// the loop gain at angular frequency w, as magnitude and phase in degrees
    fn gain(&self, w: f64) -> (f64, f64) {
        // complex numbers as (re, im)
        let div = |a: (f64, f64), b: (f64, f64)| {
            let d = b.0 * b.0 + b.1 * b.1;
            ((a.0 * b.0 + a.1 * b.1) / d, (a.1 * b.0 - a.0 * b.1) / d)
        };
        let mul = |a: (f64, f64), b: (f64, f64)| (a.0 * b.0 - a.1 * b.1, a.0 * b.1 + a.1 * b.0);
        let z1 = div((self.r1, 0.0), (1.0, w * self.r1 * self.c1));
        // the output capacitor with its 10 mOhm, in parallel with the load and the sense resistor
        let ycap = div((1.0, 0.0), (0.01, -1.0 / (w * self.cload)));
        let y = (
            ycap.0 + 1.0 / self.load + self.rsense.map_or(0.0, |r| 1.0 / r),
            ycap.1,
        );
        let zout = div((1.0, 0.0), y);
        let t = mul(mul((self.gm1, 0.0), z1), mul((self.gm2, 0.0), zout));
        (t.0.hypot(t.1), t.1.atan2(t.0).to_degrees())
    }

    /// the unity-gain frequency in Hz and the phase margin, by bisection on the logarithm of frequency
    fn crossing(&self) -> (f64, f64) {
        let (mut a, mut b) = (1.0f64.ln(), 1e9f64.ln());
        for _ in 0..200 {
            let m = 0.5 * (a + b);
            if self.gain(m.exp()).0 > 1.0 {
                a = m;
            } else {
                b = m;
            }
        }
        let w = (0.5 * (a + b)).exp();
        (w / (2.0 * PI), 180.0 + self.gain(w).1)
    }
}

#[test]
fn both_loop_gain_decks_read_the_computed_crossing_of_a_two_pole_loop() {
    let (iload, cload) = (0.02, 1e-6);
    let base = Loop {
        gm1: 1e-3,
        r1: 1e5,
        c1: 1e-10,
        gm2: 1e-3,
        load: 1.8 / iload,
        cload,
        rsense: Some(1e6),
    };
    for (deck, rsense, tag) in [
        ("benches/vreg/loopgain.spice", Some(1e6), "tian"),
        ("benches/vreg/loopgain_lc.spice", None, "inductor"),
    ] {
        let expected = Loop { rsense, ..base };
        let (fu, pm) = expected.crossing();
        // the case is one where a wrong sign of the phase would show: the margin lies far from 90 degrees
        assert!(pm > 40.0 && pm < 80.0, "{pm}");
        let f = run(
            deck,
            "tests/cases/standin_loop.spice",
            &[
                ("vdd", 3.3),
                ("iload", iload),
                ("cload", cload),
                ("gm1", base.gm1),
                ("r1", base.r1),
                ("c1", base.c1),
                ("gm2", base.gm2),
            ],
            tag,
        );
        assert!(
            (f["ugf_hz"] / fu - 1.0).abs() < 0.01,
            "{tag}: f_u {} against {fu}",
            f["ugf_hz"]
        );
        assert!(
            (f["pm_deg"] - pm).abs() < 0.5,
            "{tag}: phase margin {} against {pm}",
            f["pm_deg"]
        );
    }
}

#[test]
fn a_loop_that_never_reaches_unity_gain_prints_a_failing_margin() {
    // gm2 a hundred times lower: |T| stays below 1 at every frequency, and the bench must still print
    let f = run(
        "benches/vreg/loopgain.spice",
        "tests/cases/standin_loop.spice",
        &[
            ("vdd", 3.3),
            ("iload", 0.02),
            ("cload", 1e-6),
            ("gm1", 1e-3),
            ("r1", 1e5),
            ("c1", 1e-10),
            ("gm2", 1e-5),
        ],
        "nogain",
    );
    assert_eq!(f["pm_deg"], 0.0);
    assert_eq!(f["ugf_hz"], 0.0);
}
