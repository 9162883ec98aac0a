//! The macro's datasheet, rendered as Markdown from files earlier flow steps
//! wrote: the LEF (size), the specification checker's JSON (pre- and
//! post-layout), the bench figures (seeded Monte Carlo) and the Liberty files.
//! A section whose source file is missing says which make target produces it;
//! no figure is ever filled in from anywhere else.

use crate::lef::PinKind;
use crate::liberty_summary::TimingSummary;
use crate::MacroInterface;
use spec::{Bound, Figures, Outcome};
use std::path::{Path, PathBuf};

/// Where each input lives. Missing files are not errors: they become "not measured" lines.
#[derive(Clone, Debug)]
pub struct SourcePaths {
    /// LEF of the macro's layout (the area).
    pub lef: PathBuf,
    /// `spec` output on the schematic figures (`make spec`).
    pub spec: PathBuf,
    /// `spec` output with the post-layout column (`make bench-pex`).
    pub spec_post_layout: PathBuf,
    /// The bench figures the spec run checked (`make spec`): the seeded Monte Carlo.
    pub figures: PathBuf,
    /// Liberty files, one per corner (`make macro-views`).
    pub liberty: Vec<PathBuf>,
}

/// The specification checker's JSON (`attile-sram spec --out`).
#[derive(Clone, Debug, serde::Deserialize)]
pub struct SpecReport {
    pub source: String,
    #[serde(default)]
    pub post_layout: Option<String>,
    pub pass: bool,
    pub rows: Vec<Outcome>,
    /// Every row's figure against its second method (older reports have none).
    #[serde(default)]
    pub second_methods: Vec<spec::second::Comparison>,
}

/// Size of the layout abstract, from its LEF.
#[derive(Clone, Debug, PartialEq)]
pub struct LayoutSize {
    pub cell: String,
    pub width_um: f64,
    pub height_um: f64,
}

/// Everything the datasheet shows; `None` where the source file was missing.
#[derive(Clone, Debug)]
pub struct Inputs {
    pub interface: MacroInterface,
    pub rows: usize,
    pub cols: usize,
    pub mux: usize,
    pub paths: SourcePaths,
    pub layout: Option<LayoutSize>,
    pub spec: Option<SpecReport>,
    pub spec_post_layout: Option<SpecReport>,
    pub figures: Option<Figures>,
    /// One entry per expected Liberty file, in order.
    pub liberty: Vec<Option<TimingSummary>>,
    /// Plots to link: (caption, path relative to the datasheet, make target).
    pub plots: Vec<(String, String, String)>,
}

fn read_optional(p: &Path) -> Result<Option<String>, String> {
    match std::fs::read_to_string(p) {
        Ok(t) => Ok(Some(t)),
        Err(e) if e.kind() == std::io::ErrorKind::NotFound => Ok(None),
        Err(e) => Err(format!("{}: {e}", p.display())),
    }
}

/// Read every source that exists. A file that exists but does not parse is an
/// error naming the file: a datasheet is never built on a broken input.
pub fn load(interface: MacroInterface, rows: usize, cols: usize, mux: usize, paths: SourcePaths) -> Result<Inputs, String> {
    let json = |p: &Path| -> Result<Option<SpecReport>, String> {
        read_optional(p)?.map(|t| serde_json::from_str(&t).map_err(|e| format!("{}: {e}", p.display()))).transpose()
    };
    let layout = match read_optional(&paths.lef)? {
        None => None,
        Some(_) => {
            let lib = lef21::LefLibrary::open(&paths.lef).map_err(|e| format!("{}: lef21: {e:?}", paths.lef.display()))?;
            let m = lib.macros.first().ok_or_else(|| format!("{}: no MACRO", paths.lef.display()))?;
            let (w, h) = m.size.as_ref().ok_or_else(|| format!("{}: MACRO {} has no SIZE", paths.lef.display(), m.name))?;
            let f = |d: &lef21::LefDecimal| d.to_string().parse::<f64>().map_err(|e| format!("{}: SIZE {d}: {e}", paths.lef.display()));
            Some(LayoutSize { cell: m.name.clone(), width_um: f(w)?, height_um: f(h)? })
        }
    };
    let figures = read_optional(&paths.figures)?
        .map(|t| serde_json::from_str::<Figures>(&t).map_err(|e| format!("{}: {e}", paths.figures.display())))
        .transpose()?;
    let mut liberty = vec![];
    for p in &paths.liberty {
        liberty.push(read_optional(p)?.map(|t| crate::liberty_summary::summarize(&t).map_err(|e| format!("{}: {e}", p.display()))).transpose()?);
    }
    Ok(Inputs {
        interface,
        rows,
        cols,
        mux,
        spec: json(&paths.spec)?,
        spec_post_layout: json(&paths.spec_post_layout)?,
        layout,
        figures,
        liberty,
        paths,
        plots: vec![],
    })
}

/// The rendered datasheet and the make targets of every section left unmeasured.
pub struct Rendered {
    pub markdown: String,
    pub missing: Vec<String>,
}

