//! Column-mux schematic: per way, `bl<i>` -> `dl` and `br<i>` -> `dlb` gated by `sel<i>`.

use super::ColMuxSizing;
use netlist::Subckt;
use tech::MosModel::Nfet01v8;

pub fn schematic(name: &str, pins: &[&str], ways: usize, s: &ColMuxSizing) -> Subckt {
    let mut c = Subckt::new(name, pins);
    for i in 0..ways {
        let (bl, br, sel) = (format!("bl{i}"), format!("br{i}"), format!("sel{i}"));
        c.mos(&format!("MBL{i}"), s.pass.mos(Nfet01v8), &bl, &sel, "dl", "vss")
            .mos(&format!("MBR{i}"), s.pass.mos(Nfet01v8), &br, &sel, "dlb", "vss");
    }
    c
}
