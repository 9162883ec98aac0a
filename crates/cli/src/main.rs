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
        /// Cell to write (bitcell).
        #[arg(long, default_value = "bitcell")]
        cell: String,
        #[arg(long)]
        out: PathBuf,
    },
    /// Run the hygiene checks on SPICE netlists; exits non-zero on any finding.
    Check { files: Vec<PathBuf> },
}

fn main() -> ExitCode {
    let cli = Cli::parse();
    let result = match cli.cmd {
        Cmd::Probe { references } => commands::probe::probe(&cli.build, &references),
        Cmd::Netlist { cell, out } => commands::netlist::netlist(&cell, &out),
        Cmd::Check { files } => commands::check::check(&files),
    };
    match result {
        Ok(()) => ExitCode::SUCCESS,
        Err(e) => {
            eprintln!("attile-sram: error: {e}");
            ExitCode::FAILURE
        }
    }
}
