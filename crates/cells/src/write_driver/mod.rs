//! Write driver: while `wen` is high, pulls the data line `dl` low to write a
//! 0 or its complement `dlb` low to write a 1 (`din`); the other side is left
//! at its precharged level. Two-high NMOS stacks, gated by data and enable.

pub mod layout;
pub mod schematic;
pub mod sizing;

pub use sizing::WriteDriverSizing;

use crate::Cell;
use netlist::Subckt;

/// Pin order shared by the `.subckt` line and the layout pins.
pub const PINS: &[&str] = &["din", "wen", "dl", "dlb", "vdd", "vss"];

#[derive(Clone, Debug, PartialEq, Default)]
pub struct WriteDriver {
    pub sizing: WriteDriverSizing,
}

impl Cell for WriteDriver {
    fn name(&self) -> &str {
        "attile_write_driver"
    }
    fn pins(&self) -> &'static [&'static str] {
        PINS
    }
    fn schematic(&self) -> Subckt {
        schematic::schematic(self.name(), &self.sizing)
    }
}
