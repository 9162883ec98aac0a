//! The specification table and its checker.
//!
//! `spec/spec.toml` is the one source of every specification row: its limit,
//! the original figure (printed beside a revised limit forever), how the
//! measured figure is reduced (nominal value or mean - k sigma of the seeded
//! Monte Carlo) and the corners it must hold at. The benches write
//! [`Figures`]; [`check`] turns table and figures into one [`Outcome`] per
//! row and corner. A figure a bench did not produce is a failure, never a skip.

use serde::{Deserialize, Serialize};
use std::collections::BTreeSet;
use tech::Corner;

pub mod info;
pub mod second;
pub mod unmet;
pub mod wire;

pub use second::{Second, Tolerance};

/// `tt:27:1.8`: the key a corner is stored and looked up under.
pub fn corner_key(c: &Corner) -> String {
    format!("{}:{}:{}", c.process.name(), c.temp_c, c.vdd)
}

/// Normalise a corner written in the table (`ss:-40:1.62`); `layout` names a
/// figure that does not depend on a corner (area).
pub fn parse_corner(field: &str, s: &str) -> Result<String, String> {
    if s == LAYOUT {
        return Ok(s.into());
    }
    Ok(corner_key(&Corner::parse(field, s)?))
}

pub const LAYOUT: &str = "layout";

#[derive(Clone, Copy, Debug, Serialize, Deserialize, PartialEq)]
pub struct Stats {
    pub n: usize,
    pub mean: f64,
    /// Sample standard deviation (n - 1).
    pub sigma: f64,
    pub min: f64,
    pub max: f64,
}

impl Stats {
    pub fn of(xs: &[f64]) -> Result<Stats, String> {
        if xs.len() < 2 {
            return Err(format!("statistics need at least 2 samples, have {}", xs.len()));
        }
        if let Some(x) = xs.iter().find(|x| !x.is_finite()) {
            return Err(format!("statistics: sample {x} is not a finite number"));
        }
        let n = xs.len();
        let mean = xs.iter().sum::<f64>() / n as f64;
        let var = xs.iter().map(|x| (x - mean).powi(2)).sum::<f64>() / (n - 1) as f64;
        Ok(Stats {
            n,
            mean,
            sigma: var.sqrt(),
            min: xs.iter().cloned().fold(f64::INFINITY, f64::min),
            max: xs.iter().cloned().fold(f64::NEG_INFINITY, f64::max),
        })
    }

    pub fn mean_minus(&self, k: f64) -> f64 {
        self.mean - k * self.sigma
    }

    /// One-sided 95 % upper confidence bound on sigma from n samples:
    /// sigma sqrt((n-1) / chi2_0.05(n-1)), the chi-square quantile by
    /// Wilson-Hilferty. 40 samples know sigma only to about +-11 %; a limit
    /// applied at mean - k sigma uses this bound, not the point estimate.
    pub fn sigma_upper95(&self) -> f64 {
        let nu = (self.n - 1) as f64;
        let z = -1.6448536; // 5 % lower tail of the standard normal
        let a = 2.0 / (9.0 * nu);
        let chi2 = nu * (1.0 - a + z * a.sqrt()).powi(3);
        self.sigma * (nu / chi2).sqrt()
    }

    /// mean - k sigma95: the reduced figure of a lower-bounded Monte Carlo row.
    pub fn guard_low(&self, k: f64) -> f64 {
        self.mean - k * self.sigma_upper95()
    }

    pub fn guard_high(&self, k: f64) -> f64 {
        self.mean + k * self.sigma_upper95()
    }
}

/// One measured figure at one corner. `stats` is present for Monte Carlo figures.
#[derive(Clone, Debug, Serialize, Deserialize, PartialEq)]
pub struct Figure {
    pub figure: String,
    pub corner: String,
    pub value: f64,
    #[serde(default, skip_serializing_if = "Option::is_none")]
    pub stats: Option<Stats>,
}

/// Everything one bench run measured.
#[derive(Clone, Debug, Serialize, Deserialize, Default)]
pub struct Figures {
    /// What was simulated: `schematic` or the netlist file (post-layout).
    pub source: String,
    pub figures: Vec<Figure>,
    /// Figures the run tried and failed to produce: (figure, corner, why).
    #[serde(default)]
    pub failed: Vec<(String, String, String)>,
    /// The same figures measured a second, independent way ([`second`]).
    #[serde(default)]
    pub second: Vec<Second>,
}

