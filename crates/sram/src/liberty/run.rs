//! Running one corner: the scout's two runs, then every characterization
//! run side by side, one thread each (ngspice::run bounds the processes by
//! JOBS), with a progress line as each one ends; the write classes'
//! constraint runs start once the minimum write high is in, and the
//! back-to-back runs that confirm the minimum period run beside the
//! constraint runs. Every ngspice run of the characterization starts here:
//! the decks come from the deck modules, and [`super::parse`] reads what
//! they printed.

use super::back_to_back::{self, BackToBack};
use super::cases::Class;
use super::deck::Windows;
use super::nominal::{self, Nominal};
use super::{constraints, delay, parse, period, Form, Source};
use crate::bench::SimCorner;
use crate::Macro;
use benches::Deck;
use views::liberty::LibCorner;

/// What every run of one corner shares.
pub struct Corner<'a> {
    /// Runs go to `sim/macro/<macro>/liberty_<tag>_<run>` under it.
    pub build: &'a std::path::Path,
    pub cfg: &'a tiler::Config,
    pub source: Source<'a>,
    /// The corner as the Liberty names it, and as ngspice simulates it.
    pub lib: &'a LibCorner,
    pub sim: SimCorner,
    pub form: &'a Form,
    /// The corner's suffix (`tt_025C_1v80`): in run names, progress lines
    /// and errors.
    pub tag: String,
}

impl<'a> Corner<'a> {
    pub fn new(
        build: &'a std::path::Path,
        cfg: &'a tiler::Config,
        source: Source<'a>,
        lib: &'a LibCorner,
        form: &'a Form,
    ) -> Corner<'a> {
        Corner {
            build,
            cfg,
            source,
            lib,
            sim: SimCorner::from_lib(lib),
            form,
            tag: lib.suffix(),
        }
    }
}

/// Run the scout (its two runs side by side) and size the windows from what
/// it measured.
pub fn scout(corner: &Corner) -> Result<(Windows, Nominal), String> {
    let (build, source, cfg) = (corner.build, corner.source, corner.cfg);
    let (c, f, tag) = (&corner.sim, corner.form, &corner.tag);
    let runs: Vec<Result<ngspice::Run, String>> = std::thread::scope(|s| {
        let hs: Vec<_> = (0..2)
            .map(|i| {
                s.spawn(move || {
                    // Each thread builds its own macro (cell libraries are not shared across threads).
                    let m = source.build(cfg)?;
                    let d = nominal::decks_scout(&m, c, f)?.swap_remove(i);
                    d.run(
                        build,
                        &format!("macro/{}/liberty_{tag}_scout{i}", m.interface.name),
                        &m.library,
                    )
                })
            })
            .collect();
        hs.into_iter()
            .map(|h| h.join().unwrap_or_else(|_| Err("panicked".into())))
            .collect()
    });
    let runs = runs.into_iter().collect::<Result<Vec<_>, _>>()?;
    let n = parse::nominal(&runs, tag)?;
    let (read, write) = (
        n.read_ones.max(n.read_zeros),
        n.write_zeros.max(n.write_ones),
    );
    let w = Windows::from_nominal(read, write);
    eprintln!(
        "liberty: {tag} scout: read ones {:.3} zeros {:.3} ns, write zeros {:.3} ones {:.3} ns; the decks hold the clock high {:.1} ns",
        n.read_ones, n.read_zeros, n.write_zeros, n.write_ones, w.high
    );
    Ok((w, n))
}

/// The runs of one corner after the scout, by name, in start order: the
/// first wave (`delay`, the clock phases, the read classes' constraints)
/// needs the scout only; the write classes' constraints also need the
/// minimum write high (`write_high`, from the first wave's `high_write`).
fn wave(
    m: &Macro,
    c: &SimCorner,
    f: &Form,
    w: &Windows,
    n: &Nominal,
    write_high: Option<f64>,
) -> Result<Vec<(String, Deck)>, String> {
    let (read, write) = (&[Class::Addr, Class::Ce], &[Class::We, Class::Din]);
    if write_high.is_some() {
        return constraints::decks(m, c, f, w, n, write, write_high);
    }
    let mut v = vec![("delay".to_string(), delay::deck(m, c, f, w)?)];
    v.extend(period::decks(m, c, f, w)?);
    v.extend(constraints::decks(m, c, f, w, n, read, None)?);
    Ok(v)
}

