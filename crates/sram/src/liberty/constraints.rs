//! Setup and hold of `addr`, `ce`, `we` and `din`, each from its own edge
//! of the constrained pin (Liberty's `rise_constraint` is the pin rising),
//! bisected per pin slew.
//!
//! Setup: the pin changes x ns before the clock edge and its new value must
//! be captured; hold: it changes x ns after and its old value must be. What
//! "captured" means is judged on every bit: a read passes when every dout bit
//! has reached the word's data within 110 % of the nominal clk->dout (10 %
//! push-out); a write when every cell of the word holds the new data after a
//! clock high of 110 % of the minimum write high (a write must finish while
//! the word line is open, so its push-out is judged on the clock high it
//! needs); a cycle that must not read or write when dout and the word's
//! cells are unchanged at the end. The words involved keep their data
//! through a read. `we` and `din` run every case on that short clock.
//!
//! The cases themselves (class, setup or hold, edge, result key) are in
//! [`super::cases`]; this module writes their decks.

use super::bisect::{bisect, Check};
use super::cases::{Case, Class, Kind};
use super::deck::{
    base_deck, clock, levels_for, pulse_alter, ramp, registers_holding, reset_sources,
    word_is_ones, Plan, Windows, TE,
};
use super::nominal::Nominal;
use super::Form;
use crate::bench::SimCorner;
use crate::{bus, Macro};
use benches::Deck;
use views::interface as pins;

/// What each class does in a deck: the pin that switches, the input
/// levels around it, the dout preset and what is judged.
impl Class {
    /// The pin that switches.
    fn pin(self, p: &Plan) -> String {
        match self {
            Class::Addr => bus(pins::ADDR, p.top),
            Class::Ce => pins::CE.into(),
            Class::We => pins::WE.into(),
            Class::Din => bus(pins::DIN, 0),
        }
    }

    /// Input levels with the pin at `v`, when the cycle must capture `captured`.
    fn levels(self, p: &Plan, v: bool, case: Case) -> Box<dyn Fn(&str) -> bool> {
        match self {
            Class::Addr => Box::new(levels_for(if v { p.a1 } else { 0 }, true, false, false)),
            Class::Ce => Box::new(levels_for(p.a1, v, false, false)),
            Class::We => Box::new(levels_for(p.a1, true, v, false)),
            Class::Din => {
                let word = din_word(p, case);
                let others = !word_is_ones(word);
                let rest = levels_for(word, true, true, others);
                let din0 = bus(pins::DIN, 0);
                Box::new(move |pin: &str| if pin == din0 { v } else { rest(pin) })
            }
        }
    }

    /// The dout latches' preset: the opposite of what a read must show.
    pub fn dout_preset(self, captured: bool) -> bool {
        match self {
            Class::Addr => !captured,
            Class::Ce | Class::We | Class::Din => false,
        }
    }

    /// What must hold when the pin's value `captured` was captured: dout by
    /// the read deadline `$&dl`, everything else at the end `$&wend`.
    fn checks(self, m: &Macro, p: &Plan, case: Case) -> Vec<Check> {
        let mut c = vec![];
        match (self, case.captured()) {
            (Class::Addr, v) => {
                c.extend(Check::dout(m, v, "$&dl"));
                c.extend(Check::cells(p, p.a1, true, "$&wend"));
                c.extend(Check::cells(p, 0, false, "$&wend"));
            }
            (Class::Ce, true) | (Class::We, false) => {
                c.extend(Check::dout(m, true, "$&dl"));
                c.extend(Check::cells(p, p.a1, true, "$&wend"));
            }
            (Class::Ce, false) => {
                c.extend(Check::dout(m, false, "$&wend"));
                c.extend(Check::cells(p, p.a1, true, "$&wend"));
            }
            (Class::We, true) => c.extend(Check::cells(p, p.a1, false, "$&wend")),
            (Class::Din, v) => {
                let word = din_word(p, case);
                let mut cells = Check::cells(p, word, !word_is_ones(word), "$&wend");
                cells[0].high = v;
                c.extend(cells);
            }
        }
        c
    }
}

/// The word `din` is written into: one holding the opposite of the captured
/// value for setup, the captured value itself for hold.
fn din_word(p: &Plan, case: Case) -> usize {
    let holds_ones = case.captured() == (case.kind == Kind::Hold);
    if holds_ones {
        p.a1
    } else {
        0
    }
}

