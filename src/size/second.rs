//! The loop gain by a second method. The loop-gain bench that signoff runs (Tian's probe between VOUT
//! and VSENSE) and a deck that breaks the loop at the same place with an inductor are both run at one
//! point, and their unity-gain frequency and phase margin must agree within the design's tolerances.

use super::SizeError;
use super::compare::Figure;
use crate::tables::corners::Corner;
use crate::tables::spice::Run;
use std::collections::BTreeMap;
use std::path::Path;

/// a bench deck made runnable outside signoff: its title line, then the models, a seed, the solver's
/// iteration limits of pomgen's other runs, the temperature, the run's parameters and the cells, then the
/// rest of the deck with `quit` before its `.endc`. signoff's own header differs: it loads the kit's
/// continuous model files and starts ngspice with `set ngbehavior=hsa`. As signoff does, `$ROOT` and
/// `${ROOT}` become the project's root, the working folder.
pub fn bench_run(
    name: &str,
    deck: &str,
    models: &str,
    corner: &Corner,
    params: &[(&str, f64)],
    netlists: &str,
) -> Result<Run, SizeError> {
    let (title, body) = deck
        .split_once('\n')
        .filter(|(title, _)| title.starts_with('*'))
        .ok_or_else(|| SizeError::new(format!("the deck of run {name} has no title line")))?;
    let root = std::env::current_dir()
        .map_err(|e| SizeError::new(format!("run {name}: cannot read the working folder: {e}")))?;
    let root = root.to_str().ok_or_else(|| {
        SizeError::new(format!(
            "run {name}: the working folder {} is not UTF-8",
            root.display()
        ))
    })?;
    let body = body.replace("${ROOT}", root).replace("$ROOT", root);
    let mut text = format!(
        "{title}\n{models}.option seed=1 itl1=5000 itl2=500\n.temp {}\n",
        corner.temp
    );
    for (key, value) in params {
        text.push_str(&format!(".param {key}={value}\n"));
    }
    text.push_str(netlists);
    text.push('\n');
    // the runner takes ngspice's closing line, which quit prints, as the sign of a whole run
    let end = body
        .rfind("\n.endc")
        .ok_or_else(|| SizeError::new(format!("the deck of run {name} has no .endc")))?;
    text.push_str(&body[..end]);
    text.push_str("\nquit");
    text.push_str(&body[end..]);
    Ok(Run {
        name: name.into(),
        deck: text,
        outputs: Vec::new(),
    })
}

/// the figures that a deck printed as "name = number"; a name printed twice with different values, or
/// with a value that is not a number, fails
pub fn printed(log: &str) -> Result<BTreeMap<String, f64>, String> {
    let mut figures = BTreeMap::new();
    for line in log.lines() {
        let Some((name, value)) = line.split_once(" = ") else {
            continue;
        };
        let name = name.trim();
        if name.is_empty()
            || !name.chars().all(|c| c.is_ascii_alphanumeric() || c == '_')
            || value.contains('=')
        {
            continue;
        }
        let number: f64 = value
            .trim()
            .parse()
            .map_err(|_| format!("{name} is printed as '{}', not a number", value.trim()))?;
        if !number.is_finite() {
            return Err(format!("{name} is printed as {number}"));
        }
        if let Some(old) = figures.insert(name.to_string(), number) {
            if old != number {
                return Err(format!("{name} is printed twice, as {old} and {number}"));
            }
        }
    }
    Ok(figures)
}

/// every figure that the run in `folder` printed in its ngspice.log
fn read_all(folder: &Path) -> Result<BTreeMap<String, f64>, SizeError> {
    let log = std::fs::read_to_string(folder.join("ngspice.log")).map_err(|e| {
        SizeError::new(format!(
            "{}: cannot read ngspice.log: {e}",
            folder.display()
        ))
    })?;
    // ngspice ends every line that it prints, so a log whose last line is open was cut, perhaps inside a figure
    if !log.ends_with('\n') {
        return Err(SizeError::new(format!(
            "{}: ngspice.log is empty or cut inside its last line",
            folder.display()
        )));
    }
    printed(&log).map_err(|e| SizeError::new(format!("{}: {e}", folder.display())))
}

/// the figure `name` among those that the run in `folder` printed
fn figure_of(figures: &BTreeMap<String, f64>, folder: &Path, name: &str) -> Result<f64, SizeError> {
    figures.get(name).copied().ok_or_else(|| {
        SizeError::new(format!(
            "{}: ngspice.log prints no {name} = number",
            folder.display()
        ))
    })
}

