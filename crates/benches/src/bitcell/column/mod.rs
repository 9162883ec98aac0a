//! The 16-row bitline bench on the column as the tiler builds it: the
//! tiler's 16-row, mux-4 array (word-line drivers, cells, precharge, column
//! mux, write driver) plus the macro's read-path cell on the data lines, with
//! the extracted block's wire capacitance (`spec/column_wire.toml`) on every
//! bitline, word line and data line. The bitcell is the bench's
//! [`CellSource`]; every other leaf comes from the library.
//!
//! Row 0 of column 0 holds q = 0 and is read (bl falls); rows 1..15 hold
//! q = 1, so their access devices leak on br, the side that must stay high.
//! The figure is br - bl 2 ns after the word line crosses VDD/2 (the macro
//! senses then; it has no sense amplifier yet), with the time to 100 mV.
//!
//! Second method, on the same circuit in the same deck: the bitline's
//! capacitance and the cell's read current, measured with bl and br held
//! by sources, precharge off and sel[0] on. C is the charge the held bl
//! takes per volt while its source ramps 50 mV down and back at 100 mV/ns
//! (word lines low; the data line behind the off mux device does not show
//! at that rate); the read current I(V_wl) is taken while wl[0] is forced
//! up slowly (5 ns) with bl held 50 mV below VDD. The charge estimate of
//! t100 is the time the integral of I(V_wl(t)) along the fast transient's
//! word-line rise takes to reach C x 0.1 V: the word line is still rising
//! while the bitline moves its first 100 mV, so C x 0.1 V / I(VDD) alone
//! falls 1.5-2.3x short (reported beside it as `bitline_t100_flat_ps`).
//! Both are quasi-static transients, not DC/AC analyses: below about 0 C
//! ngspice's operating point of this circuit needs gmin stepping, which
//! drops the cells' nodesets and lands every cell on its metastable point;
//! a transient starts from the `.ic` states at every corner.

mod measure;

pub use measure::{charge_time, parse_point, ColumnPoint};

use super::decks::Point;
use super::CellSource;
use cells::bitcell::{Bitcell, BitcellSizing, PINS as BITCELL_PINS};
use cells::read_out::{ReadOut, PINS as READ_OUT_PINS};
use cells::Cell;
use spec::wire::Wire;
use tiler::{nets, Config, Floorplan};

pub const ROWS: usize = 16;
/// The widest mux the compiler builds: the heaviest data line.
pub const MUX: usize = 4;
/// Bench instance names (hierarchical probes start with `x` + these).
const ARRAY: &str = "arr";
const READ_OUT: &str = "rd0";
/// Precharge ends (pchb rises) between these times; the word-line driver's input rises at `WLIN_RISE_S`.
pub const PRECHARGE_OFF_S: (f64, f64) = (0.2e-9, 0.25e-9);
pub const WLIN_RISE_S: f64 = 0.4e-9;
pub const EDGE_S: f64 = 50e-12;
/// Sense time after the word line's midpoint (the row's).
pub const SENSE_AFTER_S: f64 = 2.0e-9;
/// The read runs twice: to `STOP_S` (past the sense time) with steps of at
/// most `STEP_S`, and over the word-line edge to `FINE_STOP_S` with at most
/// `FINE_STEP_S`. t100 comes from the finer run that reaches 100 mV, and the
/// parse checks the steps it took against t100 (a tenth or finer).
pub const STOP_S: f64 = 2.65e-9;
pub const STEP_S: f64 = 10e-12;
pub const FINE_STOP_S: f64 = 0.9e-9;
pub const FINE_STEP_S: f64 = 1e-12;
pub const SWING_V: f64 = 0.1;
/// The static transient: the held bl ramps `C_RAMP_V` down over
/// `C_RAMP_S.0..1` and back over `1..2` (C from the current at each ramp's
/// middle), steps to `READ_DROP_V` below VDD at `READ_AT_S`, and wl[0] is
/// forced from 0 to VDD over `WL_RAMP_S`.
pub const C_RAMP_S: [f64; 3] = [0.2e-9, 0.7e-9, 1.2e-9];
pub const C_RAMP_V: f64 = 0.05;
pub const READ_AT_S: f64 = 1.4e-9;
pub const READ_DROP_V: f64 = 0.05;
pub const WL_RAMP_S: (f64, f64) = (1.6e-9, 6.6e-9);
pub const STATIC_STEP_S: f64 = 20e-12;
/// Extra load of the planted fault: the bitlines' capacitance this many times over.
pub const LOAD_FAULT_FACTOR: f64 = 10.0;
/// The fault's extra capacitors before it sets them (F).
const NO_LOAD_F: f64 = 1e-21;

