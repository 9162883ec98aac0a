//! Reading figures out of finished runs: every value a deck printed on a
//! `RESULT` line, found by the key its deck module wrote it under, checked,
//! and turned into ns, pF, the scout's nominal times or the failures of a
//! back-to-back run. Nothing here writes a deck or starts a run.

use super::back_to_back::{cell_key, dout_key, Expected};
use super::deck::src;
use super::delay::{cap_pins, clock_key};
use super::nominal::{Nominal, SCOUT_HIGH};
use super::period::{HighCase, LOW_KEYS};
use crate::Macro;
use views::liberty::{ClockState, PinCap};

/// The run of `runs` that printed result `key`.
pub fn holding<'a>(runs: &'a [ngspice::Run], key: &str) -> Result<&'a ngspice::Run, String> {
    runs.iter()
        .find(|r| r.get(&format!("{key}_ok")).is_ok())
        .ok_or_else(|| format!("no run measured {key}"))
}

/// A bisection's answer, ns; one whose upper bound failed has none.
pub fn bisected(r: &ngspice::Run, k: &str, tag: &str) -> Result<f64, String> {
    let g = |k: &str| r.get(k).map_err(|e| e.to_string());
    if g(&format!("{k}_ok"))? != 1.0 {
        return Err(format!(
            "liberty {tag}: {k} fails even at the bisection's upper bound (see {})",
            r.dir.display()
        ));
    }
    g(k)
}

/// The slowest bit's value of quantity `q` (`dr`, `df`, `sr`, `sf`) at slew
/// index `i`, load index `j`, ns.
pub fn slowest(r: &ngspice::Run, q: &str, i: usize, j: usize, bits: usize) -> Result<f64, String> {
    let mut worst = f64::NEG_INFINITY;
    for b in 0..bits {
        worst = worst.max(
            r.get(&format!("{q}_{i}_{j}_{b}"))
                .map_err(|e| e.to_string())?
                * 1e9,
        );
    }
    Ok(worst)
}

/// The largest capacitance of pin class `class` over its pins, the clock
/// states and the swings the deck measured.
pub fn pin_cap(r: &ngspice::Run, m: &Macro, class: &str) -> Result<PinCap, String> {
    let pins = cap_pins(m)
        .into_iter()
        .find(|(k, _)| *k == class)
        .map(|(_, p)| p)
        .ok_or_else(|| format!("no pin class {class}"))?;
    let mut best: Option<PinCap> = None;
    for pin in &pins {
        for clock in [ClockState::Low, ClockState::High] {
            if class == "clk" && clock == ClockState::High {
                continue;
            }
            for rising in [true, false] {
                let k = format!(
                    "cap_{}_{}_{}",
                    src(pin),
                    clock_key(clock),
                    if rising { "rise" } else { "fall" }
                );
                let pf = r
                    .get(&k)
                    .map_err(|e| format!("{e} (in {})", r.dir.display()))?
                    * 1e12;
                if best.is_none_or(|b| pf > b.pf) {
                    best = Some(PinCap { pf, clock, rising });
                }
            }
        }
    }
    best.ok_or_else(|| format!("no capacitance of {class}"))
}

/// The minimum clock high of a write (of ones or of zeros, the larger), ns.
pub fn write_high(r: &ngspice::Run, tag: &str) -> Result<f64, String> {
    let mut high: f64 = 0.0;
    for case in HighCase::ALL.iter().filter(|c| c.write) {
        high = high.max(bisected(r, &case.key(), tag)?);
    }
    Ok(high)
}

/// Minimum clock high (every high case) and low (both polarities), ns.
pub fn clock_phases(runs: &[&ngspice::Run], tag: &str) -> Result<(f64, f64), String> {
    let find = |k: &str| -> Result<f64, String> {
        let r = runs
            .iter()
            .find(|r| r.get(&format!("{k}_ok")).is_ok())
            .ok_or_else(|| format!("liberty {tag}: no run measured {k}"))?;
        bisected(r, k, tag)
    };
    let mut high: f64 = 0.0;
    for case in HighCase::ALL {
        high = high.max(find(&case.key())?);
    }
    let mut low: f64 = 0.0;
    for k in LOW_KEYS {
        low = low.max(find(k)?);
    }
    Ok((high, low))
}

