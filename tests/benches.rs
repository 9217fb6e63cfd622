//! The measurements inside the bench decks, checked against values computed from the elements of stand-ins for vreg made
//! of ideal elements (tests/cases/standin_*.spice). signoff runs the decks on the real schematic; these
//! runs check only what the decks compute from a circuit whose answer is known.

use pomgen::size::second::{bench_run, printed};
use pomgen::tables::corners::Corner;
use pomgen::tables::spice::{SIGNOFF_SPICEINIT, SPICEINIT, Simulator};
use std::collections::BTreeMap;
use std::f64::consts::PI;
use std::path::PathBuf;
use std::process::Command;

mod common;
use common::corner;

/// runs a committed bench deck on a stand-in with the given parameters and returns what it printed
fn run(deck: &str, standin: &str, params: &[(&str, f64)], tag: &str) -> BTreeMap<String, f64> {
    run_with(deck, standin, params, tag, SPICEINIT)
}

/// runs a committed bench deck on a stand-in with `spiceinit` as ngspice's start-up file
fn run_with(
    deck: &str,
    standin: &str,
    params: &[(&str, f64)],
    tag: &str,
    spiceinit: &str,
) -> BTreeMap<String, f64> {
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
        .run_one_with(&folder, &run, spiceinit)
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
    /// V that a transient adds to the source over shift_rise seconds from shift_start
    shift: f64,
    shift_start: f64,
    shift_rise: f64,
    /// V added to the source, which an operating point holds as well
    lift: f64,
    /// V that the latch adds to the source, times (1 + h) / 2 of its state h
    latch: f64,
    /// 1 to set the latch from 0.5 to 0.6 ms of a transient
    kick: f64,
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
            shift_start: 0.0,
            shift_rise: 1e-3,
            lift: 0.0,
            latch: 0.0,
            kick: 0.0,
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
            ("shift_start", self.shift_start),
            ("shift_rise", self.shift_rise),
            ("lift", self.lift),
            ("latch", self.latch),
            ("kick", self.kick),
        ]);
        all
    }

    /// the settled output at input `vin` and a load of `r` Ohm (None: no load), without drift or shift
    fn vout(&self, vin: f64, r: Option<f64>) -> f64 {
        let source = 1.8 + self.lift + self.slope * (vin - 3.0);
        source * self.share(r)
    }

    /// the share of the source that reaches the settled output with a load of `r` Ohm
    fn share(&self, r: Option<f64>) -> f64 {
        match r {
            Some(r) => r / (r + self.rout - self.kload),
            None => 1.0,
        }
    }

    /// the source with the lift that settles the output at `vout` at input `vin` and a load of `r` Ohm
    fn settling_at(self, vout: f64, vin: f64, r: Option<f64>) -> Source {
        let lift = vout / self.share(r) - 1.8 - self.slope * (vin - 3.0);
        Source { lift, ..self }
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
const TIAN: &str = "benches/vreg/loopgain.spice";
const INDUCTOR: &str = "benches/vreg/loopgain_lc.spice";
const LOOP: &str = "tests/cases/standin_loop.spice";

/// the settled VOUT outside which the loop-gain, supply-rejection and load-step decks print their failing figure
const BAND: (f64, f64) = (1.746, 1.854);

/// the end of the settled no-load hold of the decks at `cload` (their .param t_none); the load-step deck
/// steps the load 20 us later
fn hold_end(cload: f64) -> f64 {
    100e-6 + 1e-3 + 3e3 * cload
}

/// the source shifted by `shift` where `deck` compares two readings of VOUT: over the first millisecond for
/// the supply-rejection deck, whose ac run's operating point holds no shift, and over the second microsecond
/// after the hold for the load-step deck, whose one transient reads VOUT at the hold's end and 100 ns before
/// the step, by which time VOUT at no load has followed the shift to within 0.1 uV
fn shifted(deck: &str, source: Source, shift: f64) -> Source {
    if deck == LOADSTEP {
        Source {
            shift,
            shift_start: hold_end(1e-6) + 1e-6,
            shift_rise: 1e-6,
            ..source
        }
    } else {
        Source { shift, ..source }
    }
}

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
    // slope of VIN passes into the source and divides behind rout against the load and the capacitor; the
    // lift, which the rejection does not see, settles VOUT at 1.8 V at full load inside the deck's band
    let wide = Source {
        slope: 0.05,
        rout: 20.0,
        ..Source::base()
    };
    for (source, tag) in [(Source::base(), "base"), (wide, "wide")] {
        let source = source.settling_at(1.8, 3.3, Some(90.0));
        let f = run_source(PSRR, &source, tag);
        assert!((f["f_read_hz"] - 1e4).abs() < 1e-6, "{tag}: {f:?}");
        assert!(
            (f["vout_settled_v"] - 1.8).abs() < 1e-4,
            "{tag}: {}",
            f["vout_settled_v"]
        );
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
    // lies well above the static drop that the output returns to; 0.2 nF and a tslow of 1 ps put the output's
    // own poles out of the way
    for (kload, tag) in [(2.0, "firstorder"), (1.5, "firstorderpart")] {
        let source = Source {
            kload,
            tsense: 2e-6,
            tslow: 1e-12,
            ..Source::base()
        };
        let params = source.params(&[("vdd", 3.3), ("iload", 0.02), ("cload", 2e-10)]);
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

#[test]
fn the_transient_decks_read_the_output_at_their_end_for_any_capacitor() {
    // the first-order loop of the test above at 0.1 nF and the stand-in at 3.3 uF in the load step, and 0.2 nF
    // in the others, each of which fell short of the end when this test was written
    let first_order = Source {
        kload: 2.0,
        tsense: 2e-6,
        tslow: 1e-12,
        ..Source::base()
    };
    let params = first_order.params(&[("vdd", 3.3), ("iload", 0.02), ("cload", 1e-10)]);
    let f = run(LOADSTEP, SOURCE, &params, "endfirstorder");
    let expected = first_order.droop_mv(0.02, 1e-6);
    assert!((f["droop_mv"] - expected).abs() < 0.05, "{f:?}");
    let params = Source::base().params(&[("vdd", 3.3), ("iload", 0.02), ("cload", 3.3e-6)]);
    let f = run(LOADSTEP, SOURCE, &params, "endlarge");
    assert!((f["droop_mv"] - 40.0).abs() < 0.01, "{f:?}");
    let params = Source::base().params(&[("vdd", 3.3), ("iload", 0.02), ("cload", 2e-10)]);
    let f = run(PSRR, SOURCE, &params, "endsmall");
    let expected = Source::base().rejection_db(1e4, 90.0, 2e-10);
    assert!((f["psrr_db"] - expected).abs() < 0.01, "{f:?}");
    let l = Loop {
        cload: 2e-10,
        ..Loop::base()
    }
    .settling_at(1.8);
    let crossings = l.crossings();
    assert_eq!(crossings.len(), 1, "{crossings:?}");
    let f = run_loop(TIAN, &l, "tianendsmall");
    assert!((f["pm_deg"] - crossings[0].1).abs() < 0.5, "{f:?}");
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
    // the supply-rejection deck's transient settles with the source shift higher than its ac run's operating
    // point, and VOUT follows it by r / (r + rout) at full load; the load-step deck's transient reads VOUT
    // before the step shift higher than at the hold's end, following it fully at no load
    let base = Source::base();
    for (deck, share) in [(PSRR, 90.0 / 92.0), (LOADSTEP, 1.0)] {
        let past = shifted(deck, base, 2.1e-3 / share);
        assert!(failed(deck, &run_source(deck, &past, "shift")), "{deck}");
        let within = shifted(deck, base, 1.9e-3 / share);
        let f = run_source(deck, &within, "withinshift");
        assert!(!failed(deck, &f), "{deck}: {f:?}");
    }
}

#[test]
fn the_guard_of_2_mv_holds_with_the_operating_point_above_or_below_the_settled_transient() {
    // the later reading of VOUT lies `away` above the earlier: in the supply-rejection deck the ac run's
    // operating point above the settled transient, whose source is shifted by -away over VOUT's share of it,
    // and in the load-step deck VOUT before the step above the hold's end, after a shift of the source by away
    let base = Source::base();
    for (deck, share, name) in [
        (PSRR, -90.0 / 92.0, "op_shift_mv"),
        (LOADSTEP, 1.0, "start_shift_mv"),
    ] {
        for away in [2.02e-3, 1.98e-3, -2.02e-3, -1.98e-3] {
            let source = shifted(deck, base, away / share);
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
    /// V added to the reference, which an operating point holds as well
    lift: f64,
    /// VOUT above which the latch sets
    latch_vout: f64,
    /// 1 to set the latch from 0.5 to 0.6 ms of a transient
    kick: f64,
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
            lift: 0.0,
            latch_vout: 1.4,
            kick: 0.0,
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
            ("lift", self.lift),
            ("latch_vout", self.latch_vout),
            ("kick", self.kick),
        ]
    }

    /// the share of a move of the reference that VOUT follows at DC, with VSENSE on VOUT
    fn follows(&self) -> f64 {
        let t =
            self.gm1 * self.r1 * self.gm2 * (self.load * self.rsense / (self.load + self.rsense));
        t / (1.0 + t)
    }

    /// the loop with the lift that settles VOUT at `vout`, from VREF + lift times follows()
    fn settling_at(self, vout: f64) -> Loop {
        Loop {
            lift: vout / self.follows() - 1.2,
            ..self
        }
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
    run(deck, LOOP, &l.params(), tag)
}

/// the loop as each loop-gain deck takes it: lifted to settle VOUT at 1.8 V for Tian's deck, which reads a
/// margin only inside the band, and at a lift of 0 for the inductor break's, which has no band and whose
/// guard's test needs VOUT under 1.4 V in its sweep (see the stand-in's latch)
fn for_deck(deck: &str, l: Loop) -> Loop {
    if deck == TIAN { l.settling_at(1.8) } else { l }
}

/// whether a run of the loop-gain, supply-rejection or load-step deck settled VOUT within 0.1 mV of `vout` and
/// passed its checks of the settling and of the operating point, so that its figure fails or reads on the
/// account of the loop or the band alone
fn settled_at(deck: &str, f: &BTreeMap<String, f64>, vout: f64) -> bool {
    let shift = if deck == LOADSTEP {
        "start_shift_mv"
    } else {
        "op_shift_mv"
    };
    (f["vout_settled_v"] - vout).abs() < 1e-4 && f["span_mv"] < 0.05 && f[shift] < 2.0
}

#[test]
fn both_loop_gain_decks_read_the_computed_crossing_of_a_two_pole_loop() {
    for (deck, sense_on_output, tag) in [(TIAN, true, "tian"), (INDUCTOR, false, "inductor")] {
        let l = for_deck(
            deck,
            Loop {
                sense_on_output,
                ..Loop::base()
            },
        );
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
        // each ac run is linearised where the settled transient ended
        if deck == TIAN {
            assert!(settled_at(deck, &f, 1.8), "{f:?}");
            assert!(f["op_shift_mv"] < 0.01, "{f:?}");
        }
    }
}

#[test]
fn tians_probe_reads_the_loop_where_the_sense_side_loads_the_output() {
    // 100 Ohm on VSENSE against 90 Ohm of load: the voltage injection alone reads a different loop, so the
    // current injection and the combining formula are exercised
    let l = Loop {
        rsense: 100.0,
        ..Loop::base()
    }
    .settling_at(1.8);
    let crossings = l.crossings();
    assert_eq!(crossings.len(), 1, "{crossings:?}");
    let (fu, pm) = crossings[0];
    let f = run_loop(TIAN, &l, "tianloaded");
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
    // gm2 a hundred times lower: |T| stays below 1 at every frequency, and the bench must still print. A lift
    // of 20.6 V settles VOUT at 1.8 V at full load, so the missing crossing alone fails the margin; VOUT then
    // lies near 21.8 V at no load, and 10 nF lets it fall to 1.8 V well within the hold at full load
    let weak = Loop {
        gm2: 1e-5,
        cload: 1e-8,
        ..Loop::base()
    }
    .settling_at(1.8);
    assert!(weak.crossings().is_empty());
    let f = run_loop(TIAN, &weak, "nogain");
    assert!(settled_at(TIAN, &f, 1.8), "{f:?}");
    assert_eq!(f["pm_deg"], 0.0);
    assert_eq!(f["ugf_hz"], 0.0);
    // gm1 of the other sign: the loop crosses unity with a positive feedback at low frequency
    let positive = Loop {
        gm1: -1e-3,
        ..Loop::base()
    };
    // with Tian's probe such a loop also runs away in the settling transient, which fails the margin as well
    for deck in [TIAN, INDUCTOR] {
        let f = run_loop(deck, &for_deck(deck, positive), "positive");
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
    for (deck, tag) in [(TIAN, "resonant"), (INDUCTOR, "resonantlc")] {
        let f = run_loop(deck, &for_deck(deck, l), tag);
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
    let base = Loop::base().settling_at(1.8);
    let (_, pm) = base.crossings()[0];
    // VOUT follows the reference by T / (1 + T) = 0.9: 0.06 mV in 200 us fails, 0.04 mV passes; the loop's
    // ringing after the load's rise leaves a few uV at the end of the hold
    for (moved, fails) in [(0.06e-3, true), (0.04e-3, false)] {
        let l = Loop {
            drift: moved / 200e-6 / base.follows(),
            ..base
        };
        let f = run_loop(TIAN, &l, "loopdrift");
        assert_eq!(f["pm_deg"] == 0.0, fails, "{moved}: {f:?}");
        if !fails {
            assert!((f["pm_deg"] - pm).abs() < 0.5, "{f:?}");
        }
    }
    // a transient that settles 2.1 mV away from the ac runs' operating point fails, 1.9 mV passes
    for (away, fails) in [(2.1e-3, true), (1.9e-3, false)] {
        let l = Loop {
            shift: away / base.follows(),
            ..base
        };
        let f = run_loop(TIAN, &l, "loopshift");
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
    // reference shifted by -away over T / (1 + T), which the ac runs' operating point, linearised from a
    // nodeset of the transient's end, does not hold. The inductor break: op from the nodeset sets the latch
    // and the sweep from 0 V leaves it clear, so op lies latch h T / (1 + T) above the sweep's end
    for (deck, sense_on_output) in [(TIAN, true), (INDUCTOR, false)] {
        let base = for_deck(
            deck,
            Loop {
                sense_on_output,
                ..Loop::base()
            },
        );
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

#[test]
fn the_ac_decks_linearise_at_the_state_that_the_settled_transient_left() {
    // the stand-ins' latch, cleared as VIN rises from 0 V, is set by a kick in the no-load hold and keeps its
    // state, which moves VOUT by 20 mV; each ac run must find its operating point in the set state, from the
    // transient's nodeset. Without that nodeset, the operating point of either deck lay in the cleared state,
    // 20 mV away, when this test was written
    let h = latch_state();
    let base = Loop::base().settling_at(1.78);
    let latch = 0.02 / (h * base.follows());
    let l = Loop {
        latch,
        latch_vout: 2.5,
        kick: 1.0,
        ..base
    };
    let (fu, pm) = l.crossings()[0];
    let f = run_loop(TIAN, &l, "tianlatch");
    let vout = 1.78 + base.follows() * latch * (1.0 + h) / 2.0;
    assert!(settled_at(TIAN, &f, vout), "{vout}: {f:?}");
    assert!(f["op_shift_mv"] < 0.01, "{f:?}");
    assert!((f["ugf_hz"] / fu - 1.0).abs() < 0.01, "{f:?}");
    assert!((f["pm_deg"] - pm).abs() < 0.5, "{f:?}");
    let base = Source::base().settling_at(1.78, 3.3, Some(90.0));
    let latch = 0.02 / (h * base.share(Some(90.0)));
    let source = Source {
        latch,
        kick: 1.0,
        ..base
    };
    let f = run_source(PSRR, &source, "latch");
    let vout = 1.78 + base.share(Some(90.0)) * latch * (1.0 + h) / 2.0;
    assert!(settled_at(PSRR, &f, vout), "{vout}: {f:?}");
    assert!(f["op_shift_mv"] < 0.01, "{f:?}");
    let expected = source.rejection_db(1e4, 90.0, 1e-6);
    assert!((f["psrr_db"] - expected).abs() < 0.01, "{f:?}");
}

/// settled outputs 0.5 mV past and inside each end of the band, each with whether it must fail
fn band_edges() -> [(f64, bool); 4] {
    [
        (BAND.0 - 0.5e-3, true),
        (BAND.0 + 0.5e-3, false),
        (BAND.1 - 0.5e-3, false),
        (BAND.1 + 0.5e-3, true),
    ]
}

#[test]
fn the_loop_gain_deck_reads_a_margin_only_where_vout_settles_in_the_band() {
    // the lift sets VOUT and leaves the loop's gain as it is
    let (fu, pm) = Loop::base().crossings()[0];
    for (vout, fails) in band_edges() {
        let l = Loop::base().settling_at(vout);
        let f = run_loop(TIAN, &l, &format!("tianband{vout}"));
        assert!(settled_at(TIAN, &f, vout), "{vout}: {f:?}");
        assert_eq!(f["pm_deg"] == 0.0, fails, "{vout}: {f:?}");
        assert!((f["ugf_hz"] / fu - 1.0).abs() < 0.01, "{vout}: {f:?}");
        if !fails {
            assert!((f["pm_deg"] - pm).abs() < 0.5, "{vout}: {f:?}");
        }
    }
}

#[test]
fn the_supply_rejection_deck_reads_a_rejection_only_where_vout_settles_in_the_band() {
    // VOUT at full load, where the deck reads; the lift leaves the rejection as it is
    let expected = Source::base().rejection_db(1e4, 90.0, 1e-6);
    for (vout, fails) in band_edges() {
        let source = Source::base().settling_at(vout, 3.3, Some(90.0));
        let f = run_source(PSRR, &source, &format!("band{vout}"));
        assert!(settled_at(PSRR, &f, vout), "{vout}: {f:?}");
        assert_eq!(failed(PSRR, &f), fails, "{vout}: {f:?}");
        if !fails {
            assert!((f["psrr_db"] - expected).abs() < 0.01, "{vout}: {f:?}");
        }
    }
}

#[test]
fn the_load_step_deck_reads_a_droop_only_where_vout_settles_in_the_band() {
    // VOUT at no load, where the hold ends; the droop is still rout times iload
    let expected = 1e3 * Source::base().rout * 0.02;
    for (vout, fails) in band_edges() {
        let source = Source::base().settling_at(vout, 3.3, None);
        let f = run_source(LOADSTEP, &source, &format!("band{vout}"));
        assert!(settled_at(LOADSTEP, &f, vout), "{vout}: {f:?}");
        assert_eq!(failed(LOADSTEP, &f), fails, "{vout}: {f:?}");
        if !fails {
            assert!((f["droop_mv"] - expected).abs() < 0.01, "{vout}: {f:?}");
        }
    }
}

#[test]
fn the_loop_gain_deck_reads_the_two_pole_loop_in_signoffs_mode() {
    // signoff starts ngspice with ngbehavior=hsa; the deck's listing, its call of linearise.sh, the source of
    // the linearised circuit and the operating points that the ac runs keep must work there as well
    let l = Loop::base().settling_at(1.8);
    let (fu, pm) = l.crossings()[0];
    let f = run_with(TIAN, LOOP, &l.params(), "tiansignoff", SIGNOFF_SPICEINIT);
    assert!(settled_at(TIAN, &f, 1.8), "{f:?}");
    assert!(f["op_shift_mv"] < 0.01, "{f:?}");
    assert!(
        (f["ugf_hz"] / fu - 1.0).abs() < 0.01,
        "f_u {} against {fu}",
        f["ugf_hz"]
    );
    assert!(
        (f["pm_deg"] - pm).abs() < 0.5,
        "phase margin {} against {pm}",
        f["pm_deg"]
    );
}

const LINEARISE: &str = "benches/vreg/linearise.sh";
const LISTING: &str = "tests/cases/linearise_listing.cir";

/// the variables of the raw files below: the time, a branch current, node voltages of the circuit and of the
/// stand-in's subcircuit, and an internal node of a device, whose name holds '#'
const VARIABLES: [(&str, &str); 7] = [
    ("time", "time"),
    ("v(vin)", "voltage"),
    ("i(vin)", "current"),
    ("v(vout)", "voltage"),
    ("v(xdut.fb)", "voltage"),
    ("v(xdut.m1#body)", "voltage"),
    ("v(xdut.n1)", "voltage"),
];

/// the values of two points after the time; from one to the other some node voltages rise and some fall
const ONE: [f64; 6] = [3.3, -3.3e-6, 1.8, 0.72, 0.5, 12.0009597615];
const OTHER: [f64; 6] = [3.25, -3.2e-6, 1.75, 0.735, 0.25, -2.5];

/// a number as ngspice writes one into an ASCII raw file, such as 1.800000000000000e+00
fn raw_number(value: f64) -> String {
    let text = format!("{value:.15e}");
    let (mantissa, exponent) = text.split_once('e').unwrap();
    let exponent: i32 = exponent.parse().unwrap();
    let sign = if exponent < 0 { '-' } else { '+' };
    format!("{mantissa}e{sign}{:02}", exponent.abs())
}

/// an ASCII raw file of a transient as ngspice's `write` makes one: the header with `flags`, the variables as
/// (name, type), then each point's number and its values one a line, with a blank line after each point
fn raw_file(flags: &str, variables: &[(&str, &str)], points: &[Vec<String>]) -> String {
    let mut text = format!(
        "Title: * vreg loop gain\nDate: Wed Dec 23 12:59:07  2026\nCommand: ngspice-45\n\
         Plotname: Transient Analysis\nFlags: {flags}\nNo. Variables: {}\nNo. Points: {}\nVariables:\n",
        variables.len(),
        points.len()
    );
    for (k, (name, kind)) in variables.iter().enumerate() {
        text.push_str(&format!("\t{k}\t{name}\t{kind}\n"));
    }
    text.push_str("Values:\n");
    for (k, point) in points.iter().enumerate() {
        for (j, value) in point.iter().enumerate() {
            if j == 0 {
                text.push_str(&format!(" {k}\t{value}\n"));
            } else {
                text.push_str(&format!("\t{value}\n"));
            }
        }
        text.push('\n');
    }
    text
}

/// a point of `values` at time `time`, written as ngspice writes real data
fn point(time: f64, values: &[f64]) -> Vec<String> {
    std::iter::once(time)
        .chain(values.iter().copied())
        .map(raw_number)
        .collect()
}

/// the raw file of ONE at 4.5 ms and then OTHER at 4.7 ms, or the other way round
fn two_points(first: &[f64], second: &[f64]) -> String {
    raw_file(
        "real",
        &VARIABLES,
        &[point(4.5e-3, first), point(4.7e-3, second)],
    )
}

/// what a run of benches/vreg/linearise.sh left: whether it exited with 0, its standard error, and DECK's text
/// if it wrote one
struct Linearised {
    success: bool,
    error: String,
    deck: Option<String>,
}

/// runs `sh benches/vreg/linearise.sh RAW LISTING TEMP DECK` in a folder of its own, where RAW and LISTING hold
/// the given texts or, for None, are missing
fn linearise(tag: &str, raw: Option<&str>, listing: Option<&str>, temp: &str) -> Linearised {
    let folder =
        std::env::temp_dir().join(format!("pomgen-linearise-{tag}-{}", std::process::id()));
    if folder.exists() {
        std::fs::remove_dir_all(&folder).unwrap();
    }
    std::fs::create_dir_all(&folder).unwrap();
    let raw_path = folder.join("settled.raw");
    let listing_path = folder.join("listing.cir");
    let deck_path = folder.join("linear.cir");
    if let Some(text) = raw {
        std::fs::write(&raw_path, text).unwrap();
    }
    if let Some(text) = listing {
        std::fs::write(&listing_path, text).unwrap();
    }
    let output = Command::new("sh")
        .arg(LINEARISE)
        .arg(&raw_path)
        .arg(&listing_path)
        .arg(temp)
        .arg(&deck_path)
        .output()
        .unwrap();
    let deck = std::fs::read_to_string(&deck_path).ok();
    std::fs::remove_dir_all(&folder).unwrap();
    Linearised {
        success: output.status.success(),
        error: String::from_utf8_lossy(&output.stderr).into_owned(),
        deck,
    }
}

/// asserts that linearise.sh refused its input: a non-zero exit, a message of its own and no DECK
fn assert_refused(result: &Linearised, case: &str) {
    assert!(!result.success, "{case}: exited with 0");
    assert!(result.deck.is_none(), "{case}: wrote {:?}", result.deck);
    assert!(
        result.error.contains("linearise.sh"),
        "{case}: {}",
        result.error
    );
}

/// the text of `text` up to the end of its `count`-th line from byte `start`
fn lines_from(text: &str, start: usize, count: usize) -> &str {
    let mut end = start;
    for _ in 0..count {
        end += text[end..].find('\n').unwrap() + 1;
    }
    &text[..end]
}

#[test]
fn linearise_writes_the_listing_with_a_nodeset_of_the_last_point_and_the_temperature() {
    let listing = std::fs::read_to_string(LISTING).unwrap();
    let body = &listing[..listing.find("\n.end\n").unwrap() + 1];
    // in either order a reader of the first point, or of each node's largest value, writes another nodeset;
    // the current and the node with '#' take none, and what follows the listing's .end is left out
    let orders = [
        (
            &ONE,
            &OTHER,
            "27",
            ".nodeset v(vin)=3.25\n.nodeset v(vout)=1.75\n.nodeset v(xdut.fb)=0.735\n\
             .nodeset v(xdut.n1)=-2.5\n",
        ),
        (
            &OTHER,
            &ONE,
            "-40",
            ".nodeset v(vin)=3.3\n.nodeset v(vout)=1.8\n.nodeset v(xdut.fb)=0.72\n\
             .nodeset v(xdut.n1)=12.0009597615\n",
        ),
    ];
    for (first, second, temp, nodesets) in orders {
        let raw = two_points(first, second);
        let result = linearise(
            &format!("last{temp}"),
            Some(&raw),
            Some(&format!("{listing}* after the end\n")),
            temp,
        );
        assert!(result.success, "{temp}: {}", result.error);
        let expected = format!("{body}{nodesets}.temp {temp}\n.end\n");
        assert_eq!(result.deck.as_deref(), Some(expected.as_str()), "{temp}");
    }
}

#[test]
fn linearise_refuses_a_raw_file_that_is_missing_cut_miscounted_garbled_complex_or_without_nodes() {
    let listing = std::fs::read_to_string(LISTING).unwrap();
    let good = two_points(&ONE, &OTHER);
    let last = good.find("\n 1\t").unwrap() + 1;
    let garbled = |from: &str, to: &str| {
        assert_eq!(good.matches(from).count(), 1, "{from}");
        good.replace(from, to)
    };
    let complex: Vec<Vec<String>> = [point(4.5e-3, &ONE), point(4.7e-3, &OTHER)]
        .iter()
        .map(|p| {
            p.iter()
                .map(|value| format!("{value},{}", raw_number(0.0)))
                .collect()
        })
        .collect();
    let currents = [("time", "time"), ("i(vin)", "current")];
    let internal = [("time", "time"), ("v(xdut.m1#body)", "voltage")];
    let cases = [
        ("missing", None),
        ("empty", Some(String::new())),
        (
            "cut after the third value of its last point",
            Some(lines_from(&good, last, 3).to_string()),
        ),
        (
            "more points in the header",
            Some(good.replace("No. Points: 2", "No. Points: 3")),
        ),
        (
            "fewer points in the header",
            Some(good.replace("No. Points: 2", "No. Points: 1")),
        ),
        (
            "garbled in its first point",
            Some(garbled("7.200000000000000e-01", "7.2000000000O0000e-01")),
        ),
        (
            "garbled in its last point",
            Some(garbled("1.750000000000000e+00", "1.7500000000.0000e+00")),
        ),
        ("complex", Some(raw_file("complex", &VARIABLES, &complex))),
        (
            "complex by its flags alone",
            Some(good.replace("Flags: real", "Flags: complex")),
        ),
        (
            "currents only",
            Some(raw_file(
                "real",
                &currents,
                &[point(4.5e-3, &[1e-6]), point(4.7e-3, &[2e-6])],
            )),
        ),
        (
            "an internal node only",
            Some(raw_file(
                "real",
                &internal,
                &[point(4.5e-3, &[0.5]), point(4.7e-3, &[0.25])],
            )),
        ),
    ];
    for (case, raw) in cases {
        let result = linearise("badraw", raw.as_deref(), Some(&listing), "27");
        assert_refused(&result, case);
    }
}

#[test]
fn linearise_refuses_a_listing_that_is_missing_or_has_no_end_line() {
    let listing = std::fs::read_to_string(LISTING).unwrap();
    let raw = two_points(&ONE, &OTHER);
    let unended = listing.replace("\n.end\n", "\n");
    assert_ne!(unended, listing);
    for (case, text) in [("missing", None), ("without .end", Some(unended.as_str()))] {
        let result = linearise("badlisting", Some(&raw), text, "27");
        assert_refused(&result, case);
    }
}

#[test]
fn linearise_refuses_a_temperature_that_is_not_a_number() {
    let listing = std::fs::read_to_string(LISTING).unwrap();
    let raw = two_points(&ONE, &OTHER);
    for temp in ["", "hot", "27C", "27 K", "0x1b"] {
        let result = linearise("badtemp", Some(&raw), Some(&listing), temp);
        assert_refused(&result, &format!("temperature '{temp}'"));
    }
}

#[test]
fn linearise_refuses_a_temperature_of_number_characters_that_is_not_a_number() {
    let listing = std::fs::read_to_string(LISTING).unwrap();
    let raw = two_points(&ONE, &OTHER);
    for temp in ["1.2.3", "-", "+", ".", "e", "1e", "2-7"] {
        let result = linearise("numbertemp", Some(&raw), Some(&listing), temp);
        assert_refused(&result, &format!("temperature '{temp}'"));
    }
}

#[test]
fn linearise_refuses_a_raw_file_cut_inside_its_last_number() {
    let listing = std::fs::read_to_string(LISTING).unwrap();
    let whole = two_points(&OTHER, &ONE);
    let cut = &whole[..whole.rfind("\t1.200095976150000e+01").unwrap() + 8];
    assert!(cut.ends_with("\t1.20009"), "{cut}");
    let result = linearise("cutnumber", Some(cut), Some(&listing), "27");
    assert_refused(&result, "cut inside its last number");
}