impl Figures {
    pub fn push(&mut self, figure: &str, corner: &str, value: f64) {
        self.figures.push(Figure { figure: figure.into(), corner: corner.into(), value, stats: None });
    }

    pub fn push_stats(&mut self, figure: &str, corner: &str, stats: Stats) {
        self.figures.push(Figure { figure: figure.into(), corner: corner.into(), value: stats.mean, stats: Some(stats) });
    }

    pub fn find(&self, figure: &str, corner: &str) -> Option<&Figure> {
        self.figures.iter().find(|f| f.figure == figure && f.corner == corner)
    }

    /// Merge another run's figures (e.g. the layout's area) into this one.
    pub fn extend(&mut self, other: Figures) {
        self.figures.extend(other.figures);
        self.failed.extend(other.failed);
        self.second.extend(other.second);
    }
}

#[derive(Clone, Copy, Debug, Serialize, Deserialize, PartialEq)]
#[serde(rename_all = "lowercase")]
pub enum Bound {
    /// measured >= limit
    Min,
    /// measured <= limit
    Max,
    /// the runs covered the supply range [original_low, original] (the VDD row)
    Covers,
}

#[derive(Clone, Debug, Serialize, Deserialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct Row {
    pub name: String,
    pub what: String,
    /// Key of the measured figure in [`Figures`].
    pub figure: String,
    pub unit: String,
    pub bound: Bound,
    /// The original specification's figure.
    pub original: f64,
    /// Lower end of a range row (VDD).
    #[serde(default)]
    pub original_low: Option<f64>,
    /// The limit in force; differs from `original` only with a written reason.
    pub limit: f64,
    /// Where the reason for a revised limit is written.
    #[serde(default)]
    pub revision: Option<String>,
    /// `k` for mean - k sigma (Min) or mean + k sigma (Max) of the seeded Monte
    /// Carlo; absent: the nominal value.
    #[serde(default)]
    pub k_sigma: Option<f64>,
    /// Corners the row must hold at (typical plus the extremes where it is worst).
    #[serde(default)]
    pub corners: Vec<String>,
    /// Also check every other corner the figure was measured at (full runs).
    #[serde(default)]
    pub every_corner: bool,
    /// A goal the project set itself, not a row of the brief: when it fails,
    /// it goes on the unmet list instead of failing the run.
    #[serde(default)]
    pub goal: bool,
    /// The make target that measures the row (required on a goal row, for its
    /// unmet entry).
    #[serde(default)]
    pub make: Option<String>,
    /// Figures printed beside the row for information, never gated.
    #[serde(default)]
    pub info: Vec<String>,
}

#[derive(Clone, Debug, Serialize, Deserialize)]
pub struct Table {
    pub row: Vec<Row>,
}

impl Table {
    pub fn parse(text: &str) -> Result<Table, String> {
        let mut t: Table = toml::from_str(text).map_err(|e| format!("spec table: {e}"))?;
        if t.row.is_empty() {
            return Err("spec table: no [[row]]".into());
        }
        let mut names = BTreeSet::new();
        for r in &mut t.row {
            if !names.insert(r.name.clone()) {
                return Err(format!("spec table: row '{}' appears twice", r.name));
            }
            if r.limit != r.original && r.revision.as_deref().unwrap_or("").trim().is_empty() {
                return Err(format!(
                    "spec table: row '{}': limit {} differs from the original {} with no written revision",
                    r.name, r.limit, r.original
                ));
            }
            if r.goal && r.make.as_deref().unwrap_or("").trim().is_empty() {
                return Err(format!("spec table: row '{}': a goal row needs `make`, the target that measures it", r.name));
            }
            if r.bound == Bound::Covers && r.original_low.is_none() {
                return Err(format!("spec table: row '{}': a covers row needs original_low", r.name));
            }
            if r.bound != Bound::Covers && r.corners.is_empty() {
                return Err(format!("spec table: row '{}': no corners", r.name));
            }
            for c in &mut r.corners {
                *c = parse_corner(&format!("spec table: row '{}' corners", r.name), c)?;
            }
        }
        Ok(t)
    }

