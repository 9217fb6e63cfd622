//! The measurements inside the bench decks, checked against values computed from the elements of stand-ins for vreg made
//! of ideal elements (tests/cases/standin_*.spice). signoff runs the decks on the real schematic; these
//! runs check only what the decks compute from a circuit whose answer is known.

use pomgen::size::second::{bench_run, printed};
use pomgen::tables::corners::Corner;
use pomgen::tables::spice::Simulator;
use std::collections::BTreeMap;
use std::f64::consts::PI;
use std::path::PathBuf;

mod common;
use common::corner;

/// runs a committed bench deck on a stand-in with the given parameters and returns what it printed
fn run(deck: &str, standin: &str, params: &[(&str, f64)], tag: &str) -> BTreeMap<String, f64> {
    let folder: PathBuf =
        std::env::temp_dir().join(format!("pomgen-benches-{tag}-{}", std::process::id()));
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

/// the elements of the regulation stand-in (tests/cases/standin_regulation.spice)
#[derive(Clone, Copy)]
struct Source {
    /// V/V of VIN in the source
    slope: f64,
    rout: f64,
    /// V/A of the output current in the source
    kload: f64,
    tslow: f64,
    tsense: f64,
    /// V/s that a transient adds to the source
    drift: f64,
    /// V that a transient adds to the source over its first millisecond
    shift: f64,
}

impl Source {
    fn base() -> Source {
        Source {
            slope: 0.01,
            rout: 2.0,
            kload: 0.0,
            tslow: 1e-9,
            tsense: 1e-5,
            drift: 0.0,
            shift: 0.0,
        }
    }

    fn params(&self, conditions: &[(&'static str, f64)]) -> Vec<(&'static str, f64)> {
        let mut all = conditions.to_vec();
        all.extend([
            ("slope", self.slope),
            ("rout", self.rout),
            ("kload", self.kload),
            ("tslow", self.tslow),
            ("tsense", self.tsense),
            ("drift", self.drift),
            ("shift", self.shift),
        ]);
        all
    }

    /// the settled output at input `vin` and a load of `r` Ohm (None: no load), without drift or shift
    fn vout(&self, vin: f64, r: Option<f64>) -> f64 {
        let source = 1.8 + self.slope * (vin - 3.0);
        match r {
            Some(r) => source * r / (r + self.rout - self.kload),
            None => source,
        }
    }

    /// the supply rejection in dB at `f` Hz with a load of `r` Ohm and `cload` behind 10 mOhm, for kload 0
    fn rejection_db(&self, f: f64, r: f64, cload: f64) -> f64 {
        let w = 2.0 * PI * f;
        let ycap = div((1.0, 0.0), (0.01, -1.0 / (w * cload)));
        let zload = div((1.0, 0.0), (ycap.0 + 1.0 / r, ycap.1));
        let ratio = div(zload, (zload.0 + self.rout, zload.1));
        -20.0 * (self.slope * ratio.0.hypot(ratio.1)).log10()
    }

    /// the droop in mV when a current load rises from 0 to `iload` in `ramp` seconds, with the output's own
    /// pole out of the way and 0 <= kload <= rout: the source takes kload of rout back through the single pole
    /// of tsense, so the output falls along the ramp, recovers after it, and is least at the ramp's end
    fn droop_mv(&self, iload: f64, ramp: f64) -> f64 {
        let tau = self.tsense;
        let taken = self.kload * (1.0 - tau / ramp * (1.0 - (-ramp / tau).exp()));
        1e3 * iload * (self.rout - taken)
    }
}

const REGULATION: &str = "benches/vreg/regulation.spice";
const DROPOUT: &str = "benches/vreg/dropout.spice";
const PSRR: &str = "benches/vreg/psrr.spice";
const LOADSTEP: &str = "benches/vreg/loadstep.spice";
const SOURCE: &str = "tests/cases/standin_regulation.spice";

/// the conditions of the rows that read each deck
fn conditions(deck: &str) -> Vec<(&'static str, f64)> {
    if deck == REGULATION {
        vec![
            ("vdd", 3.3),
            ("vin_lo", 2.7),
            ("vin_hi", 5.5),
            ("iload", 0.02),
            ("cload", 1e-6),
        ]
    } else if deck == DROPOUT {
        vec![("vdd", 2.7), ("iload", 0.02), ("cload", 1e-6)]
    } else {
        vec![("vdd", 3.3), ("iload", 0.02), ("cload", 1e-6)]
    }
}

/// runs a deck on the regulation stand-in at its rows' conditions
fn run_source(deck: &str, source: &Source, tag: &str) -> BTreeMap<String, f64> {
    let name = deck
        .trim_start_matches("benches/vreg/")
        .trim_end_matches(".spice");
    run(
        deck,
        SOURCE,
        &source.params(&conditions(deck)),
        &format!("{name}{tag}"),
    )
}

#[test]
fn regulation_picks_the_lowest_and_highest_output_whichever_load_gives_them() {
    let (lo, hi, vdd, r) = (2.7, 5.5, 3.3, 1.8 / 0.02);
    // with rout = 2 Ohm the full load gives the lowest output; with 0.1 Ohm less kload = 2.1 Ohm it gives the
    // highest
    let down = Source::base();
    let up = Source {
        rout: 0.1,
        kload: 2.1,
        ..Source::base()
    };
    for (source, tag) in [(down, "down"), (up, "up")] {
        let f = run_source(REGULATION, &source, tag);
        let all = [
            source.vout(lo, None),
            source.vout(hi, None),
            source.vout(lo, Some(r)),
            source.vout(hi, Some(r)),
        ];
        let least = all.iter().copied().fold(f64::INFINITY, f64::min);
        let most = all.iter().copied().fold(f64::NEG_INFINITY, f64::max);
        assert!(
            (f["vout_min_v"] - least).abs() < 1e-4,
            "{tag}: {} against {least}",
            f["vout_min_v"]
        );
        assert!(
            (f["vout_max_v"] - most).abs() < 1e-4,
            "{tag}: {} against {most}",
            f["vout_max_v"]
        );
        // the input current at no load is highest at vin_hi: 40 uA + 2 uA/V x 5.5 V
        assert!((f["iq_ua"] - 51.0).abs() < 0.05, "{tag}: {}", f["iq_ua"]);
        // the outputs at vdd, read along the ramps
        let none = source.vout(vdd, None);
        let full = source.vout(vdd, Some(r));
        assert!(
            (f["vout_vdd_none_v"] - none).abs() < 1e-4,
            "{tag}: {} against {none}",
            f["vout_vdd_none_v"]
        );
        assert!(
            (f["vout_vdd_full_v"] - full).abs() < 1e-4,
            "{tag}: {} against {full}",
            f["vout_vdd_full_v"]
        );
    }
}

#[test]
fn the_input_current_along_the_ramp_leaves_out_the_output_capacitors_current() {
    // slope 0.2: VOUT rises by 0.56 V on the no-load ramp, which over the deck's 20 ms draws 28 uA into 1 uF
    // through VIN, more than the 11 uA that the input current itself rises
    let source = Source {
        slope: 0.2,
        ..Source::base()
    };
    let f = run_source(REGULATION, &source, "steep");
    assert!((f["iq_ua"] - 51.0).abs() < 0.05, "{}", f["iq_ua"]);
    let least = source.vout(2.7, Some(90.0));
    let most = source.vout(5.5, None);
    assert!(
        (f["vout_min_v"] - least).abs() < 1e-4,
        "{} against {least}",
        f["vout_min_v"]
    );
    assert!(
        (f["vout_max_v"] - most).abs() < 1e-4,
        "{} against {most}",
        f["vout_max_v"]
    );
}

#[test]
fn dropout_reads_the_output_at_the_rows_input_and_the_full_load() {
    for (source, tag) in [
        (Source::base(), "down"),
        (
            Source {
                rout: 0.1,
                kload: 2.1,
                ..Source::base()
            },
            "up",
        ),
    ] {
        let f = run_source(DROPOUT, &source, tag);
        let expected = source.vout(2.7, Some(90.0));
        assert!(
            (f["vout_v"] - expected).abs() < 1e-4,
            "{tag}: {} against {expected}",
            f["vout_v"]
        );
    }
}

#[test]
fn dropout_reads_a_stand_in_that_has_dropped_out() {
    // slope 1: the source is VIN less 1.2 V, so the output follows the input down behind rout and the load
    let source = Source {
        slope: 1.0,
        rout: 10.0,
        ..Source::base()
    };
    for vdd in [2.7, 2.9] {
        let params = source.params(&[("vdd", vdd), ("iload", 0.02), ("cload", 1e-6)]);
        let f = run(DROPOUT, SOURCE, &params, &format!("dropped{vdd}"));
        let expected = (vdd - 1.2) * 90.0 / (90.0 + 10.0);
        assert!((source.vout(vdd, Some(90.0)) - expected).abs() < 1e-12);
        assert!(
            (f["vout_v"] - expected).abs() < 1e-4,
            "{vdd}: {} against {expected}",
            f["vout_v"]
        );
        assert!((f["vin_v"] - vdd).abs() < 1e-6, "{vdd}: {}", f["vin_v"]);
        let current = 1e3 * expected / 90.0;
        assert!(
            (f["iload_ma"] - current).abs() < 1e-3,
            "{vdd}: {} against {current}",
            f["iload_ma"]
        );
    }
}

#[test]
fn the_supply_rejection_and_the_load_step_read_the_stand_in() {
    let source = Source::base();
    let f = run_source(PSRR, &source, "");
    let expected = source.rejection_db(1e4, 90.0, 1e-6);
    assert!(
        (f["psrr_db"] - expected).abs() < 0.01,
        "{} against {expected}",
        f["psrr_db"]
    );
    // a current step of 20 mA behind 2 Ohm, which the output settles to within 320 us
    let f = run_source(LOADSTEP, &source, "");
    let expected = 1e3 * source.rout * 0.02;
    assert!(
        (f["droop_mv"] - expected).abs() < 0.01,
        "{} against {expected}",
        f["droop_mv"]
    );
}

#[test]
fn the_supply_rejection_reads_a_known_divider_at_each_frequency() {
    // slope of VIN passes into the source and divides behind rout against the load and the capacitor
    let wide = Source {
        slope: 0.05,
        rout: 20.0,
        ..Source::base()
    };
    for (source, tag) in [(Source::base(), "base"), (wide, "wide")] {
        let f = run_source(PSRR, &source, tag);
        assert!((f["f_read_hz"] - 1e4).abs() < 1e-6, "{tag}: {f:?}");
        for (name, frequency) in [
            ("psrr_1khz_db", 1e3),
            ("psrr_db", 1e4),
            ("psrr_100khz_db", 1e5),
        ] {
            let expected = source.rejection_db(frequency, 90.0, 1e-6);
            assert!(
                (f[name] - expected).abs() < 0.01,
                "{tag}: {name} {} against {expected}",
                f[name]
            );
        }
    }
}

#[test]
fn the_load_step_reads_the_dip_of_a_first_order_loop() {
    // the source takes back all or three quarters of rout through a pole of 2 us, so the dip at the ramp's end
    // lies well above the static drop that the output returns to; 0.1 nF and a tslow of 1 ps put the output's
    // own poles out of the way
    for (kload, tag) in [(2.0, "firstorder"), (1.5, "firstorderpart")] {
        let source = Source {
            kload,
            tsense: 2e-6,
            tslow: 1e-12,
            ..Source::base()
        };
        let params = source.params(&[("vdd", 3.3), ("iload", 0.02), ("cload", 1e-10)]);
        let f = run(LOADSTEP, SOURCE, &params, tag);
        let expected = source.droop_mv(0.02, 1e-6);
        assert!(
            (f["droop_mv"] - expected).abs() < 0.05,
            "{tag}: {} against {expected}",
            f["droop_mv"]
        );
        let drop = 1e3 * (f["vout_before"] - f["vout_end"]);
        let settled = 1e3 * 0.02 * (source.rout - kload);
        assert!(
            (drop - settled).abs() < 0.01,
            "{tag}: {drop} against {settled}"
        );
    }
}

/// whether each deck printed its failing figures
fn failed(deck: &str, f: &BTreeMap<String, f64>) -> bool {
    if deck == REGULATION {
        f["vout_min_v"] == 0.0 && f["vout_max_v"] == 10.0 && f["iq_ua"] == 1e4
    } else if deck == DROPOUT {
        f["vout_v"] == 0.0
    } else if deck == PSRR {
        f["psrr_db"] == 0.0
    } else {
        f["droop_mv"] == 1000.0
    }
}

#[test]
fn a_hold_that_has_not_settled_prints_the_failing_figures() {
    let base = Source::base();
    // a slow low pass on the output fails every hold; a slow current sense of kload fails only those at full
    // load, which the load step does not read; a drift of 0.26 V/s moves VOUT by 0.051 mV (full load) to
    // 0.052 mV (no load) in 200 us
    let slow = Source {
        tslow: 5e-3,
        ..base
    };
    let sensed = Source {
        kload: 0.5,
        tsense: 5e-3,
        ..base
    };
    let past = Source {
        drift: 0.26,
        ..base
    };
    for deck in [REGULATION, DROPOUT, PSRR, LOADSTEP] {
        assert!(failed(deck, &run_source(deck, &slow, "slow")), "{deck}");
        assert!(failed(deck, &run_source(deck, &past, "drift")), "{deck}");
        let f = run_source(deck, &sensed, "sensed");
        assert_eq!(failed(deck, &f), deck != LOADSTEP, "{deck}");
    }
    // 0.24 V/s moves it by at most 0.048 mV, which passes
    let within = Source {
        drift: 0.24,
        ..base
    };
    for deck in [REGULATION, DROPOUT, PSRR, LOADSTEP] {
        let f = run_source(deck, &within, "withindrift");
        assert!(!failed(deck, &f), "{deck}: {f:?}");
    }
}

#[test]
fn an_operating_point_away_from_the_settled_transient_prints_the_failing_figures() {
    // the transient settles with the source shift higher than the operating point; VOUT follows it by
    // r / (r + rout) at full load in the supply-rejection deck, and fully at no load in the load-step deck
    let base = Source::base();
    for (deck, share) in [(PSRR, 90.0 / 92.0), (LOADSTEP, 1.0)] {
        let past = Source {
            shift: 2.1e-3 / share,
            ..base
        };
        assert!(failed(deck, &run_source(deck, &past, "shift")), "{deck}");
        let within = Source {
            shift: 1.9e-3 / share,
            ..base
        };
        let f = run_source(deck, &within, "withinshift");
        assert!(!failed(deck, &f), "{deck}: {f:?}");
    }
}

#[test]
fn the_guard_of_2_mv_holds_with_the_operating_point_above_or_below_the_settled_transient() {
    // the operating point lies `away` above the settled transient, whose source is shifted by -away over VOUT's
    // share of it; in the load-step deck the source has moved by 19.9 us of the shift's millisecond when VOUT
    // is read before the step
    let base = Source::base();
    for (deck, share, name) in [
        (PSRR, 90.0 / 92.0, "op_shift_mv"),
        (LOADSTEP, 1.0 - 19.9e-6 / 1e-3, "start_shift_mv"),
    ] {
        for away in [2.02e-3, 1.98e-3, -2.02e-3, -1.98e-3] {
            let source = Source {
                shift: -away / share,
                ..base
            };
            let f = run_source(deck, &source, "guard");
            assert!(
                (f[name] - 1e3 * away.abs()).abs() < 0.01,
                "{deck} {away}: {name} {}",
                f[name]
            );
            assert_eq!(failed(deck, &f), away.abs() > 2e-3, "{deck} {away}: {f:?}");
        }
    }
}

#[derive(Clone, Copy)]
struct Loop {
    gm1: f64,
    r1: f64,
    c1: f64,
    lq: f64,
    rq: f64,
    cq: f64,
    gm2: f64,
    load: f64,
    cload: f64,
    /// the resistor on VSENSE, which the loop's own node sees only when the loop is closed
    rsense: f64,
    /// whether VOUT's node holds rsense: with Tian's probe it does, with the inductor break it does not
    sense_on_output: bool,
    /// V/s that a transient adds to the reference
    drift: f64,
    /// V that a transient adds to the reference over its first millisecond
    shift: f64,
    /// V that the latch adds to the reference, times (1 + h) / 2 of its state h
    latch: f64,
}

type Complex = (f64, f64);

fn div(a: Complex, b: Complex) -> Complex {
    let d = b.0 * b.0 + b.1 * b.1;
    ((a.0 * b.0 + a.1 * b.1) / d, (a.1 * b.0 - a.0 * b.1) / d)
}

fn mul(a: Complex, b: Complex) -> Complex {
    (a.0 * b.0 - a.1 * b.1, a.0 * b.1 + a.1 * b.0)
}

impl Loop {
    fn base() -> Loop {
        Loop {
            gm1: 1e-3,
            r1: 1e5,
            c1: 1e-10,
            lq: 1e-12,
            rq: 1e-3,
            cq: 1e-15,
            gm2: 1e-3,
            load: 1.8 / 0.02,
            cload: 1e-6,
            rsense: 1e6,
            sense_on_output: true,
            drift: 0.0,
            shift: 0.0,
            latch: 0.0,
        }
    }

    fn params(&self) -> Vec<(&'static str, f64)> {
        vec![
            ("vdd", 3.3),
            ("iload", 1.8 / self.load),
            ("cload", self.cload),
            ("gm1", self.gm1),
            ("r1", self.r1),
            ("c1", self.c1),
            ("lq", self.lq),
            ("rq", self.rq),
            ("cq", self.cq),
            ("gm2", self.gm2),
            ("rsense", self.rsense),
            ("drift", self.drift),
            ("shift", self.shift),
            ("latch", self.latch),
        ]
    }

    /// the share of a move of the reference that VOUT follows at DC, with VSENSE on VOUT
    fn follows(&self) -> f64 {
        let t =
            self.gm1 * self.r1 * self.gm2 * (self.load * self.rsense / (self.load + self.rsense));
        t / (1.0 + t)
    }

    /// the loop gain at angular frequency w
    fn gain(&self, w: f64) -> Complex {
        let z1 = div((self.r1, 0.0), (1.0, w * self.r1 * self.c1));
        let follow = div(
            (1.0, 0.0),
            (1.0 - w * w * self.lq * self.cq, w * self.rq * self.cq),
        );
        // the output capacitor with its 10 mOhm, in parallel with the load and, closed, the sense resistor
        let ycap = div((1.0, 0.0), (0.01, -1.0 / (w * self.cload)));
        let sense = if self.sense_on_output {
            1.0 / self.rsense
        } else {
            0.0
        };
        let zout = div((1.0, 0.0), (ycap.0 + 1.0 / self.load + sense, ycap.1));
        mul(
            mul((self.gm1, 0.0), z1),
            mul(follow, mul((self.gm2, 0.0), zout)),
        )
    }

    /// every crossing of |T| through 1 between 1 Hz and 1 GHz, as frequency in Hz and margin in degrees,
    /// with the phase followed continuously from 1 Hz
    fn crossings(&self) -> Vec<(f64, f64)> {
        let steps = 200_000;
        let at = |k: usize| 2.0 * PI * 10f64.powf(9.0 * k as f64 / steps as f64);
        let mut phase = Vec::with_capacity(steps + 1);
        let mut turns = 0.0;
        let mut previous: f64 = 0.0;
        for k in 0..=steps {
            let t = self.gain(at(k));
            let p = t.1.atan2(t.0).to_degrees();
            if k > 0 {
                while p + turns - previous > 180.0 {
                    turns -= 360.0;
                }
                while p + turns - previous < -180.0 {
                    turns += 360.0;
                }
            }
            previous = p + turns;
            phase.push(previous);
        }
        let size = |k: usize| {
            let t = self.gain(at(k));
            t.0.hypot(t.1)
        };
        (1..=steps)
            .filter(|&k| (size(k - 1) - 1.0) * (size(k) - 1.0) < 0.0)
            .map(|k| (at(k) / (2.0 * PI), 180.0 + phase[k]))
            .collect()
    }
}

/// runs a loop-gain deck on the loop stand-in
fn run_loop(deck: &str, l: &Loop, tag: &str) -> BTreeMap<String, f64> {
    run(deck, "tests/cases/standin_loop.spice", &l.params(), tag)
}

#[test]
fn both_loop_gain_decks_read_the_computed_crossing_of_a_two_pole_loop() {
    for (deck, sense_on_output, tag) in [
        ("benches/vreg/loopgain.spice", true, "tian"),
        ("benches/vreg/loopgain_lc.spice", false, "inductor"),
    ] {
        let l = Loop {
            sense_on_output,
            ..Loop::base()
        };
        let crossings = l.crossings();
        assert_eq!(crossings.len(), 1, "{crossings:?}");
        let (fu, pm) = crossings[0];
        // the case is one where a wrong sign of the phase would show: the margin lies far from 90 degrees
        assert!(pm > 40.0 && pm < 80.0, "{pm}");
        let f = run_loop(deck, &l, tag);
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
fn tians_probe_reads_the_loop_where_the_sense_side_loads_the_output() {
    // 100 Ohm on VSENSE against 90 Ohm of load: the voltage injection alone reads a different loop, so the
    // current injection and the combining formula are exercised
    let l = Loop {
        rsense: 100.0,
        ..Loop::base()
    };
    let crossings = l.crossings();
    assert_eq!(crossings.len(), 1, "{crossings:?}");
    let (fu, pm) = crossings[0];
    let f = run_loop("benches/vreg/loopgain.spice", &l, "tianloaded");
    assert!(
        (f["ugf_hz"] / fu - 1.0).abs() < 0.01,
        "{} against {fu}",
        f["ugf_hz"]
    );
    assert!(
        (f["pm_deg"] - pm).abs() < 0.5,
        "{} against {pm}",
        f["pm_deg"]
    );
}

#[test]
fn a_loop_that_never_reaches_unity_gain_or_feeds_back_positively_prints_a_failing_margin() {
    // gm2 a hundred times lower: |T| stays below 1 at every frequency, and the bench must still print
    let weak = Loop {
        gm2: 1e-5,
        ..Loop::base()
    };
    assert!(weak.crossings().is_empty());
    let f = run_loop("benches/vreg/loopgain.spice", &weak, "nogain");
    assert_eq!(f["pm_deg"], 0.0);
    assert_eq!(f["ugf_hz"], 0.0);
    // gm1 of the other sign: the loop crosses unity with a positive feedback at low frequency
    let positive = Loop {
        gm1: -1e-3,
        ..Loop::base()
    };
    // with Tian's probe such a loop also runs away in the settling transient, which fails the margin as well
    for deck in [
        "benches/vreg/loopgain.spice",
        "benches/vreg/loopgain_lc.spice",
    ] {
        let f = run_loop(deck, &positive, "positive");
        assert!(f["ugf_hz"] > 0.0, "{deck}");
        assert!(
            f["phase_low_deg"].abs() > 90.0,
            "{deck}: {}",
            f["phase_low_deg"]
        );
        assert_eq!(f["pm_deg"], 0.0, "{deck}");
    }
}

#[test]
fn a_resonance_that_lifts_the_gain_above_unity_again_sets_the_margin() {
    // a low pass of Q = 20 at 50 kHz, above the first crossing: |T| rises through 1 again with the phase
    // past -180 degrees, so the least margin is negative while the first crossing's is near 58 degrees
    let cq = 1e-9;
    let lq = 1.0 / ((2.0 * PI * 5e4).powi(2) * cq);
    let l = Loop {
        lq,
        rq: (lq / cq).sqrt() / 20.0,
        cq,
        ..Loop::base()
    };
    let crossings = l.crossings();
    assert_eq!(crossings.len(), 3, "{crossings:?}");
    assert!(crossings[0].1 > 45.0, "{crossings:?}");
    let least = crossings.iter().map(|c| c.1).fold(f64::INFINITY, f64::min);
    assert!(least < 0.0, "{crossings:?}");
    // the inductor break prints the negative margin; Tian's bench reads it as well, but the loop rings up in
    // its settling transient, so it prints 0
    for (deck, tag) in [
        ("benches/vreg/loopgain.spice", "resonant"),
        ("benches/vreg/loopgain_lc.spice", "resonantlc"),
    ] {
        let f = run_loop(deck, &l, tag);
        assert!(
            (f["ugf_hz"] / crossings[0].0 - 1.0).abs() < 0.01,
            "{deck}: {} against {}",
            f["ugf_hz"],
            crossings[0].0
        );
        if tag == "resonant" {
            assert!(f["margin_deg"] < 0.0, "{deck}: {f:?}");
            assert_eq!(f["pm_deg"], 0.0, "{deck}");
        } else {
            assert!(f["pm_deg"] < 0.0, "{deck}: {}", f["pm_deg"]);
        }
    }
}

#[test]
fn a_loop_that_has_not_settled_or_settles_away_from_the_operating_point_prints_no_margin() {
    let base = Loop::base();
    let (_, pm) = base.crossings()[0];
    // VOUT follows the reference by T / (1 + T) = 0.9: 0.06 mV in 200 us fails, 0.04 mV passes; the loop's
    // ringing after the load's rise leaves a few uV at the end of the hold
    for (moved, fails) in [(0.06e-3, true), (0.04e-3, false)] {
        let l = Loop {
            drift: moved / 200e-6 / base.follows(),
            ..base
        };
        let f = run_loop("benches/vreg/loopgain.spice", &l, "loopdrift");
        assert_eq!(f["pm_deg"] == 0.0, fails, "{moved}: {f:?}");
        if !fails {
            assert!((f["pm_deg"] - pm).abs() < 0.5, "{f:?}");
        }
    }
    // a transient that settles 2.1 mV away from the operating point fails, 1.9 mV passes
    for (away, fails) in [(2.1e-3, true), (1.9e-3, false)] {
        let l = Loop {
            shift: away / base.follows(),
            ..base
        };
        let f = run_loop("benches/vreg/loopgain.spice", &l, "loopshift");
        assert_eq!(f["pm_deg"] == 0.0, fails, "{away}: {f:?}");
        if !fails {
            assert!((f["pm_deg"] - pm).abs() < 0.5, "{f:?}");
        }
    }
}

/// the set state of the stand-in's latch where it holds, the root near 1 of h = tanh(3 h); cleared, it is the
/// negative of this
fn latch_state() -> f64 {
    let mut h: f64 = 1.0;
    for _ in 0..100 {
        h = (3.0 * h).tanh();
    }
    h
}

#[test]
fn both_loop_gain_decks_guard_2_mv_with_the_operating_point_above_or_below() {
    // the operating point lies `away` above its reference. Tian's deck: the transient settles with the
    // reference shifted by -away over T / (1 + T). The inductor break: op from the nodeset sets the latch and
    // the sweep from 0 V leaves it clear, so op lies latch h T / (1 + T) above the sweep's end
    let cases = [
        ("benches/vreg/loopgain.spice", true),
        ("benches/vreg/loopgain_lc.spice", false),
    ];
    for (deck, sense_on_output) in cases {
        let base = Loop {
            sense_on_output,
            ..Loop::base()
        };
        let (_, pm) = base.crossings()[0];
        for away in [2.02e-3, 1.98e-3, -2.02e-3, -1.98e-3] {
            let l = if sense_on_output {
                Loop {
                    shift: -away / base.follows(),
                    ..base
                }
            } else {
                Loop {
                    latch: away / (latch_state() * base.follows()),
                    ..base
                }
            };
            let f = run_loop(deck, &l, "loopguard");
            assert!(
                (f["op_shift_mv"] - 1e3 * away.abs()).abs() < 0.01,
                "{deck} {away}: {f:?}"
            );
            let fails = away.abs() > 2e-3;
            assert_eq!(f["pm_deg"] == 0.0, fails, "{deck} {away}: {f:?}");
            if !fails {
                assert!((f["pm_deg"] - pm).abs() < 0.5, "{deck} {away}: {f:?}");
            }
        }
    }
}