/// A deck per case of the classes `classes`: dout preset to the opposite of
/// what a read must show, every input register preset as an earlier edge
/// would have left it, the read
/// deadline from the scout's nominal read of that data, then one bisection
/// per pin slew. `write_high` (ns, the minimum write high) is needed by the
/// write classes.
pub fn decks(
    m: &Macro,
    c: &SimCorner,
    f: &Form,
    w: &Windows,
    n: &Nominal,
    classes: &[Class],
    write_high: Option<f64>,
) -> Result<Vec<(String, Deck)>, String> {
    let p = Plan::new(m)?;
    let mut out = vec![];
    for case in Case::all()
        .into_iter()
        .filter(|k| classes.contains(&k.class))
    {
        let captured = case.captured();
        let what = case.name();
        let mut d = base_deck(
            m,
            c,
            &format!("{what} constraint"),
            f.loads_pf[0],
            case.class.dout_preset(captured),
        );
        // The switching pin's register holds the opposite of what it must
        // capture, so its slave flips at the edge: the harder history (the
        // other one came out 16 ps less on addr setup rise and on din and we
        // hold rise). Every other register holds its input's level.
        let before = case.class.levels(&p, !case.rising, case);
        let pin = case.class.pin(&p);
        d.bench.extend(registers_holding(m, c.vdd, &|d| {
            if d == pin {
                !captured
            } else {
                before(d)
            }
        }));
        // A read returns a1's ones unless addr captured 0 (word 0, zeros).
        let read_ones = !(case.class == Class::Addr && !captured);
        d.control
            .push(format!("let dl = {TE}n + {}n", 1.1 * n.read(read_ones)));
        let high = if case.class.writes() {
            1.1 * write_high
                .ok_or_else(|| format!("{what}: the minimum write high is not known yet"))?
        } else {
            w.high
        };
        // The end: once a read has had its deadline and a write's word line has closed.
        let end = (TE + high + w.after_fall()).max(TE + 1.1 * n.read(read_ones));
        d.control.push(format!("let wend = {end}n"));
        d.control.extend(bisections(m, c, f, w, &p, case, high));
        out.push((what, d));
    }
    Ok(out)
}