    pub fn load(path: &std::path::Path) -> Result<Table, String> {
        let text = std::fs::read_to_string(path).map_err(|e| format!("spec table {}: {e}", path.display()))?;
        Table::parse(&text)
    }

    /// Every corner some row needs at, as parsed corners (the bench plan).
    pub fn corners(&self) -> Vec<(String, Corner)> {
        let mut seen = BTreeSet::new();
        let mut out = vec![];
        for r in &self.row {
            for c in &r.corners {
                if c != LAYOUT && seen.insert(c.clone()) {
                    out.push((c.clone(), Corner::parse("corner", c).expect("normalised at load")));
                }
            }
        }
        out
    }

    /// (figure, corner) pairs that must come from the seeded Monte Carlo.
    pub fn mc_needs(&self) -> Vec<(String, String)> {
        self.row
            .iter()
            .filter(|r| r.k_sigma.is_some())
            .flat_map(|r| r.corners.iter().map(|c| (r.figure.clone(), c.clone())))
            .collect()
    }
}

#[derive(Clone, Debug, Serialize, Deserialize)]
pub struct Outcome {
    pub row: String,
    pub what: String,
    pub corner: String,
    /// The reduced figure compared with the limit (None: no figure).
    pub measured: Option<f64>,
    /// How `measured` was formed (`nominal`, `mean-6sigma of 40`).
    pub basis: String,
    pub limit: f64,
    pub original: f64,
    pub bound: Bound,
    pub unit: String,
    pub margin: Option<f64>,
    pub pass: bool,
    /// From a goal row: a failure goes on the unmet list, it does not fail the run.
    #[serde(default)]
    pub goal: bool,
    pub note: String,
    /// The same row from a post-layout run, when one was given.
    #[serde(default, skip_serializing_if = "Option::is_none")]
    pub post_layout: Option<f64>,
}

pub(crate) fn reduce(row: &Row, f: &Figure) -> Result<(f64, String), String> {
    match row.k_sigma {
        None => Ok((f.value, "nominal".into())),
        Some(k) => {
            let s = f.stats.ok_or_else(|| "figure has no Monte Carlo statistics".to_string())?;
            let v = match row.bound {
                Bound::Max => s.guard_high(k),
                _ => s.guard_low(k),
            };
            let sign = if row.bound == Bound::Max { "+" } else { "-" };
            Ok((v, format!("mean{sign}{k}*sigma95 of {} (mean {:.1}, sigma {:.2}, min {:.1})", s.n, s.mean, s.sigma, s.min)))
        }
    }
}

fn supplies(figs: &Figures) -> BTreeSet<String> {
    figs.figures
        .iter()
        .filter_map(|f| Corner::parse("corner", &f.corner).ok())
        .map(|c| format!("{}", c.vdd))
        .collect()
}

/// The corners a row is checked at: its own, and with `every_corner` every
/// corner its figure was measured at.
pub(crate) fn row_corners(row: &Row, figs: &Figures) -> Vec<String> {
    let mut corners: Vec<String> = row.corners.clone();
    if row.every_corner {
        for f in figs.figures.iter().filter(|f| f.figure == row.figure) {
            if !corners.contains(&f.corner) {
                corners.push(f.corner.clone());
            }
        }
    }
    corners
}

