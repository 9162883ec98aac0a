//! The pattern test: a transistor-level transient of the whole array with its
//! periphery that writes data and its inverse to the corner words and reads
//! them back.
//!
//! Pass requires, for every read, every bit's bitline differential
//! `v(bl) - v(br)` at the sense time (1 ns after the word-line input rises)
//! to have the sign of the stored bit and a magnitude of at least
//! [`SENSE_THRESHOLD_V`]; and every cell to end holding what it must: cells no
//! write touched may never cross mid-supply during the run (no upset, probed
//! on every cell's `q`), written cells must end with their last write.
//! A supply-bounce variant droops vdd and lifts vss by 150 mV for 1 ns at
//! every access, beside the array, while the drivers stay on the quiet ground.

pub mod deck;
pub mod schedule;

use schedule::Op;
use std::path::{Path, PathBuf};
use tech::Corner;
use tiler::{Config, Floorplan};

/// Smallest bitline differential a read must develop at sense time (V): the
/// input a latch sense amplifier is later sized to resolve with margin over
/// its offset (sense-amplifier offset benches are later work).
pub const SENSE_THRESHOLD_V: f64 = 0.1;

/// A deliberately wrong store, to show the test catches it.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Fault {
    /// A cell outside every tested word starts inverted from what the test expects.
    FlipCell,
    /// The first write drives bit 0 inverted from the data the read expects.
    WrongWrite,
}

impl Fault {
    pub fn parse(field: &str, s: &str) -> Result<Fault, String> {
        match s {
            "flip-cell" => Ok(Fault::FlipCell),
            "wrong-write" => Ok(Fault::WrongWrite),
            _ => Err(format!("{field}: unknown fault '{s}'; known: flip-cell, wrong-write")),
        }
    }
}

#[derive(Clone, Debug)]
pub struct Options {
    pub config: Config,
    pub corner: Corner,
    pub bounce: bool,
    /// Two diagonal corner words instead of four.
    pub short: bool,
    pub fault: Option<Fault>,
    /// An alternate netlist of the same array (e.g. extracted): same top cell name and ports.
    pub netlist: Option<PathBuf>,
    /// Largest transient time step (ps).
    pub max_step_ps: i64,
}

impl Options {
    pub fn label(&self) -> String {
        let mut l = format!("{}_{}_{}", self.config.name(), self.corner.label(), if self.bounce { "bounce" } else { "flat" });
        if self.short {
            l.push_str("_short");
        }
        if let Some(stem) = self.netlist.as_ref().and_then(|p| p.file_stem()) {
            l.push_str(&format!("_netlist_{}", stem.to_string_lossy()));
        }
        if let Some(f) = self.fault {
            l.push_str(&format!("_fault_{f:?}").to_ascii_lowercase());
        }
        l
    }
}

/// One bit of one read.
#[derive(Clone, Debug)]
pub struct ReadBit {
    pub op: usize,
    pub row: usize,
    pub col: usize,
    pub expected: bool,
    /// v(bl) - v(br) at sense time.
    pub diff_v: f64,
}

impl ReadBit {
    pub fn ok(&self) -> bool {
        let signed = if self.expected { self.diff_v } else { -self.diff_v };
        signed >= SENSE_THRESHOLD_V
    }
}

#[derive(Clone, Debug)]
pub struct Report {
    pub label: String,
    pub reads: Vec<ReadBit>,
    /// Cells that changed or ended wrong: (row, col, what).
    pub bad_cells: Vec<(usize, usize, String)>,
    /// Wall time of the ngspice run.
    pub seconds: f64,
}

impl Report {
    pub fn passed(&self) -> bool {
        self.reads.iter().all(ReadBit::ok) && self.bad_cells.is_empty() && !self.reads.is_empty()
    }

    /// Smallest differential in the stored bit's direction (negative if a bit read wrong).
    pub fn worst_margin_v(&self) -> f64 {
        self.reads
            .iter()
            .map(|b| if b.expected { b.diff_v } else { -b.diff_v })
            .fold(f64::INFINITY, f64::min)
    }

