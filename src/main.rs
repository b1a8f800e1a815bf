// limen-sizer command line
use std::path::{Path, PathBuf};
use std::process::ExitCode;

use clap::{Args, Parser, Subcommand};

use limen_sizer::circuit::{cell_request, Subcircuit};
use limen_sizer::design::{Design, DEFAULT_DESIGN_NAME};
use limen_sizer::error::{Error, Result};
use limen_sizer::files::write_text;
use limen_sizer::schematic::Block;
use limen_sizer::sizing::sizes::{default_path, sized_design, Sizes};

#[derive(Parser)]
#[command(
    name = "limen-sizer",
    version,
    about = "Sizes IHP SG13G2 receive front ends and writes their views"
)]
struct Cli {
    #[command(subcommand)]
    command: Command,
}

#[derive(Subcommand)]
enum Command {
    /// Write each cell's schematic netlist and device-cell request
    Write {
        /// Design file; the embedded hfus_lna design when left out
        #[arg(long)]
        design: Option<PathBuf>,
        /// Build folder
        #[arg(long, default_value = "build")]
        build: PathBuf,
        /// Sizing file from limen-sizer size; BUILD/BLOCK/sizing.json when left out (build/hfus_lna/sizing.json)
        #[arg(long)]
        sizing: Option<PathBuf>,
    },
    /// Size hfus_lna at every corner and temperature from the specification and the tables
    Size {
        /// Design file holding the [sizing] choices
        #[arg(long, default_value = "designs/hfus_lna.toml")]
        design: PathBuf,
        /// Folder of the device tables
        #[arg(long, default_value = "tables")]
        tables: PathBuf,
        /// Build folder; sizing.json and predictions.csv go in BUILD/hfus_lna
        #[arg(long, default_value = "build")]
        build: PathBuf,
        /// Open list of the project, which must hold every row that the best design misses
        #[arg(long, default_value = "signoff/pending")]
        pending: PathBuf,
    },
    /// Place and route one cell, writing routing.gds and the LEF
    Layout {
        #[command(flatten)]
        placed: Placed,
    },
    /// Work out a routed net's wire resistance from its drawn shapes
    Wiring {
        #[command(flatten)]
        placed: Placed,
        /// Net to model
        #[arg(long)]
        net: String,
        /// Reference terminal, INSTANCE.PIN
        #[arg(long)]
        to: String,
    },
    /// Sweep each kit device in ngspice at every corner section and temperature and write its tables
    Characterise {
        /// Kit to characterise
        #[arg(long, default_value = "ihp-sg13g2")]
        kit: String,
        /// Device to sweep (repeat for more); every device when left out
        #[arg(long = "device")]
        devices: Vec<String>,
        /// Build folder; the runs and their manifest go in BUILD/characterise
        #[arg(long, default_value = "build")]
        build: PathBuf,
        /// Folder for the tables
        #[arg(long, default_value = "build/tables")]
        out: PathBuf,
        /// Worker count, one ngspice run each; the number of cores when left out
        #[arg(long)]
        jobs: Option<usize>,
        /// Write the manifest and the decks, and run nothing
        #[arg(long, conflicts_with = "collect")]
        prepare: bool,
        /// Read runs finished elsewhere (make -j, a job array) and write the tables
        #[arg(long)]
        collect: bool,
    },
    /// Draw npn13G2 fT against collector current density at each corner section
    PlotFt {
        /// Folder of the npn13G2 tables
        #[arg(long, default_value = "tables")]
        tables: PathBuf,
        /// SVG file to write
        #[arg(long)]
        out: PathBuf,
    },
    /// Check built views against the schematic
    Check {
        #[command(subcommand)]
        check: Check,
    },
}

// One cell routed from its device cells and the floorplan
#[derive(Args)]
struct Placed {
    /// Design file; the embedded hfus_lna design when left out
    #[arg(long)]
    design: Option<PathBuf>,
    /// Floorplan file
    #[arg(long, default_value = "designs/hfus_lna.floorplan.toml")]
    floorplan: PathBuf,
    /// Build folder holding CELL/devices.json
    #[arg(long, default_value = "build")]
    build: PathBuf,
    /// Cell to route
    #[arg(long)]
    cell: String,
    /// Sizing file from limen-sizer size; BUILD/BLOCK/sizing.json when left out (build/hfus_lna/sizing.json)
    #[arg(long)]
    sizing: Option<PathBuf>,
}

