//! Liberty characterization of the compiled macro by ngspice, per corner.
//!
//! Every figure is measured on the macro's transistor netlist; nothing is
//! estimated. Per corner, four ngspice runs are started side by side, JOBS of
//! them at once (ngspice::run; the model library loads once in each, and
//! every sweep and bisection loops inside it):
//!
//! - `delay`: clk->dout rise/fall delay and dout 20-80 % transition over clock
//!   slew x dout load (a read of a 1-word then a 0-word), input pin
//!   capacitances (charge drawn from each pin's source over a full swing),
//!   leakage (supply current x VDD, clock low, chip disabled, at the
//!   operating point of that state, confirmed flat by a transient).
//! - `read`: setup and hold of `addr` and `ce`, bisected per pin slew; pass =
//!   dout reaches 50 % within 110 % of the nominal clk->dout (10 % push-out).
//! - `write`: setup and hold of `din` and `we`; pass = the addressed cell has
//!   flipped within 110 % of its nominal write time.
//! - `period`: minimum clock high (a read and a write must both complete),
//!   minimum clock low (precharge after a full-swing write, then a read of
//!   the opposite data must be right and disturb nothing).
//!
//! Then, beside `read` and `write`, a back-to-back run at min high + min low
//! (reads right after writes of the opposite data in the same columns) must
//! read every word right and leave every cell right; the period grows until it
//! does, and the Liberty carries the period that passed.
//!
//! Memory is preset by `.ic`: a word holds all ones when its address has odd
//! parity, else all zeros, so flipping one address bit flips the data read.
//! The dout latches start at 0.

use crate::bench::{cell_node, circuit, preset, probe, SimCorner, DUT_PREFIX};
use crate::vectors::Op;
use crate::{bus, Macro};
use benches::Deck;
use views::interface as pins;
use views::liberty::{Characterization, Constraint, LibCorner, Table2};

/// Index values and bisection depth.
#[derive(Clone, Debug)]
pub struct Form {
    pub slews_ns: Vec<f64>,
    pub loads_pf: Vec<f64>,
    pub steps: usize,
}

impl Form {
    /// CI form: one input slew, two loads (1 x 2 tables; constraints bisected
    /// once per pin to 100 ps): enough for the load check and for OpenSTA to time a path.
    pub fn short() -> Form {
        Form { slews_ns: vec![0.05], loads_pf: vec![0.005, 0.05], steps: 4 }
    }
    /// The main job's form: two slews, three loads.
    pub fn datasheet() -> Form {
        Form { slews_ns: vec![0.05, 0.4], loads_pf: vec![0.005, 0.02, 0.05], steps: 6 }
    }
    pub fn parse(field: &str, s: &str) -> Result<Form, String> {
        match s {
            "ci" => Ok(Form::short()),
            "datasheet" => Ok(Form::datasheet()),
            "full" => Ok(Form::full()),
            _ => Err(format!("{field}: unknown form '{s}'; known: ci, datasheet, full")),
        }
    }
    pub fn full() -> Form {
        Form { slews_ns: vec![0.02, 0.08, 0.25, 0.6], loads_pf: vec![0.002, 0.01, 0.04, 0.1], steps: 8 }
    }
}

/// Clock rising edge of the first characterized cycle, ns.
const TE: f64 = 3.0;
/// Crossings count from here on: the nodes not preset start at 0 V under
/// `uic` and settle within ~0.1 ns, glitching dout on the way.
const SETTLED: f64 = 1.0;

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
/// test looks for its result.
const HIGH_MIN: f64 = 4.0;
const SETUP_HOLD_NS: (f64, f64) = (-0.6, 1.0);
const LOW_MAX_NS: f64 = 3.0;
const AFTER_FALL_NS: f64 = 2.0;
/// Clock high of the scout: long enough for a read at ss post-layout (6.2 ns
/// measured on the 16x16).
const SCOUT_HIGH: f64 = 16.0;

impl Windows {
    fn from_nominal(read_ns: f64, write_ns: f64) -> Windows {
        let high = ((1.5 * read_ns.max(write_ns) / 0.5).ceil() * 0.5).max(HIGH_MIN);
        Windows { high }
    }
    fn scale(&self) -> f64 {
        self.high / HIGH_MIN
    }
    fn setup_hold(&self) -> (f64, f64) {
        (SETUP_HOLD_NS.0 * self.scale(), SETUP_HOLD_NS.1 * self.scale())
    }
    fn low_max(&self) -> f64 {
        LOW_MAX_NS * self.scale()
    }
    fn after_fall(&self) -> f64 {
        AFTER_FALL_NS * self.scale()
    }
    /// Bisection steps for a range `scale` times the base one: the same resolution.
    fn steps(&self, base: usize) -> usize {
        base + self.scale().log2().ceil() as usize
    }
}
/// 20-80 % slew to a full 0-100 % ramp.
fn ramp(slew_ns: f64) -> f64 {
    slew_ns / 0.6
}

/// Stored data of word `w`: all ones on odd address parity.
fn word_is_ones(w: usize) -> bool {
    w.count_ones() % 2 == 1
}

/// Addresses and nodes every test uses.
struct Plan {
    /// Reads all ones (top address bit set).
    a1: usize,
    /// The top row bit and the one below it.
    top: usize,
    next: usize,
    /// Node `q` of bit 0 of word a1 and of word a1|1<<next (all zeros), as probed.
    q_a1: String,
    q_a2: String,
}

impl Plan {
    fn new(m: &Macro) -> Result<Plan, String> {
        let a = m.interface.addr_bits();
        if m.config.rows < 4 {
            return Err(format!("rows: {} - characterization needs at least 4 rows", m.config.rows));
        }
        let (top, next) = (a - 1, a - 2);
        let a1 = 1 << top;
        let node = |w: usize| {
            let (row, way) = (w / m.config.mux, w % m.config.mux);
            probe(m, &cell_node(row, m.config.column(0, way), "q"))
        };
        Ok(Plan { a1, top, next, q_a1: node(a1), q_a2: node(a1 | 1 << next) })
    }
}

/// Source name of a pin in the deck (`addr[3]` -> `vaddr_3_`).
fn src(pin: &str) -> String {
    format!("v{}", pin.replace(['[', ']'], "_"))
}

