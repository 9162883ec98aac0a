//! `attile-sram`: the compiler's command line.

mod commands;

use clap::{Parser, Subcommand};
use std::path::PathBuf;
use std::process::ExitCode;

#[derive(Parser)]
#[command(name = "attile-sram", version, about = "SRAM array compiler for sky130A")]
struct Cli {
    /// Scratch tree for simulations and reports.
    #[arg(long, global = true, default_value = "build")]
    build: PathBuf,
    #[command(subcommand)]
    cmd: Cmd,
}

#[derive(Subcommand)]
enum Cmd {
    /// Single-device reference bench: nfet_01v8 drain current against the course reference.
    Probe {
        /// Reference currents taken from the course seed.
        #[arg(long, default_value = "tests/fixtures/reference_currents.txt")]
        references: PathBuf,
    },
    /// Write a leaf cell's SPICE netlist (read back and checked before it lands).
    Netlist {
        /// Cell to write (bitcell, tap, array2x2, ...).
        #[arg(long, default_value = "bitcell")]
        cell: String,
        #[arg(long)]
        out: PathBuf,
    },
    /// Run the hygiene checks on SPICE netlists; exits non-zero on any finding.
    Check { files: Vec<PathBuf> },
    /// Write a cell's layout as OUT/<cell>.gds, its ports checked against its .subckt.
    Gds {
        /// bitcell, tap or array2x2.
        #[arg(long, default_value = "bitcell")]
        cell: String,
        #[arg(long)]
        out: PathBuf,
        /// Plant a layout fault for the fault tests (poly-spacing, bl-br-short, open-net, missized-pulldown).
        #[arg(long)]
        plant_fault: Option<String>,
    },
    /// Build an array with its periphery and write its views into DIR (all or nothing).
    Compile {
        /// TOML file with rows, cols, mux (and optional name), instead of the flags.
        #[arg(long)]
        config: Option<PathBuf>,
        #[arg(long)]
        rows: Option<usize>,
        #[arg(long)]
        cols: Option<usize>,
        /// Column-mux ways: 1, 2 or 4.
        #[arg(long)]
        mux: Option<usize>,
        #[arg(long)]
        name: Option<String>,
        #[arg(long)]
        out: PathBuf,
    },
    /// Transistor-level write/read pattern test on the corner words of an array.
    Pattern {
        #[arg(long, default_value_t = 8)]
        rows: usize,
        #[arg(long, default_value_t = 8)]
        cols: usize,
        #[arg(long, default_value_t = 2)]
        mux: usize,
        /// Corners, process[:temp C[:vdd V]]; each runs in its own ngspice process.
        #[arg(long = "corner", default_values_t = ["tt".to_string()])]
        corners: Vec<String>,
        /// Also run with a 150 mV, 1 ns vdd droop and vss bounce at every access.
        #[arg(long)]
        bounce: bool,
        /// Two diagonal corner words instead of four.
        #[arg(long)]
        short: bool,
        /// Plant a fault the test must catch: flip-cell or wrong-write.
        #[arg(long)]
        plant_fault: Option<String>,
        /// Alternate netlist of the same array (e.g. extracted) instead of the tiler's.
        #[arg(long)]
        netlist: Option<PathBuf>,
        /// Largest transient time step, ps.
        #[arg(long, default_value_t = 50)]
        max_step_ps: i64,
    },
}

fn main() -> ExitCode {
    let cli = Cli::parse();
    let result = match cli.cmd {
        Cmd::Probe { references } => commands::probe::probe(&cli.build, &references),
        Cmd::Netlist { cell, out } => commands::netlist::netlist(&cell, &out),
        Cmd::Check { files } => commands::check::check(&files),
        Cmd::Gds { cell, out, plant_fault } => {
            commands::gds::gds(&cell, &out, plant_fault.as_deref(), &cli.build.join("reports"))
        }
        Cmd::Compile { config, rows, cols, mux, name, out } => {
            commands::compile::compile(&commands::compile::Request { config, rows, cols, mux, name, out })
        }
        Cmd::Pattern { rows, cols, mux, corners, bounce, short, plant_fault, netlist, max_step_ps } => {
            tiler::Config::new(rows, cols, mux, None).and_then(|config| {
                let req = commands::pattern::Request {
                    config,
                    corners,
                    bounce,
                    short,
                    fault: plant_fault,
                    netlist,
                    max_step_ps,
                };
                commands::pattern::pattern(&cli.build, &req)
            })
        }
    };
    match result {
        Ok(()) => ExitCode::SUCCESS,
        Err(e) => {
            eprintln!("attile-sram: error: {e}");
            ExitCode::FAILURE
        }
    }
}
