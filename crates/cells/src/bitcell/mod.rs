//! The 6T bitcell: cross-coupled inverters (pull-up PMOS, pull-down NMOS)
//! storing `q`/`qb`, and two NMOS access devices to the bitlines `bl`/`br`
//! gated by the word line `wl`.

pub mod layout;
pub mod schematic;
pub mod sizing;

pub use sizing::{BitcellSizing, Fet};

use crate::Cell;
use netlist::Subckt;

/// Pin order shared by the `.subckt` line and the layout pins.
pub const PINS: &[&str] = &["bl", "br", "wl", "vdd", "vss"];

#[derive(Clone, Debug, PartialEq)]
pub struct Bitcell {
    pub sizing: BitcellSizing,
}

impl Default for Bitcell {
    fn default() -> Self {
        Bitcell { sizing: BitcellSizing::DEFAULT }
    }
}

impl Bitcell {
    /// The layout view of the lone cell, drawn from the same sizing as the
    /// schematic, with its wells named by body pins; a fault is planted only
    /// when asked (fault tests, output under build/).
    pub fn layout(&self, fault: Option<layout::Fault>) -> Result<::layout::Library, String> {
        let l = layout::BitcellLayout::new(&self.sizing)?;
        let mut lib = ::layout::Library::default();
        lib.add(l.draw(self.name(), fault, true)?);
        Ok(lib)
    }

    /// The cell as tiled in a block: no body pins, the taps strap the wells.
    pub fn tile_layout(&self) -> Result<::layout::Cell, String> {
        layout::BitcellLayout::new(&self.sizing)?.draw(self.name(), None, false)
    }
}

impl Cell for Bitcell {
    fn name(&self) -> &str {
        "attile_bitcell"
    }
    fn pins(&self) -> &'static [&'static str] {
        PINS
    }
    fn schematic(&self) -> Subckt {
        schematic::schematic(self.name(), &self.sizing)
    }
}
