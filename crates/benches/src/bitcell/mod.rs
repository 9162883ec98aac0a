//! The bitcell bench set: butterfly hold/read SNM, N-curve, write trip,
//! leakage, data retention voltage, 16-row bitline differential (on the
//! tiler's column, column/) and supply bounce at the corners the
//! specification table asks for, plus the seeded Monte Carlo. Decks run as
//! independent ngspice processes, JOBS at once.

pub mod column;
pub mod curves;
pub mod decks;
pub mod hand;
pub mod parse;
pub mod plot;
mod report;
pub mod second;
pub mod source;

use cells::Library;
pub use curves::Curve;
use decks::Point;
use parse::{parse_corner_point, parse_mc_point, Runs};
use report::report;
use spec::{corner_key, Figures, Stats, Table};
use std::collections::BTreeMap;
use std::path::Path;
use std::sync::Mutex;
use std::time::Instant;
use tech::{Corner, Process};

pub use parse::{McResult, PointResult, DRV_SNM_FLOOR_V};
pub use source::CellSource;

#[derive(Clone, Debug)]
pub struct Options {
    /// Full form: the whole corner grid and finer sweeps.
    pub full: bool,
    /// What loads the bitline bench's column (extracted wire, planted load).
    pub column: column::Setup,
    /// Run only these library sections (all when empty).
    pub sections: Vec<Process>,
    pub mc_runs: usize,
    pub seed: u64,
    /// Re-run the first Monte Carlo deck with the same and with another seed.
    pub verify_seed: bool,
    pub jobs: usize,
    /// Run only the Monte Carlo decks (the planted-fault check needs no more).
    pub mc_only: bool,
    /// Run only the corner decks (the netlist-file hook test).
    pub no_mc: bool,
}

/// Which library sections run which points.
#[derive(Clone, Debug, Default)]
pub struct Plan {
    pub corners: BTreeMap<&'static str, (Process, Vec<Point>)>,
    pub mc: BTreeMap<&'static str, (Process, Vec<Point>)>,
}

fn add_point(map: &mut BTreeMap<&'static str, (Process, Vec<Point>)>, c: &Corner) {
    let e = map.entry(c.process.name()).or_insert((c.process, vec![]));
    let p = Point { temp_c: c.temp_c, vdd: c.vdd };
    if !e.1.contains(&p) {
        e.1.push(p);
    }
}

/// The corners come from the specification table; every section also runs
/// 27 C 1.8 V so the sections can be ranked by measured drive.
pub fn plan(table: &Table, full: bool) -> Plan {
    let mut p = Plan::default();
    for proc_ in Process::ALL {
        add_point(&mut p.corners, &Corner::typical().with_process(proc_));
    }
    for (_, c) in table.corners() {
        add_point(&mut p.corners, &c);
    }
    if full {
        for proc_ in Process::ALL {
            for t in [-40.0, 27.0, 85.0] {
                for v in [tech::corners::VDD_MIN, tech::corners::VDD_NOM, tech::corners::VDD_MAX] {
                    add_point(&mut p.corners, &Corner::new(proc_, t, v));
                }
            }
        }
    }
    for (_, c) in table.mc_needs() {
        if let Ok(c) = Corner::parse("corner", &c) {
            add_point(&mut p.mc, &c);
        }
    }
    p
}

trait WithProcess {
    fn with_process(self, p: Process) -> Corner;
}
impl WithProcess for Corner {
    fn with_process(mut self, p: Process) -> Corner {
        self.process = p;
        self
    }
}

/// Check a deck's netlist, then run it. A top-level net with a hierarchical
/// name (`xbfr.q`) is an instance's internal node, connected inside that
/// instance; its single top-level use is the bench's forcing source, not a
/// floating wire. Likewise a bench source read only inside a behavioural
/// source's expression (`V=v(vdd)*v(ramp)`) is used there. Only those
/// findings are set aside.
pub fn run_deck(build: &Path, name: &str, text: &str) -> Result<ngspice::Run, String> {
    let in_expression = |net: &str| {
        let probe = format!("v({net})");
        text.lines().any(|l| l.starts_with('B') && l.to_ascii_lowercase().contains(&probe))
    };
    if let Err(errs) = netlist::check_text(text, &Library::standard()) {
        let real: Vec<String> = errs
            .iter()
            .filter(|e| {
                !matches!(e, netlist::HygieneError::FloatingNet { subckt, net, .. }
                    if subckt == "(top level)" && (net.contains('.') || in_expression(net)))
            })
            .map(|e| e.to_string())
            .collect();
        if !real.is_empty() {
            return Err(format!("bench {name}: netlist hygiene failed:\n  {}", real.join("\n  ")));
        }
    }
    let _ = std::fs::remove_dir_all(build.join("sim").join(name));
    ngspice::run(build, name, text).map_err(|e| e.to_string())
}

