//! Liberty characterization of the compiled macro by ngspice, per corner.
//!
//! Every figure is measured on the macro's transistor netlist; nothing is
//! estimated. Per corner, four ngspice processes run side by side (the model
//! library loads once in each; every sweep and bisection loops inside it):
//!
//! - `delay`: clk->dout rise/fall delay and dout 20-80 % transition over clock
//!   slew x dout load (a read of a 1-word then a 0-word), input pin
//!   capacitances (charge drawn from each pin's source over a full swing),
//!   leakage (supply current x VDD, clock low, chip disabled, from a transient).
//! - `read`: setup and hold of `addr` and `ce`, bisected per pin slew; pass =
//!   dout reaches 50 % within 110 % of the nominal clk->dout (10 % push-out).
//! - `write`: setup and hold of `din` and `we`; pass = the addressed cell has
//!   flipped within 110 % of its nominal write time.
//! - `period`: minimum clock high (a read and a write must both complete),
//!   minimum clock low (precharge after a full-swing write, then a read of
//!   the opposite data must be right and disturb nothing); the minimum period
//!   is their sum.
//!
//! Memory is preset by `.ic`: a word holds all ones when its address has odd
//! parity, else all zeros, so flipping one address bit flips the data read.
//! The dout latches start at 0.

use crate::bench::{cell_node, circuit, SimCorner};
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
    /// CI form: 2 x 2 tables.
    pub fn short() -> Form {
        Form { slews_ns: vec![0.05, 0.4], loads_pf: vec![0.005, 0.05], steps: 6 }
    }
    pub fn full() -> Form {
        Form { slews_ns: vec![0.02, 0.08, 0.25, 0.6], loads_pf: vec![0.002, 0.01, 0.04, 0.1], steps: 8 }
    }
}

/// Clock rising edge of the first characterized cycle, and clock high time, ns.
const TE: f64 = 3.0;
const HIGH: f64 = 4.0;
/// Bisection range of setup and hold, ns (a failing upper bound is an error).
const SETUP_HOLD_NS: (f64, f64) = (-0.6, 1.0);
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
    /// Node `q` of bit 0 of word a1 and of word a1|1<<next (all zeros).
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
            cell_node(row, m.config.column(0, way), "q")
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
    let mut d = Deck::new(&format!("{} liberty {what} at {}", m.interface.name, c.label()), &c.section, c.temp_c);
    d.circuit = circuit(m);
    d.bench.push(format!("Vvdd {} 0 {}", pins::VDD, c.vdd));
    d.bench.push(format!("Vvss {} 0 0", pins::VSS));
    for p in input_pins(m) {
        d.bench.push(format!("{} {p} 0 PULSE(0 0 0 0.1n 0.1n 100n 1000n)", src(&p)));
    }
    for j in 0..m.interface.word_bits {
        d.bench.push(format!("cload{j} {} 0 {load_pf}p", bus(pins::DOUT, j)));
    }
    d.bench.extend(crate::bench::initial_state(m, c.vdd, |w, _| word_is_ones(w)));
    let latches: Vec<String> = (0..m.interface.word_bits)
        .map(|j| format!("v(xdut.xrd{j}.q)=0 v(xdut.xrd{j}.qb)={}", c.vdd))
        .collect();
    for ch in latches.chunks(8) {
        d.bench.push(format!(".ic {}", ch.join(" ")));
    }
    // Vectors made after an analysis live in its plot and vanish with the
    // next one; declared first, they live in the const plot for the whole run.
    for v in ["dnom", "wnom", "dl", "lo", "hi", "x", "tdx", "it", "per", "mid0", "mid1", "tstop", "tchk", "chk", "tend"] {
        d.control.push(format!("let {v} = 0"));
    }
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

fn tran(stop_ns: &str) -> String {
    format!("tran 5p {stop_ns} 0 40p")
}