/// A PULSE from `v1` to `v2` at `td` (ngspice expression text) with a `tr` ramp, held `pw`.
fn pulse_alter(pin: &str, v1: f64, v2: f64, td: &str, tr_ns: f64, pw_ns: f64) -> String {
    format!("alter @{}[pulse] = [ {v1} {v2} {td} {tr_ns}n {tr_ns}n {pw_ns}n 1000n ]", src(pin))
}

/// The deck every test starts from: macro, supplies, a source per pin, loads, preset memory.
fn base_deck(m: &Macro, c: &SimCorner, what: &str, load_pf: f64) -> Deck {
    let mut d = frame(m, c, what, load_pf, &|_| "PULSE(0 0 0 0.1n 0.1n 100n 1000n)".into());
    // Vectors made after an analysis live in its plot and vanish with the
    // next one; declared first, they live in the const plot for the whole run.
    for v in ["dnom", "wnom", "dl", "lo", "hi", "x", "tdx", "it", "per", "mid0", "mid1", "tstop", "tchk", "chk", "tend", "lend", "lsettled", "ldrift", "lstop", "lmid", "lfrom", "lmax"] {
        d.control.push(format!("let {v} = 0"));
    }
    d
}

/// Macro, supplies, one source per input pin (`source` gives its value), loads, preset memory.
fn frame(m: &Macro, c: &SimCorner, what: &str, load_pf: f64, source: &dyn Fn(&str) -> String) -> Deck {
    let mut d = Deck::new(&format!("{} liberty {what} at {}", m.interface.name, c.label()), &c.section, c.temp_c);
    d.circuit = circuit(m);
    d.bench.push(format!("Vvdd {} 0 {}", pins::VDD, c.vdd));
    d.bench.push(format!("Vvss {} 0 0", pins::VSS));
    for p in input_pins(m) {
        d.bench.push(format!("{} {p} 0 {}", src(&p), source(&p)));
    }
    for j in 0..m.interface.word_bits {
        d.bench.push(format!("cload{j} {} 0 {load_pf}p", bus(pins::DOUT, j)));
    }
    // Under `uic` every node not preset starts at 0 V. The supply node is
    // preset too: starting at 0 V it would jump to VDD at the first step and
    // couple ~0.8 V through the junctions into every cell storing 0.
    d.bench.push(format!(".ic v({})={}", pins::VDD, c.vdd));
    d.bench.extend(crate::bench::initial_state(m, c.vdd, |w, _| word_is_ones(w)));
    let latches: Vec<(String, f64)> = (0..m.interface.word_bits)
        .flat_map(|j| [(format!("{DUT_PREFIX}xrd{j}.q"), 0.0), (format!("{DUT_PREFIX}xrd{j}.qb"), c.vdd)])
        .collect();
    d.bench.extend(preset(m, ".ic", &latches));
    d
}

fn input_pins(m: &Macro) -> Vec<String> {
    let mut p = vec![pins::CLK.to_string(), pins::CE.into(), pins::WE.into()];
    p.extend((0..m.interface.addr_bits()).map(|i| bus(pins::ADDR, i)));
    p.extend((0..m.interface.word_bits).map(|i| bus(pins::DIN, i)));
    p
}

/// Alter every input to a constant level (a fresh start for the next test).
fn reset_sources(m: &Macro, vdd: f64, levels: &dyn Fn(&str) -> bool) -> Vec<String> {
    input_pins(m)
        .iter()
        .map(|p| {
            let v = if levels(p) { vdd } else { 0.0 };
            pulse_alter(p, v, v, "0", 0.1, 100.0)
        })
        .collect()
}