    pub fn summary(&self) -> String {
        format!(
            "{}: {} bits read, smallest differential {:.0} mV (threshold {:.0} mV), {} wrong reads, {} cells changed or wrong, {:.1} s: {}",
            self.label,
            self.reads.len(),
            1000.0 * self.worst_margin_v(),
            1000.0 * SENSE_THRESHOLD_V,
            self.reads.iter().filter(|b| !b.ok()).count(),
            self.bad_cells.len(),
            self.seconds,
            if self.passed() { "PASS" } else { "FAIL" }
        )
    }

    /// Every finding, one per line.
    pub fn findings(&self) -> Vec<String> {
        let mut f: Vec<String> = self
            .reads
            .iter()
            .filter(|b| !b.ok())
            .map(|b| {
                format!(
                    "read (op {}) row {} col {}: expected {}, bitline differential {:.0} mV",
                    b.op,
                    b.row,
                    b.col,
                    b.expected as u8,
                    1000.0 * b.diff_v
                )
            })
            .collect();
        f.extend(self.bad_cells.iter().map(|(r, c, w)| format!("cell row {r} col {c}: {w}")));
        f
    }
}

/// The array under test: the tiler's schematic or the alternate netlist.
fn circuit(opts: &Options, fp: &Floorplan, lib: &cells::Library) -> Result<netlist::Netlist, String> {
    let cfg = &opts.config;
    let (text, source) = match &opts.netlist {
        None => (tiler::spice(cfg)?, "tiler".to_string()),
        Some(p) => (
            std::fs::read_to_string(p).map_err(|e| format!("netlist: cannot read {}: {e}", p.display()))?,
            p.display().to_string(),
        ),
    };
    let n = netlist::check_text(&text, lib).map_err(|errs| {
        let m: Vec<String> = errs.iter().map(|e| e.to_string()).collect();
        format!("netlist: {source} fails hygiene:\n  {}", m.join("\n  "))
    })?;
    let top = n
        .subckt(&cfg.name())
        .ok_or_else(|| format!("netlist: {source} defines no subcircuit '{}'", cfg.name()))?;
    if top.ports != fp.ports {
        return Err(format!(
            "netlist: {source}: ports of '{}' differ from the tiler's ({} against {})",
            cfg.name(),
            top.ports.join(" "),
            fp.ports.join(" ")
        ));
    }
    Ok(n)
}

pub fn run(build: &Path, opts: &Options) -> Result<Report, String> {
    let cfg = &opts.config;
    let lib = cells::Library::standard();
    let fp = Floorplan::new(cfg, &lib)?;
    let ops = schedule::operations(cfg, opts.short);
    let d = deck::build(opts, circuit(opts, &fp, &lib)?, &fp, &ops);
    let label = opts.label();
    let r = d.run(build, &format!("pattern/{label}"), &lib)?;
    let seconds = r.seconds;
    let get = |k: String| r.get(&k).map_err(|e| e.to_string());

    let mut reads = vec![];
    for (i, op) in ops.iter().enumerate() {
        if let Op::Read(w, data) = op {
            for (g, &expected) in data.iter().enumerate() {
                reads.push(ReadBit {
                    op: i,
                    row: w.row,
                    col: cfg.column(g, w.sel),
                    expected,
                    diff_v: get(format!("bl_{i}_{g}"))? - get(format!("br_{i}_{g}"))?,
                });
            }
        }
    }
    let mid = opts.corner.vdd / 2.0;
    let mut bad_cells = vec![];
    for (r, row) in schedule::expected_final(cfg, &ops).iter().enumerate() {
        for (c, &(want, written)) in row.iter().enumerate() {
            let (qmax, qmin, qend) =
                (get(format!("qmax_{r}_{c}"))?, get(format!("qmin_{r}_{c}"))?, get(format!("qend_{r}_{c}"))?);
            if (qend > mid) != want {
                bad_cells.push((r, c, format!("ends at q = {qend:.3} V, expected {}", want as u8)));
            } else if !written && (if want { qmin < mid } else { qmax > mid }) {
                bad_cells.push((r, c, format!("upset: q swept {qmin:.3}..{qmax:.3} V, never written")));
            }
        }
    }
    Ok(Report { label, reads, bad_cells, seconds })
}
