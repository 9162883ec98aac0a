//! Well tap: a p-substrate tap strapped to `vss` and an n-well tap strapped
//! to `vdd`, one bitcell row tall, placed beside bitcell columns. It carries
//! the row's rails (`wl`, `vdd`, `vss` on met1) through, and joins the vss
//! and vdd rails of successive rows with met2 straps. It has no devices.

pub mod layout;

use crate::bitcell::BitcellSizing;
use crate::Cell;
use netlist::Subckt;

/// Pin order shared by the `.subckt` line and the layout pins.
pub const PINS: &[&str] = &["wl", "vdd", "vss"];

#[derive(Clone, Debug, PartialEq)]
pub struct Tap {
    /// The bitcell it sits beside: its row heights come from this sizing.
    pub sizing: BitcellSizing,
}

impl Default for Tap {
    fn default() -> Self {
        Tap { sizing: BitcellSizing::DEFAULT }
    }
}

impl Tap {
    pub fn layout(&self) -> Result<::layout::Library, String> {
        let frame = crate::bitcell::layout::BitcellLayout::new(&self.sizing)?.frame;
        let mut lib = ::layout::Library::default();
        lib.add(layout::draw(self.name(), &frame)?);
        Ok(lib)
    }
}

impl Cell for Tap {
    fn name(&self) -> &str {
        "attile_tap"
    }
    fn pins(&self) -> &'static [&'static str] {
        PINS
    }
    /// Taps and rails only: the ports are all it has.
    fn schematic(&self) -> Subckt {
        Subckt::new(self.name(), PINS)
    }
}
