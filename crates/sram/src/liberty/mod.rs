//! Liberty characterization of the compiled macro by ngspice, per corner.
//!
//! Every figure is measured on the macro's transistor netlist; nothing is
//! estimated. A first pair of runs (the scout) measures the nominal reads and
//! writes and sizes the time windows; then per corner these ngspice runs
//! start side by side, JOBS of them at once
//! (ngspice::run; the model library loads once in each, and every sweep and
//! bisection loops inside it):
//!
//! - `delay` ([`delay`]): clk->dout rise/fall delay and dout transitions
//!   over clock slew x dout load, the slowest bit of each; input pin
//!   capacitances, the largest over both clock levels and both swings;
//!   leakage (supply current x VDD, clock low, chip disabled, at the
//!   operating point of that state, confirmed flat by a transient).
//! - `high_write`, `high0`, `high1`, `low` ([`period`]): minimum clock high
//!   (writes and reads of ones and of zeros must complete) and minimum clock
//!   low (precharge after a full-swing write, then a read of the opposite
//!   data, both polarities), every bit.
//! - one run per constraint case ([`constraints`]): setup and hold of `addr`,
//!   `ce`, `we`, `din`, each edge of the pin on its own, judged on every dout
//!   bit and every cell of the words involved; `we` and `din` start once
//!   `high_write` is in (they run at 110 % of the minimum write high).
//!
//! Then, beside the constraint runs, a back-to-back run at min high + min low
//! (reads right after writes of the opposite data in the same columns) must
//! read every word right and leave every cell right; the period grows until it
//! does, and the Liberty carries the period that passed.
//!
//! Memory is preset by `.ic`: a word holds all ones when its address has odd
//! parity, else all zeros, so flipping one address bit flips the data read.
//! The dout latches start at 0, or at 1 in the runs whose reads return zeros.

mod back_to_back;
mod bisect;
mod constraints;
mod deck;
mod delay;
mod form;
mod nominal;
mod period;
mod source;

pub use back_to_back::{back_to_back, confirm_period, BackToBack, ConfirmedPeriod};
pub use form::Form;
pub use source::Source;

use crate::bench::SimCorner;
use crate::Macro;
use benches::Deck;
use constraints::{Case, Class, Kind};
use deck::Windows;
use nominal::Nominal;
use views::liberty::{Characterization, Constraint, Edges, LibCorner, Table2};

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

/// The run of `runs` that printed result `key`.
fn holding<'a>(runs: &'a [ngspice::Run], key: &str) -> Result<&'a ngspice::Run, String> {
    runs.iter()
        .find(|r| r.get(&format!("{key}_ok")).is_ok())
        .ok_or_else(|| format!("no run measured {key}"))
}