/// Every run of one corner after the scout, in start order: `delay`, the
/// four clock-phase runs (`high_write`, `high0`, `high1`, `low`), then the
/// constraint runs; and the minimum period the back-to-back runs confirmed.
pub struct Runs {
    pub runs: Vec<ngspice::Run>,
    pub confirmed: ConfirmedPeriod,
}

/// Every run of one corner after the scout, side by side (the back-to-back
/// run at the minimum period beside the constraint runs). `m0` is the
/// corner's macro (the runs' names come from its decks).
pub fn corner(
    corner: &Corner,
    m0: &Macro,
    windows: &Windows,
    nominal: &Nominal,
) -> Result<Runs, String> {
    let (build, cfg, source) = (corner.build, corner.cfg, corner.source);
    let (c, f, tag) = (&corner.sim, corner.form, &corner.tag);
    let bits = m0.interface.word_bits;
    let names = |write_high: Option<f64>| -> Result<Vec<String>, String> {
        Ok(wave(m0, c, f, windows, nominal, write_high)?
            .into_iter()
            .map(|(n, _)| n)
            .collect())
    };
    let first = names(None)?;
    // The write wave's names do not depend on the figure.
    let count = first.len() + names(Some(1.0))?.len();
    type Joined = Result<ngspice::Run, String>;
    let join = |h: std::thread::ScopedJoinHandle<'_, Joined>| {
        h.join().unwrap_or_else(|_| Err("panicked".into()))
    };
    let done = std::sync::atomic::AtomicUsize::new(0);
    let (runs, confirmed): (Vec<(String, Joined)>, Result<ConfirmedPeriod, String>) =
        std::thread::scope(|s| {
            let done = &done;
            let spawn = |name: String, write_high: Option<f64>| {
                s.spawn(move || {
                    let t = std::time::Instant::now();
                    // Each thread builds its own macro (cell libraries are not shared across threads).
                    let m = source.build(cfg)?;
                    let d = wave(&m, c, f, windows, nominal, write_high)?
                        .into_iter()
                        .find(|(d, _)| *d == name)
                        .expect("the same decks")
                        .1;
                    let r = d.run(
                        build,
                        &format!("macro/{}/liberty_{tag}_{name}", m.interface.name),
                        &m.library,
                    );
                    let k = done.fetch_add(1, std::sync::atomic::Ordering::SeqCst) + 1;
                    eprintln!(
                        "liberty: {tag} run {k} of {count} ({name}) done in {:.0} s",
                        t.elapsed().as_secs_f64()
                    );
                    r
                })
            };
            let mut hs: Vec<_> = first
                .iter()
                .map(|n| (n.clone(), spawn(n.clone(), None)))
                .collect();
            // delay, high_write, high0, high1, low first; the write wave starts once high_write is in.
            let mut rest = hs.split_off(5);
            let mut firsts: Vec<(String, Joined)> = vec![];
            for (n, h) in hs {
                let r = join(h);
                if n == period::HIGH_WRITE {
                    if let Ok(run) = &r {
                        match parse::write_high(run, tag)
                            .and_then(|hw| names(Some(hw)).map(|ns| (hw, ns)))
                        {
                            Ok((hw, ns)) => {
                                rest.extend(ns.into_iter().map(|n| (n.clone(), spawn(n, Some(hw)))))
                            }
                            Err(e) => {
                                rest.push(("write constraints".into(), s.spawn(move || Err(e))))
                            }
                        }
                    }
                }
                firsts.push((n, r));
            }
            // The back-to-back run needs the delay and the clock phases only:
            // it runs while the constraints are still bisecting.
            let confirmed = match firsts
                .iter()
                .map(|(_, r)| r.as_ref())
                .collect::<Result<Vec<&ngspice::Run>, _>>()
            {
                Ok(done) => {
                    let t = std::time::Instant::now();
                    let r = (|| {
                        let (high, low) = parse::clock_phases(&done[1..], tag)?;
                        let read = parse::slowest(done[0], "dr", 0, 0, bits)?
                            .max(parse::slowest(done[0], "df", 0, 0, bits)?);
                        confirm_period(
                            build,
                            &source.build(cfg)?,
                            c,
                            f,
                            back_to_back::first_timing(high, low, read),
                            tag,
                        )
                    })();
                    eprintln!(
                        "liberty: {tag} back-to-back done in {:.0} s",
                        t.elapsed().as_secs_f64()
                    );
                    r
                }
                Err(_) => Err("not run (delay or clock phases failed)".into()),
            };
            let mut runs = firsts;
            runs.extend(rest.into_iter().map(|(n, h)| (n, join(h))));
            (runs, confirmed)
        });
    let mut rs = vec![];
    for (name, r) in runs {
        rs.push(r.map_err(|e| format!("liberty {tag} {name}: {e}"))?);
    }
    let confirmed = confirmed.map_err(|e| format!("liberty {tag} minimum period: {e}"))?;
    Ok(Runs {
        runs: rs,
        confirmed,
    })
}

