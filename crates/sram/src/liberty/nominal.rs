//! Nominal read and write times: the scout's decks, whose figures size the
//! windows, and the deadlines the constraint runs judge against. The scout
//! runs in [`super::run`]; [`super::parse`] reads its figures.

use super::deck::{
    base_deck, clock, levels_for, pulse_alter, reset_sources, tran_step, word_is_ones, Plan,
    MEASURE_STEP_PS, SETTLED, TE,
};
use super::Form;
use crate::bench::SimCorner;
use crate::{bus, Macro};
use benches::Deck;
use views::interface as pins;

/// Control lines measuring the nominal read of word `word` and printing `key`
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
    key: &str,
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
    l.push(tran_step(&format!("{}n", TE + high), MEASURE_STEP_PS));
    let edge = if ones { "rise" } else { "fall" };
    l.push(format!("let {key} = 0"));
    for j in 0..m.interface.word_bits {
        l.push(format!(
            "meas tran td{j} when v({})={} td={SETTLED}n {edge}=1",
            bus(pins::DOUT, j),
            vdd / 2.0
        ));
        l.push(format!(
            "if td{j} - {TE}n > {key}\n  let {key} = td{j} - {TE}n\nend"
        ));
    }
    l.push(format!("echo RESULT {key} $&{key}"));
    l
}

/// Control lines measuring the nominal writes, printing `write_zeros`
/// (zeros over word a1's ones) and `write_ones` (ones over word 0's zeros),
/// s: clk to the slowest cell's 50 % crossing.
pub fn nominal_writes(m: &Macro, c: &SimCorner, p: &Plan, slew_ns: f64, high: f64) -> Vec<String> {
    let vdd = c.vdd;
    let mut l = vec![];
    for (key, word, din) in [("write_zeros", p.a1, false), ("write_ones", 0, true)] {
        l.extend(reset_sources(m, vdd, &levels_for(word, true, true, din)));
        l.push(clock(vdd, slew_ns, &format!("{high}n"), "1000n"));
        l.push(tran_step(&format!("{}n", TE + high), MEASURE_STEP_PS));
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
pub const SCOUT_HIGH: f64 = 16.0;

/// The nominal reads and writes of one corner, ns: clk to the slowest bit.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Nominal {
    pub read_ones: f64,
    pub read_zeros: f64,
    pub write_zeros: f64,
    pub write_ones: f64,
}

impl Nominal {
    pub fn read(&self, ones: bool) -> f64 {
        if ones {
            self.read_ones
        } else {
            self.read_zeros
        }
    }
}

/// The scout's two runs at a clock high of [`SCOUT_HIGH`]: dout preset to 0
/// (the read of ones and both writes) and to 1 (the read of zeros).
pub fn decks_scout(m: &Macro, c: &SimCorner, f: &Form) -> Result<Vec<Deck>, String> {
    let p = Plan::new(m)?;
    let s = f.slews_ns[0];
    let mut zero = base_deck(m, c, "scout (dout preset 0)", f.loads_pf[0], false);
    zero.control
        .extend(nominal_read(m, c, &p, s, SCOUT_HIGH, p.a1, "read_ones"));
    zero.control.extend(nominal_writes(m, c, &p, s, SCOUT_HIGH));
    let mut one = base_deck(m, c, "scout (dout preset 1)", f.loads_pf[0], true);
    one.control
        .extend(nominal_read(m, c, &p, s, SCOUT_HIGH, 0, "read_zeros"));
    Ok(vec![zero, one])
}
