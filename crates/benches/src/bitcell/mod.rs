//! The bitcell bench set: butterfly hold/read SNM, N-curve, write trip,
//! leakage, data retention voltage, 16-row bitline differential (on the
//! tiler's column, column/) and supply bounce at the corners the
//! specification table asks for, plus the seeded Monte Carlo. Decks run as
//! independent ngspice processes, JOBS at once.

pub mod column;
pub mod curves;
pub mod decks;
pub mod hand;
pub mod plot;
pub mod second;

use cells::bitcell::{BitcellSizing, PINS};
use cells::{Cell, Library};
pub use curves::Curve;
use curves::{butterfly_snm, first_crossing, ncurve, rotated_snm};
use decks::Point;
use hand::{AlphaFet, FitCurrents, HandCell, HandPair};
use spec::{corner_key, Figures, Second, Stats, Table};
use std::collections::BTreeMap;
use std::path::{Path, PathBuf};
use std::sync::Mutex;
use std::time::Instant;
use tech::{Corner, Process};

/// The cell under test: the compiler's schematic, or a netlist file (post-layout).
#[derive(Clone, Debug)]
pub enum CellSource {
    Schematic(BitcellSizing),
    /// A file defining `.subckt attile_bitcell bl br wl vdd vss` (extra
    /// parasitic elements allowed). `storage` names its storage nodes when an
    /// extractor gave them other names than `q` and `qb` (e.g. `a_110_132`);
    /// they are renamed to `q`/`qb` token by token.
    File { path: PathBuf, storage: Option<(String, String)> },
}

impl CellSource {
    pub fn label(&self) -> String {
        match self {
            CellSource::Schematic(_) => "schematic".into(),
            CellSource::File { path, .. } => format!("netlist {}", path.display()),
        }
    }

    /// The `.subckt attile_bitcell` text for the deck.
    pub fn text(&self) -> Result<String, String> {
        match self {
            CellSource::Schematic(s) => {
                let cell = cells::bitcell::Bitcell { sizing: *s };
                let mut n = netlist::Netlist::default();
                n.add(cell.schematic());
                Ok(netlist::spice::write(&n))
            }
            CellSource::File { path: p, storage } => {
                let mut text = std::fs::read_to_string(p).map_err(|e| format!("--bitcell-netlist {}: {e}", p.display()))?;
                if let Some((q, qb)) = storage {
                    text = rename_nodes(&text, &[(q.as_str(), "q"), (qb.as_str(), "qb")]);
                }
                let parsed = netlist::reader::parse(&text);
                let sub = parsed.netlist.subckt("attile_bitcell").ok_or_else(|| {
                    format!("--bitcell-netlist {}: defines no .subckt attile_bitcell", p.display())
                })?;
                if sub.ports != PINS {
                    return Err(format!(
                        "--bitcell-netlist {}: attile_bitcell pins are '{}', the cell's are '{}'",
                        p.display(),
                        sub.ports.join(" "),
                        PINS.join(" ")
                    ));
                }
                for node in ["q", "qb"] {
                    if !sub.instances.iter().any(|i| i.conns.iter().any(|c| c == node)) {
                        return Err(format!(
                            "--bitcell-netlist {}: no internal node '{node}'; the benches force and read the storage nodes q and qb by name",
                            p.display()
                        ));
                    }
                }
                Ok(text)
            }
        }
    }

    /// Device sizes for the hand estimates (a netlist file is checked against the design sizing).
    pub fn sizing_for_hand(&self) -> BitcellSizing {
        match self {
            CellSource::Schematic(s) => *s,
            CellSource::File { .. } => BitcellSizing::DEFAULT,
        }
    }
}

/// Rename whole whitespace-separated tokens (node names) in SPICE text.
fn rename_nodes(text: &str, map: &[(&str, &str)]) -> String {
    text.lines()
        .map(|l| {
            l.split(' ')
                .map(|t| map.iter().find(|(from, _)| *from == t).map(|(_, to)| *to).unwrap_or(t))
                .collect::<Vec<_>>()
                .join(" ")
        })
        .collect::<Vec<_>>()
        .join("\n")
        + "\n"
}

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

