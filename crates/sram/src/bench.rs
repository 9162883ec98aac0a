//! Transistor-level benches of the macro: pin stimulus cycle by cycle,
//! the deck (macro netlist, sources, loads, initial state) and dout sampling.
//!
//! Cycle `i` spans `[i*T, (i+1)*T)`: the clock is low for the first half and
//! rises at `i*T + T/2`; inputs change at `i*T` (half a period of setup and
//! hold); `dout` is sampled a quarter period after the falling edge.

use crate::{bus, Macro, ARRAY};
use benches::Deck;
use views::interface as pins;

/// A simulation corner: library section, temperature, supply.
#[derive(Clone, Debug, PartialEq)]
pub struct SimCorner {
    pub section: String,
    pub temp_c: f64,
    pub vdd: f64,
}

impl SimCorner {
    pub fn from_lib(c: &views::liberty::LibCorner) -> SimCorner {
        SimCorner { section: c.process.clone(), temp_c: c.temp_c, vdd: c.vdd }
    }
    /// `tt`, `ss:-40:1.62`, ...
    pub fn parse(s: &str) -> Result<SimCorner, String> {
        let c = tech::Corner::parse("corner", s)?;
        Ok(SimCorner { section: c.process.section().into(), temp_c: c.temp_c, vdd: c.vdd })
    }
    pub fn label(&self) -> String {
        format!("{}_{}C_{}V", self.section, self.temp_c, self.vdd)
    }
}

/// One input level per cycle for one pin.
#[derive(Clone, Debug)]
pub struct Wave {
    pub pin: String,
    pub levels: Vec<bool>,
}

/// A PWL source text for `levels` changing at the cycle starts (+`shift_ps`) with `slew_ps` edges.
pub fn pwl(levels: &[bool], period_ps: i64, shift_ps: i64, slew_ps: i64, vdd: f64) -> String {
    let v = |b: bool| if b { vdd } else { 0.0 };
    let mut pts = vec![format!("0 {}", v(levels[0]))];
    for i in 1..levels.len() {
        if levels[i] != levels[i - 1] {
            let t = i as i64 * period_ps + shift_ps;
            pts.push(format!("{}p {}", t, v(levels[i - 1])));
            pts.push(format!("{}p {}", t + slew_ps, v(levels[i])));
        }
    }
    format!("PWL({})", pts.join(" "))
}

/// The deck's circuit: the macro's subcircuits and one instance `xdut` on
/// top-level nets named as its pins.
pub fn circuit(m: &Macro) -> netlist::Netlist {
    let mut n = m.netlist.clone();
    n.top.push(netlist::Instance {
        name: "dut".into(),
        device: netlist::Device::Cell(m.interface.name.clone()),
        conns: Macro::ports(&m.interface),
    });
    n
}

/// How the deck names a node inside the dut: the instance is `dut` ([`circuit`]).
pub const DUT_PREFIX: &str = "xdut.";

/// Hierarchical node of bitcell (r, c) storage node `q` or `qb`.
pub fn cell_node(r: usize, c: usize, side: &str) -> String {
    format!("{DUT_PREFIX}x{ARRAY}.x{}.{side}", tiler::nets::bit_instance(r, c))
}

/// The deck's nodes of the dut's node `hier` (`xdut.<net>`): the node
/// itself, or every node an R+C extraction split the net into.
fn nodes(m: &Macro, hier: &str) -> Vec<String> {
    let split = hier.strip_prefix(DUT_PREFIX).and_then(|net| m.split_nets.get(&net.to_ascii_lowercase()));
    match split {
        Some(nodes) => nodes.iter().map(|n| format!("{DUT_PREFIX}{n}")).collect(),
        None => vec![hier.to_string()],
    }
}

/// The node to probe `hier` at: itself, or one node of its split net (they
/// are joined by wire resistance only).
pub fn probe(m: &Macro, hier: &str) -> String {
    nodes(m, hier).swap_remove(0)
}

/// `.ic` or `.nodeset` (`card`) lines setting each node, every node of a
/// split net alike (under `uic` a node left out would start at 0 V and
/// share its charge with the rest), eight to a line.
pub fn preset(m: &Macro, card: &str, values: &[(String, f64)]) -> Vec<String> {
    let set: Vec<String> = values.iter().flat_map(|(hier, v)| nodes(m, hier).into_iter().map(move |n| format!("v({n})={v}"))).collect();
    set.chunks(8).map(|c| format!("{card} {}", c.join(" "))).collect()
}

