//! The pattern deck: the array (from the tiler, or an alternate netlist with
//! the same top cell and ports), bench sources that play the schedule, initial
//! conditions on every cell, and the measurements.

use super::schedule::{self as sch, Op};
use super::{Fault, Options};
use crate::Deck;
use tiler::{nets, Config, Floorplan};

/// Bench instance name of the array; hierarchical probes start with `x` + this.
pub const ARRAY: &str = "array";
/// Load on each data line standing for the read path's input (bench only).
const DATA_LINE_LOAD: &str = "5f";

/// Hierarchical node of a bit cell's storage node `q`, as ngspice names it.
pub fn q_node(r: usize, c: usize) -> String {
    format!("x{ARRAY}.x{}.q", nets::bit_instance(r, c))
}
fn qb_node(r: usize, c: usize) -> String {
    format!("x{ARRAY}.x{}.qb", nets::bit_instance(r, c))
}
fn array_node(net: &str) -> String {
    format!("x{ARRAY}.{net}")
}

/// The cell whose stored value the `FlipCell` fault inverts: outside every
/// corner word (a middle row).
pub fn flipped_cell(cfg: &Config) -> (usize, usize) {
    (cfg.rows / 2, 1)
}

pub fn build(opts: &Options, circuit: netlist::Netlist, fp: &Floorplan, ops: &[Op]) -> Deck {
    let cfg = &opts.config;
    let vdd = opts.corner.vdd;
    let mut d = Deck::new(
        &format!("attile-sram pattern test {} at {}", cfg.name(), opts.corner),
        opts.corner.process.section(),
        opts.corner.temp_c,
    );
    d.circuit = circuit;
    d.bench.push(crate::deck::KLU.into());
    let conns = fp.ports.clone();
    d.circuit.top.push(netlist::Instance { name: ARRAY.into(), device: netlist::Device::Cell(cfg.name()), conns });

    // Windows of each control signal, from the schedule.
    let mut wl_win: Vec<Vec<(i64, i64)>> = vec![vec![]; cfg.rows];
    let mut sel_win: Vec<Vec<(i64, i64)>> = vec![vec![]; cfg.mux];
    let mut din_win: Vec<Vec<(i64, i64)>> = vec![vec![]; cfg.groups()];
    let (mut wen_win, mut pch_win, mut bounce_win) = (vec![], vec![], vec![]);
    for (i, op) in ops.iter().enumerate() {
        let t0 = sch::cycle_start(i);
        let w = op.word();
        wl_win[w.row].push((t0 + sch::WL_ON_PS, t0 + sch::WL_OFF_PS));
        sel_win[w.sel].push((t0 + sch::EDGE_PS, t0 + sch::CYCLE_PS - 100));
        pch_win.push((t0 + sch::PRECHARGE_END_PS, t0 + sch::WL_OFF_PS + 100));
        bounce_win.push((t0 + sch::WL_ON_PS, t0 + sch::WL_ON_PS + sch::BOUNCE_PS));
        if let Op::Write(_, data) = op {
            wen_win.push((t0 + sch::WL_ON_PS, t0 + sch::WL_OFF_PS));
            for (g, &b) in data.iter().enumerate() {
                let planted = opts.fault == Some(Fault::WrongWrite) && i == 0 && g == 0;
                if b != planted {
                    din_win[g].push((t0 + sch::EDGE_PS, t0 + sch::CYCLE_PS - 100));
                }
            }
        }
    }
    let e = sch::EDGE_PS;
    let src = |name: String, net: String, w: &[(i64, i64)]| format!("V{name} {net} 0 {}", sch::pwl(w, 0.0, vdd, e));
    for (r, w) in wl_win.iter().enumerate() {
        d.bench.push(src(format!("wlin{r}"), nets::wlin(r), w));
    }
    for (s, w) in sel_win.iter().enumerate() {
        d.bench.push(src(format!("sel{s}"), nets::sel(s), w));
    }
    for (g, w) in din_win.iter().enumerate() {
        d.bench.push(src(format!("din{g}"), nets::din(g), w));
        d.bench.push(format!("Cdl{g} {} 0 {DATA_LINE_LOAD}", nets::dl(g)));
        d.bench.push(format!("Cdlb{g} {} 0 {DATA_LINE_LOAD}", nets::dlb(g)));
    }
    d.bench.push(src("wen".into(), nets::WEN.into(), &wen_win));
    d.bench.push(src("pchb".into(), nets::PCHB.into(), &pch_win));
    // Supplies beside the array: flat, or bouncing during every access.
    let bounce = if opts.bounce { sch::BOUNCE_MV as f64 / 1000.0 } else { 0.0 };
    let be = sch::BOUNCE_EDGE_PS;
    d.bench.push(format!("Vvdd {} 0 {}", nets::VDD, sch::pwl(&bounce_win, vdd, vdd - bounce, be)));
    d.bench.push(format!("Vvss {} 0 {}", nets::VSS, sch::pwl(&bounce_win, 0.0, bounce, be)));

    // Initial state: the background, with one cell inverted by the FlipCell fault.
    let mut ic = vec![];
    for r in 0..cfg.rows {
        for c in 0..cfg.cols {
            let flip = opts.fault == Some(Fault::FlipCell) && (r, c) == flipped_cell(cfg);
            let one = sch::background(r, c) != flip;
            let (q, qb) = if one { (vdd, 0.0) } else { (0.0, vdd) };
            ic.push(format!("v({})={q} v({})={qb}", q_node(r, c), qb_node(r, c)));
        }
    }
    for chunk in ic.chunks(8) {
        d.bench.push(format!(".ic {}", chunk.join(" ")));
    }

    let stop = sch::stop_ps(ops);
    d.control.push(format!("tran 10p {stop}p 0 {}p", opts.max_step_ps));
    for (i, op) in ops.iter().enumerate() {
        if let Op::Read(w, _) = op {
            let t = sch::cycle_start(i) + sch::SENSE_PS;
            for g in 0..cfg.groups() {
                let c = cfg.column(g, w.sel);
                for (side, net) in [("bl", nets::bl(c)), ("br", nets::br(c))] {
                    let key = format!("{side}_{i}_{g}");
                    d.control.push(format!("meas tran {key} find v({}) at={t}p", array_node(&net)));
                    d.control.push(format!("echo RESULT {key} $&{key}"));
                }
            }
        }
    }
    let t_end = stop - 100;
    for r in 0..cfg.rows {
        for c in 0..cfg.cols {
            let q = q_node(r, c);
            d.control.push(format!("let qmax = vecmax(v(\"{q}\"))"));
            d.control.push(format!("let qmin = vecmin(v(\"{q}\"))"));
            d.control.push(format!("meas tran qend find v({q}) at={t_end}p"));
            for k in ["qmax", "qmin", "qend"] {
                d.control.push(format!("echo RESULT {k}_{r}_{c} $&{k}"));
            }
        }
    }
    d
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::pattern::{Options, schedule};

    fn opts(fault: Option<Fault>) -> Options {
        Options {
            config: Config::new(4, 4, 2, None).unwrap(),
            corner: tech::Corner::typical(),
            bounce: true,
            short: false,
            fault,
            netlist: None,
            max_step_ps: 50,
        }
    }

    fn text(o: &Options) -> String {
        let lib = cells::Library::standard();
        let fp = Floorplan::new(&o.config, &lib).unwrap();
        let circuit = netlist::check_text(&tiler::spice(&o.config).unwrap(), &lib).unwrap();
        let ops = schedule::operations(&o.config, o.short);
        let t = build(o, circuit, &fp, &ops).text();
        netlist::check_text(&t, &lib).unwrap();
        t
    }

    #[test]
    fn deck_is_clean_and_probes_every_cell() {
        let t = text(&opts(None));
        for r in 0..4 {
            for c in 0..4 {
                assert!(t.contains(&format!("qend_{r}_{c}")) && t.contains(&q_node(r, c)));
            }
        }
        assert!(t.contains("Vvdd vdd 0 PWL(0 1.8 2600p 1.8 2700p 1.65"), "bounce missing");
    }

    #[test]
    fn faults_change_the_deck() {
        let clean = text(&opts(None));
        for f in [Fault::FlipCell, Fault::WrongWrite] {
            assert_ne!(text(&opts(Some(f))), clean, "{f:?}");
        }
    }
}
