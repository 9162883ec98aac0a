//! Leaf cells. Each cell lives in its own folder with its sizing and
//! schematic (and later layout) side by side, and declares its pins once:
//! the `.subckt` line and the layout pins are both generated from that list.

pub mod array2x2;
pub mod bitcell;
pub mod col_mux;
pub mod draw;
pub mod ctrl;
pub mod dff;
pub mod logic;
pub mod layout_pins;
pub mod precharge;
pub mod read_out;
pub mod tap;
pub mod wl_driver;
pub mod write_driver;

use netlist::{PinSource, Subckt};

/// What every leaf cell provides.
pub trait Cell {
    /// Subcircuit and GDS cell name.
    fn name(&self) -> &str;
    /// The one declared pin list, in order.
    fn pins(&self) -> &'static [&'static str];
    /// Transistor-level schematic.
    fn schematic(&self) -> Subckt;
    /// Subcircuits the schematic instantiates, leaves first.
    fn dependencies(&self) -> Vec<Subckt> {
        vec![]
    }
}

/// Declared pin orders of the compiler's own cells, for the hygiene check.
pub struct Library(pub Vec<Box<dyn Cell>>);

impl Library {
    /// Every leaf cell at its default sizing.
    pub fn standard() -> Library {
        Library(vec![
            Box::new(bitcell::Bitcell::default()),
            Box::new(tap::Tap::default()),
            Box::new(array2x2::Array2x2::default()),
            Box::new(wl_driver::WlDriver::default()),
            Box::new(precharge::Precharge::default()),
            Box::new(write_driver::WriteDriver::default()),
            Box::new(col_mux::ColMux::new(1).expect("supported")),
            Box::new(col_mux::ColMux::new(2).expect("supported")),
            Box::new(col_mux::ColMux::new(4).expect("supported")),
        ])
    }
}

impl PinSource for Library {
    fn declared_pins(&self, cell: &str) -> Option<Vec<String>> {
        self.0
            .iter()
            .find(|c| c.name().eq_ignore_ascii_case(cell))
            .map(|c| c.pins().iter().map(|p| p.to_string()).collect())
    }
}

/// Periphery cells with a layout, by `--cell` name (without the `attile_` prefix).
pub const PERIPHERY_LAYOUTS: &[&str] = &["precharge", "col_mux1", "col_mux2", "col_mux4", "write_driver", "wl_driver"];

/// A periphery cell and its layout at the default bitcell's pitch, or `None` for an unknown name.
pub fn periphery_layout(name: &str) -> Result<Option<(Box<dyn Cell>, layout::Library)>, String> {
    let bit = bitcell::BitcellSizing::DEFAULT;
    let col = draw::ColumnFrame::of(&bit)?;
    Ok(Some(match name.trim_start_matches("attile_") {
        "precharge" => {
            let p = precharge::Precharge::default();
            let l = p.layout(&col)?;
            (Box::new(p), l)
        }
        "col_mux1" | "col_mux2" | "col_mux4" => {
            let ways: usize = name.trim_start_matches("attile_").trim_start_matches("col_mux").parse().expect("matched");
            let m = col_mux::ColMux::new(ways)?;
            let l = m.layout(&col)?;
            (Box::new(m), l)
        }
        "write_driver" => {
            let w = write_driver::WriteDriver::default();
            let l = w.layout(&col)?;
            (Box::new(w), l)
        }
        "wl_driver" => {
            let w = wl_driver::WlDriver::default();
            let l = w.layout(&bitcell::layout::BitcellLayout::new(&bit)?.frame)?;
            (Box::new(w), l)
        }
        _ => return Ok(None),
    }))
}