/// `.ic` lines storing `word_bit(word, bit)` in every cell (word = row*mux + way).
pub fn initial_state(m: &Macro, vdd: f64, value: impl Fn(usize, usize) -> bool) -> Vec<String> {
    let cfg = &m.config;
    let mut ic = vec![];
    for r in 0..cfg.rows {
        for g in 0..cfg.groups() {
            for s in 0..cfg.mux {
                let one = value(r * cfg.mux + s, g);
                let c = cfg.column(g, s);
                let (q, qb) = if one { (vdd, 0.0) } else { (0.0, vdd) };
                ic.push((cell_node(r, c, "q"), q));
                ic.push((cell_node(r, c, "qb"), qb));
            }
        }
    }
    preset(m, ".ic", &ic)
}

/// Supply sources and clock for `cycles` cycles.
pub fn supplies_and_clock(vdd: f64, period_ps: i64, cycles: usize, slew_ps: i64) -> Vec<String> {
    let half = period_ps / 2;
    vec![
        format!("Vvdd {} 0 {vdd}", pins::VDD),
        format!("Vvss {} 0 0", pins::VSS),
        format!(
            "Vclk {} 0 PULSE(0 {vdd} {}p {slew_ps}p {slew_ps}p {}p {period_ps}p {})",
            pins::CLK,
            half - slew_ps / 2,
            half - slew_ps,
            cycles
        ),
    ]
}

/// Per-cycle pin levels from operations: (ce, we, addr, din).
pub fn waves(m: &Macro, ops: &[crate::vectors::Op]) -> Vec<Wave> {
    let a = m.interface.addr_bits();
    let w = m.interface.word_bits;
    let mut out = vec![
        Wave { pin: pins::CE.into(), levels: ops.iter().map(|o| o.ce).collect() },
        Wave { pin: pins::WE.into(), levels: ops.iter().map(|o| o.we).collect() },
    ];
    for i in 0..a {
        out.push(Wave { pin: bus(pins::ADDR, i), levels: ops.iter().map(|o| o.addr >> i & 1 == 1).collect() });
    }
    for j in 0..w {
        out.push(Wave { pin: bus(pins::DIN, j), levels: ops.iter().map(|o| o.din >> j & 1 == 1).collect() });
    }
    out
}

/// A deck running `ops` at `period_ps`, printing `RESULT dout_<cycle>_<bit>`
/// (volts at the sample time) for every cycle.
/// When the vector bench samples a cycle's dout, in ps after that cycle's
/// rising edge (mid-cycle): a quarter period after the falling edge.
pub fn dout_sample_after_edge_ps(period_ps: i64) -> i64 {
    period_ps * 5 / 4 - period_ps / 2
}

pub fn vector_deck(m: &Macro, corner: &SimCorner, ops: &[crate::vectors::Op], period_ps: i64, load_ff: f64) -> Deck {
    let mut d = Deck::new(&format!("{} vectors at {}", m.interface.name, corner.label()), &corner.section, corner.temp_c);
    d.circuit = circuit(m);
    d.bench.push(benches::deck::KLU.into());
    let slew = 50;
    d.bench.extend(supplies_and_clock(corner.vdd, period_ps, ops.len(), slew));
    for wv in waves(m, ops) {
        let src = pwl(&wv.levels, period_ps, 0, slew, corner.vdd);
        d.bench.push(format!("V{} {} 0 {src}", wv.pin.replace(['[', ']'], "_"), wv.pin));
    }
    for j in 0..m.interface.word_bits {
        d.bench.push(format!("Cload{j} {} 0 {load_ff}f", bus(pins::DOUT, j)));
    }
    d.bench.extend(initial_state(m, corner.vdd, |_, _| false));
    // A lone read-path cell with dl swept (dlb high, no precharge, latch
    // disabled): the trip point of its sense inverter.
    let ro = cells::read_out::ReadOut::default();
    d.bench.push(format!("Xtrip trip_dl {vdd} {vdd} {vss} trip_dout {vdd} {vss} {}", cells::Cell::name(&ro), vdd = pins::VDD, vss = pins::VSS));
    let stop = ops.len() as i64 * period_ps;
    // A ramp over the whole run is quasi-static for the inverter (a DC sweep
    // of the full deck would re-solve every bitcell at each point).
    d.bench.push(format!("Vtrip trip_dl 0 PWL(0 0 {stop}p {})", corner.vdd));
    d.bench.push("Ctrip trip_dout 0 1f".into());
    d.control.push(format!("tran 10p {stop}p 0 100p"));
    // Data-line minima over each read's clock-high phase.
    for (i, o) in ops.iter().enumerate() {
        if !(o.ce && !o.we) {
            continue;
        }
        let (from, to) = (i as i64 * period_ps + period_ps / 2, (i + 1) as i64 * period_ps);
        for j in 0..m.interface.word_bits {
            for (side, net) in [("dl", tiler::nets::dl(j)), ("dlb", tiler::nets::dlb(j))] {
                let k = format!("{side}min_{i}_{j}");
                d.control.push(format!("meas tran {k} min v({}) from={from}p to={to}p", probe(m, &format!("{DUT_PREFIX}{net}"))));
                d.control.push(format!("echo RESULT {k} $&{k}"));
            }
        }
    }
    for i in 0..ops.len() {
        let t = i as i64 * period_ps + period_ps / 2 + dout_sample_after_edge_ps(period_ps);
        let t = t.min(stop - 10);
        for j in 0..m.interface.word_bits {
            d.control.push(format!("meas tran dout_{i}_{j} find v({}) at={t}p", bus(pins::DOUT, j)));
            d.control.push(format!("echo RESULT dout_{i}_{j} $&dout_{i}_{j}"));
        }
    }
    d.control.push(format!("meas tran vtrip find v(trip_dl) when v(xtrip.sf)={} fall=1", corner.vdd / 2.0));
    d.control.push("echo RESULT vtrip $&vtrip".into());
    d
}