/// One outcome per row and corner; `post` adds a post-layout column.
pub fn check(table: &Table, figs: &Figures, post: Option<&Figures>) -> Vec<Outcome> {
    let mut out = vec![];
    for row in &table.row {
        let base = |corner: &str| Outcome {
            row: row.name.clone(),
            what: row.what.clone(),
            corner: corner.into(),
            measured: None,
            basis: String::new(),
            limit: row.limit,
            original: row.original,
            bound: row.bound,
            unit: row.unit.clone(),
            margin: None,
            pass: false,
            goal: row.goal,
            note: String::new(),
            post_layout: None,
        };
        if row.bound == Bound::Covers {
            let lo = row.original_low.expect("checked at load");
            let have = supplies(figs);
            let want = [lo, tech::corners::VDD_NOM, row.limit].map(|v| format!("{v}"));
            let missing: Vec<&String> = want.iter().filter(|v| !have.contains(*v)).collect();
            let mut o = base("all");
            o.basis = format!("supplies simulated: {}", have.iter().cloned().collect::<Vec<_>>().join(" "));
            o.measured = have.iter().filter_map(|v| v.parse::<f64>().ok()).reduce(f64::max);
            o.pass = missing.is_empty();
            o.margin = Some(0.0);
            if !o.pass {
                o.note = format!("no bench ran at {}", missing.iter().map(|s| s.as_str()).collect::<Vec<_>>().join(", "));
            }
            out.push(o);
            continue;
        }
        for c in row_corners(row, figs) {
            let mut o = base(&c);
            match figs.find(&row.figure, &c) {
                None => {
                    let why = figs
                        .failed
                        .iter()
                        .find(|(f, fc, _)| *f == row.figure && (*fc == c || fc == "all"))
                        .map(|(_, _, w)| w.clone())
                        .unwrap_or_else(|| "no bench produced this figure".into());
                    o.note = format!("FAILED TO MEASURE: {why}");
                }
                Some(f) => match reduce(row, f) {
                    Err(e) => o.note = format!("FAILED TO MEASURE: {e}"),
                    Ok((v, basis)) => {
                        o.measured = Some(v);
                        o.basis = basis;
                        let m = if row.bound == Bound::Max { row.limit - v } else { v - row.limit };
                        o.margin = Some(m);
                        o.pass = m >= 0.0;
                    }
                },
            }
            if let Some(p) = post {
                o.post_layout = p.find(&row.figure, &c).and_then(|f| reduce(row, f).ok()).map(|(v, _)| v);
            }
            out.push(o);
        }
    }
    out
}

/// A figure as the tables print it: three decimals, or three significant
/// digits for one below them (leakage in nA).
pub fn figure_text(x: f64) -> String {
    if x != 0.0 && x.abs() < 0.01 {
        format!("{x:.3e}")
    } else {
        format!("{x:.3}")
    }
}

/// The printed table: measured, limit, original, corner, margin, pass.
pub fn render(outcomes: &[Outcome], with_post: bool) -> String {
    let mut s = format!(
        "{:<20} {:<16} {:>11} {:>10} {:>10} {:>10}{} {:<5} {}\n",
        "row",
        "corner",
        "measured",
        "limit",
        "original",
        "margin",
        if with_post { format!(" {:>11}", "post-layout") } else { String::new() },
        "",
        "basis / note"
    );
    let num = |v: Option<f64>| v.map(figure_text).unwrap_or_else(|| "-".into());
    for o in outcomes {
        let bound = match o.bound {
            Bound::Min => ">=",
            Bound::Max => "<=",
            Bound::Covers => "..",
        };
        s.push_str(&format!(
            "{:<20} {:<16} {:>11} {:>2}{:>8} {:>10} {:>10}{} {:<5} {} {}\n",
            o.row,
            o.corner,
            num(o.measured),
            bound,
            format!("{}", o.limit),
            format!("{}", o.original),
            num(o.margin),
            if with_post { format!(" {:>11}", num(o.post_layout)) } else { String::new() },
            match (o.pass, o.goal) {
                (true, _) => "pass",
                (false, false) => "FAIL",
                (false, true) => "unmet",
            },
            o.unit,
            if o.note.is_empty() { o.basis.clone() } else { o.note.clone() }
        ));
    }
    let brief = failed_rows(outcomes, false);
    if brief.is_empty() {
        s.push_str(&format!("spec: all {} brief checks pass\n", outcomes.iter().filter(|o| !o.goal).count()));
    } else {
        let n = outcomes.iter().filter(|o| !o.pass && !o.goal).count();
        s.push_str(&format!("spec: {n} of {} checks FAIL: rows {}\n", outcomes.len(), brief.join(", ")));
    }
    let goals = failed_rows(outcomes, true);
    if !goals.is_empty() {
        s.push_str(&format!("spec: goal rows not met, added to the unmet list: {}\n", goals.join(", ")));
    }
    s
}

