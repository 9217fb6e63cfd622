use super::TableError;
use std::collections::VecDeque;
use std::path::{Path, PathBuf};
use std::process::{Command, Stdio};
use std::sync::Mutex;

/// a deck and the raw files that it must leave in its run folder
#[derive(Clone, Debug)]
pub struct Run {
    pub name: String,
    pub deck: String,
    pub outputs: Vec<String>,
}

/// a pool of ngspice workers, each running one deck at a time with one thread
#[derive(Clone, Debug)]
pub struct Simulator {
    pub program: PathBuf,
    pub jobs: usize,
}

impl Default for Simulator {
    fn default() -> Simulator {
        let jobs = std::thread::available_parallelism()
            .map(|n| n.get())
            .unwrap_or(1);
        Simulator {
            program: PathBuf::from("ngspice"),
            jobs,
        }
    }
}

/// the start-up file of every run, which ngspice reads from its working folder: one thread for each run
pub const SPICEINIT: &str = "set num_threads=1\n";

/// the start-up file of a run in signoff's compatibility mode, for decks that must behave as signoff runs them
pub const SIGNOFF_SPICEINIT: &str = "set num_threads=1\nset ngbehavior=hsa\n";

/// the lines of a log that report an error
fn errors(log: &str) -> Vec<&str> {
    log.lines()
        .filter(|line| {
            let lower = line.to_ascii_lowercase();
            lower.contains("error")
                || lower.contains("fatal")
                || lower.contains("is not available")
                || lower.contains("non-existent node")
        })
        .collect()
}

impl Simulator {
    /// runs one deck in `folder`, which it empties first
    pub fn run_one(&self, folder: &Path, run: &Run) -> Result<(), TableError> {
        self.run_one_with(folder, run, SPICEINIT)
    }

    /// runs one deck in `folder` with `spiceinit` as its start-up file
    pub fn run_one_with(&self, folder: &Path, run: &Run, spiceinit: &str) -> Result<(), TableError> {
        if folder.exists() {
            std::fs::remove_dir_all(folder)
                .map_err(|e| TableError::run(folder, format!("cannot empty: {e}")))?;
        }
        std::fs::create_dir_all(folder)
            .map_err(|e| TableError::run(folder, format!("cannot create: {e}")))?;
        std::fs::write(folder.join("deck.sp"), &run.deck)
            .map_err(|e| TableError::run(folder, format!("cannot write deck.sp: {e}")))?;
        // ngspice sets its OpenMP threads from its num_threads variable, 2 unless a start-up file says
        // otherwise, and not from OMP_NUM_THREADS; two runs of two threads on two cores took 25 times longer
        std::fs::write(folder.join(".spiceinit"), spiceinit)
            .map_err(|e| TableError::run(folder, format!("cannot write .spiceinit: {e}")))?;

        // standard output and standard error go to files of their own: ngspice buffers the first and not the
        // second, and one file shared by both can hold a printed figure split by a note
        let log_path = folder.join("ngspice.log");
        let err_path = folder.join("ngspice.err");
        let create = |path: &Path| {
            std::fs::File::create(path).map_err(|e| {
                TableError::run(folder, format!("cannot create {}: {e}", path.display()))
            })
        };
        let log = create(&log_path)?;
        let log_err = create(&err_path)?;
        let status = Command::new(&self.program)
            .args(["-b", "deck.sp"])
            .current_dir(folder)
            .env("OMP_NUM_THREADS", "1")
            .stdin(Stdio::null())
            .stdout(log)
            .stderr(log_err)
            .status()
            .map_err(|e| {
                TableError::run(
                    folder,
                    format!("cannot start {}: {e}", self.program.display()),
                )
            })?;

        let read = |path: &Path| {
            std::fs::read_to_string(path).map_err(|e| {
                TableError::run(folder, format!("cannot read {}: {e}", path.display()))
            })
        };
        let text = read(&log_path)?;
        let err_text = read(&err_path)?;
        let found: Vec<&str> = errors(&err_text).into_iter().chain(errors(&text)).collect();
        if let Some(first) = found.first() {
            return Err(TableError::run(
                folder,
                format!("ngspice reported an error: {}", first.trim()),
            ));
        }
        if !status.success() {
            return Err(TableError::run(
                folder,
                format!("ngspice ended with {status}"),
            ));
        }
        if !text.contains("ngspice-") || !text.contains("done") {
            return Err(TableError::run(
                folder,
                "ngspice.log does not end with ngspice's closing line",
            ));
        }
        for output in &run.outputs {
            if !folder.join(output).is_file() {
                return Err(TableError::run(
                    folder,
                    format!("ngspice wrote no {output}"),
                ));
            }
        }
        Ok(())
    }

