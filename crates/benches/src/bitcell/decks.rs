//! The ngspice decks. One deck per library section: the library loads once
//! and every (temperature, supply) point of that section runs in its
//! `.control` block. Internal storage nodes are reached by ngspice's
//! hierarchical names (`xbfr.q`), so the same benches run on the schematic
//! cell or on an extracted netlist that keeps the node names `q` and `qb`.

use super::hand::{FIT_GATES, FIT_VDS_LIN};
use super::CellSource;
use cells::bitcell::BitcellSizing;
use netlist::spice::mos_line;
use tech::MosModel;

/// A (temperature, supply) point inside one section's deck.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Point {
    pub temp_c: f64,
    pub vdd: f64,
}

/// Supplies for the retention sweep (V), falling; the DRV lies between two of them.
pub const DRV_SUPPLIES: [f64; 9] = [0.6, 0.45, 0.3, 0.2, 0.15, 0.1, 0.08, 0.06, 0.045];
/// Supply droop and ground bounce at the cell (V), from the specification.
pub const BOUNCE_V: f64 = 0.15;
/// Write bench: bitline falls from VDD to 0 between these times (s).
pub const WRITE_RAMP_S: (f64, f64) = (4e-9, 44e-9);
/// Bounce transient: 1 ns plateau starting here (s), 100 ps edges.
pub const BOUNCE_AT_S: f64 = 46e-9;
pub const TRAN_STOP_S: f64 = 50e-9;

/// Sweep step of the forced storage node (V).
pub fn sweep_step(vdd: f64, fine: bool) -> f64 {
    vdd / if fine { 360.0 } else { 120.0 }
}

fn head(title: &str, section: &str, seed: Option<u64>) -> String {
    let mut t = format!("* {title}\n{}\n.temp 27\n", ngspice::lib_line(section));
    if let Some(s) = seed {
        t.push_str(&format!(".option seed={s}\n"));
    }
    t
}

/// Devices of the cell's sizes at the alpha-power fit's bias points.
fn fit_devices(s: &BitcellSizing) -> Vec<String> {
    let mut l = vec![
        format!("Vlin_n lin_n 0 dc {FIT_VDS_LIN}"),
        format!("Blin_p lin_p 0 V=v(vdd)-{FIT_VDS_LIN}"),
    ];
    for (role, model, size) in [
        ("pd", MosModel::Nfet01v8, s.pull_down),
        ("ax", MosModel::Nfet01v8, s.access),
        ("pu", MosModel::Pfet01v8, s.pull_up),
    ] {
        let n = model.is_nmos();
        for j in 0..4 {
            let frac = if j < 3 { FIT_GATES[j] } else { 1.0 };
            let (g, d) = (format!("g{role}{j}"), format!("d{role}{j}"));
            if n {
                l.push(format!("Bg{role}{j} {g} 0 V=v(vdd)*{frac}"));
                l.push(mos_line(&format!("Mf{role}{j}"), &size.mos(model), &[d.clone(), g, "0".into(), "0".into()]));
                let supply = if j < 3 { "vdd" } else { "lin_n" };
                l.push(format!("Vm{role}{j} {supply} {d} dc 0"));
            } else {
                l.push(format!("Bg{role}{j} {g} 0 V=v(vdd)*{}", 1.0 - frac));
                l.push(mos_line(&format!("Mf{role}{j}"), &size.mos(model), &[d.clone(), g, "vdd".into(), "vdd".into()]));
                let sink = if j < 3 { "0" } else { "lin_p" };
                l.push(format!("Vm{role}{j} {d} {sink} dc 0"));
            }
        }
    }
    l
}