/// What loads the column: the committed wire figures and the fault's factor.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Setup {
    pub wire: Wire,
    /// 1 normally; [`LOAD_FAULT_FACTOR`] for the planted load fault.
    pub load_factor: f64,
}

fn config() -> Config {
    Config::new(ROWS, MUX, MUX, None).expect("a supported size")
}
fn array_node(net: &str) -> String {
    format!("x{ARRAY}.{net}")
}
fn cell_node(r: usize, c: usize, node: &str) -> String {
    format!("x{ARRAY}.x{}.{node}", nets::bit_instance(r, c))
}

/// The column's netlist: the bench's bitcell, the library's other leaves,
/// the array and the read-path cell, instanced on the array's port names.
pub fn circuit(source: &CellSource) -> Result<String, String> {
    let cfg = config();
    let lib = cells::Library::standard();
    let fp = Floorplan::new(&cfg, &lib)?;
    let mut n = tiler::schematic::netlist(&fp, &lib)?;
    let bitcell = Bitcell::default();
    n.subckts.retain(|s| s.name != bitcell.name());
    let ro = ReadOut::default();
    n.subckts.insert(0, ro.schematic());
    let mut top = netlist::Subckt::new("top", &[]);
    let ports: Vec<&str> = fp.ports.iter().map(String::as_str).collect();
    top.cell(ARRAY, &cfg.name(), &ports);
    // The macro wires the read-path cell's data-line and precharge pins to the array's nets.
    let (dl, dlb) = (nets::dl(0), nets::dlb(0));
    let ro_conns: Vec<&str> = READ_OUT_PINS
        .iter()
        .map(|&p| match p {
            "dl" => dl.as_str(),
            "dlb" => dlb.as_str(),
            "pchb" => nets::PCHB,
            "vdd" => nets::VDD,
            "vss" => nets::VSS,
            other => other,
        })
        .collect();
    top.cell(READ_OUT, ro.name(), &ro_conns);
    n.top = top.instances;
    Ok(format!("{}{}", source.text()?, netlist::spice::write(&n)))
}

/// Bench sources, wire capacitors and initial states.
fn bench(setup: &Setup) -> Vec<String> {
    let cfg = config();
    let w = &setup.wire;
    let (p0, p1) = PRECHARGE_OFF_S;
    let mut l = vec![
        format!("V{} {} 0 dc 1.8", nets::VDD, nets::VDD),
        format!("V{} {} 0 dc 0", nets::VSS, nets::VSS),
        // Control levels (0..1) scaled to the supply. The read transient
        // precharges, then raises row 0's word-line input; with `mode` at 1
        // (the static transient) precharge is off and the input stays low.
        "Vmode mode 0 dc 0".into(),
        format!("Vpre pre 0 PWL(0 0 {p0} 0 {p1} 1)"),
        format!(
            "Vwln wln 0 PWL(0 0 {WLIN_RISE_S} 0 {} 1)",
            WLIN_RISE_S + EDGE_S
        ),
        format!(
            "Bpchb {} 0 V=v({})*(v(mode)+(1-v(mode))*v(pre))",
            nets::PCHB,
            nets::VDD
        ),
        format!(
            "Bwlin0 {} 0 V=v({})*(1-v(mode))*v(wln)",
            nets::wlin(0),
            nets::VDD
        ),
        format!("Bsel0 {} 0 V=v({})", nets::sel(0), nets::VDD),
        format!("Brden rden 0 V=v({})", nets::VDD),
        format!("Vwen {} 0 dc 0", nets::WEN),
        format!("Vdin0 {} 0 dc 0", nets::din(0)),
        "Cdout dout 0 5f".into(),
    ];
    l.extend((1..ROWS).map(|r| format!("Vwlin{r} {} 0 dc 0", nets::wlin(r))));
    l.extend((1..MUX).map(|s| format!("Vsel{s} {} 0 dc 0", nets::sel(s))));
    // Extracted wire, lumped per net.
    let bl_ff = w.bitline_ff_per_cell * ROWS as f64;
    for c in 0..cfg.cols {
        l.push(format!("Cwbl{c} {} 0 {bl_ff}f", array_node(&nets::bl(c))));
        l.push(format!("Cwbr{c} {} 0 {bl_ff}f", array_node(&nets::br(c))));
    }
    for r in 0..ROWS {
        l.push(format!(
            "Cwwl{r} {} 0 {}f",
            array_node(&nets::wl(r)),
            w.word_line_ff_per_cell * cfg.cols as f64
        ));
    }
    l.push(format!("Cwdl {} 0 {}f", nets::dl(0), w.data_line_ff));
    l.push(format!("Cwdlb {} 0 {}f", nets::dlb(0), w.data_line_ff));
    // The static transient holds bl[0] (through Vhold, which reads its
    // current) and br[0] (left floating, it would droop and write the cell),
    // and forces wl[0] over its driver; each through a resistor switched
    // between 1 mOhm and 1 TOhm (off in the read transient).
    let [c0, c1, c2] = C_RAMP_S;
    l.push(format!(
        "Vdrop drop 0 PWL(0 0 {c0} 0 {c1} {C_RAMP_V} {c2} 0 {READ_AT_S} 0 {} {READ_DROP_V})",
        READ_AT_S + EDGE_S
    ));
    l.push(format!("Bhold holdv 0 V=v({})-v(drop)", nets::VDD));
    l.push("Vhold holdv hold dc 0".into());
    l.push(format!("Rhold hold {} 1e12", array_node(&nets::bl(0))));
    l.push(format!("Bholdr holdr 0 V=v({})", nets::VDD));
    l.push(format!("Rholdr holdr {} 1e12", array_node(&nets::br(0))));
    let (w0, w1) = WL_RAMP_S;
    l.push(format!("Vwlfn wlfn 0 PWL(0 0 {w0} 0 {w1} 1)"));
    l.push(format!("Bwlf wlf 0 V=v({})*v(wlfn)", nets::VDD));
    l.push(format!("Rwlf wlf {} 1e12", array_node(&nets::wl(0))));
    if setup.load_factor != 1.0 {
        l.push(format!("Cxbl {} 0 {NO_LOAD_F}", array_node(&nets::bl(0))));
        l.push(format!("Cxbr {} 0 {NO_LOAD_F}", array_node(&nets::br(0))));
    }
    // Row 0 holds q = 0 in every column, the other rows q = 1.
    let mut zero = vec![];
    for r in 0..ROWS {
        for c in 0..cfg.cols {
            zero.push(format!(
                "v({})=0",
                cell_node(r, c, if r == 0 { "q" } else { "qb" })
            ));
        }
    }
    for chunk in zero.chunks(8) {
        l.push(format!(".ic {}", chunk.join(" ")));
    }
    l
}

