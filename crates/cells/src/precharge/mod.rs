//! Bitline precharge and equalize: two PMOS pull `bl` and `br` to `vdd` and a
//! third shorts them together while `pchb` is low.

pub mod layout;
pub mod schematic;
pub mod sizing;

pub use sizing::PrechargeSizing;

use crate::Cell;
use netlist::Subckt;

/// Pin order shared by the `.subckt` line and the layout pins.
pub const PINS: &[&str] = &["bl", "br", "pchb", "vdd"];

#[derive(Clone, Debug, PartialEq, Default)]
pub struct Precharge {
    pub sizing: PrechargeSizing,
}

impl Cell for Precharge {
    fn name(&self) -> &str {
        "attile_precharge"
    }
    fn pins(&self) -> &'static [&'static str] {
        PINS
    }
    fn schematic(&self) -> Subckt {
        schematic::schematic(self.name(), &self.sizing)
    }
}
