//! `macro`: the synchronous 1RW macro. Writes `<name>.spice` (and with
//! `--liberty`, `<name>__<corner>.lib` per corner from ngspice, and, when the
//! tt corner is among them, `<name>.v` carrying its clk->dout), all checked
//! before anything lands in DIR. `macro-vectors` runs a vector file on the
//! transistor-level macro at each corner and checks dout.

use super::write_atomic;
use sram::bench::SimCorner;
use sram::Macro;
use std::path::{Path, PathBuf};
use views::verilog::{Latency, LATENCY_CORNER};

pub struct Request {
    pub rows: usize,
    pub cols: usize,
    pub mux: usize,
    pub name: Option<String>,
    pub out: PathBuf,
    pub liberty: bool,
    pub form: String,
    pub corners: Vec<String>,
    /// Characterize this extracted netlist instead of the schematic.
    pub netlist: Option<PathBuf>,
}

pub fn compile(build: &Path, req: &Request) -> Result<(), String> {
    super::check_name_flag(&req.name)?;
    let cfg = tiler::Config::new(req.rows, req.cols, req.mux, req.name.clone())?;
    let form = sram::liberty::Form::parse("--form", &req.form)?;
    if req.netlist.is_some() && !req.liberty {
        return Err("--netlist: only the Liberty characterization reads it; add --liberty".into());
    }
    let extracted = match &req.netlist {
        Some(p) => Some(std::fs::read_to_string(p).map_err(|e| format!("--netlist: {}: {e}", p.display()))?),
        None => None,
    };
    let source = match &extracted {
        Some(text) => sram::liberty::Source::Extracted(text),
        None => sram::liberty::Source::Schematic,
    };
    // Refuse a netlist of another macro before hours of simulation.
    if let Some(text) = &extracted {
        Macro::new(&cfg)?.with_netlist(text).map_err(|e| format!("--netlist: {e}"))?;
    }
    let m = Macro::new(&cfg)?;
    let name = m.interface.name.clone();
    let mut views = vec![(format!("{name}.spice"), m.text.clone())];
    let t = std::time::Instant::now();
    let lib = m.layout()?;
    eprintln!("macro: {name} laid out and routed in {:.1} s, {:.1} x {:.1} um", t.elapsed().as_secs_f64(), lib.top().boundary.width().as_um(), lib.top().boundary.height().as_um());
    // The Verilog carries clk->dout measured in this compile, or is not written.
    let mut latency = None;
    if req.liberty {
        for (corner, ch, text) in sram::liberty::characterize_all(build, &m, source, &form, &req.corners, Some(lib.top().area_um2()))? {
            let lib_file = views::liberty::lib_name(&m.interface, &corner);
            // The consumer reads it before it lands.
            let dir = build.join("sta").join(&lib_file);
            let (light, heavy) = (form.loads_pf[0], *form.loads_pf.last().expect("loads"));
            let slew = *form.slews_ns.last().expect("slews");
            let arrival = sram::sta::check(&dir, &m.interface, &text, slew, light, heavy)?;
            eprintln!(
                "liberty: OpenSTA read {lib_file}.lib, timed clk -> u_mem/dout[0] ({arrival:.3} ns at {light} pF, clock slew {slew} ns) and found no pin over a limit at {light} and {heavy} pF"
            );
            if corner.suffix() == LATENCY_CORNER {
                latency = Some(Latency::from_characterization(&ch, &format!("{lib_file}.lib"))?);
            }
            views.push((format!("{lib_file}.lib"), text));
        }
    }
    if let Some(l) = &latency {
        views.push((format!("{name}.v"), m.verilog(l)));
    }
    let top = lib.top();
    let abs = views::abstraction::from_layout(&lib, &top.name, &m.pin_kinds())?;
    let gds = format!("{name}.gds");
    super::compile::commit(&req.out, &views, Some(super::compile::Layout { gds: &gds, lib: &lib, abs: &abs }))?;
    for f in views.iter().map(|(f, _)| f.clone()).chain([gds, format!("{name}.lef")]) {
        println!("wrote {}", req.out.join(f).display());
    }
    if latency.is_none() {
        println!(
            "macro: {name}.v not written: its clk->dout comes from the {LATENCY_CORNER} Liberty of the same compile and there is none \
             (a model without it would show the word too early); add --liberty (and --corner {LATENCY_CORNER} if corners are named), as make macro-views does"
        );
    }
    Ok(())
}

pub struct VectorRequest {
    pub rows: usize,
    pub cols: usize,
    pub mux: usize,
    pub vectors: Option<PathBuf>,
    pub corners: Vec<String>,
    pub period_ps: i64,
    pub out: Option<PathBuf>,
    pub fault: Option<String>,
    /// The macro's extracted netlist, simulated in place of the schematic.
    pub netlist: Option<PathBuf>,
    /// A tt Liberty of the macro: its clk->dout is the behavioural Verilog's.
    pub liberty: Option<PathBuf>,
}

