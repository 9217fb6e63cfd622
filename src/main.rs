use pomgen::blocks;
use pomgen::design::Design;
use std::path::PathBuf;
use std::process::ExitCode;

const USAGE: &str = "usage: pomgen views DESIGN.toml --out FOLDER";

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
