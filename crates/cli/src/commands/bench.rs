//! `bench`: the bitcell bench set at the specification's corners plus the
//! seeded Monte Carlo; writes the figures the `spec` command checks.

use super::write_atomic;
use benches::bitcell::{self, CellSource, Options};
use cells::bitcell::layout::BitcellLayout;
use cells::bitcell::BitcellSizing;
use spec::{Figures, Table, LAYOUT};
use std::path::{Path, PathBuf};

/// Bitline wire capacitance estimate, fF per um of bitline (met2 over the
/// cell: area and fringe to substrate plus coupling to the neighbours),
/// times the cell height; extraction replaces it.
pub const WIRE_CAP_FF_PER_UM: f64 = 0.1;

pub struct BenchArgs {
    pub spec: PathBuf,
    pub full: bool,
    pub mc_runs: usize,
    pub seed: u64,
    pub verify_seed: bool,
    pub bitcell_netlist: Option<PathBuf>,
    pub storage_nodes: Vec<String>,
    pub wire_cap_ff: Option<f64>,
    pub plant_fault: Option<String>,
    pub tag: Option<String>,
    pub jobs: Option<usize>,
    pub mc_only: bool,
    pub no_mc: bool,
}

pub fn bench(build: &Path, a: BenchArgs) -> Result<(), String> {
    let table = Table::load(&a.spec)?;
    let mut sizing = BitcellSizing::DEFAULT;
    let mut tag = "schematic".to_string();
    if let Some(f) = &a.plant_fault {
        match f.as_str() {
            "cell-ratio-1" => sizing = sizing.with_cell_ratio_one(),
            other => return Err(format!("--plant-fault: unknown fault '{other}'; known: cell-ratio-1")),
        }
        tag = format!("fault_{}", f.replace('-', "_"));
    }
    let src = match &a.bitcell_netlist {
        Some(p) => {
            if a.plant_fault.is_some() {
                return Err("--plant-fault and --bitcell-netlist: give one or the other".into());
            }
            tag = "netlist".into();
            let storage = match a.storage_nodes.as_slice() {
                [] => None,
                [q, qb] => Some((q.clone(), qb.clone())),
                other => return Err(format!("--storage-nodes: give two names (q,qb), got {}", other.len())),
            };
            CellSource::File { path: p.clone(), storage }
        }
        None => CellSource::Schematic(sizing),
    };
    let tag = a.tag.unwrap_or(tag);
    if a.mc_runs < 2 {
        return Err(format!("--mc-runs {}: statistics need at least 2 runs", a.mc_runs));
    }
    let layout = BitcellLayout::new(&sizing)?;
    let (w_um, h_um) = (layout.width() as f64 / 1e3, layout.frame.height as f64 / 1e3);
    let wire_cap_ff = a.wire_cap_ff.unwrap_or(WIRE_CAP_FF_PER_UM * h_um);
    if !(wire_cap_ff >= 0.0) {
        return Err(format!("--wire-cap-ff {wire_cap_ff}: must be a capacitance >= 0 fF"));
    }
    // More would only wait: ngspice::run lets JOBS processes run at once.
    let limit = ngspice::jobs()?;
    let jobs = a.jobs.map_or(limit, |j| j.min(limit));
    let opt = Options { full: a.full, wire_cap_ff, mc_runs: a.mc_runs, seed: a.seed, verify_seed: a.verify_seed, jobs, mc_only: a.mc_only, no_mc: a.no_mc };
    if a.mc_only && a.no_mc {
        return Err("--mc-only and --no-mc: give one or neither".into());
    }
    println!(
        "[bench] {} form on the {}, {} Monte Carlo runs per corner (seed {}), bitline wire estimate {:.3} fF per cell, {} parallel ngspice",
        if a.full { "full" } else { "short" },
        src.label(),
        a.mc_runs,
        a.seed,
        wire_cap_ff,
        jobs
    );
    let run = bitcell::run(build, &src, &table, &opt)?;
    let mut figs: Figures = run.figures;
    if let Some(f) = &a.plant_fault {
        figs.source = format!("{} with planted fault {f}", figs.source);
    }
    figs.push("area_um2", LAYOUT, w_um * h_um);
    let reports = build.join("reports");
    let mut text = run.report.clone();
    text.push_str(&format!(
        "\nbitcell layout from the same sizing: {w_um:.3} x {h_um:.3} um = {:.3} um2; bitline wire estimate {wire_cap_ff:.3} fF per cell ({WIRE_CAP_FF_PER_UM} fF/um x {h_um:.3} um)\n",
        w_um * h_um
    ));
    if let Some(p) = run.points.iter().find(|p| p.corner == tech::Corner::typical()) {
        match bitcell::plot::corner_plots(&reports, p, &tag) {
            Ok(files) => text.push_str(&format!("plots: {}\n", files.join(" "))),
            Err(e) => return Err(format!("plots: {e}")),
        }
    }
    print!("{text}");
    write_atomic(&reports.join(format!("bitcell_{tag}.txt")), &text)?;
    let json = serde_json::to_string_pretty(&figs).map_err(|e| e.to_string())?;
    let out = reports.join(format!("bitcell_{tag}_figures.json"));
    write_atomic(&out, &json)?;
    println!("wrote {}", out.display());
    Ok(())
}