/// Everything measured at one corner of a corner deck.
#[derive(Clone, Debug)]
pub struct PointResult {
    pub corner: Corner,
    pub hold: (Curve, Curve),
    pub read: (Curve, Curve),
    pub bounce: (Curve, Curve),
    /// The bounce butterfly with the word line on the clean supply.
    pub bounce_clean_wl: (Curve, Curve),
    pub ncurve_i: Curve,
    pub tran: Vec<Vec<f64>>,
    /// The column bench's waveforms: time, bl[0], br[0], wl[0], dl[0], dlb[0].
    pub column: Vec<Vec<f64>>,
    pub figures: Vec<(&'static str, f64)>,
    pub seconds: Vec<Second>,
    pub errors: Vec<(&'static str, String)>,
    pub hand: Option<HandPair>,
    pub ion_n_ua: f64,
    pub ion_p_ua: f64,
}

/// The ngspice runs of one section: static sweeps, transients, leakage, the column.
struct Runs {
    run: ngspice::Run,
    trun: ngspice::Run,
    lrun: ngspice::Run,
    crun: ngspice::Run,
}

/// Hold SNM at which the cell is said to retain data: kT/q at 27 C, the thermal-noise floor.
pub const DRV_SNM_FLOOR_V: f64 = 0.025;

/// `full`: the deck swept data retention too (the full form does).
fn parse_corner_point(runs: &Runs, i: usize, corner: Corner, full: bool) -> Result<PointResult, String> {
    let Runs { run, trun, lrun, crun } = runs;
    run.get(&format!("p{i}_done")).map_err(|e| e.to_string())?;
    trun.get(&format!("p{i}_tran_done")).map_err(|e| e.to_string())?;
    lrun.get(&format!("p{i}_leak_done")).map_err(|e| e.to_string())?;
    let col = column::parse_point(crun, i, corner.vdd);
    let dir = &run.dir;
    let vdd = corner.vdd;
    let hold = read_wrdata(&dir.join(format!("p{i}_hold.txt")))?;
    let read = read_wrdata(&dir.join(format!("p{i}_read.txt")))?;
    let tran = read_wrdata(&trun.dir.join(format!("p{i}_tran.txt")))?;
    let mut r = PointResult {
        corner,
        hold: (curve(&hold, 1)?, curve(&hold, 2)?),
        read: (curve(&read, 1)?, curve(&read, 2)?),
        bounce: (curve(&hold, 3)?, curve(&hold, 4)?),
        bounce_clean_wl: (curve(&hold, 6)?, curve(&hold, 7)?),
        // The forcing source's current leaves q; the current it pushes in is its negative.
        ncurve_i: Curve::new(hold[0].clone(), hold[5].iter().map(|i| -i).collect())?,
        tran,
        column: col.wave,
        figures: col.figures,
        seconds: vec![],
        errors: col.errors,
        hand: None,
        ion_n_ua: 0.0,
        ion_p_ua: 0.0,
    };
    let ok = |r: &mut PointResult, k: &'static str, v: Result<f64, String>| match v {
        Ok(v) => r.figures.push((k, v)),
        Err(e) => r.errors.push((k, e)),
    };
    let hold_snm = butterfly_snm(&r.hold.0, &r.hold.1).value();
    let read_snm = butterfly_snm(&r.read.0, &r.read.1).value();
    let bounce_snm = butterfly_snm(&r.bounce.0, &r.bounce.1).value();
    ok(&mut r, "hold_snm_mv", Ok(hold_snm * 1e3));
    ok(&mut r, "read_snm_mv", Ok(read_snm * 1e3));
    ok(&mut r, "bounce_read_snm_mv", Ok(bounce_snm * 1e3));
    let fall_of = |read: f64, bounce: f64| if read > 0.0 { Ok(100.0 * (read - bounce) / read) } else { Err("read SNM is zero".to_string()) };
    ok(&mut r, "bounce_fall_pct", fall_of(read_snm, bounce_snm));
    let clean_wl = butterfly_snm(&r.bounce_clean_wl.0, &r.bounce_clean_wl.1).value();
    ok(&mut r, "bounce_fall_clean_wl_pct", fall_of(read_snm, clean_wl));
    // Second method: the same butterflies reduced on rotated axes.
    let rot = |(a, b): &(Curve, Curve)| rotated_snm(a, b).map(|s| s.value());
    match (rot(&r.hold), rot(&r.read), rot(&r.bounce)) {
        (Ok(h), Ok(rd), Ok(b)) => {
            let method = "rotated-axes SNM of the same butterfly";
            r.seconds.push(second::second("hold_snm_mv", &corner, method, h * 1e3, second::SNM));
            if let Ok(f) = fall_of(rd, b) {
                r.seconds.push(second::second("bounce_fall_pct", &corner, method, f, second::FALL));
            }
        }
        (Err(e), _, _) | (_, Err(e), _) | (_, _, Err(e)) => r.errors.push(("hold_snm_mv", e)),
    }
    match ncurve(&r.ncurve_i) {
        Ok(n) => {
            ok(&mut r, "svnm_mv", Ok(n.svnm * 1e3));
            ok(&mut r, "sinm_ua", Ok(n.sinm * 1e6));
            ok(&mut r, "wtv_mv", Ok(n.wtv * 1e3));
            ok(&mut r, "wti_ua", Ok(n.wti * 1e6));
        }
        Err(e) => {
            for k in ["svnm_mv", "sinm_ua", "wtv_mv", "wti_ua"] {
                r.errors.push((k, e.clone()));
            }
        }
    }
    let get = |run: &ngspice::Run, k: String| run.get(&k).map_err(|e| e.to_string());
    let leak = (|| -> Result<f64, String> {
        let at = |tag: &str| -> Result<[f64; 2], String> { Ok([get(lrun, format!("p{i}_leak1{tag}"))?, get(run, format!("p{i}_leak0{tag}"))?]) };
        second::leakage(at("")?, at("_check")?)
    })();
    ok(&mut r, "leakage_na", leak);
    // The transient holds 1: it stands beside the operating point of the cell holding 1.
    match (get(lrun, format!("p{i}_leak1")), get(lrun, format!("p{i}_leak_tran1"))) {
        (Ok(op), Ok(tr)) => {
            ok(&mut r, "leakage_q1_na", Ok(op * 1e9));
            let method = "settled current of a transient released off its rails (cell holding 1)";
            r.seconds.push(Second { figure: "leakage_q1_na".into(), ..second::second("leakage_na", &corner, method, tr * 1e9, second::LEAKAGE) });
        }
        (Err(e), _) | (_, Err(e)) => r.errors.push(("leakage_na", e)),
    }
    match second::write_trip_dc(&dir.join(format!("p{i}_wdc.txt")), vdd) {
        Ok(v) => r.seconds.push(second::second("write_trip_mv", &corner, "DC sweep of the bitline", v * 1e3, second::WRITE_TRIP)),
        Err(e) => r.errors.push(("write_trip_mv", e)),
    }
    // The column's charge estimate stands beside its transient time to 100 mV.
    if let Some((_, est)) = r.figures.iter().find(|(k, _)| *k == "bitline_t100_est_ps") {
        let method = "charge estimate: the read current along the word line's rise draws C x 0.1 V";
        r.seconds.push(Second { figure: "bitline_t100_ps".into(), ..second::second("bitline_diff_mv", &corner, method, *est, second::BITLINE_T100) });
    }
    // Transient columns: time, blwt, q(write), q(bounce), vdd(bounce).
    let tran = r.tran.clone();
    let t = &tran[0];
    let col = |k: usize| Curve::new(t.clone(), tran[k].clone());
    let write = (|| -> Result<f64, String> {
        let q = col(2)?;
        let start = t.partition_point(|&x| x < decks::WRITE_RAMP_S.0);
        let tail = Curve::new(t[start..].to_vec(), q.y[start..].to_vec())?;
        let at = first_crossing(&tail, vdd / 2.0).ok_or("the cell never flipped while the bitline fell to 0")?;
        Ok(col(1)?.at(at) * 1e3)
    })();
    ok(&mut r, "write_trip_mv", write);
    let bt = (|| -> Result<(f64, f64), String> {
        let q = col(3)?;
        let peak = t
            .iter()
            .zip(&q.y)
            .filter(|(x, _)| **x >= decks::BOUNCE_AT_S && **x <= decks::BOUNCE_AT_S + 1.5e-9)
            .map(|(_, v)| *v)
            .fold(f64::NEG_INFINITY, f64::max);
        Ok((peak, q.y[q.y.len() - 1]))
    })();
    match bt {
        Ok((peak, end)) => {
            ok(&mut r, "bounce_peak_mv", Ok(peak * 1e3));
            let held = if end < vdd / 2.0 { Ok(1.0) } else { Err(format!("the cell flipped during the droop (q = {end:.3} V after)")) };
            ok(&mut r, "bounce_held", held);
        }
        Err(e) => r.errors.push(("bounce_peak_mv", e)),
    }
    // Data retention (full form only): hold SNM against supply, falling.
    if i == 0 && full {
        let drv = (|| -> Result<f64, String> {
            let mut prev: Option<(f64, f64)> = None;
            for (j, vd) in decks::DRV_SUPPLIES.iter().enumerate() {
                let d = read_wrdata(&dir.join(format!("p{i}_drv{j}.txt")))?;
                let s = butterfly_snm(&curve(&d, 1)?, &curve(&d, 2)?).value();
                if s < DRV_SNM_FLOOR_V {
                    return match prev {
                        None => Err(format!("hold SNM already below {DRV_SNM_FLOOR_V} V at {vd} V")),
                        Some((pv, ps)) => Ok((vd + (pv - vd) * (DRV_SNM_FLOOR_V - s) / (ps - s)) * 1e3),
                    };
                }
                prev = Some((*vd, s));
            }
            Err(format!("hold SNM still above {DRV_SNM_FLOOR_V} V at the lowest supply swept"))
        })();
        ok(&mut r, "drv_mv", drv);
    }
    // Alpha-power fits, sharp-VT and with subthreshold conduction, and their hand figures.
    let fit = |role: &str, sub: [f64; 2]| -> Result<(AlphaFet, AlphaFet, f64), String> {
        let g = |j: usize| run.get(&format!("p{i}_fit_{role}{j}")).map_err(|e| e.to_string());
        let m = FitCurrents { isat: [g(0)?, g(1)?, g(2)?], ilin: g(3)?, isub: [g(4)?, g(5)?] };
        let e = |e: String| format!("{role}: {e}");
        Ok((AlphaFet::fit_sharp(vdd, m.isat, m.ilin).map_err(e)?, AlphaFet::fit(vdd, corner.temp_c, sub, &m).map_err(e)?, m.isat[2]))
    };
    r.ion_n_ua = run.get(&format!("p{i}_fit_ax0")).map_err(|e| e.to_string())? * 1e6;
    r.ion_p_ua = run.get(&format!("p{i}_fit_pu0")).map_err(|e| e.to_string())? * 1e6;
    let (sub_n, sub_p) = (hand::FIT_SUB_GATES_N, hand::FIT_SUB_GATES_P);
    match (fit("pd", sub_n), fit("ax", sub_n), fit("pu", sub_p)) {
        (Ok(pd), Ok(ax), Ok(pu)) => {
            let sharp = HandCell { vdd, pull_down: pd.0, access: ax.0, pull_up: pu.0 };
            let sub = HandCell { vdd, pull_down: pd.1, access: ax.1, pull_up: pu.1 };
            let pair = HandPair::new(sharp, sub, [pd.2, ax.2, pu.2]);
            r.figures.extend(pair.figures_mv());
            r.hand = Some(pair);
        }
        (a, b, c) => {
            let e = [a.err(), b.err(), c.err()].into_iter().flatten().collect::<Vec<_>>().join("; ");
            r.errors.push(("hand_read_snm_mv", e));
        }
    }
    Ok(r)
}

/// Per-cell hold and read SNM (V) from a Monte Carlo deck, and the read SNM
/// of the same cells on rotated axes (the second method).
fn parse_mc_point(run: &ngspice::Run, i: usize, n: usize) -> Result<[Vec<f64>; 3], String> {
    run.get(&format!("p{i}_done")).map_err(|e| e.to_string())?;
    let [mut hold, mut read, mut rotated] = [vec![], vec![], vec![]];
    for w in ["hold", "read"] {
        for c in 0..n.div_ceil(decks::MC_CHUNK) {
            let qb = read_wrdata(&run.dir.join(format!("p{i}_{w}_qb_{c}.txt")))?;
            let q = read_wrdata(&run.dir.join(format!("p{i}_{w}_q_{c}.txt")))?;
            for k in 1..qb.len() {
                let (right, left) = (curve(&qb, k)?, curve(&q, k)?);
                let snm = butterfly_snm(&right, &left).value();
                if w == "hold" {
                    hold.push(snm);
                } else {
                    read.push(snm);
                    rotated.push(rotated_snm(&right, &left)?.value());
                }
            }
        }
    }
    if hold.len() != n || read.len() != n {
        return Err(format!("Monte Carlo: {} hold and {} read cells, expected {n}", hold.len(), read.len()));
    }
    Ok([hold, read, rotated])
}

/// Monte Carlo samples at one corner.
#[derive(Clone, Debug)]
pub struct McResult {
    pub corner: Corner,
    pub seed: u64,
    pub hold_mv: Vec<f64>,
    pub read_mv: Vec<f64>,
    /// The same cells' read SNM on rotated axes.
    pub read_rotated_mv: Vec<f64>,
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

fn report(
    src: &CellSource,
    points: &[PointResult],
    mc: &[McResult],
    seed_check: &Option<Result<String, String>>,
    errors: &[String],
) -> String {
    let mut s = String::new();
    let z = src.sizing_for_hand();
    s.push_str(&format!("bitcell benches on the {}\n", src.label()));
    s.push_str(&format!(
        "sizing (W/L um): pull-down {}/{}, access {}/{}, pull-up {}/{}; cell ratio {:.3}, pull-up ratio {:.3}\n\n",
        z.pull_down.w.to_um_string(),
        z.pull_down.l.to_um_string(),
        z.access.w.to_um_string(),
        z.access.l.to_um_string(),
        z.pull_up.w.to_um_string(),
        z.pull_up.l.to_um_string(),
        z.cell_ratio(),
        z.pull_up_ratio()
    ));
    // Sections ranked by measured drive at 27 C 1.8 V against tt.
    let at_tt = |p: &&PointResult| p.corner.temp_c == 27.0 && p.corner.vdd == 1.8;
    if let Some(tt) = points.iter().filter(at_tt).find(|p| p.corner.process == Process::Tt) {
        s.push_str("section drive at 27 C 1.8 V (access nfet and pull-up pfet Id,sat against tt):\n");
        for p in points.iter().filter(at_tt) {
            let (n, pp) = (p.ion_n_ua / tt.ion_n_ua, p.ion_p_ua / tt.ion_p_ua);
            let class = |r: f64| if r > 1.03 { "fast" } else if r < 0.97 { "slow" } else { "typical" };
            s.push_str(&format!(
                "  {:<3} nfet {:>7.2} uA ({:>5.3} x tt, {:<7})  pfet {:>7.2} uA ({:>5.3} x tt, {:<7})  => measured {}-n/{}-p\n",
                p.corner.process.name(),
                p.ion_n_ua,
                n,
                class(n),
                p.ion_p_ua,
                pp,
                class(pp),
                class(n),
                class(pp)
            ));
        }
        s.push('\n');
        s.push_str("hand fits at 27 C 1.8 V: VT sharp -> subthreshold (V), alpha sharp -> subthreshold, n, and the\n");
        s.push_str("subthreshold model's Id,sat at 0.5 VDD over the measured one (the point its fit leaves out):\n");
        for p in points.iter().filter(at_tt) {
            let Some(h) = &p.hand else { continue };
            s.push_str(&format!("  {:<3}", p.corner.process.name()));
            let (a, b) = (h.sharp.0, h.sub.0);
            for (r, (name, x, y)) in
                [("pd", a.pull_down, b.pull_down), ("ax", a.access, b.access), ("pu", a.pull_up, b.pull_up)].into_iter().enumerate()
            {
                s.push_str(&format!(
                    "  {name} {:.3}->{:.3} {:.2}->{:.2} n {:.2} x{:.2}",
                    x.vt, y.vt, x.alpha, y.alpha, y.n, h.mid_check[r]
                ));
            }
            s.push('\n');
        }
        s.push('\n');
    }
    let cols: [(&str, &str); 16] = [
        ("hold_snm_mv", "hold"),
        ("read_snm_mv", "read"),
        ("svnm_mv", "SVNM"),
        ("sinm_ua", "SINM uA"),
        ("wtv_mv", "WTV"),
        ("wti_ua", "WTI uA"),
        ("write_trip_mv", "wtrip"),
        ("leakage_na", "leak pA"),
        ("drv_mv", "DRV"),
        ("bitline_diff_mv", "dBL@2ns"),
        ("bitline_t100_ps", "t100 ps"),
        ("bitline_t100_est_ps", "est ps"),
        ("bitline_t100_ratio", "t/est"),
        ("bounce_read_snm_mv", "rd bnc"),
        ("bounce_fall_pct", "fall %"),
        ("bounce_fall_clean_wl_pct", "cleanWL%"),
    ];
    s.push_str(&format!("{:<16}", "corner (mV)"));
    for (_, h) in cols {
        s.push_str(&format!("{h:>9}"));
    }
    s.push_str("   hand sharp-VT: hold  read wtrip   subthreshold: hold  read wtrip\n");
    for p in points {
        s.push_str(&format!("{:<16}", corner_key(&p.corner)));
        for (k, _) in cols {
            match p.figures.iter().find(|(f, _)| *f == k) {
                Some((_, v)) if k == "leakage_na" => s.push_str(&format!("{:>9.3}", v * 1e3)),
                Some((_, v)) if k == "bitline_t100_ratio" => s.push_str(&format!("{v:>9.3}")),
                Some((_, v)) => s.push_str(&format!("{v:>9.1}")),
                None if k == "drv_mv" => s.push_str(&format!("{:>9}", "-")),
                None => s.push_str(&format!("{:>9}", "FAIL")),
            }
        }
        match &p.hand {
            Some(h) => {
                let (a, b) = (h.sharp.1, h.sub.1);
                s.push_str(&format!("   {:>19.0} {:>5.0} {:>5.0}", a.hold_snm * 1e3, a.read_snm * 1e3, a.write_trip * 1e3));
                s.push_str(&format!("   {:>18.0} {:>5.0} {:>5.0}\n", b.hold_snm * 1e3, b.read_snm * 1e3, b.write_trip * 1e3));
            }
            None => s.push_str("   hand estimate failed\n"),
        }
        for (k, e) in &p.errors {
            s.push_str(&format!("    {k}: {e}\n"));
        }
    }
    if !mc.is_empty() {
        s.push_str("\nMonte Carlo (per-device mismatch, *_mm sections), mV:\n");
        s.push_str(&format!("{:<16} {:>5} {:>6} {:>8} {:>7} {:>8} {:>11} {:>11}\n", "corner", "seed", "figure", "mean", "sigma", "min", "mean-3sigma", "mean-6sigma"));
        for m in mc {
            for (name, xs) in [("hold", &m.hold_mv), ("read", &m.read_mv)] {
                if let Ok(st) = Stats::of(xs) {
                    s.push_str(&format!(
                        "{:<16} {:>5} {:>6} {:>8.1} {:>7.2} {:>8.1} {:>11.1} {:>11.1}   (n = {})\n",
                        corner_key(&m.corner),
                        m.seed,
                        name,
                        st.mean,
                        st.sigma,
                        st.min,
                        st.mean_minus(3.0),
                        st.mean_minus(6.0),
                        st.n
                    ));
                }
            }
        }
    }
    match seed_check {
        Some(Ok(m)) => s.push_str(&format!("\nseed check: {m}\n")),
        Some(Err(e)) => s.push_str(&format!("\nseed check FAILED: {e}\n")),
        None => {}
    }
    for e in errors {
        s.push_str(&format!("\nFAILED: {e}\n"));
    }
    s
}

#[cfg(test)]
mod tests {
    use super::*;