/// Probed waveforms, in file order after time.
fn probes() -> Vec<String> {
    let mut p: Vec<String> = [nets::bl(0), nets::br(0), nets::wl(0)]
        .iter()
        .map(|n| array_node(n))
        .collect();
    p.extend([nets::dl(0), nets::dlb(0)]);
    p.iter().map(|n| format!("\"{n}\"")).collect()
}

pub fn deck(
    source: &CellSource,
    section: &str,
    points: &[Point],
    setup: &Setup,
) -> Result<String, String> {
    let mut t = format!(
        "* attile-sram bitline bench on the tiler's column, section {section}\n{}\n.temp 27\n",
        ngspice::lib_line(section)
    );
    t.push_str(&circuit(source)?);
    for l in bench(setup) {
        t.push_str(&l);
        t.push('\n');
    }
    t.push_str(".control\nset wr_singlescale\nset wr_vecnames\n");
    let switched = |r: &str| ["rhold", "rholdr", "rwlf"].map(|n| format!("alter {n} = {r}"));
    let slope = C_RAMP_V / (C_RAMP_S[1] - C_RAMP_S[0]);
    let static_tran = [
        "alter vmode dc=1".to_string(),
        format!("tran {STATIC_STEP_S} {} 0 {STATIC_STEP_S}", WL_RAMP_S.1),
        format!(
            "meas tran ifall find i(vhold) at={}",
            (C_RAMP_S[0] + C_RAMP_S[1]) / 2.0
        ),
        format!(
            "meas tran irise find i(vhold) at={}",
            (C_RAMP_S[1] + C_RAMP_S[2]) / 2.0
        ),
        format!("let cbl = abs(irise - ifall)/(2*{slope})"),
    ];
    for (i, p) in points.iter().enumerate() {
        let mut c = vec![
            format!("echo PROGRESS column point {} of {}", i + 1, points.len()),
            format!("option temp={}", p.temp_c),
            format!("alter v{} dc={}", nets::VDD, p.vdd),
        ];
        let fault = setup.load_factor != 1.0;
        // The fault adds (factor - 1) times the bitline's own capacitance,
        // measured without it at this point, then measures again.
        c.extend(
            ["cxbl", "cxbr"]
                .map(|n| format!("alter {n} = {NO_LOAD_F}"))
                .into_iter()
                .filter(|_| fault),
        );
        c.extend(switched("1e-3"));
        c.extend(static_tran.clone());
        if fault {
            c.push(format!("let cx = {}*cbl", setup.load_factor - 1.0));
            c.extend(["alter cxbl = $&cx".into(), "alter cxbr = $&cx".into()]);
            c.extend(static_tran.clone());
        }
        c.extend([
            format!("echo RESULT p{i}_cbl $&cbl"),
            format!(
                "wrdata p{i}_static.txt i(vhold) {} v({})",
                probes()[2],
                cell_node(0, 0, "q")
            ),
            "alter vmode dc=0".into(),
        ]);
        c.extend(switched("1e12"));
        c.extend([
            format!("tran {FINE_STEP_S} {FINE_STOP_S} 0 {FINE_STEP_S}"),
            format!("wrdata p{i}_fine.txt {}", probes().join(" ")),
            format!("tran {STEP_S} {STOP_S} 0 {STEP_S}"),
            format!("wrdata p{i}_column.txt {}", probes().join(" ")),
            format!("echo RESULT p{i}_column_done 1"),
        ]);
        for l in c {
            t.push_str(&l);
            t.push('\n');
        }
    }
    t.push_str(".endc\n.end\n");
    Ok(t)
}

