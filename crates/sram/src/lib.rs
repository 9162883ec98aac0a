//! The synchronous 1RW macro at transistor level.
//!
//! Around the tiler's array ([`tiler::Floorplan`]) it places, from leaf cells
//! only: a positive-edge flip-flop on every input (`ce`, `we`, `addr`, `din`),
//! a row decoder (2-bit predecoders and one AND gate per row, gated by the
//! word-line enable), the column select (an AND of the column address bits and
//! `ce`), the control and timing cell, and one read-path cell per data bit.
//! Address bits `0..log2(mux)` select the column way, the rest the row.
//!
//! Every net is named here; the netlist is read back through the hygiene
//! check with every cell's declared pins before it is returned.

pub mod bench;
pub mod layout;
pub mod liberty;
pub mod sta;
pub mod vectors;

use cells::ctrl::Ctrl;
use cells::dff::Dff;
use cells::logic::Gate;
use cells::read_out::ReadOut;
use cells::Cell;
use netlist::{Netlist, Subckt};
use std::collections::BTreeMap;
use tiler::Config;
use views::interface as pins;
use views::MacroInterface;

/// A compiled macro: its interface, netlist and the cell library it uses.
pub struct Macro {
    pub config: Config,
    pub interface: MacroInterface,
    pub netlist: Netlist,
    /// The SPICE text written to `<name>.spice` (checked).
    pub text: String,
    pub library: cells::Library,
    pub fault: Option<Fault>,
    /// Nets an R+C extraction split into resistor nodes (Magic's extresist
    /// names them `NET.tK`, `NET.nK`; no node keeps the plain name), keyed by
    /// the net in lower case; empty for the schematic and a C-only extraction.
    pub split_nets: BTreeMap<String, Vec<String>>,
}

/// `tK` or `nK`: the suffix extresist gives the nodes of a net it splits.
fn is_resistor_node_suffix(k: &str) -> bool {
    k.len() > 1 && (k.starts_with('t') || k.starts_with('n')) && k[1..].bytes().all(|b| b.is_ascii_digit())
}

pub fn bus(name: &str, i: usize) -> String {
    format!("{name}[{i}]")
}

/// Planted faults.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Fault {
    /// Bit 0's read path watches its data lines the wrong way round: dout[0] reads inverted.
    SwappedSense,
}

impl Fault {
    pub fn parse(field: &str, s: &str) -> Result<Fault, String> {
        match s {
            "swapped-sense" => Ok(Fault::SwappedSense),
            _ => Err(format!("{field}: unknown fault '{s}'; known: swapped-sense")),
        }
    }
}

/// An input register: its instance (without SPICE's `x`), the pin it samples, the net it drives.
pub struct Register {
    pub inst: String,
    pub d: String,
    pub q: String,
}

/// Instance name of the array inside the macro (the `x` prefix is SPICE's).
pub const ARRAY: &str = "array";

impl Macro {
    /// Subcircuit name of the array inside the macro.
    pub fn array_name(cfg: &Config) -> String {
        format!("{}_array", cfg.name())
    }

    pub fn col_bits(&self) -> usize {
        self.config.mux.trailing_zeros() as usize
    }

    /// The macro's pins in order: the MacroInterface ports, buses bit 0 first.
    pub fn ports(m: &MacroInterface) -> Vec<String> {
        m.pins().into_iter().map(|(name, _)| name).collect()
    }

    /// The input registers (`attile_dff`), one per control, address and data pin.
    pub fn registers(m: &MacroInterface) -> Vec<Register> {
        let reg = |inst: String, d: String, q: String| Register { inst, d, q };
        let mut r = vec![reg("reg_ce".into(), pins::CE.into(), "ce_q".into()), reg("reg_we".into(), pins::WE.into(), "we_q".into())];
        r.extend((0..m.addr_bits()).map(|i| reg(format!("reg_addr{i}"), bus(pins::ADDR, i), bus("addr_q", i))));
        r.extend((0..m.word_bits).map(|j| reg(format!("reg_din{j}"), bus(pins::DIN, j), bus("din_q", j))));
        r
    }

    pub fn new(cfg: &Config) -> Result<Macro, String> {
        Self::with_fault(cfg, None)
    }