    /// runs every deck in its own folder under `root`; the first failure stops the hand-out and is returned
    pub fn run_all(&self, root: &Path, runs: &[Run]) -> Result<Vec<PathBuf>, TableError> {
        let queue = Mutex::new(runs.iter().enumerate().collect::<VecDeque<_>>());
        let failure: Mutex<Option<TableError>> = Mutex::new(None);
        let finished = Mutex::new(0usize);
        let workers = self.jobs.max(1).min(runs.len().max(1));
        std::thread::scope(|scope| {
            for _ in 0..workers {
                scope.spawn(|| {
                    loop {
                        if failure.lock().unwrap().is_some() {
                            return;
                        }
                        let Some((_, run)) = queue.lock().unwrap().pop_front() else {
                            return;
                        };
                        let folder = root.join(&run.name);
                        match self.run_one(&folder, run) {
                            Ok(()) => {
                                let mut count = finished.lock().unwrap();
                                *count += 1;
                                println!(
                                    "pomgen: {} of {} runs finished ({})",
                                    *count,
                                    runs.len(),
                                    run.name
                                );
                            }
                            Err(error) => {
                                failure.lock().unwrap().get_or_insert(error);
                                return;
                            }
                        }
                    }
                });
            }
        });
        if let Some(error) = failure.into_inner().unwrap() {
            return Err(error);
        }
        Ok(runs.iter().map(|run| root.join(&run.name)).collect())
    }
}

/// removes the raw files of a finished run, keeping its deck and log
pub fn drop_waveforms(folder: &Path) -> Result<(), TableError> {
    let entries = std::fs::read_dir(folder).map_err(|e| TableError::run(folder, e.to_string()))?;
    for entry in entries {
        let path = entry
            .map_err(|e| TableError::run(folder, e.to_string()))?
            .path();
        if path.extension().is_some_and(|x| x == "raw") {
            std::fs::remove_file(&path).map_err(|e| TableError::run(folder, e.to_string()))?;
        }
    }
    Ok(())
}

/// the folder of the run named `name` among the folders that `run_all` returned
pub fn folder<'a>(folders: &'a [PathBuf], name: &str) -> Result<&'a Path, TableError> {
    folders
        .iter()
        .find(|f| f.file_name().is_some_and(|n| n == name))
        .map(|f| f.as_path())
        .ok_or_else(|| TableError::new(format!("no run named {name} was made")))
}

/// the head of every control section: ASCII raw files (the run folder's .spiceinit holds ngspice to one thread)
pub fn control_head() -> &'static str {
    "set filetype=ascii\n"
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn error_lines_are_found() {
        let log = "Circuit: x\nError: unknown subckt: x3 d g 0 0 nokit_nfet\nngspice-45 done\n";
        assert_eq!(errors(log).len(), 1);
        assert!(
            errors("Warning from checkvalid: vector v is not available or has zero length.").len()
                == 1
        );
        assert!(errors("Circuit: x\nngspice-45 done\n").is_empty());
        assert_eq!(
            errors("Warning : Nodeset on non-existent node - x.t1, ignored\n").len(),
            1
        );
    }

    #[test]
    fn missing_program_names_the_run_folder() {
        let root = std::env::temp_dir().join(format!("pomgen-missing-{}", std::process::id()));
        let simulator = Simulator {
            program: PathBuf::from("/nonexistent/ngspice"),
            jobs: 2,
        };
        let run = Run {
            name: "probe".into(),
            deck: "probe\n.end\n".into(),
            outputs: vec![],
        };
        let error = simulator.run_all(&root, &[run]).unwrap_err();
        assert_eq!(error.folder.as_deref(), Some(root.join("probe").as_path()));
        assert!(
            error
                .to_string()
                .contains("cannot start /nonexistent/ngspice"),
            "{error}"
        );
        // the start-up file that holds ngspice to one thread is written before ngspice starts
        assert_eq!(
            std::fs::read_to_string(root.join("probe").join(".spiceinit")).unwrap(),
            SPICEINIT
        );
        std::fs::remove_dir_all(&root).ok();
    }
}
