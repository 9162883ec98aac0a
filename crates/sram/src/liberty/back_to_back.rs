//! The back-to-back run that confirms min high + min low as the minimum
//! period, or grows the period until every read and cell is right.

use super::deck::{frame, ramp, tran, word_is_ones, Plan, TE};
use super::Form;
use crate::bench::{cell_node, probe, SimCorner};
use crate::vectors::Op;
use crate::{bus, Macro};
use views::interface as pins;

/// Growth of the clock period per failed back-to-back run, and the most
/// growth tried before the characterization gives up.
pub const PERIOD_GROWTH: f64 = 0.05;
pub const PERIOD_GROWTH_STEPS: usize = 20;

/// The back-to-back sequence on two words of the same columns: A = word 0
/// (preset zeros), B = a1 (preset ones). Every read of A or B follows a
/// write of the opposite data into the same columns, so the bitlines and
/// data lines recover from a full swing within one low phase; two pairs of
/// reads run back to back with opposite data; the last cycle is idle.
fn back_to_back_ops(m: &Macro, p: &Plan) -> Vec<Op> {
    let w = m.interface.word_bits;
    let mask = if w >= 64 { u64::MAX } else { (1u64 << w) - 1 };
    let (pat, inv) = (0x5555_5555_5555_5555 & mask, 0xaaaa_aaaa_aaaa_aaaa & mask);
    let (a, b) = (0, p.a1 as u64);
    let wr = |addr, din| Op {
        ce: true,
        we: true,
        addr,
        din,
    };
    let rd = |addr| Op {
        ce: true,
        we: false,
        addr,
        din: 0,
    };
    vec![
        wr(a, pat),
        rd(b),
        wr(b, inv),
        rd(a),
        rd(b),
        wr(a, inv),
        wr(b, pat),
        rd(a),
        rd(b),
        Op {
            ce: false,
            we: false,
            addr: 0,
            din: 0,
        },
    ]
}

