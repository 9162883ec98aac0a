//! Column mux: `ways` bitline pairs share one data-line pair `dl`/`dlb`
//! through NMOS pass gates, one select per way. One way is a plain column
//! isolation gate, so every supported array has the same periphery stack.

pub mod layout;
pub mod schematic;
pub mod sizing;

pub use sizing::ColMuxSizing;

use crate::Cell;
use netlist::Subckt;

/// Supported mux widths.
pub const WAYS: [usize; 3] = [1, 2, 4];

const PINS_1: &[&str] = &["bl0", "br0", "sel0", "dl", "dlb", "vss"];
const PINS_2: &[&str] = &["bl0", "br0", "bl1", "br1", "sel0", "sel1", "dl", "dlb", "vss"];
const PINS_4: &[&str] = &[
    "bl0", "br0", "bl1", "br1", "bl2", "br2", "bl3", "br3", "sel0", "sel1", "sel2", "sel3", "dl", "dlb",
    "vss",
];

#[derive(Clone, Debug, PartialEq)]
pub struct ColMux {
    ways: usize,
    pub sizing: ColMuxSizing,
    name: String,
}

impl ColMux {
    /// A mux of 1, 2 or 4 ways.
    pub fn new(ways: usize) -> Result<ColMux, String> {
        if !WAYS.contains(&ways) {
            return Err(format!("mux: {ways} ways is not supported; choose 1, 2 or 4"));
        }
        Ok(ColMux { ways, sizing: ColMuxSizing::DEFAULT, name: format!("attile_col_mux{ways}") })
    }

    pub fn ways(&self) -> usize {
        self.ways
    }
}

impl Cell for ColMux {
    fn name(&self) -> &str {
        &self.name
    }
    fn pins(&self) -> &'static [&'static str] {
        match self.ways {
            1 => PINS_1,
            2 => PINS_2,
            _ => PINS_4,
        }
    }
    fn schematic(&self) -> Subckt {
        schematic::schematic(self.name(), self.pins(), self.ways, &self.sizing)
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn pins_follow_the_ways() {
        for w in WAYS {
            let m = ColMux::new(w).unwrap();
            let p = m.pins();
            assert_eq!(p.len(), 3 * w + 3, "{w}");
            for i in 0..w {
                assert!(p.contains(&format!("sel{i}").as_str()) && p.contains(&format!("bl{i}").as_str()));
            }
            assert_eq!(m.schematic().instances.len(), 2 * w);
        }
        assert!(ColMux::new(3).unwrap_err().starts_with("mux:"));
    }
}