/// Characterize one corner (every run in parallel, the back-to-back run at
/// the minimum period beside the constraint runs). `area_um2` comes from the
/// macro's layout; `None` when there is none.
pub fn characterize(
    build: &std::path::Path,
    cfg: &tiler::Config,
    source: Source,
    corner: &LibCorner,
    f: &Form,
    area_um2: Option<f64>,
) -> Result<Characterization, String> {
    let c = SimCorner::from_lib(corner);
    let tag = corner.suffix();
    let m0 = source.build(cfg)?;
    let (windows, nominal) = nominal::scout(build, source, cfg, &c, f, &tag)?;
    let bits = m0.interface.word_bits;
    let names = |write_high: Option<f64>| -> Result<Vec<String>, String> {
        Ok(wave(&m0, &c, f, &windows, &nominal, write_high)?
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
            let (c, tag, windows, nominal, done) = (&c, &tag, &windows, &nominal, &done);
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
                        match period::write_high(run, tag)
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
                        let (high, low) = period::clock_phases(&done[1..], tag)?;
                        let read = delay::slowest(done[0], "dr", 0, 0, bits)?
                            .max(delay::slowest(done[0], "df", 0, 0, bits)?);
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
    let delay = &rs[0];
    let g = |r: &ngspice::Run, k: &str| r.get(k).map_err(|e| e.to_string());
    let table = |q: &str| -> Result<Table2, String> {
        let mut values = vec![];
        for i in 0..f.slews_ns.len() {
            values.push(
                (0..f.loads_pf.len())
                    .map(|j| delay::slowest(delay, q, i, j, bits))
                    .collect::<Result<Vec<f64>, String>>()?,
            );
        }
        Ok(Table2 { values })
    };
    let edge = |class: Class, kind: Kind, rising: bool| -> Result<Vec<f64>, String> {
        let case = Case {
            class,
            kind,
            rising,
        };
        (0..f.slews_ns.len())
            .map(|i| bisect::bisected(holding(&rs, &case.key(i))?, &case.key(i), &tag))
            .collect()
    };
    let con = |class: Class| -> Result<Constraint, String> {
        let edges = |kind| -> Result<Edges, String> {
            Ok(Edges {
                rise: edge(class, kind, true)?,
                fall: edge(class, kind, false)?,
            })
        };
        Ok(Constraint {
            setup: edges(Kind::Setup)?,
            hold: edges(Kind::Hold)?,
        })
    };
    let (high, low) = period::clock_phases(&[&rs[1], &rs[2], &rs[3], &rs[4]], &tag)?;
    if g(delay, "leak_settled")? != 1.0 {
        return Err(format!(
            "liberty {tag}: leakage still moving {:.1} % over the last tenth of a {} ns run (limit {:.0} %; see {})",
            100.0 * g(delay, "leak_drift")?,
            delay::LEAK_LAST_NS,
            100.0 * delay::LEAK_DRIFT,
            delay.dir.display()
        ));
    }
    let leak_end = g(delay, "leak_end_ns")?;
    let cap = |k: &str| delay::pin_cap(delay, &m0, k).map_err(|e| format!("liberty {tag}: {e}"));
    let ch = Characterization {
        corner: corner.clone(),
        slews_ns: f.slews_ns.clone(),
        loads_pf: f.loads_pf.clone(),
        clk_to_dout_rise: table("dr")?,
        clk_to_dout_fall: table("df")?,
        dout_rise_transition: table("sr")?,
        dout_fall_transition: table("sf")?,
        addr: con(Class::Addr)?,
        din: con(Class::Din)?,
        ce: con(Class::Ce)?,
        we: con(Class::We)?,
        cap_clk: cap("clk")?,
        cap_addr: cap("addr")?,
        cap_din: cap("din")?,
        cap_ce: cap("ce")?,
        cap_we: cap("we")?,
        min_period_ns: confirmed.period_ns,
        min_pulse_high_ns: high,
        min_pulse_low_ns: low,
        leakage_nw: g(delay, "leak")? * 1e9,
        leakage_window_ns: (0.9 * leak_end, leak_end),
        leakage_drift: g(delay, "leak_drift")?,
        area_um2,
        netlist: source.describe().into(),
        clock_high_window_ns: windows.high,
    };
    ch.check_monotonic()?;
    Ok(ch)
}

/// Every standard corner in parallel (ngspice::run bounds the processes by
/// JOBS); returns (corner, what was measured, Liberty text).
/// `only` names a subset by suffix (`tt_025C_1v80`, ...); empty means all.
/// `area_um2`: the macro's layout area, `None` (written as 0) when there is no layout.
pub fn characterize_all(
    build: &std::path::Path,
    m: &Macro,
    source: Source,
    f: &Form,
    only: &[String],
    area_um2: Option<f64>,
) -> Result<Vec<(LibCorner, Characterization, String)>, String> {
    let all = LibCorner::standard();
    for o in only {
        if !all.iter().any(|c| &c.suffix() == o) {
            let known: Vec<String> = all.iter().map(|c| c.suffix()).collect();
            return Err(format!(
                "corner: unknown Liberty corner '{o}'; known: {}",
                known.join(", ")
            ));
        }
    }
    let corners: Vec<LibCorner> = all
        .into_iter()
        .filter(|c| only.is_empty() || only.contains(&c.suffix()))
        .collect();
    let n = corners.len();
    let cfg = &m.config;
    let results: Vec<Result<Characterization, String>> = std::thread::scope(|s| {
        let hs: Vec<_> = corners
            .iter()
            .enumerate()
            .map(|(i, c)| {
                eprintln!(
                    "liberty: {} corner {} of {n}: {} ({} slews x {} loads)",
                    m.interface.name,
                    i + 1,
                    c.suffix(),
                    f.slews_ns.len(),
                    f.loads_pf.len()
                );
                s.spawn(move || characterize(build, cfg, source, c, f, area_um2))
            })
            .collect();
        hs.into_iter()
            .map(|h| h.join().unwrap_or_else(|_| Err("panicked".into())))
            .collect()
    });
    let mut out = vec![];
    for (c, r) in corners.into_iter().zip(results) {
        let ch = r?;
        eprintln!("liberty: {} {}", c.suffix(), summary(&ch));
        let text = views::liberty::write(&m.interface, &ch);
        out.push((c, ch, text));
    }
    Ok(out)
}

/// One line of the headline figures (constraints: the worse edge at the first slew).
pub fn summary(ch: &Characterization) -> String {
    let worst = |e: &Edges| e.rise[0].max(e.fall[0]);
    format!(
        "clk->dout rise {:.3} fall {:.3} ns; setup addr {:.3} din {:.3} ce {:.3} we {:.3} ns; hold addr {:.3} din {:.3} ce {:.3} we {:.3} ns; \
         min period {:.3} ns (high {:.3}, low {:.3}); leakage {:.2} nW; cap clk {:.4} addr {:.4} din {:.4} ce {:.4} we {:.4} pF",
        ch.clk_to_dout_rise.values[0][0],
        ch.clk_to_dout_fall.values[0][0],
        worst(&ch.addr.setup),
        worst(&ch.din.setup),
        worst(&ch.ce.setup),
        worst(&ch.we.setup),
        worst(&ch.addr.hold),
        worst(&ch.din.hold),
        worst(&ch.ce.hold),
        worst(&ch.we.hold),
        ch.min_period_ns,
        ch.min_pulse_high_ns,
        ch.min_pulse_low_ns,
        ch.leakage_nw,
        ch.cap_clk.pf,
        ch.cap_addr.pf,
        ch.cap_din.pf,
        ch.cap_ce.pf,
        ch.cap_we.pf
    )
}

#[cfg(test)]
mod tests {
    use super::*;
    use deck::{HIGH_MIN, LOW_MAX_NS, SETUP_HOLD_NS};

    #[test]
    fn windows_grow_with_the_slower_of_read_and_write_and_keep_the_resolution() {
        // Every schematic corner keeps the 4 ns window.
        let w = Windows::from_nominal(1.789, 1.2);
        assert_eq!(w.high, HIGH_MIN);
        assert_eq!(
            (w.setup_hold(), w.low_max(), w.steps(6)),
            (SETUP_HOLD_NS, LOW_MAX_NS, 6)
        );
        // Post-layout ss -40 C, 16x16: 1.5 x 6.245 ns, rounded up to 0.5 ns.
        let w = Windows::from_nominal(6.245, 4.056);
        assert_eq!(w.high, 9.5);
        assert!(w.setup_hold().1 > 2.0 && w.low_max() > 7.0);
        // A range 2.4x wider takes two more halvings.
        assert_eq!(w.steps(6), 8);
        assert_eq!(Windows::from_nominal(1.0, 3.1).high, 5.0);
    }
}
