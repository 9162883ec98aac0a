//! The ngspice decks. One deck per library section: the library loads once
//! and every (temperature, supply) point of that section runs in its
//! `.control` block. Internal storage nodes are reached by ngspice's
//! hierarchical names (`xbfr.q`), so the same benches run on the schematic
//! cell or on an extracted netlist that keeps the node names `q` and `qb`.

use super::hand::{FIT_GATES, FIT_SUB_GATES_N, FIT_SUB_GATES_P, FIT_VDS_LIN};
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

/// Solver conductance across every junction (ngspice's gmin) in the leakage
/// analyses, and the decade below it at which the figure must not move:
/// the default 1 pS across a cell's five reverse-biased junctions is 9 pA,
/// forty times what the devices leak at 27 C.
pub const LEAK_GMIN: f64 = 1e-17;
pub const LEAK_GMIN_CHECK: f64 = 1e-18;
/// ngspice's defaults, restored after the leakage analyses.
const DEFAULT_OPTIONS: &str = "gmin=1e-12 reltol=1e-3 abstol=1e-12 chgtol=1e-14 vntol=1e-6";
/// The settled-current transient: tolerances tight enough that the
/// capacitive currents' numerical noise lies far below a femtoampere.
const LEAK_TRAN_OPTIONS: &str = "reltol=1e-6 abstol=1e-16 chgtol=1e-22 vntol=1e-9";
/// Leakage transient: released from a disturbed start (the high and low
/// storage node, V, inside every supply's basin, off every rail), averaged once settled (s).
pub const LEAK_TRAN_START_V: (f64, f64) = (1.5, 0.2);
pub const LEAK_TRAN_S: (f64, f64) = (10e-9, 20e-9);
/// Bitline voltage steps of the DC write-trip sweep, VDD down to 0.
pub const WRITE_DC_STEPS: f64 = 900.0;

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

/// Bias points per device role, read back as `p{i}_fit_{role}{j}`.
pub const FIT_BIASES: usize = 6;

/// Devices of the cell's sizes at the alpha-power fit's bias points: Id,sat
/// (j 0-2), linear (3), weak inversion (4-5). The weak-inversion devices are
/// measured at the source: the drain's junction leaks about 1 pA/V (the
/// simulator's gmin), as much as their channel current at -40 C.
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
        let sub = if n { FIT_SUB_GATES_N } else { FIT_SUB_GATES_P };
        let (rail, far, lin) = if n { ("0", "vdd", "lin_n") } else { ("vdd", "0", "lin_p") };
        for j in 0..FIT_BIASES {
            let frac = [FIT_GATES[0], FIT_GATES[1], FIT_GATES[2], 1.0, sub[0], sub[1]][j];
            let g = format!("g{role}{j}");
            let drain_to = if j == 3 { lin } else { far };
            // Meter node m: the drain (j < 4) or the source (weak inversion).
            let m = format!("{}{role}{j}", if j < 4 { "d" } else { "s" });
            let (dn, sn) = if j < 4 { (m.as_str(), rail) } else { (drain_to, m.as_str()) };
            let gate = if n { frac } else { 1.0 - frac };
            l.push(format!("Bg{role}{j} {g} 0 V=v(vdd)*{gate}"));
            l.push(mos_line(&format!("Mf{role}{j}"), &size.mos(model), &[dn.into(), g, sn.into(), rail.into()]));
            l.push(if j < 4 { format!("Vm{role}{j} {drain_to} {m} dc 0") } else { format!("Vm{role}{j} {m} {rail} dc 0") });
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
        // The same with the word line on the clean supply, as a driver on a
        // quiet domain would hold it (information beside the bounce row).
        "Xbcr vdd vdd vdd vddb vssb attile_bitcell".into(),
        "Xbcl vdd vdd vdd vddb vssb attile_bitcell".into(),
        "Vbcq xbcr.q fsw dc 0".into(),
        "Vbcqb xbcl.qb fsw dc 0".into(),
        // Write trip, DC: word line high, br at VDD, bl swept down from VDD
        // with the cell starting at q = 1.
        "Xwd bldc vdd vdd vdd 0 attile_bitcell".into(),
        "Vbldc bldc 0 dc 1.8".into(),
    ];
    l.push(".nodeset v(xwd.q)=1.8 v(xwd.qb)=0".into());
    l.extend(leak_cell("0"));
    l
}

