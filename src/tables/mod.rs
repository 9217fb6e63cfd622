pub mod config;
pub mod corners;
pub mod lookup;
pub mod mismatch;
pub mod mos;
pub mod passive;
pub mod raw;
pub mod report;
pub mod spice;

use std::fmt;
use std::path::{Path, PathBuf};

/// an error of the tables; `folder` is the run folder where a simulation went wrong
#[derive(Debug)]
pub struct TableError {
    pub folder: Option<PathBuf>,
    pub message: String,
}

impl TableError {
    pub fn new(message: impl Into<String>) -> TableError {
        TableError {
            folder: None,
            message: message.into(),
        }
    }

    pub fn run(folder: &Path, message: impl Into<String>) -> TableError {
        TableError {
            folder: Some(folder.to_path_buf()),
            message: message.into(),
        }
    }
}

impl fmt::Display for TableError {
    fn fmt(&self, f: &mut fmt::Formatter) -> fmt::Result {
        match &self.folder {
            Some(folder) => write!(f, "run {}: {}", folder.display(), self.message),
            None => write!(f, "{}", self.message),
        }
    }
}

impl std::error::Error for TableError {}

/// a temperature as it appears in file and run names (-40 becomes m40)
pub fn temp_tag(temp: f64) -> String {
    let whole = temp.round() as i64;
    if whole < 0 {
        format!("m{}", -whole)
    } else {
        format!("{whole}")
    }
}

/// builds every table into `out`, through `out.partial` so that a failed build leaves no table
pub fn build(design: &Path, out: &Path, simulator: &spice::Simulator) -> Result<(), TableError> {
    let config = config::read(design)?;
    let partial = PathBuf::from(format!("{}.partial", out.display()));
    for folder in [out, partial.as_path()] {
        if folder.exists() {
            std::fs::remove_dir_all(folder)
                .map_err(|e| TableError::new(format!("cannot remove {}: {e}", folder.display())))?;
        }
    }
    let runs = partial.join("runs");
    std::fs::create_dir_all(&runs)
        .map_err(|e| TableError::new(format!("cannot create {}: {e}", runs.display())))?;

    // the long mismatch run goes first, so that it does not set the end of the build
    let mut decks = Vec::new();
    decks.extend(mismatch::runs(&config));
    decks.extend(mos::runs(&config));
    decks.extend(passive::runs(&config));
    let folders = simulator.run_all(&runs, &decks)?;

    let mos_tables = mos::collect(&config, &folders, &partial)?;
    let passive_tables = passive::collect(&config, &folders, &partial)?;
    let mismatch_fits = mismatch::collect(&config, &folders, &partial)?;

    let mut check_runs = mos::check_runs(&config);
    check_runs.push(passive::check_run(&config));
    let check_folders = simulator.run_all(&runs, &check_runs)?;
    let checks = report::Checks::run(
        &config,
        &mos_tables,
        &passive_tables,
        &mismatch_fits,
        &check_folders,
    )?;
    report::write(
        &config,
        &mos_tables,
        &passive_tables,
        &mismatch_fits,
        &checks,
        &partial,
    )?;
    checks.verdict()?;

    for folder in check_folders.iter().chain(folders.iter()) {
        spice::drop_waveforms(folder)?;
    }
    std::fs::rename(&partial, out).map_err(|e| {
        TableError::new(format!(
            "cannot rename {} to {}: {e}",
            partial.display(),
            out.display()
        ))
    })
}