    /// The macro with a planted fault that a test must catch.
    pub fn with_fault(cfg: &Config, fault: Option<Fault>) -> Result<Macro, String> {
        cfg.validate()?;
        let name = cfg.name();
        let interface = MacroInterface::new(&name, cfg.rows, cfg.cols, cfg.mux)?;
        let array_cfg = Config::new(cfg.rows, cfg.cols, cfg.mux, Some(Self::array_name(cfg)))?;
        let mut library = cells::Library::standard();
        let fp = tiler::Floorplan::new(&array_cfg, &library)?;

        let (col_bits, row_bits) = (cfg.mux.trailing_zeros() as usize, cfg.rows.trailing_zeros() as usize);
        let a = interface.addr_bits();
        let w = interface.word_bits;
        assert_eq!(a, col_bits + row_bits, "address bits split into column and row bits");

        let mut used: Vec<Box<dyn Cell>> = vec![Box::new(Dff::default()), Box::new(Ctrl::default()), Box::new(ReadOut::default())];
        let mut top = Subckt::new(&name, &Self::ports(&interface).iter().map(String::as_str).collect::<Vec<_>>());
        let gate = |top: &mut Subckt, used: &mut Vec<Box<dyn Cell>>, inst: &str, g: Gate, conns: &[String]| {
            let mut c: Vec<&str> = conns.iter().map(String::as_str).collect();
            c.extend(["vdd", "vss"]);
            top.cell(inst, g.name(), &c);
            if !used.iter().any(|u| u.name() == g.name()) {
                used.push(Box::new(g));
            }
        };

        // Input registers, clocked by the control cell's buffered clock.
        let dff = Dff::default();
        for r in Self::registers(&interface) {
            top.cell(&r.inst, dff.name(), &[&r.d, "clkq", &r.q, "vdd", "vss"]);
        }
        for i in 0..a {
            gate(&mut top, &mut used, &format!("inv_addr{i}"), Gate::inv(2), &[bus("addr_q", i), bus("addr_qb", i)]);
        }
        let lit = |bit: usize, one: bool| bus(if one { "addr_q" } else { "addr_qb" }, bit);

        let ctrl = Ctrl::default();
        top.cell(
            "ctrl",
            ctrl.name(),
            &[pins::CLK, "ce_q", "we_q", "clkq", "wlen", "wen", "pchb", "rden", "vdd", "vss"],
        );

        // Column select: sel[s] = (column bits == s) & ce_q.
        for s in 0..cfg.mux {
            let mut ins: Vec<String> = (0..col_bits).map(|b| lit(b, s >> b & 1 == 1)).collect();
            ins.push("ce_q".into());
            ins.push(tiler::nets::sel(s));
            gate(&mut top, &mut used, &format!("colsel{s}"), Gate::and(col_bits + 1, 4)?, &ins);
        }

        // Row decoder: row bits in groups of two, each predecoded to one-hot lines.
        let groups: Vec<Vec<usize>> =
            (0..row_bits).collect::<Vec<_>>().chunks(2).map(|c| c.iter().map(|b| col_bits + b).collect()).collect();
        let line = |gi: usize, v: usize, bits: &[usize]| -> String {
            if bits.len() == 1 {
                lit(bits[0], v == 1)
            } else {
                bus(&format!("pre{gi}"), v)
            }
        };
        for (gi, bits) in groups.iter().enumerate() {
            if bits.len() == 2 {
                for v in 0..4 {
                    let ins = vec![lit(bits[0], v & 1 == 1), lit(bits[1], v & 2 == 2), line(gi, v, bits)];
                    gate(&mut top, &mut used, &format!("pre{gi}_{v}"), Gate::and(2, 2)?, &ins);
                }
            }
        }
        for r in 0..cfg.rows {
            let mut ins: Vec<String> =
                groups.iter().enumerate().map(|(gi, bits)| line(gi, (r >> (2 * gi)) & ((1 << bits.len()) - 1), bits)).collect();
            ins.push("wlen".into());
            ins.push(tiler::nets::wlin(r));
            gate(&mut top, &mut used, &format!("rowdec{r}"), Gate::and(groups.len() + 1, 1)?, &ins);
        }

        // The array, its write data from the registers.
        let mut conns = vec![];
        for p in &fp.ports {
            conns.push(match p.strip_prefix("din[") {
                Some(rest) => format!("din_q[{rest}"),
                None => p.clone(),
            });
        }
        top.cell(ARRAY, &Self::array_name(cfg), &conns.iter().map(String::as_str).collect::<Vec<_>>());

        let ro = ReadOut::default();
        for j in 0..w {
            let (mut dl, mut dlb, dout) = (tiler::nets::dl(j), tiler::nets::dlb(j), bus(pins::DOUT, j));
            if j == 0 && fault == Some(Fault::SwappedSense) {
                std::mem::swap(&mut dl, &mut dlb);
            }
            top.cell(&format!("rd{j}"), ro.name(), &[&dl, &dlb, "pchb", "rden", &dout, "vdd", "vss"]);
        }

        let mut n = tiler::schematic::netlist(&fp, &library)?;
        for c in &used {
            n.add(c.schematic());
        }
        n.add(top);
        library.0.extend(used);
        let text = format!(
            "* {name} - synchronous 1RW macro, {} words x {w} bits ({} rows x {} columns, {}-way mux) (attile-sram)\n{}",
            interface.words,
            cfg.rows,
            cfg.cols,
            cfg.mux,
            netlist::spice::write(&n)
        );
        netlist::check_text(&text, &library).map_err(|errs| {
            let msgs: Vec<String> = errs.iter().map(|e| e.to_string()).collect();
            format!("macro {name}: netlist hygiene failed:\n  {}", msgs.join("\n  "))
        })?;
        Ok(Macro { config: cfg.clone(), interface, netlist: n, text, library, fault, split_nets: BTreeMap::new() })
    }