/// The bisections of one case, one per pin slew.
fn bisections(
    m: &Macro,
    c: &SimCorner,
    f: &Form,
    w: &Windows,
    p: &Plan,
    case: Case,
    high: f64,
) -> Vec<String> {
    let vdd = c.vdd;
    let from = !case.rising;
    let range = w.setup_hold();
    let checks = case.class.checks(m, p, case);
    let mut l = vec![];
    for (i, &s) in f.slews_ns.iter().enumerate() {
        let r = ramp(s);
        let mut setup = reset_sources(m, vdd, &case.class.levels(p, from, case));
        // The clock high `high` ns between its 50 % points: a flat top one ramp shorter.
        let top = high - ramp(f.slews_ns[0]);
        setup.push(clock(vdd, f.slews_ns[0], &format!("{top}n"), "1000n"));
        let (a, b) = if from { (vdd, 0.0) } else { (0.0, vdd) };
        setup.push(pulse_alter(&case.class.pin(p), a, b, "$&tdx", r, 100.0));
        // The pin's 50 % point x ns before (setup) or after (hold) the edge's.
        let sign = if case.kind == Kind::Setup { "-" } else { "+" };
        let td = format!("{TE}n {sign} x*1n - {}n", r / 2.0);
        l.extend(bisect(
            &case.key(i),
            range.0,
            range.1,
            w.steps(f.steps),
            &td,
            &setup,
            &checks,
            vdd,
        ));
    }
    l
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn din_setup_writes_over_the_opposite_and_hold_over_the_same_data() {
        let m = crate::liberty::deck::test_macro(1);
        let p = Plan::new(&m).unwrap();
        let k = |kind, rising| Case {
            class: Class::Din,
            kind,
            rising,
        };
        // Setup, rising: ones must arrive, written over word 0's zeros.
        assert_eq!(din_word(&p, k(Kind::Setup, true)), 0);
        assert_eq!(din_word(&p, k(Kind::Setup, false)), p.a1);
        // Hold, rising: zeros captured, written over word 0's zeros: a
        // glitch of the register toward 1 would flip them.
        assert_eq!(din_word(&p, k(Kind::Hold, true)), 0);
        assert_eq!(din_word(&p, k(Kind::Hold, false)), p.a1);
        // Bit 0 keeps its zero; every other bit is written to one.
        let checks = Class::Din.checks(&m, &p, k(Kind::Hold, true));
        assert_eq!(checks.len(), 8);
        assert!(checks.iter().all(|c| c.at == "$&wend"));
        let high: Vec<bool> = checks.iter().map(|c| c.high).collect();
        assert_eq!(high, [false, true, true, true, true, true, true, true]);
        assert!(checks
            .iter()
            .zip(p.cells(0))
            .all(|(c, q)| c.node == format!("v({q})")));
        let levels = Class::Din.levels(&p, false, k(Kind::Hold, true));
        assert!(!levels("din[0]") && levels("din[1]") && levels("din[7]"));
    }

    #[test]
    fn a_read_is_judged_on_every_bit_from_the_opposite_data() {
        let m = crate::liberty::deck::test_macro(1);
        let p = Plan::new(&m).unwrap();
        // addr falling, setup: word 0 (zeros) read over dout preset to ones.
        let case = Case {
            class: Class::Addr,
            kind: Kind::Setup,
            rising: false,
        };
        assert!(Class::Addr.dout_preset(case.captured()));
        let checks = Class::Addr.checks(&m, &p, case);
        let dout: Vec<&Check> = checks
            .iter()
            .filter(|c| c.node.starts_with("v(dout"))
            .collect();
        assert_eq!(dout.len(), 8);
        assert!(dout.iter().all(|c| !c.high && c.at == "$&dl"));
        // The words involved are undisturbed, every cell.
        assert_eq!(checks.len(), 8 + 2 * 8);
    }

    #[test]
    fn decks_cover_every_case_once_and_bisect_both_edges() {
        let m = crate::liberty::deck::test_macro(1);
        let c = SimCorner::parse("tt").unwrap();
        let n = Nominal {
            read_ones: 3.0,
            read_zeros: 2.5,
            write_zeros: 2.0,
            write_ones: 2.1,
        };
        let w = Windows::from_nominal(3.0, 2.1);
        // The write classes need the minimum write high.
        let refused = decks(&m, &c, &Form::short(), &w, &n, &[Class::Din], None)
            .err()
            .unwrap_or_default();
        assert!(refused.contains("minimum write high"), "{refused}");
        let decks = decks(&m, &c, &Form::short(), &w, &n, &Class::ALL, Some(1.3)).unwrap();
        let text: String = decks
            .iter()
            .map(|(_, d)| d.control.join("\n"))
            .collect::<Vec<_>>()
            .join("\n");
        for case in Case::all() {
            assert_eq!(
                text.matches(&format!("echo RESULT {} ", case.key(0)))
                    .count(),
                1,
                "{case:?}"
            );
        }
        let deck = |name: &str| -> &Deck {
            &decks
                .iter()
                .find(|(n, _)| n == name)
                .unwrap_or_else(|| panic!("{name}"))
                .1
        };
        // addr falling, setup: a read of zeros, judged at 110 % of the nominal read of zeros.
        let fall = deck("setup_addr_fall");
        assert!(
            fall.control
                .contains(&format!("let dl = 3n + {}n", 1.1 * 2.5)),
            "{:?}",
            &fall.control[..4]
        );
        // Setup: the addr register holds the pin's old value, 1 for a falling
        // pin (slave node low), 0 for a rising one (slave node high).
        let slave = |d: &Deck| {
            d.bench
                .iter()
                .find_map(|l| {
                    l.split_whitespace()
                        .find(|t| t.starts_with("v(xdut.xreg_addr2.sn)="))
                        .map(String::from)
                })
                .unwrap()
        };
        assert_eq!(slave(fall), "v(xdut.xreg_addr2.sn)=0");
        assert_eq!(slave(deck("setup_addr_rise")), "v(xdut.xreg_addr2.sn)=1.8");
        // Hold: the register holds the pin's new value, the opposite of what it must capture.
        assert_eq!(slave(deck("hold_addr_rise")), "v(xdut.xreg_addr2.sn)=0");
        assert_eq!(slave(deck("hold_addr_fall")), "v(xdut.xreg_addr2.sn)=1.8");
        let din = &deck("setup_din_rise").control.join("\n");
        // Writes run at 110 % of the minimum write high (50 % to 50 %: the flat top one ramp shorter).
        let top = 1.1 * 1.3 - 0.05 / 0.6;
        assert!(din.contains(&format!("{}n 1000n ]", top)), "{din}");
        // din[0] switches alone; the other bits write the opposite of the word.
        assert!(
            din.contains("alter @vdin_0_[pulse] = [ 0 1.8 $&tdx"),
            "{din}"
        );
        assert!(
            din.contains("alter @vdin_1_[pulse] = [ 1.8 1.8 0 "),
            "{din}"
        );
    }
}
