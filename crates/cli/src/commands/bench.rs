//! `bench`: the bitcell bench set at the specification's corners plus the
//! seeded Monte Carlo; writes the figures the `spec` command checks.

use super::write_atomic;
use benches::bitcell::column::{self, Setup};
use benches::bitcell::{self, CellSource, Options};
use cells::bitcell::layout::BitcellLayout;
use cells::bitcell::BitcellSizing;
use spec::wire::ColumnWire;
use spec::{Figures, Table, LAYOUT};
use std::path::{Path, PathBuf};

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
    pub column_wire: PathBuf,
    pub cell_caps: Option<PathBuf>,
    pub plant_fault: Option<String>,
    pub sections: Vec<String>,
    pub tag: Option<String>,
    pub jobs: Option<usize>,
    pub mc_only: bool,
    pub no_mc: bool,
}

pub fn bench(build: &Path, a: BenchArgs) -> Result<(), String> {
    let table = Table::load(&a.spec)?;
    let mut sizing = BitcellSizing::DEFAULT;
    let mut tag = "schematic".to_string();
    let wire = ColumnWire::load(&a.column_wire).map_err(|e| format!("--column-wire {e}"))?;
    let mut column = Setup { wire: wire.wire, load_factor: 1.0 };
    if let Some(w) = a.wire_cap_ff {
        if !(w >= 0.0) {
            return Err(format!("--wire-cap-ff {w}: must be a capacitance >= 0 fF"));
        }
        column.wire.bitline_ff_per_cell = w;
    }
    if let Some(p) = &a.cell_caps {
        let text = std::fs::read_to_string(p).map_err(|e| format!("--cell-caps {}: {e}", p.display()))?;
        let own = spec::wire::cell_bitline_ff(&format!("--cell-caps {}", p.display()), &text)?;
        let per_cell = column.wire.bitline_ff_per_cell;
        if own > per_cell {
            return Err(format!("--cell-caps {}: the cell's own bitline wire {own} fF exceeds the column's {per_cell} fF per cell", p.display()));
        }
        column.wire.bitline_ff_per_cell = per_cell - own;
    }
    // The no-access fault's cell file, written under the build tree (from the sizing in code) once every argument is checked.
    let mut fault_cell = None;
    if let Some(f) = &a.plant_fault {
        match f.as_str() {
            "cell-ratio-1" => sizing = sizing.with_cell_ratio_one(),
            "bitline-no-access" => fault_cell = Some(build.join("fault_cell").join("attile_bitcell_no_bl_access.spice")),
            "bitline-load-10x" => column.load_factor = column::LOAD_FAULT_FACTOR,
            other => return Err(format!("--plant-fault: unknown fault '{other}'; known: cell-ratio-1, bitline-no-access, bitline-load-10x")),
        }
        tag = format!("fault_{}", f.replace('-', "_"));
    }
    let sections = a.sections.iter().map(|s| tech::Process::parse("--sections", s)).collect::<Result<Vec<_>, _>>()?;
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
        None => match &fault_cell {
            Some(p) => CellSource::File { path: p.clone(), storage: None },
            None => CellSource::Schematic(sizing),
        },
    };
    let tag = a.tag.unwrap_or(tag);
    if a.mc_runs < 2 {
        return Err(format!("--mc-runs {}: statistics need at least 2 runs", a.mc_runs));
    }
    let layout = BitcellLayout::new(&sizing)?;
    let (w_um, h_um) = (layout.width() as f64 / 1e3, layout.frame.height as f64 / 1e3);
    // More would only wait: ngspice::run lets JOBS processes run at once.
    let limit = ngspice::jobs()?;
    let jobs = a.jobs.map_or(limit, |j| j.min(limit));
    let opt = Options { full: a.full, column, sections, mc_runs: a.mc_runs, seed: a.seed, verify_seed: a.verify_seed, jobs, mc_only: a.mc_only, no_mc: a.no_mc };
    if a.mc_only && a.no_mc {
        return Err("--mc-only and --no-mc: give one or neither".into());
    }
    if let Some(p) = &fault_cell {
        write_atomic(p, column::cell_without_bl_access(&sizing)?)?;
    }
    println!(
        "[bench] {} form on the {}, {} Monte Carlo runs per corner (seed {}), column wire {:.3} fF per cell of bitline (load x{}), {} parallel ngspice",
        if a.full { "full" } else { "short" },
        src.label(),
        a.mc_runs,
        a.seed,
        column.wire.bitline_ff_per_cell,
        column.load_factor,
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
        "\nbitcell layout from the same sizing: {w_um:.3} x {h_um:.3} um = {:.3} um2\n\
         column wire ({}{}): bitline {:.3} fF per cell, data line {:.3} fF, word line {:.3} fF per cell\n",
        w_um * h_um,
        a.column_wire.display(),
        match (&a.wire_cap_ff, &a.cell_caps) {
            (Some(_), _) => ", bitline from --wire-cap-ff".to_string(),
            (None, Some(p)) => format!(", bitline less the extracted cell's own ({})", p.display()),
            (None, None) => String::new(),
        },
        column.wire.bitline_ff_per_cell,
        column.wire.data_line_ff,
        column.wire.word_line_ff_per_cell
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

/// `column-wire`: the committed column wire figures against a block's extraction.
pub fn column_wire(caps: &Path, committed: &Path) -> Result<(), String> {
    let c = ColumnWire::load(committed)?;
    let text = std::fs::read_to_string(caps).map_err(|e| format!("--caps {}: {e} (run make {} first)", caps.display(), c.make))?;
    let measured = c.measure(&caps.display().to_string(), &text)?;
    println!("column wire: {} against {}", committed.display(), caps.display());
    match spec::wire::check(&c.wire, &measured) {
        Ok(t) => {
            println!("{t}\ncolumn wire: committed figures match the extraction");
            Ok(())
        }
        Err(t) => Err(format!(
            "{t}\ncolumn wire: {} no longer matches the extraction; copy the measured figures into it",
            committed.display()
        )),
    }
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
