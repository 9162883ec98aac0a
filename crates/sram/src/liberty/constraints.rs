//! Setup and hold of `addr`, `ce`, `we` and `din`, each from its own edge
//! of the constrained pin (Liberty's `rise_constraint` is the pin rising),
//! bisected per pin slew.
//!
//! Setup: the pin changes x ns before the clock edge and its new value must
//! be captured; hold: it changes x ns after and its old value must be. What
//! "captured" means is judged on every bit: a read passes when every dout bit
//! has reached the word's data within 110 % of the nominal clk->dout (10 %
//! push-out); a write when every cell of the word has flipped within 110 % of
//! the nominal write of that data; a cycle that must not read or write when
//! dout and the word's cells are unchanged at the end of the clock-high window.
//! The words involved keep their data through a read.

use super::bisect::{bisect, Check};
use super::deck::{
    base_deck, clock, levels_for, pulse_alter, ramp, registers_holding, reset_sources, Plan,
    Windows, TE,
};
use super::nominal::Nominal;
use super::Form;
use crate::bench::SimCorner;
use crate::{bus, Macro};
use benches::Deck;
use views::interface as pins;

/// A pin class and what it does at the edge for each value it is captured at.
#[derive(Clone, Copy, Debug, PartialEq)]
pub enum Class {
    /// The top row bit: word a1 (ones) when 1, word 0 (zeros) when 0; a read.
    Addr,
    /// Chip enable: a read of a1 when 1, nothing when 0.
    Ce,
    /// Write enable: zeros written into a1 when 1, a read of a1 when 0.
    We,
    /// Every din bit at once: written into a word holding the opposite.
    Din,
}

impl Class {
    pub const ALL: [Class; 4] = [Class::Addr, Class::Ce, Class::We, Class::Din];

    pub fn name(self) -> &'static str {
        match self {
            Class::Addr => "addr",
            Class::Ce => "ce",
            Class::We => "we",
            Class::Din => "din",
        }
    }

    /// The pins that switch (din: every bit together).
    fn pins(self, m: &Macro, p: &Plan) -> Vec<String> {
        match self {
            Class::Addr => vec![bus(pins::ADDR, p.top)],
            Class::Ce => vec![pins::CE.into()],
            Class::We => vec![pins::WE.into()],
            Class::Din => (0..m.interface.word_bits)
                .map(|j| bus(pins::DIN, j))
                .collect(),
        }
    }

    /// Input levels with the pin at `v`, when the cycle must capture `captured`.
    fn levels(self, p: &Plan, v: bool, captured: bool) -> impl Fn(&str) -> bool {
        match self {
            Class::Addr => levels_for(if v { p.a1 } else { 0 }, true, false, false),
            Class::Ce => levels_for(p.a1, v, false, false),
            Class::We => levels_for(p.a1, true, v, false),
            Class::Din => levels_for(if captured { 0 } else { p.a1 }, true, true, v),
        }
    }

    /// The dout latches' preset: the opposite of what a read must show.
    pub fn dout_preset(self, captured: bool) -> bool {
        match self {
            Class::Addr => !captured,
            Class::Ce | Class::We | Class::Din => false,
        }
    }

    /// What must hold when the pin's value `captured` was captured.
    fn checks(self, m: &Macro, p: &Plan, captured: bool) -> Vec<Check> {
        let mut c = vec![];
        match (self, captured) {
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
            (Class::We, true) => c.extend(Check::cells(p, p.a1, false, "$&wl0")),
            (Class::Din, true) => c.extend(Check::cells(p, 0, true, "$&wl1")),
            (Class::Din, false) => c.extend(Check::cells(p, p.a1, false, "$&wl0")),
        }
        c
    }
}

/// Setup (the new value captured) or hold (the old one).
#[derive(Clone, Copy, Debug, PartialEq)]
pub enum Kind {
    Setup,
    Hold,
}

/// One bisection: a class, setup or hold, the pin rising or falling.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Case {
    pub class: Class,
    pub kind: Kind,
    pub rising: bool,
}

impl Case {
    pub fn all() -> Vec<Case> {
        let mut v = vec![];
        for class in Class::ALL {
            for kind in [Kind::Setup, Kind::Hold] {
                for rising in [true, false] {
                    v.push(Case {
                        class,
                        kind,
                        rising,
                    });
                }
            }
        }
        v
    }
    /// The value the edge must capture.
    pub fn captured(&self) -> bool {
        match self.kind {
            Kind::Setup => self.rising,
            Kind::Hold => !self.rising,
        }
    }
    /// `setup_addr_fall`.
    pub fn name(&self) -> String {
        let kind = if self.kind == Kind::Setup {
            "setup"
        } else {
            "hold"
        };
        format!(
            "{kind}_{}_{}",
            self.class.name(),
            if self.rising { "rise" } else { "fall" }
        )
    }
    /// Result key of slew index `i` (`setup_addr_fall_0`).
    pub fn key(&self, i: usize) -> String {
        format!("{}_{i}", self.name())
    }
}

