//! Word-line driver schematic: a -> ab -> wl.

use super::{WlDriverSizing, PINS};
use netlist::Subckt;
use tech::MosModel::{Nfet01v8, Pfet01v8};

pub fn schematic(name: &str, s: &WlDriverSizing) -> Subckt {
    let f = s.stage2_fingers;
    let mut c = Subckt::new(name, PINS);
    c.mos("MP1", s.stage1_p.mos(Pfet01v8), "ab", "a", "vdd", "vdd")
        .mos("MN1", s.stage1_n.mos(Nfet01v8), "ab", "a", "vss", "vss")
        .mos("MP2", s.stage2_p.mos(Pfet01v8).fingers(f), "wl", "ab", "vdd", "vdd")
        .mos("MN2", s.stage2_n.mos(Nfet01v8).fingers(f), "wl", "ab", "vss", "vss");
    c
}
