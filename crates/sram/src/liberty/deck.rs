//! What every characterization deck shares: the macro with a source per
//! pin, preset memory and dout latches, the time windows, the words the
//! tests address, and a bisection loop in ngspice's control language whose
//! pass is judged on a list of nodes.

use crate::bench::{cell_node, circuit, preset, probe, SimCorner, DUT_PREFIX};
use crate::{bus, Macro};
use benches::Deck;
use views::interface as pins;
use views::liberty::{SLEW_LOWER_PCT, SLEW_UPPER_PCT};

/// Clock rising edge of the first characterized cycle, ns.
pub const TE: f64 = 3.0;
/// Crossings count from here on: the nodes not preset start at 0 V under
/// `uic` and settle within ~0.1 ns, glitching dout on the way.
pub const SETTLED: f64 = 1.0;

/// The decks' time windows at one corner. They scale with the read and
/// write times a first run (the scout) measured: post-layout at ss the read
/// takes 5.4-6.2 ns, past the 4 ns clock-high window that fits every
/// schematic corner; so the window is 1.5x the slower of the two, never
/// under 4 ns, and every other bound scales with it.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Windows {
    /// Clock high of the tests that are not bisecting it, ns.
    pub high: f64,
}

/// The smallest clock-high window (every schematic corner of 8x8 and 16x16
/// fits in it), and the bounds that scale with it, ns: setup and hold
/// bisection range (a failing upper bound is an error), the minimum-low
/// bisection's upper bound, and how long after the falling edge a minimum-high
/// test looks for its result (and a constraint test at its cells and, where
/// nothing may be read, at dout). 0.5 ns was tried: on the 16x16 at ss -40 C,
/// ce setup fall then failed at its upper bound, dout bits 5 and 7 high
/// 1.19 ns after the fall of a cycle that captured ce = 0.
pub const HIGH_MIN: f64 = 4.0;
pub const SETUP_HOLD_NS: (f64, f64) = (-0.6, 1.0);
pub const LOW_MAX_NS: f64 = 3.0;
const AFTER_FALL_NS: f64 = 2.0;

impl Windows {
    pub fn from_nominal(read_ns: f64, write_ns: f64) -> Windows {
        let high = ((1.5 * read_ns.max(write_ns) / 0.5).ceil() * 0.5).max(HIGH_MIN);
        Windows { high }
    }
    fn scale(&self) -> f64 {
        self.high / HIGH_MIN
    }
    pub fn setup_hold(&self) -> (f64, f64) {
        (
            SETUP_HOLD_NS.0 * self.scale(),
            SETUP_HOLD_NS.1 * self.scale(),
        )
    }
    pub fn low_max(&self) -> f64 {
        LOW_MAX_NS * self.scale()
    }
    pub fn after_fall(&self) -> f64 {
        AFTER_FALL_NS * self.scale()
    }
    /// Bisection steps for a range `scale` times the base one: the same resolution.
    pub fn steps(&self, base: usize) -> usize {
        base + self.scale().log2().ceil() as usize
    }
}

/// A slew index (between the Liberty's slew thresholds) to a full 0-100 % ramp.
pub fn ramp(slew_ns: f64) -> f64 {
    slew_ns / ((SLEW_UPPER_PCT - SLEW_LOWER_PCT) / 100.0)
}

/// Stored data of word `w`: all ones on odd address parity, so flipping one
/// address bit flips every bit read.
pub fn word_is_ones(w: usize) -> bool {
    w.count_ones() % 2 == 1
}

/// The words the tests address: two row bits make four words, two of ones
/// and two of zeros, in the same columns (way 0).
pub struct Plan {
    /// The top row bit and the one below it.
    pub top: usize,
    pub next: usize,
    /// Ones: the top bit alone.
    pub a1: usize,
    /// Zeros: both bits.
    pub a2: usize,
    /// Ones: the next bit alone.
    pub a3: usize,
    /// Node `q` of every bit of a word, by word, as probed.
    cells: Vec<Vec<String>>,
}

impl Plan {
    pub fn new(m: &Macro) -> Result<Plan, String> {
        let a = m.interface.addr_bits();
        if m.config.rows < 4 {
            return Err(format!(
                "rows: {} - characterization needs at least 4 rows",
                m.config.rows
            ));
        }
        let (top, next) = (a - 1, a - 2);
        let cfg = &m.config;
        let cells = (0..m.interface.words)
            .map(|w| {
                (0..m.interface.word_bits)
                    .map(|b| probe(m, &cell_node(w / cfg.mux, cfg.column(b, w % cfg.mux), "q")))
                    .collect()
            })
            .collect();
        Ok(Plan {
            top,
            next,
            a1: 1 << top,
            a2: 1 << top | 1 << next,
            a3: 1 << next,
            cells,
        })
    }
    /// Node `q` of every bit of word `w`.
    pub fn cells(&self, w: usize) -> &[String] {
        &self.cells[w]
    }
}