/// Run the vectors at each corner in parallel; fail on any dout that differs from the reference model.
pub fn vectors(build: &Path, req: &VectorRequest) -> Result<(), String> {
    std::env::set_var("OMP_NUM_THREADS", "1");
    let cfg = tiler::Config::new(req.rows, req.cols, req.mux, None)?;
    let fault = req.fault.as_deref().map(|f| sram::Fault::parse("plant-fault", f)).transpose()?;
    let post_layout = match &req.netlist {
        Some(p) => Some(std::fs::read_to_string(p).map_err(|e| format!("netlist: {}: {e}", p.display()))?),
        None => None,
    };
    if post_layout.is_some() && fault.is_some() {
        return Err("--netlist and --plant-fault: the fault is planted in the schematic; use one".into());
    }
    let build_macro = || -> Result<Macro, String> {
        let m = Macro::with_fault(&cfg, fault)?;
        match &post_layout {
            Some(text) => m.with_netlist(text),
            None => Ok(m),
        }
    };
    let m = build_macro()?;
    let latency = match &req.liberty {
        Some(p) => {
            let text = std::fs::read_to_string(p).map_err(|e| format!("--liberty: {}: {e}", p.display()))?;
            Latency::from_liberty(&text, &p.display().to_string(), &m.interface.name).map_err(|e| format!("--liberty: {e}"))?
        }
        None => sram::vectors::bench_latency(req.period_ps)?,
    };
    eprintln!("macro-vectors: behavioural Verilog with clk->dout {:.3} ns: {}", latency.ps() as f64 / 1000.0, latency.from);
    let (words, bits) = (m.interface.words, m.interface.word_bits);
    let ops = match &req.vectors {
        Some(p) => {
            let text = std::fs::read_to_string(p).map_err(|e| format!("vectors: {}: {e}", p.display()))?;
            sram::vectors::parse(&text, words, bits).map_err(|e| format!("{}: {e}", p.display()))?
        }
        None => sram::vectors::generate(words, bits),
    };
    let corners: Vec<SimCorner> = req.corners.iter().map(|c| SimCorner::parse(c)).collect::<Result<_, _>>()?;
    let want = sram::vectors::expected(&ops, words);
    // The behavioural Verilog under Icarus must give the reference sequence,
    // and then every corner must give the Verilog's sequence.
    let icarus_dir = build.join("sim/macro").join(&m.interface.name).join("icarus");
    let verilog = sram::vectors::icarus(&icarus_dir, &m.interface, &m.verilog(&latency), &ops, req.period_ps, &latency)
        .map_err(|e| format!("Icarus: {e}"))?;
    let diff = sram::vectors::compare(&want, &verilog);
    if !diff.is_empty() {
        return Err(format!("Icarus dout differs from the reference model: {}", diff.join("; ")));
    }
    eprintln!(
        "macro-vectors: Icarus ran {} cycles of the behavioural Verilog: every read X until {} ps after its edge; \
         {} known dout words at the bench's sample time, equal to the reference model",
        ops.len(),
        latency.ps(),
        verilog.iter().flatten().count()
    );
    let n = corners.len();
    let results: Vec<Result<(Vec<Option<u64>>, Option<sram::bench::ReadMargin>), String>> = std::thread::scope(|s| {
        let hs: Vec<_> = corners
            .iter()
            .enumerate()
            .map(|(i, c)| {
                let ops = &ops;
                eprintln!("macro-vectors: {} {} of {n}: {} cycles at {}", m.interface.name, i + 1, ops.len(), c.label());
                // Each thread builds its own macro (cell libraries are not shared across threads).
                let build_macro = &build_macro;
                s.spawn(move || sram::bench::run_vectors(build, &build_macro()?, c, ops, req.period_ps))
            })
            .collect();
        hs.into_iter().map(|h| h.join().unwrap_or_else(|_| Err("panicked".into()))).collect()
    });
    let mut failed = vec![];
    for (c, r) in corners.iter().zip(results) {
        match r {
            Err(e) => failed.push(format!("{}: {e}", c.label())),
            Ok((got, margin)) => {
                if let Some(mg) = &margin {
                    eprintln!(
                        "macro-vectors: {} read path: trip {:.3} V; line that must stay high fell to {:.3} V (margin {:.3} V); \
                         line that must fall reached {:.3} V (margin {:.3} V)",
                        c.label(),
                        mg.vtrip,
                        mg.stay_high_min,
                        mg.hold_margin(),
                        mg.fall_min_worst,
                        mg.swing_margin()
                    );
                    if mg.hold_margin() <= 0.0 || mg.swing_margin() <= 0.0 {
                        failed.push(format!("{}: read path has no margin ({mg:?})", c.label()));
                    }
                }
                let bad = sram::vectors::mismatches(&verilog, &got);
                eprintln!("macro-vectors: {} done, {} cycles, {} mismatches against Icarus", c.label(), got.len(), bad.len());
                if let Some(out) = &req.out {
                    write_atomic(&out.join(format!("dout_{}.txt", c.label())), &sram::vectors::format_dout(&got))?;
                }
                if !bad.is_empty() {
                    failed.push(format!("{}: {}", c.label(), bad.join("; ")));
                }
            }
        }
    }
    if failed.is_empty() {
        Ok(())
    } else {
        Err(format!("macro vectors failed:\n  {}", failed.join("\n  ")))
    }
}

pub struct PeriodRequest {
    pub rows: usize,
    pub cols: usize,
    pub mux: usize,
    pub corner: String,
    pub timing: sram::liberty::BackToBack,
}

/// One back-to-back run at the requested clock; an error lists every wrong read and cell.
pub fn period(build: &Path, req: &PeriodRequest) -> Result<(), String> {
    let cfg = tiler::Config::new(req.rows, req.cols, req.mux, None)?;
    let m = Macro::new(&cfg)?;
    let c = SimCorner::parse(&req.corner)?;
    let t = req.timing;
    let name = format!("macro/{}/period_{}_{:.0}ps", m.interface.name, c.label(), 1000.0 * (t.high_ns + t.low_ns));
    let bad = sram::liberty::back_to_back(build, &m, &c, &sram::liberty::Form::short(), t, &name)?;
    let period = t.high_ns + t.low_ns;
    if bad.is_empty() {
        eprintln!("macro-period: {} at {}: every read and cell right back to back at {period:.3} ns", m.interface.name, c.label());
        Ok(())
    } else {
        Err(format!("macro-period: {} at {} fails back to back at {period:.3} ns:\n  {}", m.interface.name, c.label(), bad.join("\n  ")))
    }
}