/// The failed rows, each once: brief rows (`goal` false), which fail the run,
/// or goal rows, which go on the unmet list.
pub fn failed_rows(outcomes: &[Outcome], goal: bool) -> Vec<&str> {
    let mut rows: Vec<&str> = outcomes.iter().filter(|o| !o.pass && o.goal == goal).map(|o| o.row.as_str()).collect();
    rows.dedup();
    rows
}

#[cfg(test)]
mod tests {
    use super::*;

    const TABLE: &str = r#"
[[row]]
name = "read_snm_tt"
what = "read SNM"
figure = "read_snm_mv"
unit = "mV"
bound = "min"
original = 150
limit = 200
revision = "docs/x.md"
k_sigma = 3
corners = ["tt:27:1.8"]

[[row]]
name = "leakage"
what = "leakage"
figure = "leak_na"
unit = "nA"
bound = "max"
original = 1
limit = 1
corners = ["ff:85:1.98", "tt"]
every_corner = true

[[row]]
name = "vdd"
what = "supply range"
figure = "vdd"
unit = "V"
bound = "covers"
original = 1.98
original_low = 1.62
limit = 1.98
"#;

    fn stats(mean: f64, sigma: f64) -> Stats {
        Stats { n: 40, mean, sigma, min: mean - 2.0 * sigma, max: mean + 2.0 * sigma }
    }

    #[test]
    fn statistics() {
        let s = Stats::of(&[1.0, 2.0, 3.0, 4.0]).unwrap();
        assert_eq!(s.mean, 2.5);
        assert!((s.sigma - 1.2909944487).abs() < 1e-9);
        assert_eq!((s.min, s.max), (1.0, 4.0));
        assert!((s.mean_minus(3.0) - (2.5 - 3.0 * 1.2909944487)).abs() < 1e-9);
        assert!(Stats::of(&[1.0]).is_err());
        // chi2_0.05(39) = 25.695 (tables): bound factor sqrt(39/25.695) = 1.2320.
        let s40 = Stats { n: 40, mean: 0.0, sigma: 1.0, min: 0.0, max: 0.0 };
        assert!((s40.sigma_upper95() - 1.2320).abs() < 2e-3, "{}", s40.sigma_upper95());
        let s1000 = Stats { n: 1000, ..s40 };
        assert!((s1000.sigma_upper95() - 1.0383).abs() < 2e-3, "{}", s1000.sigma_upper95());
        assert!(Stats::of(&[1.0, f64::NAN]).is_err());
    }

    #[test]
    fn loads_and_normalises_corners() {
        let t = Table::parse(TABLE).unwrap();
        assert_eq!(t.row[1].corners, vec!["ff:85:1.98", "tt:27:1.8"]);
        assert_eq!(t.row[0].original, 150.0);
        assert_eq!(t.row[0].limit, 200.0);
    }

    #[test]
    fn revised_limit_needs_a_reason() {
        let bad = TABLE.replace("revision = \"docs/x.md\"\n", "");
        let e = Table::parse(&bad).unwrap_err();
        assert!(e.contains("read_snm_tt") && e.contains("revision"), "{e}");
        assert!(Table::parse(&TABLE.replace("corners = [\"tt:27:1.8\"]", "corners = [\"xx\"]")).is_err());
    }

    fn good() -> Figures {
        let mut f = Figures { source: "schematic".into(), ..Default::default() };
        f.push_stats("read_snm_mv", "tt:27:1.8", stats(300.0, 10.0));
        f.push("leak_na", "ff:85:1.98", 0.4);
        f.push("leak_na", "tt:27:1.8", 0.01);
        f.push("leak_na", "ss:-40:1.62", 0.001);
        f
    }

    #[test]
    fn passing_figures_pass_with_margins() {
        let t = Table::parse(TABLE).unwrap();
        let o = check(&t, &good(), None);
        let read = &o[0];
        assert!(read.pass);
        let want = 300.0 - 3.0 * 10.0 * stats(300.0, 10.0).sigma_upper95() / 10.0;
        assert!((read.measured.unwrap() - want).abs() < 1e-9);
        assert!((read.margin.unwrap() - (want - 200.0)).abs() < 1e-9);
        // every_corner picks up the extra ss corner.
        assert_eq!(o.iter().filter(|o| o.row == "leakage").count(), 3);
        let leak = o.iter().find(|o| o.row == "leakage" && o.corner == "ff:85:1.98").unwrap();
        assert!((leak.margin.unwrap() - 0.6).abs() < 1e-9);
        assert!(o.iter().all(|o| o.pass), "{}", render(&o, false));
    }