/// Every bench circuit of a corner deck, sharing the supply node `vdd`.
fn corner_circuits() -> Vec<String> {
    let mut l: Vec<String> = vec![
        "Vdd vdd 0 dc 1.8".into(),
        "Vsw fsw 0 dc 0".into(),
        "Vwlbf wlbf 0 dc 0".into(),
        // Butterfly: one cell with q forced (gives qb), one with qb forced (gives q).
        "Xbfr vdd vdd wlbf vdd 0 attile_bitcell".into(),
        "Xbfl vdd vdd wlbf vdd 0 attile_bitcell".into(),
        "Vbq xbfr.q fsw dc 0".into(),
        "Vbqb xbfl.qb fsw dc 0".into(),
        // N-curve: q forced with the word line high and both bitlines at VDD.
        "Xnc vdd vdd vdd vdd 0 attile_bitcell".into(),
        "Vnc xnc.q fsw dc 0".into(),
        // Read butterfly under droop and ground bounce beside the array. The
        // word-line driver sits on the array's own rails (the tiler powers it
        // from the block's vdd/vss), so the word line droops with the cell; the
        // bitlines keep their precharged charge at the clean supply.
        format!("Bdroop vddb 0 V=v(vdd)-{BOUNCE_V}"),
        format!("Bbounce vssb 0 V={BOUNCE_V}"),
        "Xbdr vdd vdd vddb vddb vssb attile_bitcell".into(),
        "Xbdl vdd vdd vddb vddb vssb attile_bitcell".into(),
        "Vbdq xbdr.q fsw dc 0".into(),
        "Vbdqb xbdl.qb fsw dc 0".into(),
    ];
    // Leakage: word line low, bitlines precharged to VDD, one cell per stored value.
    for s in ["1", "0"] {
        l.push(format!("Xlk{s} bllk{s} brlk{s} 0 vddlk{s} 0 attile_bitcell"));
        l.push(format!("Vlk{s}dd vdd vddlk{s} dc 0"));
        l.push(format!("Vlk{s}bl vdd bllk{s} dc 0"));
        l.push(format!("Vlk{s}br vdd brlk{s} dc 0"));
    }
    l.push(".nodeset v(xlk1.q)=1.8 v(xlk1.qb)=0 v(xlk0.q)=0 v(xlk0.qb)=1.8".into());
    l
}

/// The transient benches, in a deck of their own so the DC sweeps above
/// solve small circuits. (The bitline bench has its own deck: column.rs.)
fn tran_circuits() -> Vec<String> {
    let mut l: Vec<String> = vec!["Vdd vdd 0 dc 1.8".into()];
    // Write trip: write a 1 (0-2 ns), both bitlines high, then bl ramps to 0.
    let (r0, r1) = WRITE_RAMP_S;
    l.extend([
        "Vbrn brn 0 PWL(0 0 2n 0 2.2n 1)".to_string(),
        format!("Vbln bln 0 PWL(0 1 {r0} 1 {r1} 0)"),
        "Bwtbl blwt 0 V=v(vdd)*v(bln)".into(),
        "Bwtbr brwt 0 V=v(vdd)*v(brn)".into(),
        "Xwt blwt brwt vdd vdd 0 attile_bitcell".into(),
    ]);
    // Bounce transient: a cell being read (q=0) while its rails and word line droop 1 ns.
    let b = BOUNCE_AT_S;
    l.extend([
        format!("Vbump bump 0 PWL(0 0 {b} 0 {} 1 {} 1 {} 0)", b + 0.1e-9, b + 1.1e-9, b + 1.2e-9),
        format!("Bbtdd vddbt 0 V=v(vdd)-{BOUNCE_V}*v(bump)"),
        format!("Bbtss vssbt 0 V={BOUNCE_V}*v(bump)"),
        "Xbt vdd vdd vddbt vddbt vssbt attile_bitcell".into(),
    ]);
    l.push(".ic v(xbt.q)=0".into());
    l
}

/// Vectors written per point, in file order (see [`super::parse_corner_point`]).
pub const SWEEP_HOLD: &str = "v(xbfr.qb) v(xbfl.q) v(xbdr.qb) v(xbdl.q) i(vnc)";
pub const SWEEP_READ: &str = "v(xbfr.qb) v(xbfl.q)";
pub const TRAN_VECS: &str = "v(blwt) v(xwt.q) v(xbt.q) v(vddbt)";

pub fn tran_deck(source: &CellSource, section: &str, points: &[Point]) -> Result<String, String> {
    let mut t = head(&format!("attile-sram bitcell transient benches, section {section}"), section, None);
    t.push_str(&source.text()?);
    for l in tran_circuits() {
        t.push_str(&l);
        t.push('\n');
    }
    t.push_str(".control\nset wr_singlescale\nset wr_vecnames\n");
    for (i, p) in points.iter().enumerate() {
        t.push_str(&format!(
            "echo PROGRESS point {} of {}\noption temp={}\nalter vdd dc={}\ntran 10p {TRAN_STOP_S} 0 25p\nwrdata p{i}_tran.txt {TRAN_VECS}\necho RESULT p{i}_tran_done 1\n",
            i + 1,
            points.len(),
            p.temp_c,
            p.vdd
        ));
    }
    t.push_str(".endc\n.end\n");
    Ok(t)
}