    /// The same macro simulated from another netlist of it (its R+C
    /// extraction): the text must pass the hygiene check and define the
    /// macro's subcircuit with the same ports in order; it replaces the
    /// schematic's in every deck. The layout labels the nets benches probe
    /// (`xarray.<bit>.q`, `dl[g]`, ...) so the same probes find them.
    pub fn with_netlist(mut self, text: &str) -> Result<Macro, String> {
        let name = self.interface.name.clone();
        let n = netlist::check_text(text, &self.library).map_err(|errs| {
            let m: Vec<String> = errs.iter().map(|e| e.to_string()).collect();
            format!("netlist for {name} fails hygiene:\n  {}", m.join("\n  "))
        })?;
        let sub = n.subckt(&name).ok_or_else(|| format!("netlist defines no subcircuit '{name}'"))?.clone();
        if sub.ports != Self::ports(&self.interface) {
            return Err(format!("netlist: ports of {name} ({}) differ from the macro's", sub.ports.join(" ")));
        }
        self.split_nets.clear();
        for node in sub.instances.iter().flat_map(|i| &i.conns) {
            if let Some((net, _)) = node.rsplit_once('.').filter(|(_, k)| is_resistor_node_suffix(k)) {
                self.split_nets.entry(net.to_ascii_lowercase()).or_default().push(node.clone());
            }
        }
        for nodes in self.split_nets.values_mut() {
            nodes.sort();
            nodes.dedup();
        }
        let at = self.netlist.subckts.iter().position(|s| s.name == name).expect("the macro's own subckt");
        self.netlist.subckts[at] = sub;
        Ok(self)
    }

    /// The layout: the array, the logic cells from the one cell generator, routed.
    pub fn layout(&self) -> Result<::layout::Library, String> {
        layout::layout(self, &|c: &dyn Cell| cells::stick::layout(&c.schematic()))
    }

    /// Behavioural Verilog with the same ports, carrying clk->dout `l`.
    pub fn verilog(&self, l: &views::verilog::Latency) -> String {
        views::verilog::behavioural(&self.interface, l)
    }
}

impl Macro {
    /// Direction and use of each macro pin, for its LEF.
    pub fn pin_kinds(&self) -> Vec<(String, views::lef::PinKind)> {
        use views::lef::PinKind;
        Self::ports(&self.interface)
            .into_iter()
            .map(|p| {
                let kind = match p.as_str() {
                    pins::VDD => PinKind::Power,
                    pins::VSS => PinKind::Ground,
                    _ if p.starts_with(pins::DOUT) => PinKind::Output,
                    _ => PinKind::Input,
                };
                (p, kind)
            })
            .collect()
    }
}

/// Direction and use of each port of the tiler's array block, as the macro
/// drives it: supplies, the data lines the write drivers drive and the read
/// path senses (both ways), and everything else an input from the macro's logic.
pub fn array_pin_kinds(ports: &[String]) -> Vec<(String, views::lef::PinKind)> {
    use views::lef::PinKind;
    let groups = ports.iter().filter(|p| p.starts_with("din[")).count();
    let data_lines: Vec<String> = (0..groups).flat_map(|g| [tiler::nets::dl(g), tiler::nets::dlb(g)]).collect();
    ports
        .iter()
        .map(|p| {
            let kind = if p == tiler::nets::VDD {
                PinKind::Power
            } else if p == tiler::nets::VSS {
                PinKind::Ground
            } else if data_lines.contains(p) {
                PinKind::Inout
            } else {
                PinKind::Input
            };
            (p.clone(), kind)
        })
        .collect()
}
