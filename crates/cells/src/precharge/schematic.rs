//! Precharge and equalize schematic.

use super::{PrechargeSizing, PINS};
use netlist::Subckt;
use tech::MosModel::Pfet01v8;

pub fn schematic(name: &str, s: &PrechargeSizing) -> Subckt {
    let mut c = Subckt::new(name, PINS);
    c.mos("MPBL", s.pull_up.mos(Pfet01v8), "bl", "pchb", "vdd", "vdd")
        .mos("MPBR", s.pull_up.mos(Pfet01v8), "br", "pchb", "vdd", "vdd")
        .mos("MEQ", s.equalize.mos(Pfet01v8), "bl", "pchb", "br", "vdd");
    c
}