/// Leakage: word line low, bitlines precharged to VDD, a cell holding `s`
/// ("1" or "0"). The cell holding 1 has a deck of its own, for the
/// settled-current transient: it fails to converge ("timestep too small")
/// under the tolerances it needs with any second cell in the circuit.
fn leak_cell(s: &str) -> Vec<String> {
    let (q, qb) = if s == "1" { (1.8, 0.0) } else { (0.0, 1.8) };
    vec![
        format!("Xlk{s} bllk{s} brlk{s} 0 vddlk{s} 0 attile_bitcell"),
        format!("Vlk{s}dd vdd vddlk{s} dc 0"),
        format!("Vlk{s}bl vdd bllk{s} dc 0"),
        format!("Vlk{s}br vdd brlk{s} dc 0"),
        format!(".nodeset v(xlk{s}.q)={q} v(xlk{s}.qb)={qb}"),
    ]
}

/// The operating points of the leakage cell holding `s` at the leakage gmin
/// and a decade below it (then ngspice's defaults again).
fn leak_ops(i: usize, s: &str) -> String {
    let mut t = String::new();
    for (tag, g) in [("", LEAK_GMIN), ("_check", LEAK_GMIN_CHECK)] {
        t.push_str(&format!("option gmin={g}\nop\nlet leak = i(vlk{s}dd)+i(vlk{s}bl)+i(vlk{s}br)\necho RESULT p{i}_leak{s}{tag} $&leak\n"));
    }
    t.push_str(&format!("option {DEFAULT_OPTIONS}\n"));
    t
}

/// The transient benches, in a deck of their own so the DC sweeps above
/// solve small circuits. (The bitline bench has its own deck: column/.)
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
pub const SWEEP_HOLD: &str = "v(xbfr.qb) v(xbfl.q) v(xbdr.qb) v(xbdl.q) i(vnc) v(xbcr.qb) v(xbcl.q)";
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

/// The leakage deck of the cell holding 1: at each point its operating
/// points (as the corner deck's cell holding 0), then the transient that
/// releases it from storage nodes off its rails (only a transient reads
/// `.ic`) and averages its current once settled.
pub fn leak_deck(source: &CellSource, section: &str, points: &[Point]) -> Result<String, String> {
    let mut t = head(&format!("attile-sram bitcell leakage, section {section}"), section, None);
    t.push_str(&source.text()?);
    let (hi, lo) = LEAK_TRAN_START_V;
    for l in ["Vdd vdd 0 dc 1.8".to_string()].into_iter().chain(leak_cell("1")) {
        t.push_str(&l);
        t.push('\n');
    }
    t.push_str(&format!(".ic v(xlk1.q)={hi} v(xlk1.qb)={lo}\n.control\n"));
    let (from, to) = LEAK_TRAN_S;
    for (i, p) in points.iter().enumerate() {
        t.push_str(&format!("echo PROGRESS point {} of {}\noption temp={}\nalter vdd dc={}\n", i + 1, points.len(), p.temp_c, p.vdd));
        t.push_str(&leak_ops(i, "1"));
        t.push_str(&format!(
            "option gmin={LEAK_GMIN} {LEAK_TRAN_OPTIONS}\ntran {} {to}\nlet lt = i(vlk1dd)+i(vlk1bl)+i(vlk1br)\nmeas tran lkt AVG lt from={from} to={to}\necho RESULT p{i}_leak_tran1 $&lkt\n",
            to / 40.0
        ));
        t.push_str(&format!("option {DEFAULT_OPTIONS}\necho RESULT p{i}_leak_done 1\n"));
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
            format!("dc vbldc {v} 0 -{}", v / WRITE_DC_STEPS),
            format!("wrdata p{i}_wdc.txt v(xwd.q)"),
            leak_ops(i, "0"),
        ];
        c.push("op".into());
        for role in ["pd", "ax", "pu"] {
            for j in 0..FIT_BIASES {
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