/// A deck per case: dout preset to the opposite of what a read must show,
/// every input register holding what the inputs held before the pin's
/// edge (as after a cycle that captured them), the deadlines from the
/// scout's nominal reads and writes, then one bisection per pin slew.
pub fn decks(
    m: &Macro,
    c: &SimCorner,
    f: &Form,
    w: &Windows,
    n: &Nominal,
) -> Result<Vec<(String, Deck)>, String> {
    let p = Plan::new(m)?;
    let mut out = vec![];
    for case in Case::all() {
        let captured = case.captured();
        let what = case.name();
        let mut d = base_deck(
            m,
            c,
            &format!("{what} constraint"),
            f.loads_pf[0],
            case.class.dout_preset(captured),
        );
        d.bench.extend(registers_holding(
            m,
            c.vdd,
            &case.class.levels(&p, !case.rising, captured),
        ));
        // A read returns a1's ones unless addr captured 0 (word 0, zeros).
        let read_ones = !(case.class == Class::Addr && !captured);
        d.control
            .push(format!("let dl = {TE}n + {}n", 1.1 * n.read(read_ones)));
        d.control
            .push(format!("let wl0 = {TE}n + {}n", 1.1 * n.write(false)));
        d.control
            .push(format!("let wl1 = {TE}n + {}n", 1.1 * n.write(true)));
        d.control.push(format!("let wend = {}n", TE + w.high));
        d.control.extend(bisections(m, c, f, w, &p, case));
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
) -> Vec<String> {
    let vdd = c.vdd;
    let captured = case.captured();
    let from = !case.rising;
    let range = w.setup_hold();
    let checks = case.class.checks(m, p, captured);
    let mut l = vec![];
    for (i, &s) in f.slews_ns.iter().enumerate() {
        let r = ramp(s);
        let mut setup = reset_sources(m, vdd, &case.class.levels(p, from, captured));
        setup.push(clock(vdd, f.slews_ns[0], &format!("{}n", w.high), "1000n"));
        let (a, b) = if from { (vdd, 0.0) } else { (0.0, vdd) };
        for pin in case.class.pins(m, p) {
            setup.push(pulse_alter(&pin, a, b, "$&tdx", r, 100.0));
        }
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

    fn macro_8x8() -> Macro {
        Macro::new(&tiler::Config::new(8, 8, 1, None).unwrap()).unwrap()
    }

    #[test]
    fn each_edge_captures_what_its_kind_says() {
        let all = Case::all();
        assert_eq!(all.len(), 16);
        let k = |class, kind, rising| Case {
            class,
            kind,
            rising,
        };
        // Setup captures the new value, hold the old one.
        assert!(k(Class::Addr, Kind::Setup, true).captured());
        assert!(!k(Class::Addr, Kind::Setup, false).captured());
        assert!(!k(Class::Addr, Kind::Hold, true).captured());
        assert!(k(Class::Addr, Kind::Hold, false).captured());
        assert_eq!(k(Class::We, Kind::Hold, false).key(0), "hold_we_fall_0");
    }

    #[test]
    fn a_read_is_judged_on_every_bit_from_the_opposite_data() {
        let m = macro_8x8();
        let p = Plan::new(&m).unwrap();
        // addr falling, setup: word 0 (zeros) read over dout preset to ones.
        let case = Case {
            class: Class::Addr,
            kind: Kind::Setup,
            rising: false,
        };
        assert!(Class::Addr.dout_preset(case.captured()));
        let checks = Class::Addr.checks(&m, &p, case.captured());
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
        let m = macro_8x8();
        let c = SimCorner::parse("tt").unwrap();
        let n = Nominal {
            read_ones: 3.0,
            read_zeros: 2.5,
            write_zeros: 2.0,
            write_ones: 2.1,
        };
        let decks = decks(&m, &c, &Form::short(), &Windows::from_nominal(3.0, 2.1), &n).unwrap();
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
        // The addr register holds what it captured before the edge: 1 for a
        // falling pin (slave node low), 0 for a rising one (slave node high).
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
        assert_eq!(slave(deck("hold_addr_rise")), "v(xdut.xreg_addr2.sn)=1.8");
        // din switches every bit together.
        let din = &deck("setup_din_rise").control.join("\n");
        assert!(
            (0..8).all(|j| din.contains(&format!("alter @vdin_{j}_[pulse] = [ 0 1.8 $&tdx"))),
            "{din}"
        );
    }
}