/// Columns of an ngspice `wrdata` file (single scale, vector names on the first line).
pub fn read_wrdata(path: &Path) -> Result<Vec<Vec<f64>>, String> {
    let text = std::fs::read_to_string(path).map_err(|e| format!("{}: {e} (ngspice wrote no data)", path.display()))?;
    let mut cols: Vec<Vec<f64>> = vec![];
    for line in text.lines() {
        let vals: Result<Vec<f64>, _> = line.split_whitespace().map(|t| t.parse::<f64>()).collect();
        let Ok(vals) = vals else { continue };
        if vals.is_empty() {
            continue;
        }
        if cols.is_empty() {
            cols = vec![vec![]; vals.len()];
        }
        if vals.len() != cols.len() {
            return Err(format!("{}: ragged row", path.display()));
        }
        for (c, v) in cols.iter_mut().zip(vals) {
            c.push(v);
        }
    }
    if cols.len() < 2 || cols[0].len() < 3 {
        return Err(format!("{}: no data rows", path.display()));
    }
    Ok(cols)
}

fn curve(cols: &[Vec<f64>], i: usize) -> Result<Curve, String> {
    Curve::new(cols[0].clone(), cols[i].clone())
}

#[derive(Clone, Debug)]
enum Job {
    Corner { section: Process, points: Vec<Point> },
    Mc { section: Process, points: Vec<Point>, n: usize, seed: u64, tag: String },
}

impl Job {
    fn name(&self) -> String {
        match self {
            Job::Corner { section, .. } => format!("bitcell_{}", section.name()),
            Job::Mc { section, tag, .. } => format!("bitcell_mc_{}{tag}", section.name()),
        }
    }
}

enum JobOut {
    Corner(Vec<Result<PointResult, String>>),
    Mc(Vec<Result<McResult, String>>),
}

fn run_job(build: &Path, src: &CellSource, opt: &Options, job: &Job) -> Result<JobOut, String> {
    let name = job.name();
    match job {
        Job::Corner { section, points } => {
            let text = decks::corner_deck(src, section.section(), points, opt.full)?;
            let ttext = decks::tran_deck(src, section.section(), points)?;
            let ltext = decks::leak_deck(src, section.section(), points)?;
            let ctext = column::deck(src, section.section(), points, &opt.column)?;
            // The transient, leakage and column decks run beside the static
            // one: four processes, one job (ngspice::run keeps to JOBS at once).
            let (run, trun, lrun, crun) = std::thread::scope(|s| {
                let t = s.spawn(|| run_deck(build, &format!("{name}_tran"), &ttext));
                let l = s.spawn(|| run_deck(build, &format!("{name}_leak"), &ltext));
                let c = s.spawn(|| run_deck(build, &format!("{name}_column"), &ctext));
                let r = run_deck(build, &name, &text);
                (r, t.join().expect("transient deck thread"), l.join().expect("leakage deck thread"), c.join().expect("column deck thread"))
            });
            let runs = Runs { run: run?, trun: trun?, lrun: lrun?, crun: crun? };
            Ok(JobOut::Corner(
                points.iter().enumerate().map(|(i, p)| parse_corner_point(&runs, i, Corner::new(*section, p.temp_c, p.vdd), opt.full)).collect(),
            ))
        }
        Job::Mc { section, points, n, seed, .. } => {
            let text = decks::mc_deck(src, &section.mismatch_section(), points, *n, *seed)?;
            let run = run_deck(build, &name, &text)?;
            Ok(JobOut::Mc(
                points
                    .iter()
                    .enumerate()
                    .map(|(i, p)| {
                        let [h, r, rot] = parse_mc_point(&run, i, *n)?;
                        let mv = |v: Vec<f64>| v.iter().map(|v| v * 1e3).collect();
                        Ok(McResult {
                            corner: Corner::new(*section, p.temp_c, p.vdd),
                            seed: *seed,
                            hold_mv: mv(h),
                            read_mv: mv(r),
                            read_rotated_mv: mv(rot),
                        })
                    })
                    .collect(),
            ))
        }
    }
}