fn not_measured(out: &mut String, missing: &mut Vec<String>, what: &str, target: &str) {
    out.push_str(&format!("not measured: run `make {target}` ({what})\n\n"));
    if !missing.contains(&target.to_string()) {
        missing.push(target.to_string());
    }
}

fn reproduce(out: &mut String, target: &str, from: &Path) {
    out.push_str(&format!("\nReproduce: `make {target}` (read from `{}`)\n\n", from.display()));
}

fn kind_name(k: PinKind) -> &'static str {
    match k {
        PinKind::Input => "input",
        PinKind::Output => "output",
        PinKind::Inout => "inout",
        PinKind::Power => "power",
        PinKind::Ground => "ground",
    }
}

/// Runs of pins of one bus shown as `addr[0..4]`.
fn pin_rows(pins: &[(String, PinKind)]) -> Vec<(String, PinKind, usize)> {
    let mut out: Vec<(String, PinKind, usize)> = vec![];
    for (name, kind) in pins {
        let base = name.split('[').next().unwrap_or(name).to_string();
        match out.last_mut() {
            Some((b, k, n)) if *b == base && *k == *kind && name.contains('[') => *n += 1,
            _ => out.push((base, *kind, if name.contains('[') { 1 } else { 0 })),
        }
    }
    out
}

fn fmt(v: Option<f64>) -> String {
    v.map(spec::figure_text).unwrap_or_else(|| "-".into())
}

fn margin(o: &Outcome, v: Option<f64>) -> Option<f64> {
    v.map(|x| if o.bound == Bound::Max { o.limit - x } else { x - o.limit })
}

