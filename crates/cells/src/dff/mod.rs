//! Positive-edge D flip-flop: transmission-gate master and slave with clocked
//! (C2MOS) feedback, and its own clock inverters so every register sees the
//! same local clock pair. `q` follows `d` at the rising edge of `clk`.

pub mod sizing;

pub use sizing::DffSizing;

use crate::bitcell::Fet;
use crate::Cell;
use netlist::Subckt;
use tech::MosModel::{Nfet01v8, Pfet01v8};

/// Pin order shared by the `.subckt` line and the layout pins.
pub const PINS: &[&str] = &["d", "clk", "q", "vdd", "vss"];
/// The slave latch's input node (`q` inverted), which holds while the clock is low.
pub const SLAVE: &str = "sn";

#[derive(Clone, Debug, PartialEq, Default)]
pub struct Dff {
    pub sizing: DffSizing,
}

fn inv(c: &mut Subckt, name: &str, n: Fet, p: Fet, a: &str, y: &str) {
    c.mos(&format!("MP{name}"), p.mos(Pfet01v8), y, a, "vdd", "vdd")
        .mos(&format!("MN{name}"), n.mos(Nfet01v8), y, a, "vss", "vss");
}

/// Transmission gate a <-> b, on while `on` is high (`onb` low).
fn tgate(c: &mut Subckt, name: &str, s: &DffSizing, a: &str, b: &str, on: &str, onb: &str) {
    c.mos(&format!("MN{name}"), s.pass_n.mos(Nfet01v8), b, on, a, "vss")
        .mos(&format!("MP{name}"), s.pass_p.mos(Pfet01v8), b, onb, a, "vdd");
}

/// Tristate inverter a -> y, driving while `en` is high (`enb` low).
fn clocked_inv(c: &mut Subckt, name: &str, s: &DffSizing, a: &str, y: &str, en: &str, enb: &str) {
    let (pm, nm) = (format!("{name}_p"), format!("{name}_n"));
    c.mos(&format!("MP{name}A"), s.keep_p.mos(Pfet01v8), &pm, a, "vdd", "vdd")
        .mos(&format!("MP{name}E"), s.keep_p.mos(Pfet01v8), y, enb, &pm, "vdd")
        .mos(&format!("MN{name}E"), s.keep_n.mos(Nfet01v8), y, en, &nm, "vss")
        .mos(&format!("MN{name}A"), s.keep_n.mos(Nfet01v8), &nm, a, "vss", "vss");
}

impl Cell for Dff {
    fn name(&self) -> &str {
        "attile_dff"
    }
    fn pins(&self) -> &'static [&'static str] {
        PINS
    }
    fn schematic(&self) -> Subckt {
        let s = &self.sizing;
        let mut c = Subckt::new(self.name(), PINS);
        inv(&mut c, "CK1", s.inv_n, s.inv_p, "clk", "clkb");
        inv(&mut c, "CK2", s.inv_n, s.inv_p, "clkb", "clkbb");
        // Master: transparent while clk is low, holds while high.
        tgate(&mut c, "TM", s, "d", "m", "clkb", "clkbb");
        inv(&mut c, "M", s.inv_n, s.inv_p, "m", "mb");
        clocked_inv(&mut c, "FM", s, "mb", "m", "clkbb", "clkb");
        // Slave: takes the master while clk is high, holds while low.
        tgate(&mut c, "TS", s, "mb", SLAVE, "clkbb", "clkb");
        inv(&mut c, "Q", s.out_n, s.out_p, SLAVE, "q");
        clocked_inv(&mut c, "FS", s, "q", SLAVE, "clkb", "clkbb");
        c
    }
}
