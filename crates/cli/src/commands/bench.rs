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

/// The tiler places cells on the frame's pitch exactly; 1 % still fails a
/// frame the block does not use.
const PLACED_AREA: spec::Tolerance = spec::Tolerance { rel: 0.01, abs: 0.0 };

/// Area one bit takes in a compiled block (16x16, mux 2): the tiler's
/// placement pitch of its bitcells, column to column and row to row (the
/// second method beside the cell's own width x height).
fn placed_area_um2() -> Result<f64, String> {
    let cfg = tiler::Config::new(16, 16, 2, None)?;
    let lib = tiler::layout::block(&cfg, None)?;
    let top = lib.get(&cfg.name()).ok_or_else(|| format!("block layout: no cell {}", cfg.name()))?;
    let bit = lib.get("attile_bitcell").ok_or("block layout: no bitcell")?;
    let placed: Vec<_> = top.instances.iter().filter(|i| i.cell == bit.name).map(|i| bit.boundary.place(&i.at)).collect();
    let pitch = |d: Vec<i64>| d.into_iter().filter(|&v| v > 0).min().ok_or("block layout: one bitcell column or row");
    let dx = pitch(placed.iter().flat_map(|a| placed.iter().filter(|b| b.y0 == a.y0).map(|b| (b.x0 - a.x0).as_nm())).collect())?;
    let dy = pitch(placed.iter().flat_map(|a| placed.iter().map(|b| (b.y0 - a.y0).as_nm())).collect())?;
    Ok(dx as f64 * dy as f64 / 1e6)
}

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
    if a.plant_fault.is_none() {
        // The block tiles the design's own cell; a planted fault changes only the benches' sizing.
        figs.second.push(spec::Second {
            beside: "area_um2".into(),
            figure: "area_um2".into(),
            corner: LAYOUT.into(),
            method: "bitcell placement pitch in a compiled 16x16 block".into(),
            value: placed_area_um2()?,
            stats: None,
            tolerance: PLACED_AREA,
        });
    }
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

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn the_block_places_bits_on_the_cells_frame() {
        let l = BitcellLayout::new(&BitcellSizing::DEFAULT).unwrap();
        let frame = l.width() as f64 * l.frame.height as f64 / 1e6;
        let placed = placed_area_um2().unwrap();
        assert!(PLACED_AREA.admits(frame, placed), "frame {frame} placed {placed}");
        // A cell reported at half or twice its size is caught.
        assert!(!PLACED_AREA.admits(frame / 2.0, placed) && !PLACED_AREA.admits(2.0 * frame, placed));
    }
}