/// the figure `name` of the run in `folder`, from its ngspice.log
pub fn read(folder: &Path, name: &str) -> Result<f64, SizeError> {
    figure_of(&read_all(folder)?, folder, name)
}

/// the unity-gain frequency and phase margin that a loop-gain deck printed in `folder`; a deck whose
/// operating point missed its sweep, or that found no crossing or no margin, fails rather than agrees
pub fn loop_figures(folder: &Path) -> Result<(f64, f64), SizeError> {
    let figures = read_all(folder)?;
    let shift = figure_of(&figures, folder, "op_shift_mv")?;
    let ugf = figure_of(&figures, folder, "ugf_hz")?;
    let pm = figure_of(&figures, folder, "pm_deg")?;
    if !(shift <= 2.0 && ugf > 0.0 && pm > 0.0) {
        return Err(SizeError::new(format!(
            "{}: the loop gain was not read (op_shift_mv {shift}, ugf_hz {ugf}, pm_deg {pm})",
            folder.display()
        )));
    }
    Ok((ugf, pm))
}

/// the unity-gain frequency and phase margin of both methods, as figures whose "predicted" side is
/// Tian's probe and whose "measured" side is the inductor break
pub fn figures(
    corner: &str,
    condition: &str,
    tian: (f64, f64),
    broken: (f64, f64),
    runs: (&str, &str),
) -> Vec<Figure> {
    let figure = |name: &str, kind: &str, unit: &str, a: f64, b: f64| Figure {
        name: name.into(),
        corner: corner.into(),
        condition: condition.into(),
        kind: kind.into(),
        unit: unit.into(),
        predicted: a,
        measured: b,
        run: format!("{} against {}", runs.0, runs.1),
    };
    vec![
        figure("f_u", "method_frequency", "Hz", tian.0, broken.0),
        figure("phase margin", "method_phase", "deg", tian.1, broken.1),
    ]
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::size::choices::Tolerance;

    // included, since a path attribute inside this inline module is read under src/size/second/tests/
    mod common {
        include!("../../tests/common/mod.rs");
    }
    use common::corner;

    #[test]
    fn a_deck_keeps_its_title_first_and_gets_the_run_parameters() {
        let deck = "* title\nxdut a b vreg\n.control\nop\n.endc\n.end\n";
        let run = bench_run(
            "lg",
            deck,
            ".lib x tt\n",
            &corner(),
            &[("vdd", 3.3), ("iload", 0.02)],
            ".subckt vreg a b\n.ends vreg",
        )
        .unwrap();
        let lines: Vec<&str> = run.deck.lines().collect();
        assert_eq!(lines[0], "* title");
        assert_eq!(lines[1], ".lib x tt");
        assert!(lines.contains(&".param vdd=3.3") && lines.contains(&".param iload=0.02"));
        assert!(lines.contains(&".temp 27"));
        assert!(
            run.deck
                .ends_with("xdut a b vreg\n.control\nop\nquit\n.endc\n.end\n")
        );
        assert!(
            bench_run(
                "lg",
                "* title\nxdut a b vreg\n.end\n",
                "",
                &corner(),
                &[],
                ""
            )
            .is_err()
        );
        assert!(bench_run("lg", "xdut a b vreg\n", "", &corner(), &[], "").is_err());
        assert!(bench_run("lg", "", "", &corner(), &[], "").is_err());
    }

    #[test]
    fn printed_figures_are_read_and_garbled_ones_fail() {
        let log = "vout_op_v = 1.7901\nvmin_none           =  1.804e+00 at=  2.7e+00\nugf_hz = 684362\npm_deg = 93.8331\nNote: x = y z\n";
        let f = printed(log).unwrap();
        assert_eq!(f["ugf_hz"], 684362.0);
        assert_eq!(f["pm_deg"], 93.8331);
        assert!(!f.contains_key("vmin_none"));
        assert!(printed("pm_deg = \n").is_err());
        assert!(printed("pm_deg = 9x.1\n").is_err());
        assert!(printed("pm_deg = nan\n").is_err());
        assert!(printed("pm_deg = 90\npm_deg = 45\n").is_err());
        assert!(printed("pm_deg = 90\npm_deg = 90\n").is_ok());
    }

    #[test]
    fn a_missing_or_garbled_log_fails() {
        let folder = std::env::temp_dir().join(format!("pomgen-second-{}", std::process::id()));
        std::fs::create_dir_all(&folder).unwrap();
        assert!(read(&folder, "pm_deg").is_err());
        std::fs::write(folder.join("ngspice.log"), "ugf_hz = 1e6\n").unwrap();
        assert!(read(&folder, "ugf_hz").is_ok());
        assert!(
            read(&folder, "pm_deg")
                .unwrap_err()
                .to_string()
                .contains("no pm_deg")
        );
        std::fs::write(folder.join("ngspice.log"), "pm_deg = ninety\n").unwrap();
        assert!(read(&folder, "pm_deg").is_err());
        std::fs::remove_dir_all(&folder).unwrap();
    }

    #[test]
    fn a_loop_gain_that_was_not_read_fails_in_both_methods() {
        let folder = std::env::temp_dir().join(format!("pomgen-loop-{}", std::process::id()));
        std::fs::create_dir_all(&folder).unwrap();
        let write = |shift: &str, ugf: &str, pm: &str| {
            std::fs::write(
                folder.join("ngspice.log"),
                format!("op_shift_mv = {shift}\nugf_hz = {ugf}\npm_deg = {pm}\n"),
            )
            .unwrap();
        };
        write("0.001", "684362", "93.8");
        assert_eq!(loop_figures(&folder).unwrap(), (684362.0, 93.8));
        // just inside and just past the 2 mV guard, no crossing, no margin
        write("1.99", "684362", "93.8");
        assert!(loop_figures(&folder).is_ok());
        for (shift, ugf, pm) in [
            ("2.01", "684362", "93.8"),
            ("0.001", "0", "93.8"),
            ("0.001", "684362", "0"),
        ] {
            write(shift, ugf, pm);
            assert!(loop_figures(&folder).is_err(), "{shift} {ugf} {pm}");
        }
        std::fs::write(
            folder.join("ngspice.log"),
            "ugf_hz = 684362\npm_deg = 93.8\n",
        )
        .unwrap();
        assert!(loop_figures(&folder).is_err());
        std::fs::remove_dir_all(&folder).unwrap();
    }

    fn design_tolerance(kind: &str) -> Tolerance {
        let text =
            std::fs::read_to_string(Path::new(env!("CARGO_MANIFEST_DIR")).join("design/vreg.toml"))
                .unwrap();
        crate::size::choices::Choices::parse(&text)
            .unwrap()
            .tolerance(kind)
            .unwrap()
            .clone()
    }

    #[test]
    fn the_methods_must_agree_just_inside_their_tolerances_in_either_order() {
        let frequency = design_tolerance("method_frequency");
        let phase = design_tolerance("method_phase");
        let f = 684362.0;
        let allowed = frequency.allowed(f);
        for (a, b) in [(f + 0.99 * allowed, f), (f, f + 0.99 * allowed)] {
            assert!(frequency.holds(a, b), "{a} {b}");
        }
        // just past, with either method the higher; the allowance is taken from the inductor break's value
        assert!(!frequency.holds(f + 1.02 * allowed, f));
        let rel = frequency.relative;
        assert!(frequency.holds(f, f / (1.0 - 0.98 * rel)));
        assert!(!frequency.holds(f, f / (1.0 - 1.02 * rel)));
        assert!(frequency.catches(f));
        let pm = 93.8;
        let allowed = phase.allowed(pm);
        assert!(phase.holds(pm + 0.99 * allowed, pm) && phase.holds(pm, pm + 0.99 * allowed));
        assert!(!phase.holds(pm + 1.01 * allowed, pm) && !phase.holds(pm, pm + 1.01 * allowed));
        // a phase read with the wrong sign, 180 - PM in place of PM
        assert!(!phase.holds(180.0 - pm, pm));
        assert!(phase.catches(pm));
    }

    #[test]
    fn figures_pair_the_methods_and_name_both_runs() {
        let f = figures(
            "tt",
            "3.3 V, 20 mA, 1 uF",
            (1.0e6, 90.0),
            (1.1e6, 88.0),
            ("second_tian", "second_inductor"),
        );
        assert_eq!(f.len(), 2);
        assert_eq!((f[0].predicted, f[0].measured), (1.0e6, 1.1e6));
        assert_eq!((f[1].predicted, f[1].measured), (90.0, 88.0));
        assert!(f[1].run.contains("second_tian") && f[1].run.contains("second_inductor"));
    }
}
