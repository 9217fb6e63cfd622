use pomgen::blocks;
use pomgen::design::Design;
use pomgen::tables::{self, spice::Simulator};
use std::path::PathBuf;
use std::process::ExitCode;

const USAGE: &str = "usage: pomgen views DESIGN.toml --out FOLDER\n       pomgen tables DESIGN.toml --out FOLDER [--jobs N]";

fn jobs(text: &str) -> Result<usize, String> {
    match text.parse::<usize>() {
        Ok(n) if n > 0 => Ok(n),
        _ => Err(format!(
            "--jobs takes a whole number above zero, not '{text}'"
        )),
    }
}

fn run(args: &[String]) -> Result<(), String> {
    match args {
        [command, design, flag, out] if command == "views" && flag == "--out" => {
            let design = Design::read(&PathBuf::from(design)).map_err(|e| e.to_string())?;
            let views = blocks::render(&design)?;
            blocks::write(&views, &PathBuf::from(out))?;
            for view in &views {
                println!("pomgen: wrote {}", view.cell.name);
            }
            Ok(())
        }
        [command, design, flag, out, rest @ ..] if command == "tables" && flag == "--out" => {
            let mut simulator = Simulator::default();
            match rest {
                [] => {}
                [flag, count] if flag == "--jobs" => simulator.jobs = jobs(count)?,
                _ => return Err(USAGE.to_string()),
            }
            let out = PathBuf::from(out);
            tables::build(&PathBuf::from(design), &out, &simulator).map_err(|e| e.to_string())?;
            println!("pomgen: wrote the device tables to {}", out.display());
            Ok(())
        }
        _ => Err(USAGE.to_string()),
    }
}

fn main() -> ExitCode {
    let args: Vec<String> = std::env::args().skip(1).collect();
    match run(&args) {
        Ok(()) => ExitCode::SUCCESS,
        Err(message) => {
            eprintln!("pomgen: {message}");
            ExitCode::FAILURE
        }
    }
}