/// The scout's nominal reads and writes, ns, each from whichever of its
/// runs printed it; a time outside 0..[`SCOUT_HIGH`] is an error.
pub fn nominal(runs: &[ngspice::Run], tag: &str) -> Result<Nominal, String> {
    let ns = |k: &str| -> Result<f64, String> {
        let r = runs.iter().find(|r| r.get(k).is_ok()).ok_or_else(|| {
            format!("liberty {tag} scout: no {k} (no read or write within {SCOUT_HIGH} ns?)")
        })?;
        let t = r.get(k).map_err(|e| e.to_string())? * 1e9;
        if !(t > 0.0 && t < SCOUT_HIGH) {
            return Err(format!(
                "liberty {tag} scout: {k} took {t:.3} ns, outside 0..{SCOUT_HIGH} ns (see {})",
                r.dir.display()
            ));
        }
        Ok(t)
    };
    Ok(Nominal {
        read_ones: ns("read_ones")?,
        read_zeros: ns("read_zeros")?,
        write_zeros: ns("write_zeros")?,
        write_ones: ns("write_ones")?,
    })
}

/// Everything wrong in a finished back-to-back run of macro `m`: every dout
/// bit of every read against `expected.reads`, every cell at the end
/// against `expected.mem` (empty = pass).
pub fn back_to_back(
    run: &ngspice::Run,
    m: &Macro,
    expected: &Expected,
    vdd: f64,
) -> Result<Vec<String>, String> {
    let g = |k: String| run.get(&k).map_err(|e| e.to_string());
    let mut read_volts = vec![];
    for &(i, want) in &expected.reads {
        let volts = (0..m.interface.word_bits)
            .map(|j| g(dout_key(i, j)))
            .collect::<Result<Vec<f64>, String>>()?;
        read_volts.push((i, want, volts));
    }
    let mut cells = vec![];
    for (w, &word) in expected.mem.iter().enumerate() {
        for b in 0..m.interface.word_bits {
            cells.push((w, b, word >> b & 1 == 1, g(cell_key(w, b))?));
        }
    }
    Ok(back_to_back_failures(&read_volts, &cells, vdd))
}

/// A clean logic level (below 20 % or above 80 % of the supply), else `None`.
fn logic_level(v: f64, vdd: f64) -> Option<bool> {
    if v > 0.8 * vdd {
        Some(true)
    } else if v < 0.2 * vdd {
        Some(false)
    } else {
        None
    }
}

/// Everything wrong in a back-to-back run: `reads` = (cycle, expected word,
/// dout volts by bit), `cells` = (word, bit, expected, volts of `q`).
fn back_to_back_failures(
    reads: &[(usize, u64, Vec<f64>)],
    cells: &[(usize, usize, bool, f64)],
    vdd: f64,
) -> Vec<String> {
    let mut bad = vec![];
    for (cycle, want, volts) in reads {
        for (j, &v) in volts.iter().enumerate() {
            let want_bit = want >> j & 1 == 1;
            if logic_level(v, vdd) != Some(want_bit) {
                bad.push(format!(
                    "read in cycle {cycle}: dout[{j}] = {v:.3} V, want {}",
                    want_bit as u8
                ));
            }
        }
    }
    for &(word, bit, want, v) in cells {
        if logic_level(v, vdd) != Some(want) {
            bad.push(format!(
                "word {word} bit {bit}: cell q = {v:.3} V at the end, want {}",
                want as u8
            ));
        }
    }
    bad
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn back_to_back_judge_refuses_a_wrong_or_unclean_level() {
        let vdd = 1.8;
        let good_reads = vec![(1, 0b01, vec![1.79, 0.01]), (3, 0b10, vec![0.0, 1.8])];
        let good_cells = vec![(0, 0, true, 1.8), (0, 1, false, 0.0)];
        assert!(back_to_back_failures(&good_reads, &good_cells, vdd).is_empty());
        let slow = vec![(1, 0b01, vec![0.9, 0.01])];
        let bad = back_to_back_failures(&slow, &good_cells, vdd);
        assert_eq!(bad.len(), 1);
        assert!(bad[0].contains("cycle 1: dout[0]"), "{bad:?}");
        let flipped = vec![(2, 1, true, 0.1)];
        let bad = back_to_back_failures(&good_reads, &flipped, vdd);
        assert!(bad.len() == 1 && bad[0].contains("word 2 bit 1"), "{bad:?}");
    }
}