/// Read-path margin over every read of a vector run: the sense trip point,
/// the lowest level the data line that must stay high reached (it must stay
/// above the trip point) and the highest minimum of the line that must fall
/// (it must go below the trip point).
#[derive(Clone, Debug)]
pub struct ReadMargin {
    pub vtrip: f64,
    pub stay_high_min: f64,
    pub fall_min_worst: f64,
}

impl ReadMargin {
    pub fn hold_margin(&self) -> f64 {
        self.stay_high_min - self.vtrip
    }
    pub fn swing_margin(&self) -> f64 {
        self.vtrip - self.fall_min_worst
    }
}

pub fn read_margin(run: &ngspice::Run, ops: &[crate::vectors::Op], bits: usize) -> Result<Option<ReadMargin>, String> {
    let g = |k: String| run.get(&k).map_err(|e| e.to_string());
    let mut m = ReadMargin { vtrip: g("vtrip".into())?, stay_high_min: f64::INFINITY, fall_min_worst: f64::NEG_INFINITY };
    let mut any = false;
    for (i, o) in ops.iter().enumerate() {
        if !(o.ce && !o.we) {
            continue;
        }
        any = true;
        for j in 0..bits {
            let (a, b) = (g(format!("dlmin_{i}_{j}"))?, g(format!("dlbmin_{i}_{j}"))?);
            m.stay_high_min = m.stay_high_min.min(a.max(b));
            m.fall_min_worst = m.fall_min_worst.max(a.min(b));
        }
    }
    Ok(any.then_some(m))
}

/// Digitize sampled dout voltages: `Some(word)` when every bit is a clean
/// level (below 20 % or above 80 % of the supply), else `None`.
pub fn dout_words(run: &ngspice::Run, cycles: usize, bits: usize, vdd: f64) -> Result<Vec<Option<u64>>, String> {
    let mut out = vec![];
    for i in 0..cycles {
        let mut word = Some(0u64);
        for j in 0..bits {
            let v = run.get(&format!("dout_{i}_{j}")).map_err(|e| e.to_string())?;
            word = match word {
                Some(w) if v > 0.8 * vdd => Some(w | 1 << j),
                Some(w) if v < 0.2 * vdd => Some(w),
                _ => None,
            };
        }
        out.push(word);
    }
    Ok(out)
}

/// Run `ops` at one corner and return the dout word seen after each cycle.
pub fn run_vectors(
    build: &std::path::Path,
    m: &Macro,
    corner: &SimCorner,
    ops: &[crate::vectors::Op],
    period_ps: i64,
) -> Result<(Vec<Option<u64>>, Option<ReadMargin>), String> {
    let d = vector_deck(m, corner, ops, period_ps, 10.0);
    let tag = m.fault.map_or(String::new(), |f| format!("_{f:?}"));
    let run = d.run(build, &format!("macro/{}/vectors_{}{tag}", m.interface.name, corner.label()), &m.library)?;
    let words = dout_words(&run, ops.len(), m.interface.word_bits, corner.vdd)?;
    Ok((words, read_margin(&run, ops, m.interface.word_bits)?))
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn a_split_net_is_preset_on_every_node_and_probed_on_one() {
        let mut m = Macro::new(&tiler::Config::new(8, 8, 1, None).unwrap()).unwrap();
        let q = cell_node(0, 0, "q");
        let plain = cell_node(0, 1, "q");
        let net = q.strip_prefix(DUT_PREFIX).unwrap().to_string();
        m.split_nets.insert(net.clone(), vec![format!("{net}.n0"), format!("{net}.t0"), format!("{net}.t1")]);
        let lines = preset(&m, ".ic", &[(q.clone(), 1.8), (plain.clone(), 0.0)]);
        assert_eq!(lines, vec![format!(".ic v({q}.n0)=1.8 v({q}.t0)=1.8 v({q}.t1)=1.8 v({plain})=0")]);
        assert_eq!(probe(&m, &q), format!("{q}.n0"));
        assert_eq!(probe(&m, &plain), plain);
    }
}