#[derive(Subcommand)]
enum Check {
    /// Compare the W and L of every drawn kit resistor with the schematic
    Resistors {
        /// Cells to check; every cell of the design when left out
        #[arg(long = "cell", num_args = 1..)]
        cells: Vec<String>,
        /// Design file; the embedded hfus_lna design when left out
        #[arg(long)]
        design: Option<PathBuf>,
        /// Build folder holding CELL/CELL.spice
        #[arg(long, default_value = "build")]
        build: PathBuf,
        /// Folder of the netlists from signoff extract; BUILD/extracted when left out
        #[arg(long)]
        extracted: Option<PathBuf>,
    },
    /// Compare every predicted row with the value that signoff measured in ngspice
    Predict {
        /// Predictions from limen-sizer size
        #[arg(long, default_value = "build/hfus_lna/predictions.csv")]
        predictions: PathBuf,
        /// Values that signoff measured
        #[arg(long, default_value = "build/signoff/hfus_lna/spec/values.csv")]
        values: PathBuf,
        /// Netlist of the values to compare
        #[arg(long, default_value = "schematic")]
        netlist: String,
        /// Limits file, which gives the corners and temperatures
        #[arg(long, default_value = "signoff/hfus_lna.limits.toml")]
        limits: PathBuf,
        /// Open list; a check that fails only on figures that it lists under limen:check:predict_* exits with 3
        #[arg(long)]
        pending: Option<PathBuf>,
    },
}

// Exit status of a size run or prediction check whose misses are all listed rows
const MISSED: u8 = 3;

fn main() -> ExitCode {
    let cli = Cli::parse();
    if let Command::Size {
        design,
        tables,
        build,
        pending,
    } = &cli.command
    {
        let options = limen_sizer::sizing::run::Options {
            design: design.clone(),
            tables: tables.clone(),
            build: build.clone(),
            pending: pending.clone(),
        };
        return match limen_sizer::sizing::run::run(&options) {
            Ok(limen_sizer::sizing::run::Outcome::Accepted) => ExitCode::SUCCESS,
            Ok(limen_sizer::sizing::run::Outcome::Missed) => ExitCode::from(MISSED),
            Err(error) => {
                eprintln!("limen-sizer: error: {error}");
                ExitCode::FAILURE
            }
        };
    }
    if let Command::Check {
        check:
            Check::Predict {
                predictions,
                values,
                netlist,
                limits,
                pending,
            },
    } = &cli.command
    {
        use limen_sizer::check::predict::{run, Outcome};
        return match run(predictions, values, limits, netlist, pending.as_deref()) {
            Ok(Outcome::Passed) => ExitCode::SUCCESS,
            Ok(Outcome::Open) => ExitCode::from(MISSED),
            Err(error) => {
                eprintln!("limen-sizer: error: {error}");
                ExitCode::FAILURE
            }
        };
    }
    match run(cli.command) {
        Ok(()) => ExitCode::SUCCESS,
        Err(error) => {
            eprintln!("limen-sizer: error: {error}");
            ExitCode::FAILURE
        }
    }
}

impl Placed {
    fn design(&self) -> Result<Design> {
        sized_design(self.design.as_deref(), self.sizing.as_deref(), &self.build)
    }
}

fn source_name(design: Option<&Path>) -> String {
    design
        .map(|path| path.display().to_string())
        .unwrap_or_else(|| DEFAULT_DESIGN_NAME.to_string())
}

