//! Write driver schematic.

use super::{WriteDriverSizing, PINS};
use netlist::Subckt;
use tech::MosModel::{Nfet01v8, Pfet01v8};

pub fn schematic(name: &str, s: &WriteDriverSizing) -> Subckt {
    let mut c = Subckt::new(name, PINS);
    c.mos("MPI", s.inv_p.mos(Pfet01v8), "dinb", "din", "vdd", "vdd")
        .mos("MNI", s.inv_n.mos(Nfet01v8), "dinb", "din", "vss", "vss")
        // din = 0: dl low.
        .mos("MNL1", s.stack.mos(Nfet01v8), "dl", "dinb", "sl", "vss")
        .mos("MNL2", s.stack.mos(Nfet01v8), "sl", "wen", "vss", "vss")
        // din = 1: dlb low.
        .mos("MNR1", s.stack.mos(Nfet01v8), "dlb", "din", "sr", "vss")
        .mos("MNR2", s.stack.mos(Nfet01v8), "sr", "wen", "vss", "vss");
    c
}
