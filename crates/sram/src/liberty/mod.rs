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
//!
//! The modules, by job:
//!
//! - deck writing: `deck` (what every deck shares), `bisect` (the bisection
//!   loop and its checks), `nominal` (the scout's decks), `delay`, `period`,
//!   `cases` (the setup and hold cases and their result keys), `constraints`,
//!   `back_to_back`;
//! - running: `run` (the scout, then every run of one corner in threads with
//!   its progress lines, and the back-to-back runs that confirm the period);
//! - reading results: `parse` (every figure read out of a finished run);
//! - assembly: `assemble` (the [`Characterization`] from the runs' figures);
//! - what is characterized and how much: `source`, `form`.

mod assemble;
mod back_to_back;
mod bisect;
mod cases;
mod constraints;
mod deck;
mod delay;
mod form;
mod nominal;
mod parse;
mod period;
mod run;
mod source;

pub use back_to_back::BackToBack;
pub use form::Form;
pub use run::{back_to_back, confirm_period, ConfirmedPeriod};
pub use source::Source;

use crate::Macro;
use views::liberty::{Characterization, Edges, LibCorner};

/// Characterize one corner (every run in parallel, the back-to-back run at
/// the minimum period beside the constraint runs): the scout, then the
/// corner's runs, then the Liberty's figures from them. `area_um2` comes
/// from the macro's layout; `None` when there is none.
pub fn characterize(
    build: &std::path::Path,
    cfg: &tiler::Config,
    source: Source,
    corner: &LibCorner,
    f: &Form,
    area_um2: Option<f64>,
) -> Result<Characterization, String> {
    let c = run::Corner::new(build, cfg, source, corner, f);
    let m0 = source.build(cfg)?;
    let (windows, nominal) = run::scout(&c)?;
    let runs = run::corner(&c, &m0, &windows, &nominal)?;
    assemble::characterization(&c, &m0, &windows, runs, area_um2)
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
    use deck::{Windows, HIGH_MIN, LOW_MAX_NS, SETUP_HOLD_NS};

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