    #[test]
    fn statistics_not_nominal_decide_the_row() {
        let t = Table::parse(TABLE).unwrap();
        let mut f = good();
        // Nominal 300 mV would pass 200, but mean - 3 sigma95 = 152 does not.
        f.figures[0].stats = Some(stats(300.0, 40.0));
        let o = check(&t, &f, None);
        assert!(!o[0].pass);
        let text = render(&o, false);
        assert!(text.contains("FAIL: rows read_snm_tt"), "{text}");
    }

    #[test]
    fn missing_figure_fails_and_max_bound_fails_above() {
        let t = Table::parse(TABLE).unwrap();
        let mut f = good();
        f.figures.retain(|x| x.figure != "read_snm_mv");
        f.figures[0].value = 1.5;
        let o = check(&t, &f, None);
        assert!(!o[0].pass && o[0].note.contains("FAILED TO MEASURE"));
        assert!(!o[1].pass && o[1].margin.unwrap() < 0.0);
        // A nominal-only figure where statistics are required is a failure too.
        let mut g = good();
        g.figures[0].stats = None;
        assert!(!check(&t, &g, None)[0].pass);
    }

    /// The leakage row as a goal of the project's own, failing at ff.
    fn with_goal() -> (Table, Figures) {
        let goal = TABLE.replace("every_corner = true", "every_corner = true\ngoal = true\nmake = \"spec\"");
        let mut f = good();
        f.figures[1].value = 1.5;
        (Table::parse(&goal).unwrap(), f)
    }

    #[test]
    fn a_failing_goal_row_goes_on_the_unmet_list_not_a_brief_row() {
        let (t, f) = with_goal();
        let o = check(&t, &f, None);
        assert!(failed_rows(&o, false).is_empty());
        assert_eq!(failed_rows(&o, true), ["leakage"]);
        let text = render(&o, false);
        assert!(text.contains(" unmet nA") && text.contains("goal rows not met, added to the unmet list: leakage"), "{text}");
        let list = unmet::goal_entries(&o, |row| t.row.iter().find(|r| r.name == row).and_then(|r| r.make.clone()));
        assert_eq!(list.unmet.len(), 1);
        let e = &list.unmet[0];
        assert_eq!((e.name.as_str(), e.kind, e.make.as_deref()), ("leakage", unmet::Kind::Figure, Some("spec")));
        assert!(e.target.starts_with("<= 1 nA") && e.measured.starts_with("1.500 nA at ff:85:1.98"), "{e:?}");
        // The same figure on a brief row fails the run.
        let brief = check(&Table::parse(TABLE).unwrap(), &f, None);
        assert_eq!(failed_rows(&brief, false), ["leakage"]);
        assert!(failed_rows(&brief, true).is_empty());
        assert!(render(&brief, false).contains("FAIL: rows leakage"));
    }

    #[test]
    fn a_goal_row_names_the_target_that_measures_it() {
        let bad = TABLE.replace("every_corner = true", "every_corner = true\ngoal = true");
        let e = Table::parse(&bad).unwrap_err();
        assert!(e.contains("'leakage'") && e.contains("`make`"), "{e}");
    }

    #[test]
    fn supply_range_must_be_covered() {
        let t = Table::parse(TABLE).unwrap();
        let mut only_tt = good();
        only_tt.figures.retain(|f| f.corner == "tt:27:1.8");
        let o = check(&t, &only_tt, None);
        let vdd = o.iter().find(|o| o.row == "vdd").unwrap();
        assert!(!vdd.pass && vdd.note.contains("1.62"), "{:?}", vdd);
        let mut f = good();
        f.push("leak_na", "ss:-40:1.62", 0.0);
        f.push("leak_na", "ff:-40:1.98", 0.0);
        assert!(check(&t, &f, None).iter().find(|o| o.row == "vdd").unwrap().pass);
    }
}
