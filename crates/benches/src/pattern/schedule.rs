//! The pattern: which words are written and read, with which data, when; the
//! stimulus waveforms that do it; and the state every cell must hold.

use tiler::Config;

/// Timing of one access cycle, in picoseconds from the cycle start.
pub const CYCLE_PS: i64 = 4000;
/// Precharge (`pchb` low) ends here.
pub const PRECHARGE_END_PS: i64 = 1500;
/// Word-line input (and write enable for a write) high over this window.
pub const WL_ON_PS: i64 = 1600;
pub const WL_OFF_PS: i64 = 3600;
/// Sense time: 1 ns after the word-line input rises.
pub const SENSE_PS: i64 = 2600;
/// Edge time of every bench waveform.
pub const EDGE_PS: i64 = 50;
/// Precharge-only settling before the first cycle.
pub const SETTLE_PS: i64 = 1000;
/// Supply bounce: a 150 mV droop of vdd and rise of vss for 1 ns from the word-line rise.
pub const BOUNCE_MV: i64 = 150;
pub const BOUNCE_PS: i64 = 1000;
pub const BOUNCE_EDGE_PS: i64 = 100;

/// A word: one row, one mux select; one bit per column group.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct Word {
    pub row: usize,
    pub sel: usize,
}

#[derive(Clone, Debug, PartialEq)]
pub enum Op {
    Write(Word, Vec<bool>),
    Read(Word, Vec<bool>),
}

impl Op {
    pub fn word(&self) -> Word {
        match self {
            Op::Write(w, _) | Op::Read(w, _) => *w,
        }
    }
    pub fn data(&self) -> &[bool] {
        match self {
            Op::Write(_, d) | Op::Read(_, d) => d,
        }
    }
}

/// Start of cycle `i`, ps.
pub fn cycle_start(i: usize) -> i64 {
    SETTLE_PS + i as i64 * CYCLE_PS
}

/// Corner words: first and last row crossed with first and last mux select
/// (the first and last column of every group). The short form keeps the two
/// diagonal corners.
pub fn corner_words(cfg: &Config, short: bool) -> Vec<Word> {
    let (lr, ls) = (cfg.rows - 1, cfg.mux - 1);
    let mut words = vec![Word { row: 0, sel: 0 }, Word { row: lr, sel: ls }];
    if !short {
        words.extend([Word { row: 0, sel: ls }, Word { row: lr, sel: 0 }]);
    }
    let mut unique: Vec<Word> = vec![];
    for w in words {
        if !unique.contains(&w) {
            unique.push(w);
        }
    }
    unique
}

/// Per word: write data, read it, write its inverse, read that. Word `k`
/// carries an alternating pattern shifted by `k`, so neighbouring words differ.
pub fn operations(cfg: &Config, short: bool) -> Vec<Op> {
    let mut ops = vec![];
    for (k, w) in corner_words(cfg, short).into_iter().enumerate() {
        let d: Vec<bool> = (0..cfg.groups()).map(|g| (g + k) % 2 == 1).collect();
        let inv: Vec<bool> = d.iter().map(|b| !b).collect();
        ops.extend([Op::Write(w, d.clone()), Op::Read(w, d), Op::Write(w, inv.clone()), Op::Read(w, inv)]);
    }
    ops
}

/// Every cell's initial value: a checkerboard, so each written bit both flips
/// and keeps a cell somewhere.
pub fn background(r: usize, c: usize) -> bool {
    (r + c) % 2 == 1
}

/// The value every cell must hold at the end, and whether a write touched it.
pub fn expected_final(cfg: &Config, ops: &[Op]) -> Vec<Vec<(bool, bool)>> {
    let mut st: Vec<Vec<(bool, bool)>> =
        (0..cfg.rows).map(|r| (0..cfg.cols).map(|c| (background(r, c), false)).collect()).collect();
    for op in ops {
        if let Op::Write(w, d) = op {
            for (g, &b) in d.iter().enumerate() {
                st[w.row][cfg.column(g, w.sel)] = (b, true);
            }
        }
    }
    st
}

pub fn stop_ps(ops: &[Op]) -> i64 {
    cycle_start(ops.len()) + 200
}

/// A PWL source text that is `lo` except over the given [start, end) windows,
/// which must be separated by more than an edge.
pub fn pwl(windows: &[(i64, i64)], lo: f64, hi: f64, edge_ps: i64) -> String {
    let mut pts = vec![format!("0 {lo}")];
    for &(a, b) in windows {
        pts.push(format!("{}p {lo} {}p {hi} {}p {hi} {}p {lo}", a, a + edge_ps, b, b + edge_ps));
    }
    format!("PWL({})", pts.join(" "))
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn corner_words_and_data() {
        let cfg = Config::new(8, 8, 2, None).unwrap();
        let w = corner_words(&cfg, false);
        assert_eq!(w.len(), 4);
        assert!(w.contains(&Word { row: 7, sel: 1 }) && w.contains(&Word { row: 0, sel: 1 }));
        let ops = operations(&cfg, false);
        assert_eq!(ops.len(), 16);
        // Data and its inverse on each word.
        assert_eq!(ops[0].data(), &[false, true, false, true]);
        assert_eq!(ops[2].data(), &[true, false, true, false]);
        let one_way = Config::new(8, 8, 1, None).unwrap();
        assert_eq!(corner_words(&one_way, false).len(), 2);
    }

    #[test]
    fn final_state_follows_the_last_write() {
        let cfg = Config::new(4, 4, 2, None).unwrap();
        let ops = operations(&cfg, true);
        let st = expected_final(&cfg, &ops);
        // Word (0, sel 0) ends with the inverse of (g % 2 == 1): columns 0 and 2 hold 1, 0.
        assert_eq!(st[0][0], (true, true));
        assert_eq!(st[0][2], (false, true));
        assert_eq!(st[1][1], (background(1, 1), false));
    }

    #[test]
    fn pwl_is_monotonic() {
        let s = pwl(&[(100, 200), (300, 400)], 0.0, 1.8, 50);
        assert_eq!(s, "PWL(0 0 100p 0 150p 1.8 200p 1.8 250p 0 300p 0 350p 1.8 400p 1.8 450p 0)");
    }
}