/// Measure the nominal read (clk->dout 50 %) and write (clk->cell 50 %) times
/// at the first slew and load; leaves `dnom` and `wnom` (s) defined.
fn nominal(m: &Macro, c: &SimCorner, p: &Plan, f: &Form) -> Vec<String> {
    let vdd = c.vdd;
    let h = vdd / 2.0;
    // The read changes the address (word 0 -> a1) well before the edge, as
    // the setup and hold tests do, so the registers and decoder switch at the edge.
    let mut l = reset_sources(m, vdd, &levels_for(0, true, false, false));
    l.push(pulse_alter(&bus(pins::ADDR, p.top), 0.0, vdd, &format!("{}n", TE - 2.5), 0.1, 100.0));
    l.push(clock(vdd, f.slews_ns[0], &format!("{HIGH}n"), "1000n"));
    l.push(tran(&format!("{}n", TE + HIGH)));
    l.push(format!("meas tran tdn when v({})={h} rise=1", bus(pins::DOUT, 0)));
    l.push(format!("let dnom = tdn - {TE}n"));
    l.extend(reset_sources(m, vdd, &levels_for(p.a1, true, true, false)));
    l.push(clock(vdd, f.slews_ns[0], &format!("{HIGH}n"), "1000n"));
    l.push(tran(&format!("{}n", TE + HIGH)));
    l.push(format!("meas tran twn when v({})={h} fall=1", p.q_a1));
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
    let mut l = vec![];
    for (i, &s) in f.slews_ns.iter().enumerate() {
        let r = ramp(s);
        let mut setup = reset_sources(m, vdd, base);
        setup.push(clock(vdd, f.slews_ns[0], &format!("{HIGH}n"), "1000n"));
        // Setup: the pin arrives (bad -> good) x ns before the edge.
        let mut su = setup.clone();
        su.push(pulse_alter(pin, b, g, "$&tdx", r, 100.0));
        l.extend(bisect(
            &format!("setup_{name}_{i}"),
            SETUP_HOLD_NS.0,
            SETUP_HOLD_NS.1,
            f.steps,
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
            SETUP_HOLD_NS.0,
            SETUP_HOLD_NS.1,
            f.steps,
            &format!("{TE}n + x*1n - {}n", r / 2.0),
            &ho,
            probe,
            deadline,
            cond,
        ));
    }
    l
}

fn deck_read(m: &Macro, c: &SimCorner, f: &Form) -> Result<Deck, String> {
    let p = Plan::new(m)?;
    let mut d = base_deck(m, c, "read constraints", f.loads_pf[0]);
    d.control.extend(nominal(m, c, &p, f));
    d.control.push(format!("let dl = {TE}n + 1.1*dnom"));
    let dout0 = format!("v({})", bus(pins::DOUT, 0));
    let over = format!("> {}", c.vdd / 2.0);
    // addr: the top bit selects the word of ones (a1) over word 0.
    let top = bus(pins::ADDR, p.top);
    d.control.extend(constraint_tests(m, c, f, "addr", &top, &levels_for(0, true, false, false), true, &dout0, "$&dl", &over));
    // ce: a read of a1 happens only when ce is captured high.
    d.control.extend(constraint_tests(m, c, f, "ce", pins::CE, &levels_for(p.a1, false, false, false), true, &dout0, "$&dl", &over));
    Ok(d)
}

fn deck_write(m: &Macro, c: &SimCorner, f: &Form) -> Result<Deck, String> {
    let p = Plan::new(m)?;
    let mut d = base_deck(m, c, "write constraints", f.loads_pf[0]);
    d.control.extend(nominal(m, c, &p, f));
    d.control.push(format!("let dl = {TE}n + 1.1*wnom"));
    let q = format!("v({})", p.q_a1);
    let under = format!("< {}", c.vdd / 2.0);
    // din[0]: writing 0 over the stored 1 of word a1.
    d.control.extend(constraint_tests(m, c, f, "din", &bus(pins::DIN, 0), &levels_for(p.a1, true, true, true), false, &q, "$&dl", &under));
    // we: the write of 0 happens only when we is captured high.
    d.control.extend(constraint_tests(m, c, f, "we", pins::WE, &levels_for(p.a1, true, false, false), true, &q, "$&dl", &under));
    Ok(d)
}