/// Everything a bench run produced.
pub struct BenchRun {
    pub figures: Figures,
    pub points: Vec<PointResult>,
    pub mc: Vec<McResult>,
    /// (same seed identical, other seed differs) when verified.
    pub seed_check: Option<Result<String, String>>,
    pub report: String,
}

/// Run every deck of the plan, `opt.jobs` ngspice processes at a time.
pub fn run(build: &Path, src: &CellSource, table: &Table, opt: &Options) -> Result<BenchRun, String> {
    src.text()?; // fail before any process starts
    let mut plan = plan(table, opt.full);
    if !opt.sections.is_empty() {
        for m in [&mut plan.corners, &mut plan.mc] {
            m.retain(|_, (p, _)| opt.sections.contains(p));
        }
    }
    let mut jobs: Vec<Job> = vec![];
    // Monte Carlo decks are the longest: start them first.
    for (_, (p, pts)) in plan.mc.iter().filter(|_| !opt.no_mc) {
        jobs.push(Job::Mc { section: *p, points: pts.clone(), n: opt.mc_runs, seed: opt.seed, tag: String::new() });
    }
    let first_mc = plan.mc.values().next().cloned();
    if opt.verify_seed && !opt.no_mc {
        if let Some((p, pts)) = &first_mc {
            // The same deck again must draw the same cells; another seed must not.
            let n = opt.mc_runs;
            jobs.push(Job::Mc { section: *p, points: pts.clone(), n, seed: opt.seed, tag: "_seed_same".into() });
            jobs.push(Job::Mc { section: *p, points: vec![pts[0]], n, seed: opt.seed + 1, tag: "_seed_other".into() });
        }
    }
    for (_, (p, pts)) in plan.corners.iter().filter(|_| !opt.mc_only) {
        jobs.push(Job::Corner { section: *p, points: pts.clone() });
    }
    let total = jobs.len();
    let queue = Mutex::new(jobs.into_iter().enumerate().collect::<Vec<_>>());
    let results = Mutex::new(Vec::<(Job, Result<JobOut, String>)>::new());
    let started = Instant::now();
    let done = Mutex::new(0usize);
    std::thread::scope(|s| {
        for _ in 0..opt.jobs.max(1) {
            s.spawn(|| loop {
                let Some((k, job)) = ({
                    let mut q = queue.lock().unwrap();
                    if q.is_empty() { None } else { Some(q.remove(0)) }
                }) else {
                    break;
                };
                let what = match &job {
                    Job::Corner { points, .. } => format!("{} corner points", points.len()),
                    Job::Mc { points, n, seed, .. } => format!("{n} Monte Carlo cells x {} points, seed {seed}", points.len()),
                };
                println!("[bench] start {} of {total}: {} ({what})", k + 1, job.name());
                let t0 = Instant::now();
                let out = run_job(build, src, opt, &job);
                let mut d = done.lock().unwrap();
                *d += 1;
                println!(
                    "[bench] {} of {total} finished: {} in {:.0} s ({})",
                    *d,
                    job.name(),
                    t0.elapsed().as_secs_f64(),
                    if out.is_ok() { "ok" } else { "FAILED" }
                );
                results.lock().unwrap().push((job, out));
            });
        }
    });
    println!("[bench] all {total} decks in {:.0} s", started.elapsed().as_secs_f64());
    collect(src, table, results.into_inner().unwrap())
}