pub fn corner_deck(source: &CellSource, section: &str, points: &[Point], fine: bool) -> Result<String, String> {
    let mut t = head(&format!("attile-sram bitcell benches, section {section}"), section, None);
    t.push_str(&source.text()?);
    for l in corner_circuits().into_iter().chain(fit_devices(&source.sizing_for_hand())) {
        t.push_str(&l);
        t.push('\n');
    }
    t.push_str(".control\nset wr_singlescale\nset wr_vecnames\n");
    for (i, p) in points.iter().enumerate() {
        let v = p.vdd;
        let step = sweep_step(v, fine);
        let mut c = vec![
            format!("echo PROGRESS point {} of {} ({} C, {} V)", i + 1, points.len(), p.temp_c, v),
            format!("option temp={}", p.temp_c),
            format!("alter vdd dc={v}"),
            "alter vwlbf dc=0".into(),
            format!("dc vsw 0 {v} {step}"),
            format!("wrdata p{i}_hold.txt {SWEEP_HOLD}"),
            format!("alter vwlbf dc={v}"),
            format!("dc vsw 0 {v} {step}"),
            format!("wrdata p{i}_read.txt {SWEEP_READ}"),
            "op".into(),
        ];
        for s in ["1", "0"] {
            c.push(format!("let leak = i(vlk{s}dd)+i(vlk{s}bl)+i(vlk{s}br)"));
            c.push(format!("echo RESULT p{i}_leak{s} $&leak"));
        }
        for role in ["pd", "ax", "pu"] {
            for j in 0..4 {
                c.push(format!("let ifit = abs(i(vm{role}{j}))"));
                c.push(format!("echo RESULT p{i}_fit_{role}{j} $&ifit"));
            }
        }
        // Retention once per deck (its first point's temperature), in the full
        // form only: no specification row checks it, and its low-supply sweeps
        // converge slowly (about half of a short deck's run time).
        for (j, vd) in DRV_SUPPLIES.iter().enumerate().filter(|_| i == 0 && fine) {
            c.push(format!("alter vdd dc={vd}"));
            c.push("alter vwlbf dc=0".into());
            c.push(format!("dc vsw 0 {vd} {}", vd / 60.0));
            c.push(format!("wrdata p{i}_drv{j}.txt {SWEEP_READ}"));
        }
        c.push(format!("echo RESULT p{i}_done 1"));
        for l in c {
            t.push_str(&l);
            t.push('\n');
        }
    }
    t.push_str(".endc\n.end\n");
    Ok(t)
}

/// Vectors per wrdata line in the Monte Carlo deck (keeps command lines short).
pub const MC_CHUNK: usize = 25;

/// Monte Carlo deck: `n` cells in one process, each drawing its own mismatch
/// from the `_mm` section. Each cell's q and qb hang on the sweep node through
/// resistors switched by `alter` between 1 mOhm and 1 TOhm, so both halves of
/// the same cell (the same draw) are swept in turn.
pub fn mc_deck(source: &CellSource, section: &str, points: &[Point], n: usize, seed: u64) -> Result<String, String> {
    let mut t = head(&format!("attile-sram bitcell Monte Carlo, {n} cells, section {section}, seed {seed}"), section, Some(seed));
    t.push_str(&source.text()?);
    t.push_str("Vdd vdd 0 dc 1.8\nVsw fsw 0 dc 0\nVwlm wlm 0 dc 0\n");
    for k in 0..n {
        t.push_str(&format!("Xm{k} vdd vdd wlm vdd 0 attile_bitcell\nRmq{k} xm{k}.q fsw 1e-3\nRmqb{k} xm{k}.qb fsw 1e12\n"));
    }
    t.push_str(".control\nset wr_singlescale\nset wr_vecnames\n");
    let swap = |q: &str, qb: &str| -> String {
        (0..n).map(|k| format!("alter rmq{k} = {q}\nalter rmqb{k} = {qb}\n")).collect()
    };
    let dump = |file: &str, node: &str| -> String {
        (0..n)
            .collect::<Vec<_>>()
            .chunks(MC_CHUNK)
            .enumerate()
            .map(|(c, ks)| {
                let v: Vec<String> = ks.iter().map(|k| format!("v(xm{k}.{node})")).collect();
                format!("wrdata {file}_{c}.txt {}\n", v.join(" "))
            })
            .collect()
    };
    for (i, p) in points.iter().enumerate() {
        let v = p.vdd;
        let step = sweep_step(v, false);
        t.push_str(&format!("echo PROGRESS point {} of {}\noption temp={}\nalter vdd dc={v}\n", i + 1, points.len(), p.temp_c));
        for (w, wl) in [("hold", 0.0), ("read", v)] {
            t.push_str(&format!("alter vwlm dc={wl}\ndc vsw 0 {v} {step}\n"));
            t.push_str(&dump(&format!("p{i}_{w}_qb"), "qb"));
            t.push_str(&swap("1e12", "1e-3"));
            t.push_str(&format!("dc vsw 0 {v} {step}\n"));
            t.push_str(&dump(&format!("p{i}_{w}_q"), "q"));
            t.push_str(&swap("1e-3", "1e12"));
        }
        t.push_str(&format!("echo RESULT p{i}_done 1\n"));
    }
    t.push_str(".endc\n.end\n");
    Ok(t)
}