/// Source name of a pin in the deck (`addr[3]` -> `vaddr_3_`).
pub fn src(pin: &str) -> String {
    format!("v{}", pin.replace(['[', ']'], "_"))
}

/// A PULSE from `v1` to `v2` at `td` (ngspice expression text) with a `tr` ramp, held `pw`.
pub fn pulse_alter(pin: &str, v1: f64, v2: f64, td: &str, tr_ns: f64, pw_ns: f64) -> String {
    format!(
        "alter @{}[pulse] = [ {v1} {v2} {td} {tr_ns}n {tr_ns}n {pw_ns}n 1000n ]",
        src(pin)
    )
}

/// Every vector the control loops use. Vectors made after an analysis live
/// in its plot and vanish with the next one; declared first, they live in
/// the const plot for the whole run.
const CONTROL_VECTORS: [&str; 21] = [
    "dl", "wend", "lo", "hi", "x", "tdx", "it", "ok", "per", "mid0", "mid1", "tstop", "tchk",
    "tend", "lend", "lsettled", "ldrift", "lstop", "lmid", "lfrom", "lmax",
];

/// The deck every test starts from: macro, supplies, a source per pin,
/// loads, preset memory, every dout latch preset to `dout`.
pub fn base_deck(m: &Macro, c: &SimCorner, what: &str, load_pf: f64, dout: bool) -> Deck {
    let mut d = frame(m, c, what, load_pf, dout, &|_| {
        "PULSE(0 0 0 0.1n 0.1n 100n 1000n)".into()
    });
    for v in CONTROL_VECTORS {
        d.control.push(format!("let {v} = 0"));
    }
    d
}

/// Macro, supplies, one source per input pin (`source` gives its value),
/// loads, preset memory, dout latches preset to `dout`.
pub fn frame(
    m: &Macro,
    c: &SimCorner,
    what: &str,
    load_pf: f64,
    dout: bool,
    source: &dyn Fn(&str) -> String,
) -> Deck {
    let mut d = Deck::new(
        &format!("{} liberty {what} at {}", m.interface.name, c.label()),
        &c.section,
        c.temp_c,
    );
    d.circuit = circuit(m);
    d.bench.push(benches::deck::KLU.into());
    d.bench.push(format!("Vvdd {} 0 {}", pins::VDD, c.vdd));
    d.bench.push(format!("Vvss {} 0 0", pins::VSS));
    for p in input_pins(m) {
        d.bench.push(format!("{} {p} 0 {}", src(&p), source(&p)));
    }
    for j in 0..m.interface.word_bits {
        d.bench
            .push(format!("cload{j} {} 0 {load_pf}p", bus(pins::DOUT, j)));
    }
    // Under `uic` every node not preset starts at 0 V. The supply node is
    // preset too: starting at 0 V it would jump to VDD at the first step and
    // couple ~0.8 V through the junctions into every cell storing 0.
    d.bench.push(format!(".ic v({})={}", pins::VDD, c.vdd));
    d.bench
        .extend(crate::bench::initial_state(m, c.vdd, |w, _| {
            word_is_ones(w)
        }));
    let (q, qb) = if dout { (c.vdd, 0.0) } else { (0.0, c.vdd) };
    let latches: Vec<(String, f64)> = (0..m.interface.word_bits)
        .flat_map(|j| {
            [
                (format!("{DUT_PREFIX}xrd{j}.q"), q),
                (format!("{DUT_PREFIX}xrd{j}.qb"), qb),
            ]
        })
        .collect();
    d.bench.extend(preset(m, ".ic", &latches));
    d
}

/// `.ic` lines for every input register's slave latch, holding what the
/// inputs at `levels` would have been captured as by an earlier edge (its
/// output `q` is the slave node inverted).
pub fn registers_holding(m: &Macro, vdd: f64, levels: &dyn Fn(&str) -> bool) -> Vec<String> {
    let slaves: Vec<(String, f64)> = Macro::registers(&m.interface)
        .iter()
        .map(|r| {
            (
                format!("{DUT_PREFIX}x{}.{}", r.inst, cells::dff::SLAVE),
                if levels(&r.d) { 0.0 } else { vdd },
            )
        })
        .collect();
    preset(m, ".ic", &slaves)
}

pub fn input_pins(m: &Macro) -> Vec<String> {
    let mut p = vec![pins::CLK.to_string(), pins::CE.into(), pins::WE.into()];
    p.extend((0..m.interface.addr_bits()).map(|i| bus(pins::ADDR, i)));
    p.extend((0..m.interface.word_bits).map(|i| bus(pins::DIN, i)));
    p
}

