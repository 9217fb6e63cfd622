use clap::{Parser, Subcommand};
use pomgen::blocks;
use pomgen::design::Design;
use pomgen::size;
use pomgen::device::Sizes;
use pomgen::tables::{self, spice::Simulator};
use std::path::PathBuf;
use std::process::ExitCode;

/// sizing tool and layout generator for analog blocks on sky130
#[derive(Parser)]
#[command(name = "pomgen", version)]
struct Cli {
    #[command(subcommand)]
    command: Command,
}

#[derive(Subcommand)]
enum Command {
    /// sweeps the kit's transistors and passives in ngspice and writes the device tables
    Tables {
        /// the design file, whose [tables] says what to sweep
        design: PathBuf,
        /// the folder to write, built in FOLDER.partial first
        #[arg(long)]
        out: PathBuf,
        /// ngspice workers, one thread each; all cores by default
        #[arg(long, value_parser = clap::value_parser!(u32).range(1..))]
        jobs: Option<u32>,
    },
    /// sizes the regulation loop from the specification and the tables, and measures every prediction in ngspice
    Size {
        /// the design file, whose [sizing] holds the choices of the loop
        design: PathBuf,
        /// the folder that `pomgen tables` wrote
        #[arg(long)]
        tables: PathBuf,
        /// the folder to write, built in FOLDER.partial first
        #[arg(long)]
        out: PathBuf,
        /// ngspice workers, one thread each; all cores by default
        #[arg(long, value_parser = clap::value_parser!(u32).range(1..))]
        jobs: Option<u32>,
    },
    /// compares signoff's regulation figures at one corner with those of pomgen's own DC sweep
    Crosscheck {
        /// the figures that `pomgen size` wrote from its sweep (regulation.toml)
        #[arg(long)]
        swept: PathBuf,
        /// the values that signoff wrote for its datasheet (spec/values.csv)
        #[arg(long)]
        values: PathBuf,
    },
    /// writes the netlists, GDS and LEF of every cell at the sizes given
    Views {
        /// the design file, whose rows give the orders and ports of the drawn cells
        design: PathBuf,
        /// the sizes that `pomgen size` wrote
        #[arg(long)]
        sizes: PathBuf,
        /// the folder under which gds, spice and lef are written
        #[arg(long)]
        out: PathBuf,
    },
}

fn simulator(jobs: Option<u32>) -> Simulator {
    let mut simulator = Simulator::default();
    if let Some(n) = jobs {
        simulator.jobs = n as usize;
    }
    simulator
}

fn run(cli: Cli) -> Result<(), String> {
    match cli.command {
        Command::Tables { design, out, jobs } => {
            tables::build(&design, &out, &simulator(jobs)).map_err(|e| e.to_string())?;
            println!("pomgen: wrote the device tables to {}", out.display());
        }
        Command::Size {
            design,
            tables,
            out,
            jobs,
        } => {
            size::run(&design, &tables, &out, &simulator(jobs)).map_err(|e| e.to_string())?;
            println!("pomgen: wrote the sizing to {}", out.display());
        }
        Command::Crosscheck { swept, values } => {
            for line in size::crosscheck::run(&swept, &values)? {
                println!("pomgen: crosscheck: {line}");
            }
        }
        Command::Views { design, sizes, out } => {
            let design = Design::read(&design).map_err(|e| e.to_string())?;
            let sizes = Sizes::read(&sizes)?;
            let views = blocks::render(&design, &sizes)?;
            blocks::write(&views, &out)?;
            for view in &views {
                println!("pomgen: wrote {}", view.name);
            }
        }
    }
    Ok(())
}

fn main() -> ExitCode {
    match run(Cli::parse()) {
        Ok(()) => ExitCode::SUCCESS,
        Err(message) => {
            eprintln!("pomgen: {message}");
            ExitCode::FAILURE
        }
    }
}
