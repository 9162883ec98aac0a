//! `datasheet`: `DIR/<name>_datasheet.md` and the plots it links
//! (`DIR/plots/`), from the files earlier make targets wrote under the build
//! tree. A missing source becomes a "not measured: run `make X`" line; with
//! `--require-all` any such line fails the run and nothing is written.

use benches::bitcell::plot::{lines, Series};
use plotters::style::RGBColor;
use std::path::{Path, PathBuf};
use views::datasheet::{load, render, SourcePaths};
use views::liberty::{lib_name, LibCorner};

pub struct Request {
    pub rows: usize,
    pub cols: usize,
    pub mux: usize,
    pub name: Option<String>,
    pub out: PathBuf,
    /// LEF the area is read from; default `<build>/array/<name>.lef` (`make compile`).
    pub lef: Option<PathBuf>,
    /// Directory of the Liberty files; default `<build>/macro` (`make macro-views`).
    pub liberty_dir: Option<PathBuf>,
    pub require_all: bool,
}

/// Plots the bitcell benches already write (`make spec`), linked from the datasheet.
const BENCH_PLOTS: [(&str, &str); 3] = [
    ("butterfly_schematic.png", "Bitcell butterfly (hold and read)"),
    ("ncurve_schematic.png", "Bitcell N-curve"),
    ("bitline_schematic.png", "Bitline development, 16 rows"),
];

const CORNER_COLORS: [RGBColor; 4] = [RGBColor(30, 80, 200), RGBColor(200, 40, 40), RGBColor(20, 140, 60), RGBColor(120, 120, 120)];

pub fn datasheet(build: &Path, req: &Request) -> Result<(), String> {
    super::check_name_flag(&req.name)?;
    let cfg = tiler::Config::new(req.rows, req.cols, req.mux, req.name.clone())?;
    let interface = views::MacroInterface::new(&cfg.name(), cfg.rows, cfg.cols, cfg.mux)?;
    let reports = build.join("reports");
    let lib_dir = req.liberty_dir.clone().unwrap_or_else(|| build.join("macro"));
    let paths = SourcePaths {
        lef: req.lef.clone().unwrap_or_else(|| build.join("array").join(format!("{}.lef", interface.name))),
        spec: reports.join("spec.json"),
        spec_post_layout: reports.join("spec_post_layout.json"),
        figures: reports.join("bitcell_schematic_figures.json"),
        liberty: LibCorner::standard().iter().map(|c| lib_dir.join(format!("{}.lib", lib_name(&interface, c)))).collect(),
    };
    let mut inputs = load(interface, cfg.rows, cfg.cols, cfg.mux, paths)?;
    if let Some(l) = &inputs.layout {
        if l.cell != inputs.interface.name {
            return Err(format!("lef: {} describes {}, not {}", inputs.paths.lef.display(), l.cell, inputs.interface.name));
        }
    }

    // Everything is staged first, then moves into DIR (all or nothing).
    let written = super::staged(&req.out, |stage| {
        for (file, caption) in BENCH_PLOTS {
            let from = reports.join(file);
            if from.exists() {
                let name = format!("plots/{file}");
                std::fs::copy(&from, stage.path(&name)?).map_err(|e| format!("cannot copy {}: {e}", from.display()))?;
                inputs.plots.push((caption.to_string(), name, "spec".into()));
            }
        }
        let timing: Vec<_> = inputs.liberty.iter().flatten().collect();
        if !timing.is_empty() {
            let series: Vec<Series> = timing
                .iter()
                .zip(CORNER_COLORS.iter().cycle())
                .map(|(t, c)| Series {
                    label: format!("{} (slew {} ns)", t.corner, t.slews_ns[0]),
                    points: t.loads_pf.iter().zip(&t.clk_to_dout_rise[0]).map(|(l, d)| (l * 1000.0, *d)).collect(),
                    color: *c,
                })
                .collect();
            let name = format!("plots/{}_clk_dout_vs_load.png", inputs.interface.name);
            lines(&stage.path(&name)?, "clk -> dout (rise) vs load, per corner", "dout load (fF)", "clk -> dout (ns)", &series)?;
            inputs.plots.push(("clk->dout rise vs dout load per corner, from the Liberty files".into(), name, "macro-views".into()));
        }
        let r = render(&inputs);
        if req.require_all && !r.missing.is_empty() {
            return Err(format!(
                "--require-all: not measured, run: {}",
                r.missing.iter().map(|t| format!("make {t}")).collect::<Vec<_>>().join(", ")
            ));
        }
        for t in &r.missing {
            eprintln!("datasheet: a section is not measured: run `make {t}`");
        }
        stage.write(&format!("{}_datasheet.md", inputs.interface.name), &r.markdown)?;
        Ok(())
    })?;
    for f in written {
        println!("wrote {}", f.display());
    }
    Ok(())
}
