//! Word-line driver: a two-stage buffer from the row select `a` to the word
//! line `wl`. The first stage keeps the load on the (later) decoder small; the
//! second drives the access gates of a full row.

pub mod layout;
pub mod schematic;
pub mod sizing;

pub use sizing::WlDriverSizing;

use crate::Cell;
use netlist::Subckt;

/// Pin order shared by the `.subckt` line and the layout pins.
pub const PINS: &[&str] = &["a", "wl", "vdd", "vss"];

#[derive(Clone, Debug, PartialEq, Default)]
pub struct WlDriver {
    pub sizing: WlDriverSizing,
}

impl Cell for WlDriver {
    fn name(&self) -> &str {
        "attile_wl_driver"
    }
    fn pins(&self) -> &'static [&'static str] {
        PINS
    }
    fn schematic(&self) -> Subckt {
        schematic::schematic(self.name(), &self.sizing)
    }
}