fn deck_period(m: &Macro, c: &SimCorner, f: &Form) -> Result<Deck, String> {
    let p = Plan::new(m)?;
    let vdd = c.vdd;
    let h = vdd / 2.0;
    let mut d = base_deck(m, c, "period", f.loads_pf[0]);
    let settle = format!("{}n", TE + HIGH + 2.0);
    // Minimum high, read: a1's ones must reach dout.
    let mut s = reset_sources(m, vdd, &levels_for(p.a1, true, false, false));
    s.push(format!("alter @vclk[pulse] = [ 0 {vdd} {}n {r}n {r}n $&tdx 1000n ]", TE - ramp(f.slews_ns[0]) / 2.0, r = ramp(f.slews_ns[0])));
    d.control.extend(bisect("high_read", 0.05, HIGH, f.steps + 1, "x*1n", &s, &format!("v({})", bus(pins::DOUT, 0)), &settle, &format!("> {h}")));
    // Minimum high, write: 0 over a1's stored 1.
    let mut s = reset_sources(m, vdd, &levels_for(p.a1, true, true, false));
    s.push(format!("alter @vclk[pulse] = [ 0 {vdd} {}n {r}n {r}n $&tdx 1000n ]", TE - ramp(f.slews_ns[0]) / 2.0, r = ramp(f.slews_ns[0])));
    d.control.extend(bisect("high_write", 0.05, HIGH, f.steps + 1, "x*1n", &s, &format!("v({})", p.q_a1), &settle, &format!("< {h}")));
    // Minimum low: cycle 0 reads a1 (ones), cycle 1 writes ones into word 0
    // (full swing on br), cycle 2 reads a2 = a1|next (zeros, same column)
    // after a low phase of x ns; dout must fall and a2 must stay 0.
    let r = ramp(f.slews_ns[0]);
    let mut s = vec![
        format!("let per = ({HIGH} + x)*1n"),
        format!("let mid0 = {TE}n + {HIGH}n + x*0.5n"),
        "let mid1 = mid0 + per".into(),
        format!("let tstop = {TE}n + 2*per + {HIGH}n - 0.1n"),
        "let tchk = tstop - 0.05n".into(),
    ];
    s.extend(reset_sources(m, vdd, &levels_for(p.a1, true, false, true)));
    s.push(format!("alter @vclk[pulse] = [ 0 {vdd} {}n {r}n {r}n {}n $&per ]", TE - r / 2.0, HIGH - r));
    s.push(format!("alter @{}[pulse] = [ {vdd} 0 $&mid0 0.05n 0.05n $&per 1000n ]", src(&bus(pins::ADDR, p.top))));
    s.push(format!("alter @{}[pulse] = [ 0 {vdd} $&mid0 0.05n 0.05n $&per 1000n ]", src(pins::WE)));
    s.push(pulse_alter(&bus(pins::ADDR, p.next), 0.0, vdd, "$&mid1", 0.05, 100.0));
    let probe = format!("v({}) + v({})", bus(pins::DOUT, 0), p.q_a2);
    d.control.extend(bisect("low", 0.05, 3.0, f.steps, "0", &s, &probe, "$&tchk", &format!("< {h}")));
    Ok(d)
}