/// Memory after `ops` from the preset state, and the word each read must show.
fn back_to_back_expected(m: &Macro, ops: &[Op]) -> (Vec<u64>, Vec<(usize, u64)>) {
    let w = m.interface.word_bits;
    let ones = if w >= 64 { u64::MAX } else { (1u64 << w) - 1 };
    let mut mem: Vec<u64> = (0..m.interface.words)
        .map(|a| if word_is_ones(a) { ones } else { 0 })
        .collect();
    let mut reads = vec![];
    for (i, o) in ops.iter().enumerate() {
        match (o.ce, o.we) {
            (true, true) => mem[o.addr as usize] = o.din,
            (true, false) => reads.push((i, mem[o.addr as usize])),
            _ => {}
        }
    }
    (mem, reads)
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

/// Timing of one back-to-back run, ns: clock high and low phases (period =
/// their sum) and when, after each read's rising edge, dout is sampled.
#[derive(Clone, Copy, Debug)]
pub struct BackToBack {
    pub high_ns: f64,
    pub low_ns: f64,
    pub sample_ns: f64,
}

/// Run the back-to-back sequence once; returns what went wrong (empty = pass).
pub fn back_to_back(
    build: &std::path::Path,
    m: &Macro,
    c: &SimCorner,
    f: &Form,
    t: BackToBack,
    run_name: &str,
) -> Result<Vec<String>, String> {
    let p = Plan::new(m)?;
    let ps = |ns: f64| (ns * 1000.0).round() as i64;
    let (high, low, per, r) = (
        ps(t.high_ns),
        ps(t.low_ns),
        ps(t.high_ns + t.low_ns),
        ps(ramp(f.slews_ns[0])),
    );
    if high <= r || low <= r {
        return Err(format!(
            "back-to-back: high-ns {} and low-ns {} must each exceed the clock ramp, {} ns",
            t.high_ns,
            t.low_ns,
            r as f64 / 1000.0
        ));
    }
    if t.sample_ns.is_nan() || t.sample_ns <= 0.0 {
        return Err(format!(
            "back-to-back: sample-ns {} must be positive",
            t.sample_ns
        ));
    }
    let ops = back_to_back_ops(m, &p);
    let (mem, reads) = back_to_back_expected(m, &ops);
    let vdd = c.vdd;
    // Rising edge i at te + i*per; inputs change half a low phase before it.
    let te = ps(TE);
    let waves = crate::bench::waves(m, &ops);
    let source = |pin: &str| -> String {
        if pin == pins::CLK {
            return format!(
                "PULSE(0 {vdd} {}p {r}p {r}p {}p {per}p)",
                te - r / 2,
                high - r
            );
        }
        let wave = waves
            .iter()
            .find(|w| w.pin == pin)
            .expect("a wave per input pin");
        crate::bench::pwl(&wave.levels, per, te - low / 2, r, vdd)
    };
    let mut d = frame(m, c, "back-to-back period", f.loads_pf[0], false, &source);
    let sample = ps(t.sample_ns);
    let n = ops.len() as i64;
    let stop = (te + (n - 1) * per + sample).max(te + n * per) + 200;
    d.control.push(tran(&format!("{stop}p")));
    let dout_key = |i: usize, j: usize| format!("b2b_dout_{i}_{j}");
    for &(i, _) in &reads {
        for j in 0..m.interface.word_bits {
            let k = dout_key(i, j);
            d.control.push(format!(
                "meas tran {k} find v({}) at={}p",
                bus(pins::DOUT, j),
                te + i as i64 * per + sample
            ));
            d.control.push(format!("echo RESULT {k} $&{k}"));
        }
    }
    let cfg = &m.config;
    let cell_key = |w: usize, g: usize| format!("b2b_q_{w}_{g}");
    for w in 0..m.interface.words {
        for g in 0..m.interface.word_bits {
            let k = cell_key(w, g);
            let node = probe(m, &cell_node(w / cfg.mux, cfg.column(g, w % cfg.mux), "q"));
            d.control
                .push(format!("meas tran {k} find v({node}) at={}p", stop - 50));
            d.control.push(format!("echo RESULT {k} $&{k}"));
        }
    }
    let run = d.run(build, run_name, &m.library)?;
    let g = |k: String| run.get(&k).map_err(|e| e.to_string());
    let mut read_volts = vec![];
    for &(i, want) in &reads {
        let volts = (0..m.interface.word_bits)
            .map(|j| g(dout_key(i, j)))
            .collect::<Result<Vec<f64>, String>>()?;
        read_volts.push((i, want, volts));
    }
    let mut cells = vec![];
    for (w, &word) in mem.iter().enumerate() {
        for b in 0..m.interface.word_bits {
            cells.push((w, b, word >> b & 1 == 1, g(cell_key(w, b))?));
        }
    }
    Ok(back_to_back_failures(&read_volts, &cells, vdd))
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

/// The first back-to-back run: min high + min low, dout sampled at 110 % of
/// the slower clk->dout at the first slew and load (the constraints' push-out).
pub fn first_timing(high_ns: f64, low_ns: f64, clk_to_dout_ns: f64) -> BackToBack {
    BackToBack {
        high_ns,
        low_ns,
        sample_ns: 1.1 * clk_to_dout_ns,
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn back_to_back_reads_follow_opposite_writes_in_the_same_columns() {
        let m = crate::liberty::deck::test_macro(2);
        let p = Plan::new(&m).unwrap();
        let ops = back_to_back_ops(&m, &p);
        let (_, reads) = back_to_back_expected(&m, &ops);
        let mask = (1u64 << m.interface.word_bits) - 1;
        let mut after_opposite_write = 0;
        let mut back_to_back_flips = 0;
        for &(i, want) in &reads {
            let prev = ops[i - 1];
            let same_way = prev.addr as usize % m.config.mux == ops[i].addr as usize % m.config.mux;
            if prev.ce
                && prev.we
                && prev.addr != ops[i].addr
                && same_way
                && prev.din == !want & mask
            {
                after_opposite_write += 1;
            }
            if let Some(&(_, before)) = reads.iter().find(|(j, _)| *j == i - 1) {
                if before == !want & mask {
                    back_to_back_flips += 1;
                }
            }
        }
        assert_eq!(after_opposite_write, 2, "{ops:?}");
        assert_eq!(back_to_back_flips, 2, "{ops:?}");
    }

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
