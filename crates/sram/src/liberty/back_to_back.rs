//! The back-to-back deck: reads right after writes of the opposite data in
//! the same columns, at a given clock high and low, judged on every dout bit
//! of every read and every cell at the end. [`super::run`] runs it (and grows
//! the period until it passes); [`super::parse`] judges what it printed.

use super::deck::{frame, ramp, tran, word_is_ones, Plan, TE};
use super::Form;
use crate::bench::{cell_node, probe, SimCorner};
use crate::vectors::Op;
use crate::{bus, Macro};
use benches::Deck;
use views::interface as pins;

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

/// Timing of one back-to-back run, ns: clock high and low phases (period =
/// their sum) and when, after each read's rising edge, dout is sampled.
#[derive(Clone, Copy, Debug)]
pub struct BackToBack {
    pub high_ns: f64,
    pub low_ns: f64,
    pub sample_ns: f64,
}

/// What a back-to-back run must show: the memory after the sequence, by
/// word, and the word each read must return, by cycle.
pub struct Expected {
    pub mem: Vec<u64>,
    pub reads: Vec<(usize, u64)>,
}

/// Result key of dout bit `j` sampled in cycle `i`.
pub fn dout_key(i: usize, j: usize) -> String {
    format!("b2b_dout_{i}_{j}")
}

/// Result key of cell `q` of word `w`, bit `g`, at the end.
pub fn cell_key(w: usize, g: usize) -> String {
    format!("b2b_q_{w}_{g}")
}

/// The back-to-back deck at timing `t`, and what its run must show.
pub fn deck(m: &Macro, c: &SimCorner, f: &Form, t: BackToBack) -> Result<(Deck, Expected), String> {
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
    for w in 0..m.interface.words {
        for g in 0..m.interface.word_bits {
            let k = cell_key(w, g);
            let node = probe(m, &cell_node(w / cfg.mux, cfg.column(g, w % cfg.mux), "q"));
            d.control
                .push(format!("meas tran {k} find v({node}) at={}p", stop - 50));
            d.control.push(format!("echo RESULT {k} $&{k}"));
        }
    }
    Ok((d, Expected { mem, reads }))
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
}