fn deck_delay(m: &Macro, c: &SimCorner, f: &Form) -> Result<Deck, String> {
    let p = Plan::new(m)?;
    let vdd = c.vdd;
    let mut d = base_deck(m, c, "delay", f.loads_pf[0]);
    let (lo, mid, hi) = (0.2 * vdd, 0.5 * vdd, 0.8 * vdd);
    let dout = format!("v({})", bus(pins::DOUT, 0));
    let per = 2.0 * HIGH;
    for (i, &s) in f.slews_ns.iter().enumerate() {
        for (j, &load) in f.loads_pf.iter().enumerate() {
            // Cycle 0 reads a1 (dout rises), cycle 1 reads word 0 (dout falls).
            d.control.extend(reset_sources(m, vdd, &levels_for(p.a1, true, false, false)));
            let r = ramp(s);
            d.control.push(format!("alter @vclk[pulse] = [ 0 {vdd} {}n {r}n {r}n {}n {per}n ]", TE - r / 2.0, HIGH - r));
            d.control.push(pulse_alter(&bus(pins::ADDR, p.top), vdd, 0.0, &format!("{}n", TE + HIGH + 1.0), 0.05, 100.0));
            for k in 0..m.interface.word_bits {
                d.control.push(format!("alter cload{k} = {load}p"));
            }
            d.control.push(tran(&format!("{}n", TE + per + HIGH)));
            let k = format!("{i}_{j}");
            d.control.push(format!("meas tran dr_{k} trig v(clk) val={mid} rise=1 targ {dout} val={mid} rise=1"));
            d.control.push(format!("meas tran df_{k} trig v(clk) val={mid} rise=2 targ {dout} val={mid} fall=1"));
            d.control.push(format!("meas tran sr_{k} trig {dout} val={lo} rise=1 targ {dout} val={hi} rise=1"));
            d.control.push(format!("meas tran sf_{k} trig {dout} val={hi} fall=1 targ {dout} val={lo} fall=1"));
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
    // Leakage: chip disabled, one clock pulse so every register holds a
    // driven state, then the supply current averaged with the clock low. (A
    // bare operating point would leave the preset cells at their metastable
    // point, drawing crowbar current.)
    d.control.extend(reset_sources(m, vdd, &levels_for(0, false, false, false)));
    d.control.push(format!("alter @vclk[pulse] = [ 0 {vdd} 1n 0.1n 0.1n 1n 1000n ]"));
    // Settled by 9 ns at every corner (ss -40 C still draws 4x its leakage at 4 ns).
    d.control.push(tran("10n"));
    d.control.push("meas tran ileak avg i(vvdd) from=9n to=10n".into());
    d.control.push(format!("let leak = abs(ileak)*{vdd}"));
    d.control.push("echo RESULT leak $&leak".into());
    Ok(d)
}

/// Characterize one corner (four ngspice processes in parallel).
pub fn characterize(build: &std::path::Path, cfg: &tiler::Config, corner: &LibCorner, f: &Form) -> Result<Characterization, String> {
    let c = SimCorner::from_lib(corner);
    let tag = corner.suffix();
    type Builder = fn(&Macro, &SimCorner, &Form) -> Result<Deck, String>;
    let parts: [(&str, Builder); 4] = [("delay", deck_delay), ("read", deck_read), ("write", deck_write), ("period", deck_period)];
    let runs: Vec<Result<ngspice::Run, String>> = std::thread::scope(|s| {
        let hs: Vec<_> = parts
            .iter()
            .map(|(what, build_deck)| {
                let c = &c;
                let tag = &tag;
                s.spawn(move || {
                    let t = std::time::Instant::now();
                    let m = Macro::new(cfg)?;
                    let d = build_deck(&m, c, f)?;
                    let r = d.run(build, &format!("macro/{}/liberty_{tag}_{what}", m.interface.name), &m.library);
                    eprintln!("liberty: {tag} {what} done in {:.0} s", t.elapsed().as_secs_f64());
                    r
                })
            })
            .collect();
        hs.into_iter().map(|h| h.join().unwrap_or_else(|_| Err("panicked".into()))).collect()
    });
    let mut rs = vec![];
    for (r, (what, _)) in runs.into_iter().zip(parts) {
        rs.push(r.map_err(|e| format!("liberty {tag} {what}: {e}"))?);
    }
    let (delay, read, write, period) = (&rs[0], &rs[1], &rs[2], &rs[3]);
    let g = |r: &ngspice::Run, k: &str| r.get(k).map_err(|e| e.to_string());
    let ns = |r: &ngspice::Run, k: &str| g(r, k).map(|v| v * 1e9);
    // A bisection whose upper bound failed has no answer.
    let bound = |r: &ngspice::Run, k: &str| -> Result<f64, String> {
        if g(r, &format!("{k}_ok"))? != 1.0 {
            return Err(format!("liberty {tag}: {k} fails even at the bisection's upper bound (see {})", r.dir.display()));
        }
        g(r, k)
    };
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
    let high = bound(period, "high_read")?.max(bound(period, "high_write")?);
    let low = bound(period, "low")?;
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
        min_period_ns: high + low,
        min_pulse_high_ns: high,
        min_pulse_low_ns: low,
        leakage_nw: g(delay, "leak")? * 1e9,
        // No layout of the periphery yet: no area is claimed.
        area_um2: 0.0,
    };
    ch.check_monotonic()?;
    Ok(ch)
}

/// Every standard corner in parallel; returns (corner, Liberty text).
/// `only` names a subset by suffix (`tt_025C_1v80`, ...); empty means all.
pub fn characterize_all(build: &std::path::Path, m: &Macro, f: &Form, only: &[String]) -> Result<Vec<(LibCorner, String)>, String> {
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
                s.spawn(move || characterize(build, cfg, c, f))
            })
            .collect();
        hs.into_iter().map(|h| h.join().unwrap_or_else(|_| Err("panicked".into()))).collect()
    });
    let mut out = vec![];
    for (c, r) in corners.into_iter().zip(results) {
        let ch = r?;
        eprintln!("liberty: {} {}", c.suffix(), summary(&ch));
        out.push((c, views::liberty::write(&m.interface, &ch)));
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