/// Levels of the address pins for word `w`, others from `rest`.
fn levels_for(word: usize, ce: bool, we: bool, din: bool) -> impl Fn(&str) -> bool {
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
fn clock(vdd: f64, slew_ns: f64, high: &str, per: &str) -> String {
    let r = ramp(slew_ns);
    format!("alter @vclk[pulse] = [ 0 {vdd} {}n {r}n {r}n {high} {per} ]", TE - r / 2.0)
}

/// The transients (all but leakage's) start from the `.ic` state (`uic`):
/// ngspice's operating point with the 16x16's 528 preset nodes took 45 s per
/// run here (3 s without them), more than the transient after it, and every
/// bisection step would pay it again. Delays agree within 0.3 % either way.
///
/// The longest step is 40 ps where a run only asks pass or fail at a time, and
/// [`EDGE_STEP_PS`] where it measures delays and transitions.
fn tran(stop_ns: &str) -> String {
    tran_step(stop_ns, 40)
}

fn tran_step(stop_ns: &str, max_step_ps: u32) -> String {
    format!("tran 5p {stop_ns} 0 {max_step_ps}p uic")
}

/// Longest time step of the delay and transition runs. tt 16x16, first
/// slew and load, clk->dout fall / dout fall transition: 1.3674 / 0.0174 ns
/// at 5 ps, 1.3685 / 0.0178 ns at 10 ps, 1.3895 / 0.0455 ns at 40 ps (where
/// the transition fell with load: a ~20 ps edge spans one step).
const EDGE_STEP_PS: u32 = 10;

/// Measure the nominal read (clk->dout 50 %) and write (clk->cell 50 %) times
/// at the first slew and load, the clock high for `high` ns; leaves `dnom`
/// and `wnom` (s) defined.
fn nominal(m: &Macro, c: &SimCorner, p: &Plan, f: &Form, high: f64) -> Vec<String> {
    let vdd = c.vdd;
    let h = vdd / 2.0;
    // The read changes the address (word 0 -> a1) well before the edge, as
    // the setup and hold tests do, so the registers and decoder switch at the edge.
    let mut l = reset_sources(m, vdd, &levels_for(0, true, false, false));
    l.push(pulse_alter(&bus(pins::ADDR, p.top), 0.0, vdd, &format!("{}n", TE - 2.5), 0.1, 100.0));
    l.push(clock(vdd, f.slews_ns[0], &format!("{high}n"), "1000n"));
    l.push(tran(&format!("{}n", TE + high)));
    l.push(format!("meas tran tdn when v({})={h} td={SETTLED}n rise=1", bus(pins::DOUT, 0)));
    l.push(format!("let dnom = tdn - {TE}n"));
    l.extend(reset_sources(m, vdd, &levels_for(p.a1, true, true, false)));
    l.push(clock(vdd, f.slews_ns[0], &format!("{high}n"), "1000n"));
    l.push(tran(&format!("{}n", TE + high)));
    l.push(format!("meas tran twn when v({})={h} td={SETTLED}n fall=1", p.q_a1));
    l.push(format!("let wnom = twn - {TE}n"));
    l.push("echo RESULT dnom $&dnom".into());
    l.push("echo RESULT wnom $&wnom".into());
    l
}

/// A bisection on `x` (ns) in [lo, hi]: `setup` lines run before each
/// transient (which stops just past the probe time `at`) (they may use `$&tdx`, set from `td_expr` in seconds), pass when
/// `cond` holds on the probed value `chk`. Prints the smallest passing x (ns)
/// under `key`, and `key_ok` = 1 when the upper bound passed.
#[allow(clippy::too_many_arguments)]
fn bisect(key: &str, lo: f64, hi: f64, steps: usize, td_expr: &str, setup: &[String], probe: &str, at: &str, cond: &str) -> Vec<String> {
    let mut l = vec![format!("let lo = {lo}"), format!("let hi = {hi}"), "let x = hi".into()];
    let body = |l: &mut Vec<String>| {
        l.push(format!("let tdx = {td_expr}"));
        l.extend(setup.iter().cloned());
        // Run a little past the probe time: a probe at the very last time point can miss.
        l.push(format!("let tend = {} + 0.1n", at.replace("$&", "")));
        l.push(tran("$&tend"));
        // Several probes (separated by '+') are summed.
        let parts: Vec<&str> = probe.split('+').collect();
        for (n, pr) in parts.iter().enumerate() {
            l.push(format!("meas tran chk{n} find {} at={at}", pr.trim()));
        }
        l.push(format!("let chk = {}", (0..parts.len()).map(|n| format!("chk{n}")).collect::<Vec<_>>().join(" + ")));
    };
    body(&mut l);
    l.push(format!("if chk {cond}\n  echo RESULT {key}_ok 1\nelse\n  echo RESULT {key}_ok 0\nend"));
    l.push("let it = 0".into());
    l.push(format!("while it < {steps}"));
    l.push("let x = (lo + hi) / 2".into());
    body(&mut l);
    l.push(format!("if chk {cond}\n  let hi = x\nelse\n  let lo = x\nend"));
    l.push("let it = it + 1".into());
    l.push("end".into());
    l.push(format!("echo RESULT {key} $&hi"));
    l
}

/// Setup/hold bisections of one pin at each slew.
#[allow(clippy::too_many_arguments)]
fn constraint_tests(
    m: &Macro,
    c: &SimCorner,
    f: &Form,
    w: &Windows,
    name: &str,
    pin: &str,
    base: &dyn Fn(&str) -> bool,
    // Level the pin must be captured at.
    good: bool,
    probe: &str,
    deadline: &str,
    cond: &str,
) -> Vec<String> {
    let vdd = c.vdd;
    let (g, b) = if good { (vdd, 0.0) } else { (0.0, vdd) };
    let range = w.setup_hold();
    let mut l = vec![];
    for (i, &s) in f.slews_ns.iter().enumerate() {
        let r = ramp(s);
        let mut setup = reset_sources(m, vdd, base);
        setup.push(clock(vdd, f.slews_ns[0], &format!("{}n", w.high), "1000n"));
        // Setup: the pin arrives (bad -> good) x ns before the edge.
        let mut su = setup.clone();
        su.push(pulse_alter(pin, b, g, "$&tdx", r, 100.0));
        l.extend(bisect(
            &format!("setup_{name}_{i}"),
            range.0,
            range.1,
            w.steps(f.steps),
            &format!("{TE}n - x*1n - {}n", r / 2.0),
            &su,
            probe,
            deadline,
            cond,
        ));
        // Hold: the pin leaves (good -> bad) x ns after the edge.
        let mut ho = setup;
        ho.push(pulse_alter(pin, g, b, "$&tdx", r, 100.0));
        l.extend(bisect(
            &format!("hold_{name}_{i}"),
            range.0,
            range.1,
            w.steps(f.steps),
            &format!("{TE}n + x*1n - {}n", r / 2.0),
            &ho,
            probe,
            deadline,
            cond,
        ));
    }
    l
}

/// The nominal read and write at a clock high of [`SCOUT_HIGH`].
fn deck_scout(m: &Macro, c: &SimCorner, f: &Form) -> Result<Deck, String> {
    let p = Plan::new(m)?;
    let mut d = base_deck(m, c, "scout", f.loads_pf[0]);
    d.control.extend(nominal(m, c, &p, f, SCOUT_HIGH));
    Ok(d)
}

/// Run the scout and size the windows from what it measured.
fn scout(build: &std::path::Path, m: &Macro, c: &SimCorner, f: &Form, tag: &str) -> Result<Windows, String> {
    let r = deck_scout(m, c, f)?.run(build, &format!("macro/{}/liberty_{tag}_scout", m.interface.name), &m.library)?;
    let ns = |k: &str| r.get(k).map(|v| v * 1e9).map_err(|e| format!("liberty {tag} scout: {e} (no read or write within {SCOUT_HIGH} ns?)"));
    let (read, write) = (ns("dnom")?, ns("wnom")?);
    for (what, t) in [("read", read), ("write", write)] {
        if !(t > 0.0 && t < SCOUT_HIGH) {
            return Err(format!("liberty {tag} scout: the nominal {what} took {t:.3} ns, outside 0..{SCOUT_HIGH} ns (see {})", r.dir.display()));
        }
    }
    let w = Windows::from_nominal(read, write);
    eprintln!("liberty: {tag} scout: read {read:.3} ns, write {write:.3} ns; the decks hold the clock high {:.1} ns", w.high);
    Ok(w)
}

fn deck_read(m: &Macro, c: &SimCorner, f: &Form, w: &Windows) -> Result<Deck, String> {
    let p = Plan::new(m)?;
    let mut d = base_deck(m, c, "read constraints", f.loads_pf[0]);
    d.control.extend(nominal(m, c, &p, f, w.high));
    d.control.push(format!("let dl = {TE}n + 1.1*dnom"));
    let dout0 = format!("v({})", bus(pins::DOUT, 0));
    let over = format!("> {}", c.vdd / 2.0);
    // addr: the top bit selects the word of ones (a1) over word 0.
    let top = bus(pins::ADDR, p.top);
    d.control.extend(constraint_tests(m, c, f, w, "addr", &top, &levels_for(0, true, false, false), true, &dout0, "$&dl", &over));
    // ce: a read of a1 happens only when ce is captured high.
    d.control.extend(constraint_tests(m, c, f, w, "ce", pins::CE, &levels_for(p.a1, false, false, false), true, &dout0, "$&dl", &over));
    Ok(d)
}

fn deck_write(m: &Macro, c: &SimCorner, f: &Form, w: &Windows) -> Result<Deck, String> {
    let p = Plan::new(m)?;
    let mut d = base_deck(m, c, "write constraints", f.loads_pf[0]);
    d.control.extend(nominal(m, c, &p, f, w.high));
    d.control.push(format!("let dl = {TE}n + 1.1*wnom"));
    let q = format!("v({})", p.q_a1);
    let under = format!("< {}", c.vdd / 2.0);
    // din[0]: writing 0 over the stored 1 of word a1.
    d.control.extend(constraint_tests(m, c, f, w, "din", &bus(pins::DIN, 0), &levels_for(p.a1, true, true, true), false, &q, "$&dl", &under));
    // we: the write of 0 happens only when we is captured high.
    d.control.extend(constraint_tests(m, c, f, w, "we", pins::WE, &levels_for(p.a1, true, false, false), true, &q, "$&dl", &under));
    Ok(d)
}

fn deck_period(m: &Macro, c: &SimCorner, f: &Form, w: &Windows) -> Result<Deck, String> {
    let p = Plan::new(m)?;
    let vdd = c.vdd;
    let h = vdd / 2.0;
    let high = w.high;
    let mut d = base_deck(m, c, "period", f.loads_pf[0]);
    let settle = format!("{}n", TE + high + w.after_fall());
    // Clock high x ns between the 50 % points: the pulse's flat top is x less one ramp.
    let r = ramp(f.slews_ns[0]);
    let high_clock = format!("alter @vclk[pulse] = [ 0 {vdd} {}n {r}n {r}n $&tdx 1000n ]", TE - r / 2.0);
    let high_td = format!("x*1n - {r}n");
    // Minimum high, read: a1's ones must reach dout.
    let mut s = reset_sources(m, vdd, &levels_for(p.a1, true, false, false));
    s.push(high_clock.clone());
    d.control.extend(bisect("high_read", r, high, w.steps(f.steps + 1), &high_td, &s, &format!("v({})", bus(pins::DOUT, 0)), &settle, &format!("> {h}")));
    // Minimum high, write: 0 over a1's stored 1.
    let mut s = reset_sources(m, vdd, &levels_for(p.a1, true, true, false));
    s.push(high_clock);
    d.control.extend(bisect("high_write", r, high, w.steps(f.steps + 1), &high_td, &s, &format!("v({})", p.q_a1), &settle, &format!("< {h}")));
    // Minimum low: cycle 0 reads a1 (ones), cycle 1 writes ones into word 0
    // (full swing on br), cycle 2 reads a2 = a1|next (zeros, same column)
    // after a low phase of x ns; dout must fall and a2 must stay 0.
    let mut s = vec![
        format!("let per = ({high} + x)*1n"),
        format!("let mid0 = {TE}n + {high}n + x*0.5n"),
        "let mid1 = mid0 + per".into(),
        format!("let tstop = {TE}n + 2*per + {high}n - 0.1n"),
        "let tchk = tstop - 0.05n".into(),
    ];
    s.extend(reset_sources(m, vdd, &levels_for(p.a1, true, false, true)));
    s.push(format!("alter @vclk[pulse] = [ 0 {vdd} {}n {r}n {r}n {}n $&per ]", TE - r / 2.0, high - r));
    s.push(format!("alter @{}[pulse] = [ {vdd} 0 $&mid0 0.05n 0.05n $&per 1000n ]", src(&bus(pins::ADDR, p.top))));
    s.push(format!("alter @{}[pulse] = [ 0 {vdd} $&mid0 0.05n 0.05n $&per 1000n ]", src(pins::WE)));
    s.push(pulse_alter(&bus(pins::ADDR, p.next), 0.0, vdd, "$&mid1", 0.05, 100.0));
    let probe = format!("v({}) + v({})", bus(pins::DOUT, 0), p.q_a2);
    d.control.extend(bisect("low", 0.05, w.low_max(), w.steps(f.steps), "0", &s, &probe, "$&tchk", &format!("< {h}")));
    Ok(d)
}

fn deck_delay(m: &Macro, c: &SimCorner, f: &Form, w: &Windows) -> Result<Deck, String> {
    let p = Plan::new(m)?;
    let vdd = c.vdd;
    let mut d = base_deck(m, c, "delay", f.loads_pf[0]);
    let (lo, mid, hi) = (0.2 * vdd, 0.5 * vdd, 0.8 * vdd);
    let dout = format!("v({})", bus(pins::DOUT, 0));
    let (high, per) = (w.high, 2.0 * w.high);
    for (i, &s) in f.slews_ns.iter().enumerate() {
        for (j, &load) in f.loads_pf.iter().enumerate() {
            // Cycle 0 reads a1 (dout rises), cycle 1 reads word 0 (dout falls).
            d.control.extend(reset_sources(m, vdd, &levels_for(p.a1, true, false, false)));
            let r = ramp(s);
            d.control.push(format!("alter @vclk[pulse] = [ 0 {vdd} {}n {r}n {r}n {}n {per}n ]", TE - r / 2.0, high - r));
            d.control.push(pulse_alter(&bus(pins::ADDR, p.top), vdd, 0.0, &format!("{}n", TE + high + 1.0), 0.05, 100.0));
            for k in 0..m.interface.word_bits {
                d.control.push(format!("alter cload{k} = {load}p"));
            }
            d.control.push(tran_step(&format!("{}n", TE + per + high), EDGE_STEP_PS));
            let k = format!("{i}_{j}");
            d.control.push(format!("meas tran dr_{k} trig v(clk) val={mid} rise=1 targ {dout} val={mid} td={SETTLED}n rise=1"));
            d.control.push(format!("meas tran df_{k} trig v(clk) val={mid} rise=2 targ {dout} val={mid} td={SETTLED}n fall=1"));
            d.control.push(format!("meas tran sr_{k} trig {dout} val={lo} td={SETTLED}n rise=1 targ {dout} val={hi} td={SETTLED}n rise=1"));
            d.control.push(format!("meas tran sf_{k} trig {dout} val={hi} td={SETTLED}n fall=1 targ {dout} val={lo} td={SETTLED}n fall=1"));
            for q in ["dr", "df", "sr", "sf"] {
                d.control.push(format!("echo RESULT {q}_{k} $&{q}_{k}"));
            }
        }
    }
    // Pin capacitance: charge drawn from each pin's source over one 0 -> VDD ramp, clock low.
    d.control.extend(reset_sources(m, vdd, &levels_for(0, false, false, false)));
    let caps = [
        ("clk", pins::CLK.to_string()),
        ("ce", pins::CE.to_string()),
        ("we", pins::WE.to_string()),
        ("addr", bus(pins::ADDR, p.top)),
        ("din", bus(pins::DIN, 0)),
    ];
    for (n, (_, pin)) in caps.iter().enumerate() {
        let t = 1.0 + n as f64;
        d.control.push(pulse_alter(pin, 0.0, vdd, &format!("{t}n"), 0.1, 100.0));
    }
    d.control.push(tran(&format!("{}n", 1.0 + caps.len() as f64)));
    for (n, (key, pin)) in caps.iter().enumerate() {
        let t = 1.0 + n as f64;
        d.control.push(format!("meas tran q_{key} integ i({}) from={}n to={}n", src(pin), t - 0.05, t + 0.6));
        d.control.push(format!("let c_{key} = abs(q_{key})/{vdd}"));
        d.control.push(format!("echo RESULT cap_{key} $&c_{key}"));
    }
    // Leakage: chip disabled, clock low, every register holding 0 (what it
    // would capture from these inputs), from the operating point of that
    // state. The slave latches hold undriven while the clock is low, so a
    // `.nodeset` steers the operating point to that state, not to their
    // metastable point (`uic` runs compute no operating point and ignore it).
    // A clock pulse would set them too, but it kicks the middle nodes of
    // off transistor stacks (register feedback, decoder NANDs), which then
    // settle logarithmically: the extracted 8x8 at ss -40 C still drew
    // 2.7 nA at 640 ns, falling as 1/t toward the 1.17 nA of the operating point.
    let slaves: Vec<(String, f64)> = Macro::registers(&m.interface).iter().map(|r| (format!("{DUT_PREFIX}x{}.{}", r.inst, cells::dff::SLAVE), vdd)).collect();
    d.bench.extend(preset(m, ".nodeset", &slaves));
    d.control.extend(reset_sources(m, vdd, &levels_for(0, false, false, false)));
    // The current is averaged over the last tenth of the run and accepted
    // once it differs by at most LEAK_DRIFT from the tenth before; otherwise
    // the run doubles, up to LEAK_LAST_NS. Nothing switches, so the longest
    // time step grows with the run.
    d.control.push(format!("let lend = {LEAK_FIRST_NS}"));
    d.control.push("let lsettled = 0".into());
    d.control.push("let ldrift = 0".into());
    d.control.push(format!("while lend <= {LEAK_LAST_NS}"));
    d.control.push("let lstop = lend*1n".into());
    d.control.push("let lmid = 0.9*lend*1n".into());
    d.control.push("let lfrom = 0.8*lend*1n".into());
    d.control.push("let lmax = lend*4p".into());
    // From the operating point, not `uic`: from 0 V the nodes behind off
    // transistors take hundreds of ns (tt 16x16: 102 nW at 80 ns from `uic`
    // against 79.5 nW settled by 10 ns from the operating point).
    d.control.push("tran 5p $&lstop 0 $&lmax".into());
    d.control.push("meas tran iprev avg i(vvdd) from=$&lfrom to=$&lmid".into());
    d.control.push("meas tran ileak avg i(vvdd) from=$&lmid to=$&lstop".into());
    d.control.push("let ldrift = abs(ileak - iprev)/abs(ileak)".into());
    d.control.push(format!("if ldrift <= {LEAK_DRIFT}\n  let lsettled = 1\n  break\nend"));
    d.control.push("let lend = 2*lend".into());
    d.control.push("end".into());
    d.control.push(format!("let leak = abs(ileak)*{vdd}"));
    d.control.push("echo RESULT leak $&leak".into());
    d.control.push("echo RESULT leak_settled $&lsettled".into());
    d.control.push("echo RESULT leak_drift $&ldrift".into());
    d.control.push("echo RESULT leak_end_ns $&lend".into());
    Ok(d)
}

/// Leakage: first run length, longest run, ns, and the largest relative
/// change of the supply current from one tenth of the run to the last that
/// counts as settled. A node settling logarithmically adds a current ~1/t,
/// which changes 12 % from tenth to tenth: a 0.5 % change bounds such a tail
/// to about 4 % of the figure (3 % let it be a quarter).
const LEAK_FIRST_NS: f64 = 10.0;
const LEAK_LAST_NS: f64 = 640.0;
const LEAK_DRIFT: f64 = 0.005;

/// Growth of the clock period per failed back-to-back run, and the most
/// growth tried before the characterization gives up.
const PERIOD_GROWTH: f64 = 0.05;
const PERIOD_GROWTH_STEPS: usize = 20;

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
    let wr = |addr, din| Op { ce: true, we: true, addr, din };
    let rd = |addr| Op { ce: true, we: false, addr, din: 0 };
    vec![wr(a, pat), rd(b), wr(b, inv), rd(a), rd(b), wr(a, inv), wr(b, pat), rd(a), rd(b), Op { ce: false, we: false, addr: 0, din: 0 }]
}

