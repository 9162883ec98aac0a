//! The clock-phase decks: minimum high and low phases (every bit, both data
//! polarities). The back-to-back run ([`super::back_to_back`]) confirms their
//! sum as the minimum period or grows it until it passes; [`super::parse`]
//! reads the phases back (`clock_phases`, `write_high`).

use super::bisect::{bisect, Check};
use super::deck::{
    base_deck, levels_for, ramp, reset_sources, src, word_is_ones, Plan, Windows, TE,
};
use super::Form;
use crate::bench::SimCorner;
use crate::{bus, Macro};
use benches::Deck;
use views::interface as pins;

/// A minimum-high case: a read or a write of ones or zeros.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct HighCase {
    pub write: bool,
    pub ones: bool,
}

impl HighCase {
    pub const ALL: [HighCase; 4] = [
        HighCase {
            write: false,
            ones: true,
        },
        HighCase {
            write: false,
            ones: false,
        },
        HighCase {
            write: true,
            ones: false,
        },
        HighCase {
            write: true,
            ones: true,
        },
    ];
    pub fn key(&self) -> String {
        format!(
            "high_{}_{}",
            if self.write { "write" } else { "read" },
            if self.ones { "ones" } else { "zeros" }
        )
    }
}

/// Minimum-low polarities: the read after the recovering low phase returns
/// ones or zeros.
pub const LOW_KEYS: [&str; 2] = ["low_zeros", "low_ones"];

/// The clock-phase decks: minimum high of the writes (the constraint runs
/// of `we` and `din` wait for it), of the read of ones (dout preset to 0)
/// and of the read of zeros (preset to 1); the two minimum lows (three
/// cycles a run, the longest) on their own.
pub fn decks(
    m: &Macro,
    c: &SimCorner,
    f: &Form,
    w: &Windows,
) -> Result<Vec<(String, Deck)>, String> {
    let p = Plan::new(m)?;
    let mut writes = base_deck(m, c, "minimum high of the writes", f.loads_pf[0], false);
    let mut zero = base_deck(
        m,
        c,
        "minimum high of the read of ones",
        f.loads_pf[0],
        false,
    );
    let mut one = base_deck(
        m,
        c,
        "minimum high of the read of zeros",
        f.loads_pf[0],
        true,
    );
    for case in HighCase::ALL {
        let d = match (case.write, case.ones) {
            (true, _) => &mut writes,
            (false, true) => &mut zero,
            (false, false) => &mut one,
        };
        d.control.extend(high(m, c, f, w, &p, case));
    }
    let mut lows = base_deck(m, c, "minimum low", f.loads_pf[0], false);
    for ones in [false, true] {
        lows.control.extend(low(m, c, f, w, &p, ones));
    }
    Ok(vec![
        (HIGH_WRITE.into(), writes),
        ("high0".into(), zero),
        ("high1".into(), one),
        ("low".into(), lows),
    ])
}

/// The run of the writes' minimum high.
pub const HIGH_WRITE: &str = "high_write";

/// Minimum clock high of one case, bisected: the read or write started by a
/// clock high x ns (50 % to 50 %) must be complete, every bit, once the clock
/// has fallen and the window after it has passed.
fn high(m: &Macro, c: &SimCorner, f: &Form, w: &Windows, p: &Plan, case: HighCase) -> Vec<String> {
    let vdd = c.vdd;
    let r = ramp(f.slews_ns[0]);
    let settle = format!("{}n", TE + w.high + w.after_fall());
    // Reads of ones read a1, of zeros word 0; writes of zeros go to a1 (ones), of ones to word 0.
    let word = if case.ones == case.write { 0 } else { p.a1 };
    let mut s = reset_sources(m, vdd, &levels_for(word, true, case.write, case.ones));
    // The pulse's flat top is x less one ramp.
    s.push(format!(
        "alter @vclk[pulse] = [ 0 {vdd} {}n {r}n {r}n $&tdx 1000n ]",
        TE - r / 2.0
    ));
    let checks = if case.write {
        Check::cells(p, word, case.ones, &settle)
    } else {
        Check::dout(m, case.ones, &settle)
    };
    bisect(
        &case.key(),
        r,
        w.high,
        w.steps(f.steps + 1),
        &format!("x*1n - {r}n"),
        &s,
        &checks,
        vdd,
    )
}