/// Alter every input to a constant level (a fresh start for the next test).
pub fn reset_sources(m: &Macro, vdd: f64, levels: &dyn Fn(&str) -> bool) -> Vec<String> {
    input_pins(m)
        .iter()
        .map(|p| {
            let v = if levels(p) { vdd } else { 0.0 };
            pulse_alter(p, v, v, "0", 0.1, 100.0)
        })
        .collect()
}

/// Input levels: the address pins for word `word`, then ce, we, every din bit.
pub fn levels_for(word: usize, ce: bool, we: bool, din: bool) -> impl Fn(&str) -> bool {
    move |p: &str| match p {
        "ce" => ce,
        "we" => we,
        _ if p.starts_with("addr[") => {
            let i: usize = p[5..p.len() - 1].parse().expect("addr[i]");
            word >> i & 1 == 1
        }
        _ if p.starts_with("din[") => din,
        _ => false,
    }
}

/// Clock: one rising edge at `te` (ns text), high for `high` (ns text), period `per` ns text.
pub fn clock(vdd: f64, slew_ns: f64, high: &str, per: &str) -> String {
    let r = ramp(slew_ns);
    format!(
        "alter @vclk[pulse] = [ 0 {vdd} {}n {r}n {r}n {high} {per} ]",
        TE - r / 2.0
    )
}

/// The transients (all but leakage's) start from the `.ic` state (`uic`):
/// ngspice's operating point with the 16x16's 528 preset nodes took 45 s per
/// run here (3 s without them), more than the transient after it, and every
/// bisection step would pay it again. Delays agree within 0.3 % either way.
///
/// A run that only asks pass or fail at a time lets the step grow to
/// [`PASS_FAIL_STEP_PS`] where nothing moves, with the truncation-error
/// tolerance `trtol` tightened from ngspice's 7 to 1 so that the edges keep
/// their steps. Against 10 ps steps at trtol 1 on the 8x8 at tt (the
/// extraction's decks, run by hand): every bisection of the Liberty came out
/// as before (40 ps, trtol 7) but three; of those, ce hold rise (0.305 ns)
/// and ce setup rise (-0.281 ns) now equal the 10 ps figure where 40 ps was a
/// step off, and the low of ones is a step (14 ps) above it (1.307 ns),
/// to the safe side. The 16x16's ss setup_ce_rise deck (two slews) gave the
/// same two figures in 229 s with KLU, these numerics and a 0.5 ns wait
/// after the clock fall (since withdrawn: see AFTER_FALL_NS), 555 s with none
/// of them, on one core each. At 100 ps and trtol 7
/// the minimum read high moved a step. Options set in the control block hold
/// for every later analysis of the run, so each transient sets its own.
pub fn tran(stop_ns: &str) -> String {
    format!("option trtol=1\ntran 5p {stop_ns} 0 {PASS_FAIL_STEP_PS}p uic")
}

/// Longest step of a pass/fail transient, ps.
pub const PASS_FAIL_STEP_PS: u32 = 100;

/// A transient that measures a time or a charge: ngspice's own `trtol` and
/// at most `max_step_ps` a step ([`EDGE_STEP_PS`] for delays and
/// transitions, [`MEASURE_STEP_PS`] for the scout's nominal times and the
/// pin charges).
pub fn tran_step(stop_ns: &str, max_step_ps: u32) -> String {
    format!("{OWN_TRTOL}\ntran 5p {stop_ns} 0 {max_step_ps}p uic")
}

/// ngspice's own truncation-error tolerance, set again before a transient
/// that measures: an option holds for every later analysis of the run,
/// whatever transient came before.
pub const OWN_TRTOL: &str = "option trtol=7";

/// Longest step of the scout and the capacitance runs. The pass/fail
/// numerics ([`tran`]) moved the scout's read by 4 ps of 3.018 ns but the
/// pin capacitances by 12-21 % (the charge of a 0.1 ns ramp integrated over
/// 100 ps steps), so these keep the 40 ps and trtol 7 they were measured at.
pub const MEASURE_STEP_PS: u32 = 40;

/// Longest time step of the delay and transition runs. tt 16x16, first
/// slew and load, clk->dout fall / dout fall transition: 1.3674 / 0.0174 ns
/// at 5 ps, 1.3685 / 0.0178 ns at 10 ps, 1.3895 / 0.0455 ns at 40 ps (where
/// the transition fell with load: a ~20 ps edge spans one step).
pub const EDGE_STEP_PS: u32 = 10;

/// The 8x8 macro with `mux` ways, for the decks' unit tests.
#[cfg(test)]
pub fn test_macro(mux: usize) -> Macro {
    Macro::new(&tiler::Config::new(8, 8, mux, None).unwrap()).unwrap()
}
