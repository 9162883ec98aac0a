//! Control and timing, all derived from the clock edges:
//!
//! - `clkq`: the buffered clock for the input registers.
//! - `clkd`: `clkq` through an inverter chain that outlasts register
//!   clock-to-q plus predecode, so no word line opens on a stale address.
//! - `wlen = clkq & clkd & ce_q`: word lines open at the delayed rising edge
//!   and close at the (undelayed) falling edge.
//! - `wen = wlen & we_q`: write drivers only while a word line is open.
//! - `pchb = !(clkq | clkd)`: bitline and data-line precharge (active low)
//!   starts at the delayed falling edge, after the word line has closed.
//! - `rden = ce_q & !we_q`: the read latch may change only in a read cycle.

pub mod sizing;

pub use sizing::CtrlSizing;

use crate::logic::{nand_into, nor_into};
use crate::Cell;
use netlist::Subckt;
use tech::MosModel::{Nfet01v8, Pfet01v8};

/// Pin order shared by the `.subckt` line and the layout pins.
pub const PINS: &[&str] = &["clk", "ce_q", "we_q", "clkq", "wlen", "wen", "pchb", "rden", "vdd", "vss"];

#[derive(Clone, Debug, PartialEq, Default)]
pub struct Ctrl {
    pub sizing: CtrlSizing,
}

impl Cell for Ctrl {
    fn name(&self) -> &str {
        "attile_ctrl"
    }
    fn pins(&self) -> &'static [&'static str] {
        PINS
    }
    fn schematic(&self) -> Subckt {
        let s = &self.sizing;
        let g = &s.logic;
        let mut c = Subckt::new(self.name(), PINS);
        nand_into(&mut c, "MCK1", g, &["clk"], "clki", 1);
        nand_into(&mut c, "MCK2", g, &["clki"], "clkq", s.out_drive);
        // Delay chain: long-channel inverters, an even count.
        let mut prev = "clkq".to_string();
        for i in 0..s.chain_stages {
            let next = if i + 1 == s.chain_stages { "clkd".to_string() } else { format!("dly{i}") };
            c.mos(&format!("MDP{i}"), s.chain_p.mos(Pfet01v8), &next, &prev, "vdd", "vdd")
                .mos(&format!("MDN{i}"), s.chain_n.mos(Nfet01v8), &next, &prev, "vss", "vss");
            prev = next;
        }
        nand_into(&mut c, "MWL", g, &["clkq", "clkd", "ce_q"], "wlenb", 1);
        nand_into(&mut c, "MWLB", g, &["wlenb"], "wlen", s.out_drive);
        nand_into(&mut c, "MWE", g, &["wlen", "we_q"], "wenb", 1);
        nand_into(&mut c, "MWEB", g, &["wenb"], "wen", s.out_drive);
        nor_into(&mut c, "MPC", g, &["clkq", "clkd"], "pch", 1);
        nand_into(&mut c, "MPCB", g, &["pch"], "pchb", s.out_drive);
        nand_into(&mut c, "MWEI", g, &["we_q"], "web", 1);
        nand_into(&mut c, "MRD", g, &["ce_q", "web"], "rdenb", 1);
        nand_into(&mut c, "MRDB", g, &["rdenb"], "rden", 2);
        c
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn chain_is_even_and_netlist_is_clean() {
        let c = Ctrl::default();
        assert_eq!(c.sizing.chain_stages % 2, 0, "the delay chain must not invert the clock");
        let n = netlist::Netlist { subckts: vec![c.schematic()], top: vec![] };
        assert!(netlist::check(&n, &netlist::NoPins).is_empty());
    }
}