/// The planted fault's cell: the sizing's bitcell without its access device
/// on the bl side (the side row 0 discharges), as a netlist file's text.
pub fn cell_without_bl_access(s: &BitcellSizing) -> Result<String, String> {
    let mut sub = Bitcell { sizing: *s }.schematic();
    let bl = BITCELL_PINS[0];
    let n = sub.instances.len();
    sub.instances.retain(|i| !i.conns.iter().any(|c| c == bl));
    if sub.instances.len() + 1 != n {
        return Err(format!(
            "bitcell: {} devices on '{bl}', expected the one access device",
            n - sub.instances.len()
        ));
    }
    let mut nl = netlist::Netlist::default();
    nl.add(sub);
    Ok(format!(
        "* attile_bitcell with its {bl}-side access device left out (planted fault)\n{}",
        netlist::spice::write(&nl)
    ))
}

#[cfg(test)]
mod tests {
    use super::*;

    fn setup(f: f64) -> Setup {
        Setup {
            wire: Wire {
                bitline_ff_per_cell: 1.5,
                data_line_ff: 10.0,
                word_line_ff_per_cell: 1.3,
            },
            load_factor: f,
        }
    }

    #[test]
    fn deck_is_the_tilers_column_with_the_bench_cell() {
        let src = CellSource::Schematic(BitcellSizing::DEFAULT);
        let pts = [Point {
            temp_c: 27.0,
            vdd: 1.8,
        }];
        let d = deck(&src, "tt", &pts, &setup(1.0)).unwrap();
        assert_eq!(
            d.matches(".subckt attile_bitcell ").count(),
            1,
            "one bitcell subckt, the bench's"
        );
        for want in [
            ".subckt attile_sram_16x4_m4 ",
            ".subckt attile_read_out ",
            ".subckt attile_col_mux4 ",
            "xarr.xbit_r15_c3.qb",
        ] {
            assert!(d.contains(want), "{want}");
        }
        assert!(d.contains(&format!("Cwbl0 xarr.bl[0] 0 {}f", 1.5 * 16.0)));
        assert!(!d.contains("cxbl"), "no fault load");
        let f = deck(&src, "tt", &pts, &setup(LOAD_FAULT_FACTOR)).unwrap();
        assert!(f.contains("let cx = 9*cbl") && f.contains("alter cxbl = $&cx"));
        // Each point starts from the bitline's own load, not the last point's.
        assert_eq!(f.matches(&format!("alter cxbl = {NO_LOAD_F}")).count(), 1);
        let two = deck(&src, "tt", &[pts[0], pts[0]], &setup(LOAD_FAULT_FACTOR)).unwrap();
        assert_eq!(two.matches(&format!("alter cxbl = {NO_LOAD_F}")).count(), 2);
        let lib = cells::Library::standard();
        let errs = netlist::check_text(&d, &lib).err().unwrap_or_default();
        let bench_only =
            |n: &str| n.contains('.') || ["pre", "wln", "mode", "drop", "wlfn"].contains(&n);
        assert!(
            errs.iter().all(
                |e| matches!(e, netlist::HygieneError::FloatingNet { net, .. } if bench_only(net))
            ),
            "{errs:?}"
        );
    }

    #[test]
    fn fault_cell_lacks_only_the_bl_access_device() {
        let good = CellSource::Schematic(BitcellSizing::DEFAULT)
            .text()
            .unwrap();
        let bad = cell_without_bl_access(&BitcellSizing::DEFAULT).unwrap();
        let lines = |t: &str| t.lines().filter(|l| l.starts_with('X')).count();
        assert_eq!(lines(&bad) + 1, lines(&good));
        assert!(bad
            .lines()
            .filter(|l| l.starts_with('X'))
            .all(|l| !l.split(' ').any(|t| t == "bl")));
    }
}