    fn file_dir(name: &str) -> std::path::PathBuf {
        std::env::temp_dir().join(format!("attile-bench-{}-{name}", std::process::id()))
    }

    fn file(name: &str, text: &str) -> CellSource {
        let dir = file_dir(name);
        std::fs::create_dir_all(&dir).unwrap();
        let p = dir.join("cell.spice");
        std::fs::write(&p, text).unwrap();
        CellSource::File { path: p, storage: None }
    }

    #[test]
    fn netlist_file_is_the_schematic_when_written_out() {
        let sch = CellSource::Schematic(BitcellSizing::DEFAULT).text().unwrap();
        // An extracted-style file with a parasitic capacitor is accepted as is.
        let with_c = sch.replace(".ends", "C0 q qb 0.05f\n.ends");
        assert_eq!(file("ok", &with_c).text().unwrap(), with_c);
        std::fs::remove_dir_all(file_dir("ok")).ok();
    }

    #[test]
    fn netlist_file_errors_name_the_problem() {
        let sch = CellSource::Schematic(BitcellSizing::DEFAULT).text().unwrap();
        let e = file("pins", &sch.replace("bl br wl vdd vss", "br bl wl vdd vss")).text().unwrap_err();
        assert!(e.contains("pins are 'br bl"), "{e}");
        let e = file("q", &sch.replace(" q ", " n_q ")).text().unwrap_err();
        assert!(e.contains("'q'"), "{e}");
        let e = file("none", "* nothing\n").text().unwrap_err();
        assert!(e.contains("no .subckt attile_bitcell"), "{e}");
        // Extracted names mapped onto q/qb are accepted.
        let CellSource::File { path, .. } = file("map", &sch.replace(" q ", " a_1_2 ").replace(" qb ", " a_3_4 ")) else { unreachable!() };
        let mapped = CellSource::File { path, storage: Some(("a_1_2".into(), "a_3_4".into())) };
        assert!(mapped.text().unwrap().contains(" q "));
        for name in ["pins", "q", "none", "map"] {
            std::fs::remove_dir_all(file_dir(name)).ok();
        }
    }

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