pub fn render(d: &Inputs) -> Rendered {
    let mut s = String::new();
    let mut missing = vec![];
    let m = &d.interface;
    s.push_str(&format!("# {} datasheet\n\nWritten by `attile-sram datasheet` from the files named under each table.\n\n", m.name));

    s.push_str("## Configuration\n\n| rows | columns | column mux | words x bits | address bits |\n|---|---|---|---|---|\n");
    s.push_str(&format!("| {} | {} | {} | {} x {} | {} |\n", d.rows, d.cols, d.mux, m.words, m.word_bits, m.addr_bits()));
    s.push_str("\nReproduce: `make macro` (MACRO_ROWS, MACRO_COLS, MACRO_MUX)\n\n");

    s.push_str("## Pins\n\n| pin | width | direction / use |\n|---|---|---|\n");
    for (base, kind, n) in pin_rows(&m.pins()) {
        let name = if n > 0 { format!("{base}[0..{}]", n - 1) } else { base };
        s.push_str(&format!("| `{name}` | {} | {} |\n", n.max(1), kind_name(kind)));
    }
    s.push_str("\nReproduce: `make macro` (the pins of `views::MacroInterface`)\n\n");

    s.push_str("## Area\n\n");
    match &d.layout {
        None => not_measured(&mut s, &mut missing, "layout abstract", "macro"),
        Some(l) => {
            let area = l.width_um * l.height_um;
            let bits = (m.words * m.word_bits) as f64;
            s.push_str(&format!(
                "Layout `{}` (the whole macro: array, logic, decoder, supply straps).\n\n\
                 | width (um) | height (um) | area (um2) | area per bit (um2) |\n|---|---|---|---|\n\
                 | {:.3} | {:.3} | {:.1} | {:.2} |\n",
                l.cell, l.width_um, l.height_um, area, area / bits
            ));
            reproduce(&mut s, "macro", &d.paths.lef);
        }
    }

    s.push_str("## Specification (bitcell)\n\n");
    // The post-layout report repeats the schematic figures it was run beside
    // (all rows, or a subset such as the CI's Monte Carlo rows); if any of
    // them differs from the latest spec run it is stale and is not shown.
    let key = |o: &Outcome| (o.row.clone(), o.corner.clone());
    let stale = match (&d.spec, &d.spec_post_layout) {
        (Some(pre), Some(post)) => {
            post.rows.iter().any(|q| pre.rows.iter().find(|o| key(o) == key(q)).is_none_or(|o| o.measured != q.measured))
        }
        _ => false,
    };
    let post = if stale { None } else { d.spec_post_layout.as_ref() };
    let post_of = |o: &Outcome| post.and_then(|p| p.rows.iter().find(|q| key(q) == key(o))).and_then(|q| q.post_layout);
    match d.spec.as_ref().or(post) {
        None => not_measured(&mut s, &mut missing, "specification table", "spec"),
        Some(t) => {
            let post_source = post.and_then(|p| p.post_layout.as_deref()).unwrap_or("not measured");
            s.push_str(&format!("Pre-layout: {}. Post-layout: {post_source}.\n\n", t.source));
            s.push_str("| row | corner | limit | original | measured (pre-layout) | margin | post-layout | margin | unit | pass (pre) |\n|---|---|---|---|---|---|---|---|---|---|\n");
            for o in &t.rows {
                let bound = match o.bound {
                    Bound::Min => ">=",
                    Bound::Max => "<=",
                    Bound::Covers => "covers",
                };
                let post = if o.bound == Bound::Covers { None } else { post_of(o) };
                s.push_str(&format!(
                    "| {} | {} | {bound} {} | {} | {} | {} | {} | {} | {} | {} |\n",
                    o.row,
                    o.corner,
                    o.limit,
                    o.original,
                    fmt(o.measured),
                    fmt(o.margin),
                    fmt(post),
                    fmt(margin(o, post)),
                    o.unit,
                    if o.pass { "pass" } else { "FAIL" }
                ));
            }
            reproduce(&mut s, "spec", &d.paths.spec);
            if !t.second_methods.is_empty() {
                s.push_str("Each figure beside its second, independent method (pre-layout):

| row | corner | figure | first | second | ratio | second method | agree |
|---|---|---|---|---|---|---|---|
");
                for c in &t.second_methods {
                    s.push_str(&format!(
                        "| {} | {} | {} | {} | {} | {} | {} | {} |\n",
                        c.row,
                        c.corner,
                        c.figure,
                        fmt(c.first),
                        fmt(c.second),
                        fmt(c.ratio()),
                        c.method,
                        if c.pass { "yes" } else { "NO" }
                    ));
                }
                s.push('\n');
            }
            match post {
                Some(_) => reproduce(&mut s, "bench-pex-ci` (read SNM rows) or `make bench-pex", &d.paths.spec_post_layout),
                None => {
                    let why = if stale { "post-layout column: its report predates the latest spec run" } else { "post-layout column" };
                    not_measured(&mut s, &mut missing, why, "bench-pex-ci");
                }
            }
        }
    }

    s.push_str("## Monte Carlo (seeded)\n\n");
    let mc: Vec<_> = d.figures.iter().flat_map(|f| f.figures.iter()).filter_map(|f| f.stats.map(|st| (f, st))).collect();
    match (&d.figures, mc.is_empty()) {
        (None, _) => not_measured(&mut s, &mut missing, "Monte Carlo figures", "spec"),
        (Some(_), true) => not_measured(&mut s, &mut missing, "no Monte Carlo figure in the bench output", "spec"),
        (Some(f), false) => {
            s.push_str(&format!("Source: {}.\n\n| figure | corner | runs | mean | sigma | min | max |\n|---|---|---|---|---|---|---|\n", f.source));
            for (f, st) in mc {
                s.push_str(&format!(
                    "| {} | {} | {} | {:.3} | {:.3} | {:.3} | {:.3} |\n",
                    f.figure, f.corner, st.n, st.mean, st.sigma, st.min, st.max
                ));
            }
            reproduce(&mut s, "spec", &d.paths.figures);
        }
    }

    s.push_str("## Timing (Liberty)\n\n");
    let have: Vec<&TimingSummary> = d.liberty.iter().flatten().collect();
    if !have.is_empty() {
        let netlists: Vec<String> = if have.iter().all(|t| t.netlist == have[0].netlist) {
            vec![have[0].netlist.clone()]
        } else {
            have.iter().map(|t| format!("{} ({})", t.netlist, t.corner)).collect()
        };
        s.push_str(&format!("Each Liberty file says what was simulated: {}.\n\n", netlists.join("; ")));
        s.push_str(
            "clk->dout at the first slew and load index; setup and hold the worst over the pin-slew index and both pin edges.\n\n\
             | corner | clk->dout rise / fall (ns) | slew / load | setup addr / din / ce / we (ns) | hold addr / din / ce / we (ns) | min high / low / period (ns) | leakage (nW) |\n\
             |---|---|---|---|---|---|---|\n",
        );
        for t in &have {
            let c = |i: usize| -> String { t.constraints.iter().map(|c| format!("{:.3}", if i == 0 { c.1 } else { c.2 })).collect::<Vec<_>>().join(" / ") };
            s.push_str(&format!(
                "| {} | {:.3} / {:.3} | {} ns / {} pF | {} | {} | {:.3} / {:.3} / {:.3} | {:.4} |\n",
                t.corner,
                t.clk_to_dout_rise[0][0],
                t.clk_to_dout_fall[0][0],
                t.slews_ns[0],
                t.loads_pf[0],
                c(0),
                c(1),
                t.min_high_ns,
                t.min_low_ns,
                t.min_period_ns,
                t.leakage_nw
            ));
        }
        let dir = d.paths.liberty.first().and_then(|p| p.parent()).unwrap_or(Path::new("."));
        reproduce(&mut s, "macro-views", dir);
    }
    for (p, t) in d.paths.liberty.iter().zip(&d.liberty) {
        if t.is_none() {
            let name = p.file_name().map(|f| f.to_string_lossy().into_owned()).unwrap_or_default();
            not_measured(&mut s, &mut missing, &format!("{name} missing"), "macro-views");
        }
    }

    if !d.plots.is_empty() {
        s.push_str("## Plots\n\n");
        for (caption, file, target) in &d.plots {
            s.push_str(&format!("![{caption}]({file})\n\n{caption}. Reproduce: `make {target}`\n\n"));
        }
    }
    Rendered { markdown: s, missing }
}