/// Memory after `ops` from the preset state, and the word each read must show.
fn back_to_back_expected(m: &Macro, ops: &[Op]) -> (Vec<u64>, Vec<(usize, u64)>) {
    let w = m.interface.word_bits;
    let ones = if w >= 64 { u64::MAX } else { (1u64 << w) - 1 };
    let mut mem: Vec<u64> = (0..m.interface.words).map(|a| if word_is_ones(a) { ones } else { 0 }).collect();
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
fn back_to_back_failures(reads: &[(usize, u64, Vec<f64>)], cells: &[(usize, usize, bool, f64)], vdd: f64) -> Vec<String> {
    let mut bad = vec![];
    for (cycle, want, volts) in reads {
        for (j, &v) in volts.iter().enumerate() {
            let want_bit = want >> j & 1 == 1;
            if logic_level(v, vdd) != Some(want_bit) {
                bad.push(format!("read in cycle {cycle}: dout[{j}] = {v:.3} V, want {}", want_bit as u8));
            }
        }
    }
    for &(word, bit, want, v) in cells {
        if logic_level(v, vdd) != Some(want) {
            bad.push(format!("word {word} bit {bit}: cell q = {v:.3} V at the end, want {}", want as u8));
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
pub fn back_to_back(build: &std::path::Path, m: &Macro, c: &SimCorner, f: &Form, t: BackToBack, run_name: &str) -> Result<Vec<String>, String> {
    let p = Plan::new(m)?;
    let ps = |ns: f64| (ns * 1000.0).round() as i64;
    let (high, low, per, r) = (ps(t.high_ns), ps(t.low_ns), ps(t.high_ns + t.low_ns), ps(ramp(f.slews_ns[0])));
    if high <= r || low <= r {
        return Err(format!("back-to-back: high-ns {} and low-ns {} must each exceed the clock ramp, {} ns", t.high_ns, t.low_ns, r as f64 / 1000.0));
    }
    if t.sample_ns.is_nan() || t.sample_ns <= 0.0 {
        return Err(format!("back-to-back: sample-ns {} must be positive", t.sample_ns));
    }
    let ops = back_to_back_ops(m, &p);
    let (mem, reads) = back_to_back_expected(m, &ops);
    let vdd = c.vdd;
    // Rising edge i at te + i*per; inputs change half a low phase before it.
    let te = ps(TE);
    let waves = crate::bench::waves(m, &ops);
    let source = |pin: &str| -> String {
        if pin == pins::CLK {
            return format!("PULSE(0 {vdd} {}p {r}p {r}p {}p {per}p)", te - r / 2, high - r);
        }
        let wave = waves.iter().find(|w| w.pin == pin).expect("a wave per input pin");
        crate::bench::pwl(&wave.levels, per, te - low / 2, r, vdd)
    };
    let mut d = frame(m, c, "back-to-back period", f.loads_pf[0], &source);
    let sample = ps(t.sample_ns);
    let n = ops.len() as i64;
    let stop = (te + (n - 1) * per + sample).max(te + n * per) + 200;
    d.control.push(tran(&format!("{stop}p")));
    let dout_key = |i: usize, j: usize| format!("b2b_dout_{i}_{j}");
    for &(i, _) in &reads {
        for j in 0..m.interface.word_bits {
            let k = dout_key(i, j);
            d.control.push(format!("meas tran {k} find v({}) at={}p", bus(pins::DOUT, j), te + i as i64 * per + sample));
            d.control.push(format!("echo RESULT {k} $&{k}"));
        }
    }
    let cfg = &m.config;
    let cell_key = |w: usize, g: usize| format!("b2b_q_{w}_{g}");
    for w in 0..m.interface.words {
        for g in 0..m.interface.word_bits {
            let k = cell_key(w, g);
            let node = probe(m, &cell_node(w / cfg.mux, cfg.column(g, w % cfg.mux), "q"));
            d.control.push(format!("meas tran {k} find v({node}) at={}p", stop - 50));
            d.control.push(format!("echo RESULT {k} $&{k}"));
        }
    }
    let run = d.run(build, run_name, &m.library)?;
    let g = |k: String| run.get(&k).map_err(|e| e.to_string());
    let mut read_volts = vec![];
    for &(i, want) in &reads {
        let volts = (0..m.interface.word_bits).map(|j| g(dout_key(i, j))).collect::<Result<Vec<f64>, String>>()?;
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
pub fn confirm_period(build: &std::path::Path, m: &Macro, c: &SimCorner, f: &Form, first: BackToBack, tag: &str) -> Result<ConfirmedPeriod, String> {
    let sum = first.high_ns + first.low_ns;
    let mut last = vec![];
    for k in 0..=PERIOD_GROWTH_STEPS {
        let scale = (1.0 + PERIOD_GROWTH).powi(k as i32);
        let t = BackToBack { high_ns: first.high_ns * scale, low_ns: first.low_ns * scale, ..first };
        let name = format!("macro/{}/liberty_{tag}_back_to_back_{k}", m.interface.name);
        let bad = back_to_back(build, m, c, f, t, &name)?;
        let period = t.high_ns + t.low_ns;
        if bad.is_empty() {
            eprintln!(
                "liberty: {tag} back-to-back run passes at {period:.3} ns; min high + min low = {sum:.3} ns ({:+.1} %)",
                100.0 * (period / sum - 1.0)
            );
            return Ok(ConfirmedPeriod { period_ns: period, grown_steps: k });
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

/// A bisection's answer, ns; one whose upper bound failed has none.
fn bisected(r: &ngspice::Run, k: &str, tag: &str) -> Result<f64, String> {
    let g = |k: &str| r.get(k).map_err(|e| e.to_string());
    if g(&format!("{k}_ok"))? != 1.0 {
        return Err(format!("liberty {tag}: {k} fails even at the bisection's upper bound (see {})", r.dir.display()));
    }
    g(k)
}

/// Minimum clock high (read and write) and low, ns.
fn clock_phases(period: &ngspice::Run, tag: &str) -> Result<(f64, f64), String> {
    let high = bisected(period, "high_read", tag)?.max(bisected(period, "high_write", tag)?);
    Ok((high, bisected(period, "low", tag)?))
}

/// The first back-to-back run: min high + min low, dout sampled at 110 % of
/// the slower clk->dout at the first slew and load (the constraints' push-out).
fn back_to_back_timing(delay: &ngspice::Run, period: &ngspice::Run, tag: &str) -> Result<BackToBack, String> {
    let (high_ns, low_ns) = clock_phases(period, tag)?;
    let g = |k: &str| delay.get(k).map(|v| v * 1e9).map_err(|e| e.to_string());
    Ok(BackToBack { high_ns, low_ns, sample_ns: 1.1 * g("dr_0_0")?.max(g("df_0_0")?) })
}

/// The netlist characterized: the schematic's, or an extracted one in its place.
#[derive(Clone, Copy, Debug)]
pub enum Source<'a> {
    Schematic,
    /// A C-only extraction of the layout (`.subckt` with the macro's ports).
    Extracted(&'a str),
}

impl Source<'_> {
    fn build(&self, cfg: &tiler::Config) -> Result<Macro, String> {
        let m = Macro::new(cfg)?;
        match self {
            Source::Schematic => Ok(m),
            Source::Extracted(text) => m.with_netlist(text),
        }
    }
    /// What the Liberty's `comment` says was simulated; an extraction with
    /// resistors in it is the R+C one (`PEX=rc`).
    fn describe(&self) -> &'static str {
        match self {
            Source::Schematic => "schematic netlist (no layout parasitics)",
            Source::Extracted(text) if text.lines().any(|l| l.trim_start().starts_with(['R', 'r'])) => {
                "R+C extraction of the layout (Magic; wire resistance networks, wire and coupling capacitance)"
            }
            Source::Extracted(_) => "C-only extraction of the layout (Magic; wire and coupling capacitance, coupling under 0.1 fF lumped to ground; no wire resistance)",
        }
    }
}

/// Characterize one corner (four ngspice runs in parallel, then the
/// back-to-back run at the minimum period beside the slower two). `area_um2`
/// comes from the macro's layout; `None` when there is none.
pub fn characterize(
    build: &std::path::Path,
    cfg: &tiler::Config,
    source: Source,
    corner: &LibCorner,
    f: &Form,
    area_um2: Option<f64>,
) -> Result<Characterization, String> {
    let c = SimCorner::from_lib(corner);
    let tag = corner.suffix();
    let windows = scout(build, &source.build(cfg)?, &c, f, &tag)?;
    type Builder = fn(&Macro, &SimCorner, &Form, &Windows) -> Result<Deck, String>;
    let parts: [(&str, Builder); 4] = [("delay", deck_delay), ("read", deck_read), ("write", deck_write), ("period", deck_period)];
    type Joined = Result<ngspice::Run, String>;
    let join = |h: std::thread::ScopedJoinHandle<'_, Joined>| h.join().unwrap_or_else(|_| Err("panicked".into()));
    let (runs, confirmed): (Vec<Joined>, Result<ConfirmedPeriod, String>) = std::thread::scope(|s| {
        let mut hs: Vec<_> = parts
            .iter()
            .map(|(what, build_deck)| {
                let c = &c;
                let tag = &tag;
                s.spawn(move || {
                    let t = std::time::Instant::now();
                    let m = source.build(cfg)?;
                    let d = build_deck(&m, c, f, &windows)?;
                    let r = d.run(build, &format!("macro/{}/liberty_{tag}_{what}", m.interface.name), &m.library);
                    eprintln!("liberty: {tag} {what} done in {:.0} s", t.elapsed().as_secs_f64());
                    r
                })
            })
            .collect();
        // The back-to-back run needs the delay and the clock phases only:
        // it runs while the read and write constraints are still bisecting.
        let period = join(hs.pop().expect("period"));
        let delay = join(hs.remove(0));
        let confirmed = match (&delay, &period) {
            (Ok(d), Ok(p)) => {
                let t = std::time::Instant::now();
                let r = source.build(cfg).and_then(|m| confirm_period(build, &m, &c, f, back_to_back_timing(d, p, &tag)?, &tag));
                eprintln!("liberty: {tag} back-to-back done in {:.0} s", t.elapsed().as_secs_f64());
                r
            }
            _ => Err("not run (delay or period failed)".into()),
        };
        let mut runs = vec![delay];
        runs.extend(hs.into_iter().map(join));
        runs.push(period);
        (runs, confirmed)
    });
    let mut rs = vec![];
    for (r, (what, _)) in runs.into_iter().zip(parts) {
        rs.push(r.map_err(|e| format!("liberty {tag} {what}: {e}"))?);
    }
    let confirmed = confirmed.map_err(|e| format!("liberty {tag} minimum period: {e}"))?;
    let (delay, read, write, period) = (&rs[0], &rs[1], &rs[2], &rs[3]);
    let g = |r: &ngspice::Run, k: &str| r.get(k).map_err(|e| e.to_string());
    let ns = |r: &ngspice::Run, k: &str| g(r, k).map(|v| v * 1e9);
    let bound = |r: &ngspice::Run, k: &str| bisected(r, k, &tag);
    let table = |q: &str| -> Result<Table2, String> {
        let mut values = vec![];
        for i in 0..f.slews_ns.len() {
            let mut row = vec![];
            for j in 0..f.loads_pf.len() {
                row.push(ns(delay, &format!("{q}_{i}_{j}"))?);
            }
            values.push(row);
        }
        Ok(Table2 { values })
    };
    let con = |r: &ngspice::Run, pin: &str| -> Result<Constraint, String> {
        let mut c = Constraint { setup: vec![], hold: vec![] };
        for i in 0..f.slews_ns.len() {
            c.setup.push(bound(r, &format!("setup_{pin}_{i}"))?);
            c.hold.push(bound(r, &format!("hold_{pin}_{i}"))?);
        }
        Ok(c)
    };
    let (high, low) = clock_phases(period, &tag)?;
    if g(delay, "leak_settled")? != 1.0 {
        return Err(format!(
            "liberty {tag}: leakage still moving {:.1} % over the last tenth of a {LEAK_LAST_NS} ns run (limit {:.0} %; see {})",
            100.0 * g(delay, "leak_drift")?,
            100.0 * LEAK_DRIFT,
            delay.dir.display()
        ));
    }
    let leak_end = g(delay, "leak_end_ns")?;
    let pf = |k: &str| g(delay, k).map(|v| v * 1e12);
    let ch = Characterization {
        corner: corner.clone(),
        slews_ns: f.slews_ns.clone(),
        loads_pf: f.loads_pf.clone(),
        clk_to_dout_rise: table("dr")?,
        clk_to_dout_fall: table("df")?,
        dout_rise_transition: table("sr")?,
        dout_fall_transition: table("sf")?,
        addr: con(read, "addr")?,
        din: con(write, "din")?,
        ce: con(read, "ce")?,
        we: con(write, "we")?,
        cap_clk_pf: pf("cap_clk")?,
        cap_addr_pf: pf("cap_addr")?,
        cap_din_pf: pf("cap_din")?,
        cap_ce_pf: pf("cap_ce")?,
        cap_we_pf: pf("cap_we")?,
        min_period_ns: confirmed.period_ns,
        min_pulse_high_ns: high,
        min_pulse_low_ns: low,
        leakage_nw: g(delay, "leak")? * 1e9,
        leakage_window_ns: (0.9 * leak_end, leak_end),
        leakage_drift: g(delay, "leak_drift")?,
        area_um2,
        netlist: source.describe().into(),
        clock_high_window_ns: windows.high,
    };
    ch.check_monotonic()?;
    Ok(ch)
}

/// Every standard corner in parallel (ngspice::run bounds the processes by
/// JOBS); returns (corner, what was measured, Liberty text).
/// `only` names a subset by suffix (`tt_025C_1v80`, ...); empty means all.
/// `area_um2`: the macro's layout area, `None` (written as 0) when there is no layout.
pub fn characterize_all(
    build: &std::path::Path,
    m: &Macro,
    source: Source,
    f: &Form,
    only: &[String],
    area_um2: Option<f64>,
) -> Result<Vec<(LibCorner, Characterization, String)>, String> {
    let all = LibCorner::standard();
    for o in only {
        if !all.iter().any(|c| &c.suffix() == o) {
            let known: Vec<String> = all.iter().map(|c| c.suffix()).collect();
            return Err(format!("corner: unknown Liberty corner '{o}'; known: {}", known.join(", ")));
        }
    }
    let corners: Vec<LibCorner> = all.into_iter().filter(|c| only.is_empty() || only.contains(&c.suffix())).collect();
    let n = corners.len();
    let cfg = &m.config;
    let results: Vec<Result<Characterization, String>> = std::thread::scope(|s| {
        let hs: Vec<_> = corners
            .iter()
            .enumerate()
            .map(|(i, c)| {
                eprintln!("liberty: {} corner {} of {n}: {} ({} slews x {} loads)", m.interface.name, i + 1, c.suffix(), f.slews_ns.len(), f.loads_pf.len());
                s.spawn(move || characterize(build, cfg, source, c, f, area_um2))
            })
            .collect();
        hs.into_iter().map(|h| h.join().unwrap_or_else(|_| Err("panicked".into()))).collect()
    });
    let mut out = vec![];
    for (c, r) in corners.into_iter().zip(results) {
        let ch = r?;
        eprintln!("liberty: {} {}", c.suffix(), summary(&ch));
        let text = views::liberty::write(&m.interface, &ch);
        out.push((c, ch, text));
    }
    Ok(out)
}

/// One line of the headline figures.
pub fn summary(ch: &Characterization) -> String {
    format!(
        "clk->dout rise {:.3} fall {:.3} ns; setup addr {:.3} din {:.3} ce {:.3} we {:.3} ns; hold addr {:.3} din {:.3} ce {:.3} we {:.3} ns; \
         min period {:.3} ns (high {:.3}, low {:.3}); leakage {:.2} nW; cap clk {:.4} addr {:.4} din {:.4} pF",
        ch.clk_to_dout_rise.values[0][0],
        ch.clk_to_dout_fall.values[0][0],
        ch.addr.setup[0],
        ch.din.setup[0],
        ch.ce.setup[0],
        ch.we.setup[0],
        ch.addr.hold[0],
        ch.din.hold[0],
        ch.ce.hold[0],
        ch.we.hold[0],
        ch.min_period_ns,
        ch.min_pulse_high_ns,
        ch.min_pulse_low_ns,
        ch.leakage_nw,
        ch.cap_clk_pf,
        ch.cap_addr_pf,
        ch.cap_din_pf
    )
}

#[cfg(test)]
mod tests {
    use super::*;

    fn macro_8x8() -> Macro {
        Macro::new(&tiler::Config::new(8, 8, 2, None).unwrap()).unwrap()
    }

    #[test]
    fn leakage_starts_from_the_operating_point_of_the_held_state() {
        let m = macro_8x8();
        let c = SimCorner::from_lib(&LibCorner::standard()[1]);
        let d = deck_delay(&m, &c, &Form::short(), &Windows::from_nominal(1.0, 1.0)).unwrap();
        let nodeset = d.bench.iter().filter(|l| l.starts_with(".nodeset")).cloned().collect::<Vec<_>>().join(" ");
        for r in Macro::registers(&m.interface) {
            assert!(nodeset.contains(&format!("v({DUT_PREFIX}x{}.sn)={}", r.inst, c.vdd)), "{} not held: {nodeset}", r.inst);
        }
        // The leakage run is the one transient not from `uic`, and no clock
        // pulse may come between the last reset and it.
        let leak = d.control.iter().position(|l| l.starts_with("tran") && !l.ends_with("uic")).expect("the leakage run");
        let clock = d.control[..leak].iter().rposition(|l| l.starts_with("alter @vclk")).expect("a clock reset");
        assert!(d.control[clock].starts_with("alter @vclk[pulse] = [ 0 0 "), "{}", d.control[clock]);
    }

    #[test]
    fn the_comment_names_the_extraction_by_what_it_holds() {
        let c_only = ".subckt m a b\nC0 a vss 1f\n.ends\n";
        let rc = ".subckt m a b\nC0 a vss 1f\nR0 a a.n1 12.5\n.ends\n";
        assert!(Source::Extracted(c_only).describe().starts_with("C-only extraction"));
        assert!(Source::Extracted(rc).describe().starts_with("R+C extraction"));
        assert!(Source::Schematic.describe().starts_with("schematic"));
    }

    #[test]
    fn back_to_back_reads_follow_opposite_writes_in_the_same_columns() {
        let m = macro_8x8();
        let p = Plan::new(&m).unwrap();
        let ops = back_to_back_ops(&m, &p);
        let (_, reads) = back_to_back_expected(&m, &ops);
        let mask = (1u64 << m.interface.word_bits) - 1;
        let mut after_opposite_write = 0;
        let mut back_to_back_flips = 0;
        for &(i, want) in &reads {
            let prev = ops[i - 1];
            let same_way = prev.addr as usize % m.config.mux == ops[i].addr as usize % m.config.mux;
            if prev.ce && prev.we && prev.addr != ops[i].addr && same_way && prev.din == !want & mask {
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
    fn windows_grow_with_the_slower_of_read_and_write_and_keep_the_resolution() {
        // Every schematic corner keeps the 4 ns window.
        let w = Windows::from_nominal(1.789, 1.2);
        assert_eq!(w.high, HIGH_MIN);
        assert_eq!((w.setup_hold(), w.low_max(), w.steps(6)), (SETUP_HOLD_NS, LOW_MAX_NS, 6));
        // Post-layout ss -40 C, 16x16: 1.5 x 6.245 ns, rounded up to 0.5 ns.
        let w = Windows::from_nominal(6.245, 4.056);
        assert_eq!(w.high, 9.5);
        assert!(w.setup_hold().1 > 2.0 && w.low_max() > 7.0);
        // A range 2.4x wider takes two more halvings.
        assert_eq!(w.steps(6), 8);
        assert_eq!(Windows::from_nominal(1.0, 3.1).high, 5.0);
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
