//! Nominal read and write times: the scout that sizes the windows, and the
//! deadlines the constraint runs judge against.

use super::deck::{
    base_deck, clock, levels_for, pulse_alter, reset_sources, tran, word_is_ones, Plan, Windows,
    SETTLED, TE,
};
use super::Form;
use crate::bench::SimCorner;
use crate::{bus, Macro};
use benches::Deck;
use views::interface as pins;

/// Control lines measuring the nominal read of word `word` and setting `dnom`
/// (s): clk to the slowest dout bit's 50 % crossing toward the word's data.
/// The address changes (word 0 or a3 -> `word`) well before the edge, as the
/// setup and hold tests do, so the registers and decoder switch at the edge.
pub fn nominal_read(
    m: &Macro,
    c: &SimCorner,
    p: &Plan,
    slew_ns: f64,
    high: f64,
    word: usize,
) -> Vec<String> {
    let vdd = c.vdd;
    let ones = word_is_ones(word);
    let from = word ^ 1 << p.top;
    let mut l = reset_sources(m, vdd, &levels_for(from, true, false, false));
    let (a, b) = if from >> p.top & 1 == 1 {
        (vdd, 0.0)
    } else {
        (0.0, vdd)
    };
    l.push(pulse_alter(
        &bus(pins::ADDR, p.top),
        a,
        b,
        &format!("{}n", TE - 2.5),
        0.1,
        100.0,
    ));
    l.push(clock(vdd, slew_ns, &format!("{high}n"), "1000n"));
    l.push(tran(&format!("{}n", TE + high)));
    let edge = if ones { "rise" } else { "fall" };
    l.push("let dnom = 0".into());
    for j in 0..m.interface.word_bits {
        l.push(format!(
            "meas tran td{j} when v({})={} td={SETTLED}n {edge}=1",
            bus(pins::DOUT, j),
            vdd / 2.0
        ));
        l.push(format!(
            "if td{j} - {TE}n > dnom\n  let dnom = td{j} - {TE}n\nend"
        ));
    }
    l.push("echo RESULT dnom $&dnom".into());
    l
}

/// Control lines measuring the nominal writes, setting `wnom0` (zeros over
/// word a1's ones) and `wnom1` (ones over word 0's zeros), s: clk to the
/// slowest cell's 50 % crossing.
pub fn nominal_writes(m: &Macro, c: &SimCorner, p: &Plan, slew_ns: f64, high: f64) -> Vec<String> {
    let vdd = c.vdd;
    let mut l = vec![];
    for (key, word, din) in [("wnom0", p.a1, false), ("wnom1", 0, true)] {
        l.extend(reset_sources(m, vdd, &levels_for(word, true, true, din)));
        l.push(clock(vdd, slew_ns, &format!("{high}n"), "1000n"));
        l.push(tran(&format!("{}n", TE + high)));
        l.push(format!("let {key} = 0"));
        let edge = if din { "rise" } else { "fall" };
        for (b, q) in p.cells(word).iter().enumerate() {
            l.push(format!(
                "meas tran tw{b} when v({q})={} td={SETTLED}n {edge}=1",
                vdd / 2.0
            ));
            l.push(format!(
                "if tw{b} - {TE}n > {key}\n  let {key} = tw{b} - {TE}n\nend"
            ));
        }
        l.push(format!("echo RESULT {key} $&{key}"));
    }
    l
}

/// Clock high of the scout: long enough for a read at ss post-layout (6.2 ns
/// measured on the 16x16).
const SCOUT_HIGH: f64 = 16.0;

/// The nominal read and writes at a clock high of [`SCOUT_HIGH`].
fn deck_scout(m: &Macro, c: &SimCorner, f: &Form) -> Result<Deck, String> {
    let p = Plan::new(m)?;
    let mut d = base_deck(m, c, "scout", f.loads_pf[0], false);
    d.control
        .extend(nominal_read(m, c, &p, f.slews_ns[0], SCOUT_HIGH, p.a1));
    d.control
        .extend(nominal_writes(m, c, &p, f.slews_ns[0], SCOUT_HIGH));
    Ok(d)
}

/// Run the scout and size the windows from what it measured.
pub fn scout(
    build: &std::path::Path,
    m: &Macro,
    c: &SimCorner,
    f: &Form,
    tag: &str,
) -> Result<Windows, String> {
    let r = deck_scout(m, c, f)?.run(
        build,
        &format!("macro/{}/liberty_{tag}_scout", m.interface.name),
        &m.library,
    )?;
    let ns = |k: &str| {
        r.get(k).map(|v| v * 1e9).map_err(|e| {
            format!("liberty {tag} scout: {e} (no read or write within {SCOUT_HIGH} ns?)")
        })
    };
    let (read, write) = (ns("dnom")?, ns("wnom0")?.max(ns("wnom1")?));
    for (what, t) in [("read", read), ("write", write)] {
        if !(t > 0.0 && t < SCOUT_HIGH) {
            return Err(format!("liberty {tag} scout: the nominal {what} took {t:.3} ns, outside 0..{SCOUT_HIGH} ns (see {})", r.dir.display()));
        }
    }
    let w = Windows::from_nominal(read, write);
    eprintln!("liberty: {tag} scout: read {read:.3} ns, write {write:.3} ns; the decks hold the clock high {:.1} ns", w.high);
    Ok(w)
}