/// Minimum clock low of one polarity, bisected: cycle 0 reads a word,
/// cycle 1 writes its opposite data into another word of the same columns
/// (a full swing on the other bitline), cycle 2 reads a third word holding
/// the opposite of cycle 0's after a low phase of x ns. Every dout bit must
/// have changed and the word read must be undisturbed.
fn low(m: &Macro, c: &SimCorner, f: &Form, w: &Windows, p: &Plan, ones: bool) -> Vec<String> {
    let vdd = c.vdd;
    let high = w.high;
    let r = ramp(f.slews_ns[0]);
    // zeros: read a1 (ones), write ones into 0, read a2 (zeros);
    // ones: read 0 (zeros), write zeros into a1, read a3 (ones).
    let (first, written, last) = if ones {
        (0, p.a1, p.a3)
    } else {
        (p.a1, 0, p.a2)
    };
    debug_assert!(word_is_ones(first) != ones && word_is_ones(last) == ones);
    let mut s = vec![
        format!("let per = ({high} + x)*1n"),
        format!("let mid0 = {TE}n + {high}n + x*0.5n"),
        "let mid1 = mid0 + per".into(),
        format!("let tstop = {TE}n + 2*per + {high}n - 0.1n"),
        "let tchk = tstop - 0.05n".into(),
    ];
    s.extend(reset_sources(
        m,
        vdd,
        &levels_for(first, true, false, !ones),
    ));
    s.push(format!(
        "alter @vclk[pulse] = [ 0 {vdd} {}n {r}n {r}n {}n $&per ]",
        TE - r / 2.0,
        high - r
    ));
    // Each address bit takes its level of cycle 1 at mid0 and of cycle 2 at mid1.
    for bit in [p.top, p.next] {
        let at = |word: usize| if word >> bit & 1 == 1 { vdd } else { 0.0 };
        let (v0, v1, v2) = (at(first), at(written), at(last));
        let pin = bus(pins::ADDR, bit);
        let wave = match (v0 == v1, v1 == v2) {
            (true, true) => continue,
            // Changes for cycle 1 and back for cycle 2.
            (false, false) => format!("[ {v0} {v1} $&mid0 0.05n 0.05n $&per 1000n ]"),
            (false, true) => format!("[ {v0} {v1} $&mid0 0.05n 0.05n 1000n 2000n ]"),
            (true, false) => format!("[ {v1} {v2} $&mid1 0.05n 0.05n 1000n 2000n ]"),
        };
        s.push(format!("alter @{}[pulse] = {wave}", src(&pin)));
    }
    s.push(format!(
        "alter @{}[pulse] = [ 0 {vdd} $&mid0 0.05n 0.05n $&per 1000n ]",
        src(pins::WE)
    ));
    let mut checks = Check::dout(m, ones, "$&tchk");
    checks.extend(Check::cells(p, last, ones, "$&tchk"));
    let key = LOW_KEYS[ones as usize];
    bisect(
        key,
        0.05,
        w.low_max(),
        w.steps(f.steps),
        "0",
        &s,
        &checks,
        vdd,
    )
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn the_low_phase_is_judged_on_every_bit_of_both_polarities() {
        let m = crate::liberty::deck::test_macro(2);
        let c = SimCorner::parse("tt").unwrap();
        let decks = decks(&m, &c, &Form::short(), &Windows::from_nominal(3.0, 2.0)).unwrap();
        let all: String = decks.iter().map(|(_, d)| d.control.join("\n")).collect();
        for k in LOW_KEYS
            .iter()
            .map(|k| k.to_string())
            .chain(HighCase::ALL.iter().map(|c| c.key()))
        {
            assert_eq!(all.matches(&format!("echo RESULT {k} ")).count(), 1, "{k}");
        }
        // The read of zeros at minimum high starts from dout = 1, in its own deck.
        assert!(decks[2]
            .1
            .control
            .join("\n")
            .contains("RESULT high_read_zeros "));
        let p = Plan::new(&m).unwrap();
        let zero = decks[3].1.control.join("\n");
        // Every dout bit and every cell of the word read (a3, ones) judged.
        for j in 0..m.interface.word_bits {
            assert!(
                zero.contains(&format!("find v(dout[{j}]) at=$&tchk")),
                "dout[{j}]"
            );
        }
        for q in p.cells(p.a3).iter().chain(p.cells(p.a2)) {
            assert!(zero.contains(&format!("find v({q}) at=$&tchk")), "{q}");
        }
    }
}