/// Growth of the clock period per failed back-to-back run, and the most
/// growth tried before the characterization gives up.
pub const PERIOD_GROWTH: f64 = 0.05;
pub const PERIOD_GROWTH_STEPS: usize = 20;

/// Run the back-to-back sequence once; returns what went wrong (empty = pass).
pub fn back_to_back(
    build: &std::path::Path,
    m: &Macro,
    c: &SimCorner,
    f: &Form,
    t: BackToBack,
    run_name: &str,
) -> Result<Vec<String>, String> {
    let (d, expected) = back_to_back::deck(m, c, f, t)?;
    let run = d.run(build, run_name, &m.library)?;
    parse::back_to_back(&run, m, &expected, c.vdd)
}

/// The confirmed minimum period, ns, and how many growth steps it took.
#[derive(Clone, Copy, Debug)]
pub struct ConfirmedPeriod {
    pub period_ns: f64,
    pub grown_steps: usize,
}

/// Run back to back at `high` + `low`; while it fails, grow both phases by
/// [`PERIOD_GROWTH`] and run again.
pub fn confirm_period(
    build: &std::path::Path,
    m: &Macro,
    c: &SimCorner,
    f: &Form,
    first: BackToBack,
    tag: &str,
) -> Result<ConfirmedPeriod, String> {
    let sum = first.high_ns + first.low_ns;
    let mut last = vec![];
    for k in 0..=PERIOD_GROWTH_STEPS {
        let scale = (1.0 + PERIOD_GROWTH).powi(k as i32);
        let t = BackToBack {
            high_ns: first.high_ns * scale,
            low_ns: first.low_ns * scale,
            ..first
        };
        let name = format!("macro/{}/liberty_{tag}_back_to_back_{k}", m.interface.name);
        let bad = back_to_back(build, m, c, f, t, &name)?;
        let period = t.high_ns + t.low_ns;
        if bad.is_empty() {
            eprintln!(
                "liberty: {tag} back-to-back run passes at {period:.3} ns; min high + min low = {sum:.3} ns ({:+.1} %)",
                100.0 * (period / sum - 1.0)
            );
            return Ok(ConfirmedPeriod {
                period_ns: period,
                grown_steps: k,
            });
        }
        eprintln!("liberty: {tag} back-to-back run fails at {period:.3} ns ({} errors, first: {}); growing the period {:.0} %", bad.len(), bad[0], 100.0 * PERIOD_GROWTH);
        last = bad;
    }
    Err(format!(
        "liberty {tag}: the back-to-back run still fails at {:.3} ns ({}x min high + min low): {}",
        sum * (1.0 + PERIOD_GROWTH).powi(PERIOD_GROWTH_STEPS as i32),
        ((1.0 + PERIOD_GROWTH).powi(PERIOD_GROWTH_STEPS as i32) * 100.0).round() / 100.0,
        last.join("; ")
    ))
}
