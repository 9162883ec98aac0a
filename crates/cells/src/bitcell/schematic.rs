//! 6T bitcell schematic from the sizing.

use super::{BitcellSizing, PINS};
use netlist::Subckt;
use tech::MosModel::{Nfet01v8, Pfet01v8};

pub fn schematic(name: &str, s: &BitcellSizing) -> Subckt {
    let mut c = Subckt::new(name, PINS);
    // Left inverter drives q from qb; right drives qb from q.
    c.mos("MPUL", s.pull_up.mos(Pfet01v8), "q", "qb", "vdd", "vdd")
        .mos("MPDL", s.pull_down.mos(Nfet01v8), "q", "qb", "vss", "vss")
        .mos("MPUR", s.pull_up.mos(Pfet01v8), "qb", "q", "vdd", "vdd")
        .mos("MPDR", s.pull_down.mos(Nfet01v8), "qb", "q", "vss", "vss")
        .mos("MAXL", s.access.mos(Nfet01v8), "bl", "wl", "q", "vss")
        .mos("MAXR", s.access.mos(Nfet01v8), "br", "wl", "qb", "vss");
    c
}
