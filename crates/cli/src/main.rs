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
    /// Bitcell benches (butterfly, N-curve, write trip, leakage, DRV, 16-row bitline, bounce) at the spec's corners, plus the seeded Monte Carlo.
    Bench {
        #[arg(long, default_value = "spec/spec.toml")]
        spec: PathBuf,
        /// Full form: every section at -40/27/85 C and 1.62/1.8/1.98 V, finer sweeps.
        #[arg(long)]
        full: bool,
        /// Monte Carlo cells per corner, all in one ngspice process.
        #[arg(long, default_value_t = 40)]
        mc_runs: usize,
        #[arg(long, default_value_t = 1)]
        seed: u64,
        /// Re-draw a Monte Carlo deck with the same and another seed in separate processes.
        #[arg(long)]
        verify_seed: bool,
        /// Simulate this `.subckt attile_bitcell bl br wl vdd vss` (e.g. extracted) instead of the schematic.
        #[arg(long)]
        bitcell_netlist: Option<PathBuf>,
        /// The netlist file's names for the storage nodes q,qb when they are not q and qb.
        #[arg(long, value_delimiter = ',')]
        storage_nodes: Vec<String>,
        /// Bitline wire capacitance per cell, fF, overriding the committed figure (--column-wire).
        #[arg(long)]
        wire_cap_ff: Option<f64>,
        /// The column's extracted wire capacitance the bitline bench loads its nets with.
        #[arg(long, default_value = "spec/column_wire.toml")]
        column_wire: PathBuf,
        /// An extracted bitcell's caps file: its own bitline wire is taken off the column's per-cell figure.
        #[arg(long)]
        cell_caps: Option<PathBuf>,
        /// Simulate a planted fault (cell-ratio-1, bitline-no-access, bitline-load-10x).
        #[arg(long)]
        plant_fault: Option<String>,
        /// Run only these library sections (e.g. tt,ss); all when not given.
        #[arg(long, value_delimiter = ',')]
        sections: Vec<String>,
        /// Report name under build/reports (default: schematic, netlist or fault_<name>).
        #[arg(long)]
        tag: Option<String>,
        /// Parallel ngspice processes (default and at most: JOBS, else the cores this process may use).
        #[arg(long)]
        jobs: Option<usize>,
        /// Only the Monte Carlo decks.
        #[arg(long)]
        mc_only: bool,
        /// Only the corner decks.
        #[arg(long)]
        no_mc: bool,
    },
    /// Check the committed column wire figures against an extracted block's caps file; non-zero exit if optimistic or stale.
    ColumnWire {
        /// The block's `<name>_caps.txt` (scripts/pex/finish.py).
        #[arg(long)]
        caps: PathBuf,
        #[arg(long, default_value = "spec/column_wire.toml")]
        committed: PathBuf,
    },
    /// Check bench figures against the specification table; non-zero exit on any miss.
    Spec {
        #[arg(long, default_value = "spec/spec.toml")]
        spec: PathBuf,
        #[arg(long, default_value = "build/reports/bitcell_schematic_figures.json")]
        figures: PathBuf,
        /// Figures from a post-layout run, printed as an extra column.
        #[arg(long)]
        post_layout: Option<PathBuf>,
        #[arg(long, default_value = "build/reports/spec.json")]
        out: PathBuf,
        /// Check only these rows (comma-separated names).
        #[arg(long, value_delimiter = ',')]
        rows: Vec<String>,
        /// The post-layout figures must meet every limit too.
        #[arg(long)]
        post_layout_must_pass: bool,
    },
    /// Print the unmet list (the committed list and the goal rows this build's checker found
    /// unmet) under its fixed heading; with --require-empty, fail while it holds a row.
    Unmet {
        #[arg(long, default_value = "spec/unmet.toml")]
        list: PathBuf,
        /// Refuse (non-zero exit) while any row stands: the release gate.
        #[arg(long)]
        require_empty: bool,
    },
    /// Write a cell's layout as OUT/<cell>.gds, its ports checked against its .subckt.
    Gds {
        /// bitcell, tap or array2x2.
        #[arg(long, default_value = "bitcell")]
        cell: String,
        #[arg(long)]
        out: PathBuf,
        /// Plant a layout fault for the fault tests (poly-spacing, bl-br-short, open-net, missized-pulldown,
        /// floating-met).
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
        /// Plant a layout fault for the fault tests (no-taps); output under build/ only.
        #[arg(long)]
        plant_fault: Option<String>,
    },
    /// The synchronous 1RW macro: OUT/<name>.spice; with --liberty one .lib per corner and, when
    /// tt_025C_1v80 is among them, OUT/<name>.v carrying its clk->dout.
    Macro {
        #[arg(long)]
        rows: usize,
        #[arg(long)]
        cols: usize,
        #[arg(long, default_value_t = 1)]
        mux: usize,
        #[arg(long)]
        name: Option<String>,
        #[arg(long)]
        out: PathBuf,
        /// Characterize with ngspice at every standard corner and write the Liberty files.
        #[arg(long)]
        liberty: bool,
        /// Table form: ci (1 slew x 2 loads), datasheet (2 x 3), full (4 x 4).
        #[arg(long, default_value = "ci")]
        form: String,
        /// Characterize only these corners (tt_025C_1v80, ...); default all four.
        #[arg(long = "corner")]
        corners: Vec<String>,
        /// With --liberty: characterize this C-only extraction of the macro's layout
        /// (`make liberty-pex` makes it) instead of the schematic netlist.
        #[arg(long)]
        netlist: Option<PathBuf>,
    },
    /// The macro's datasheet, OUT/<name>_datasheet.md with plots in OUT/plots, from files earlier
    /// make targets wrote (LEF, spec reports, bench figures, Liberty); a missing one is reported
    /// as "not measured" with the make target that produces it.
    Datasheet {
        #[arg(long, default_value_t = 16)]
        rows: usize,
        #[arg(long, default_value_t = 16)]
        cols: usize,
        #[arg(long, default_value_t = 2)]
        mux: usize,
        #[arg(long)]
        name: Option<String>,
        #[arg(long)]
        out: PathBuf,
        /// LEF to take the area from (default: BUILD/array/<name>.lef from `make compile`).
        #[arg(long)]
        lef: Option<PathBuf>,
        /// Directory of <name>__<corner>.lib (default: BUILD/macro from `make macro-views`).
        #[arg(long)]
        liberty_dir: Option<PathBuf>,
        /// Fail, writing nothing, if any section is not measured.
        #[arg(long)]
        require_all: bool,
    },
    /// Run a vector file (default: a generated pattern) on the transistor-level macro and check dout.
    MacroVectors {
        #[arg(long, default_value_t = 8)]
        rows: usize,
        #[arg(long, default_value_t = 8)]
        cols: usize,
        #[arg(long, default_value_t = 1)]
        mux: usize,
        #[arg(long)]
        vectors: Option<PathBuf>,
        /// Corners, process[:temp C[:vdd V]], run in parallel.
        #[arg(long = "corner", default_values_t = ["tt".to_string()])]
        corners: Vec<String>,
        #[arg(long, default_value_t = 8000)]
        period_ps: i64,
        /// Write dout_<corner>.txt (one word per cycle) here.
        #[arg(long)]
        out: Option<PathBuf>,
        /// Plant a fault the test must catch: swapped-sense.
        #[arg(long)]
        plant_fault: Option<String>,
        /// Run on this netlist of the macro instead (the R+C extraction from `make macro-pex`).
        #[arg(long)]
        netlist: Option<PathBuf>,
        /// The macro's tt_025C_1v80 Liberty: the behavioural Verilog carries its largest clk->dout
        /// (default: the time after the edge at which the transistor-level bench samples dout).
        #[arg(long)]
        liberty: Option<PathBuf>,
    },
    /// One back-to-back run of the macro at a given clock (the minimum-period
    /// check of the Liberty characterization, without growing the period): fails on any wrong read or cell.
    MacroPeriod {
        #[arg(long, default_value_t = 8)]
        rows: usize,
        #[arg(long, default_value_t = 8)]
        cols: usize,
        #[arg(long, default_value_t = 1)]
        mux: usize,
        /// One corner, process[:temp C[:vdd V]].
        #[arg(long, default_value = "tt")]
        corner: String,
        /// Clock high and low phases, ns.
        #[arg(long)]
        high_ns: f64,
        #[arg(long)]
        low_ns: f64,
        /// dout is sampled this long after each read's rising edge, ns.
        #[arg(long)]
        sample_ns: f64,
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
    // Every subcommand draws for the kit or reads its models, and a bad JOBS
    // is refused too: both before anything is written.
    if let Err(e) = tech::pdk::check().and_then(|_| ngspice::jobs().map(|_| ())) {
        eprintln!("attile-sram: error: {e}");
        return ExitCode::FAILURE;
    }
    let result = match cli.cmd {
        Cmd::Probe { references } => commands::probe::probe(&cli.build, &references),
        Cmd::Netlist { cell, out } => commands::netlist::netlist(&cell, &out),
        Cmd::Check { files } => commands::check::check(&files),
        Cmd::Bench { spec, full, mc_runs, seed, verify_seed, bitcell_netlist, storage_nodes, wire_cap_ff, column_wire, cell_caps, plant_fault, sections, tag, jobs, mc_only, no_mc } => {
            let a = commands::bench::BenchArgs {
                spec, full, mc_runs, seed, verify_seed, bitcell_netlist, storage_nodes, wire_cap_ff, column_wire, cell_caps, plant_fault, sections, tag, jobs, mc_only, no_mc,
            };
            commands::bench::bench(&cli.build, a)
        }
        Cmd::ColumnWire { caps, committed } => commands::bench::column_wire(&caps, &committed),
        Cmd::Spec { spec, figures, post_layout, out, rows, post_layout_must_pass } => {
            commands::spec::spec(&cli.build, &spec, &figures, post_layout.as_deref(), &out, &rows, post_layout_must_pass)
        }
        Cmd::Unmet { list, require_empty } => commands::unmet::unmet(&cli.build, &list, require_empty),
        Cmd::Gds { cell, out, plant_fault } => {
            commands::gds::gds(&cell, &out, plant_fault.as_deref(), &cli.build.join("reports"))
        }
        Cmd::Compile { config, rows, cols, mux, name, out, plant_fault } => {
            commands::compile::compile(&commands::compile::Request { config, rows, cols, mux, name, out, plant_fault })
        }
        Cmd::Macro { rows, cols, mux, name, out, liberty, form, corners, netlist } => commands::macro_block::compile(
            &cli.build,
            &commands::macro_block::Request { rows, cols, mux, name, out, liberty, form, corners, netlist },
        ),
        Cmd::Datasheet { rows, cols, mux, name, out, lef, liberty_dir, require_all } => commands::datasheet::datasheet(
            &cli.build,
            &commands::datasheet::Request { rows, cols, mux, name, out, lef, liberty_dir, require_all },
        ),
        Cmd::MacroVectors { rows, cols, mux, vectors, corners, period_ps, out, plant_fault, netlist, liberty } => commands::macro_block::vectors(
            &cli.build,
            &commands::macro_block::VectorRequest { rows, cols, mux, vectors, corners, period_ps, out, fault: plant_fault, netlist, liberty },
        ),
        Cmd::MacroPeriod { rows, cols, mux, corner, high_ns, low_ns, sample_ns } => commands::macro_block::period(
            &cli.build,
            &commands::macro_block::PeriodRequest { rows, cols, mux, corner, timing: sram::liberty::BackToBack { high_ns, low_ns, sample_ns } },
        ),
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