fn run(command: Command) -> Result<()> {
    match command {
        Command::Write {
            design: design_file,
            build,
            sizing,
        } => {
            let design = sized_design(design_file.as_deref(), sizing.as_deref(), &build)?;
            let sizing = sizing.unwrap_or_else(|| default_path(&build, &design));
            let mut source = source_name(design_file.as_deref());
            if sizing.exists() {
                source = format!("{source} with sizes from {}", sizing.display());
            }
            // Build the whole block first, so that a bad sizing file leaves nothing half written
            let block = if sizing.exists() {
                let sizes = Sizes::load(&sizing)?;
                Some(Block::from_sizes(&design, &sizes)?)
            } else {
                eprintln!(
                    "limen-sizer: note: no {}, so only the cells are written, not the whole block {}",
                    sizing.display(),
                    design.block
                );
                None
            };

            for cell in &design.cells {
                let folder = build.join(&cell.name);
                let netlist = Subcircuit::from_cell(cell).to_spice(&source);
                write_text(&folder.join(format!("{}.spice", cell.name)), &netlist)?;
                let request = cell_request(cell, &design.kit, &source);
                let json = serde_json::to_string_pretty(&request)
                    .map_err(|e| Error::Invalid(e.to_string()))?;
                write_text(&folder.join("devices.request.json"), &(json + "\n"))?;
                println!("write: {} -> {}", cell.name, folder.display());
            }
            if let Some(block) = block {
                let folder = build.join(&design.block);
                write_text(
                    &folder.join(format!("{}.spice", design.block)),
                    &block.to_spice(&source),
                )?;
                println!(
                    "write: {} -> {} ({} groups)",
                    design.block,
                    folder.display(),
                    block.groups.len()
                );
                let benches = build.join("benches");
                let decks = limen_sizer::benches::write_all(&benches, &block.dut(), &source)?;
                println!("write: {} benches -> {}", decks.len(), benches.display());
            }
            Ok(())
        }
        Command::Size { .. } => unreachable!("size returns its own status"),
        Command::Layout { placed } => {
            let design = placed.design()?;
            let cell = design.cell(&placed.cell)?;
            limen_sizer::layout::run(cell, &placed.floorplan, &placed.build)
        }
        Command::Wiring { placed, net, to } => {
            let design = placed.design()?;
            let cell = design.cell(&placed.cell)?;
            limen_sizer::layout::wiring::run(cell, &placed.floorplan, &placed.build, &net, &to)
        }
        Command::Characterise {
            kit,
            devices,
            build,
            out,
            jobs,
            prepare,
            collect,
        } => {
            let pdk_root = std::env::var_os("PDK_ROOT")
                .map(PathBuf::from)
                .ok_or_else(|| {
                    Error::Characterise(
                        "PDK_ROOT is not set, so the kit's models cannot be found".into(),
                    )
                })?;
            let workers =
                jobs.unwrap_or_else(|| std::thread::available_parallelism().map_or(1, |n| n.get()));
            if workers == 0 {
                return Err(Error::Invalid("--jobs must be at least 1".into()));
            }
            let mode = if prepare {
                limen_sizer::characterise::Mode::Prepare
            } else if collect {
                limen_sizer::characterise::Mode::Collect
            } else {
                limen_sizer::characterise::Mode::All
            };
            limen_sizer::characterise::run(&limen_sizer::characterise::Options {
                kit,
                pdk_root,
                devices,
                build,
                out,
                workers,
                mode,
            })
        }
        Command::PlotFt { tables, out } => limen_sizer::plot::write_ft(&tables, &out),
        Command::Check {
            check:
                Check::Resistors {
                    cells,
                    design,
                    build,
                    extracted,
                },
        } => {
            let source = source_name(design.as_deref());
            let design = Design::load(design.as_deref())?;

            // Check every cell of the design unless some are named
            let cells = if cells.is_empty() {
                design.cells.iter().map(|cell| cell.name.clone()).collect()
            } else {
                for name in &cells {
                    if !design.cells.iter().any(|cell| cell.name == *name) {
                        return Err(Error::Invalid(format!(
                            "{source} has no cell named '{name}'"
                        )));
                    }
                }
                cells
            };
            let extracted = extracted.unwrap_or_else(|| build.join("extracted"));
            limen_sizer::check::resistors::run(&cells, &build, &extracted)
        }
        Command::Check {
            check:
                Check::Predict { .. },
        } => unreachable!("check predict returns its own status"),
    }
}