fn collect(src: &CellSource, table: &Table, results: Vec<(Job, Result<JobOut, String>)>) -> Result<BenchRun, String> {
    let mut figs = Figures { source: src.label(), ..Default::default() };
    let mut points = vec![];
    let mut mc = vec![];
    let mut same: Option<McResult> = None;
    let mut other: Option<McResult> = None;
    let mut job_errors = vec![];
    for (job, out) in results {
        match (job, out) {
            (job, Err(e)) => {
                job_errors.push(format!("{}: {e}", job.name()));
                let what = match &job {
                    Job::Mc { .. } => "monte carlo",
                    Job::Corner { .. } => "corner",
                };
                let corners: Vec<String> = match &job {
                    Job::Corner { section, points } | Job::Mc { section, points, .. } => {
                        points.iter().map(|p| corner_key(&Corner::new(*section, p.temp_c, p.vdd))).collect()
                    }
                };
                for r in &table.row {
                    for c in &corners {
                        figs.failed.push((r.figure.clone(), c.clone(), format!("{what} deck {} failed: {e}", job.name())));
                    }
                }
            }
            (Job::Corner { .. }, Ok(JobOut::Corner(pts))) => {
                for p in pts {
                    match p {
                        Ok(p) => points.push(p),
                        Err(e) => job_errors.push(e),
                    }
                }
            }
            (Job::Mc { tag, .. }, Ok(JobOut::Mc(rs))) => {
                for r in rs {
                    match r {
                        Ok(r) if tag == "_seed_same" => {
                            if same.is_none() {
                                same = Some(r)
                            }
                        }
                        Ok(r) if tag == "_seed_other" => other = Some(r),
                        Ok(r) => mc.push(r),
                        Err(e) => job_errors.push(e),
                    }
                }
            }
            _ => unreachable!("job and output kinds match"),
        }
    }
    points.sort_by(|a, b| corner_key(&a.corner).cmp(&corner_key(&b.corner)));
    for p in &points {
        let key = corner_key(&p.corner);
        for (k, v) in &p.figures {
            figs.push(k, &key, *v);
        }
        for (k, e) in &p.errors {
            figs.failed.push((k.to_string(), key.clone(), e.clone()));
        }
        figs.second.extend(p.seconds.iter().cloned());
    }
    for m in &mc {
        let key = corner_key(&m.corner);
        for (k, xs) in [("hold_snm_mc_mv", &m.hold_mv), ("read_snm_mc_mv", &m.read_mv)] {
            match Stats::of(xs) {
                Ok(s) => figs.push_stats(k, &key, s),
                Err(e) => figs.failed.push((k.into(), key.clone(), e)),
            }
        }
        if let Ok(st) = Stats::of(&m.read_rotated_mv) {
            figs.second.push(second::second_stats("read_snm_mc_mv", &m.corner, "rotated-axes SNM of the same cells", st, second::SNM));
        }
    }
    let seed_check = match (&same, &other) {
        (Some(s), Some(o)) => {
            // The reference: the first cells of the main run at the same corner and seed.
            let main = mc.iter().find(|m| m.corner == s.corner);
            Some(match main {
                None => Err("no main Monte Carlo run at the seed-check corner".into()),
                Some(m) => {
                    let n = s.read_mv.len();
                    let identical = m.read_mv == s.read_mv && m.hold_mv == s.hold_mv;
                    let differs = s.read_mv != o.read_mv;
                    let spread = Stats::of(&s.read_mv).map(|x| x.sigma).unwrap_or(0.0);
                    if identical && differs && spread > 0.0 {
                        Ok(format!(
                            "seed {} reproduced {n} cells exactly in a second process; seed {} drew different cells; cells differ within a run (sigma {:.2} mV)",
                            s.seed, o.seed, spread
                        ))
                    } else {
                        Err(format!(
                            "mismatch is not drawn as it should be: same seed identical={identical}, other seed differs={differs}, sigma within run {spread:.3} mV"
                        ))
                    }
                }
            })
        }
        _ => None,
    };
    if let Some(Err(e)) = &seed_check {
        for (f, c) in table.mc_needs() {
            figs.failed.push((f, c, format!("seed check: {e}")));
        }
    }
    let report = report(src, &points, &mc, &seed_check, &job_errors);
    Ok(BenchRun { figures: figs, points, mc, seed_check, report })
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn plan_runs_every_section_at_typical_and_the_tables_corners() {
        let t = Table::parse(
            "[[row]]\nname='r'\nwhat='w'\nfigure='read_snm_mc_mv'\nunit='mV'\nbound='min'\noriginal=1\nlimit=1\nk_sigma=6\ncorners=['ss:-40:1.62','tt']\n",
        )
        .unwrap();
        let p = plan(&t, false);
        assert_eq!(p.corners.len(), 5);
        assert_eq!(p.corners["ss"].1, vec![Point { temp_c: 27.0, vdd: 1.8 }, Point { temp_c: -40.0, vdd: 1.62 }]);
        assert_eq!(p.mc.keys().cloned().collect::<Vec<_>>(), vec!["ss", "tt"]);
        assert_eq!(plan(&t, true).corners["ff"].1.len(), 9);
    }
}

