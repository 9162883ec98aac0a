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
pub mod stick;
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


/// The macro's logic cells drawn by the [`stick`] generator, by `--cell` name
/// (without the `attile_` prefix): the flip-flop, control, read path, and
/// every gate the macro instantiates for 8x8 to 64x64 at mux 1 to 4.
pub const MACRO_CELL_LAYOUTS: &[&str] = &[
    "dff", "ctrl", "read_out", "inv_x1", "inv_x2", "buf_x4", "nand2_x1", "and2_x2", "and2_x4", "and3_x1", "and3_x4",
    "and4_x1", "and4_x4",
];

/// A logic cell by name: `dff`, `ctrl`, `read_out`, or a gate `inv_x<d>`,
/// `buf_x<d>`, `nand<k>_x<d>`, `and<k>_x<d>` (with or without `attile_`).
/// `Ok(None)` for a name of another kind; an error for a malformed gate.
pub fn macro_cell(name: &str) -> Result<Option<Box<dyn Cell>>, String> {
    let short = name.trim_start_matches("attile_");
    Ok(Some(match short {
        "dff" => Box::new(dff::Dff::default()),
        "ctrl" => Box::new(ctrl::Ctrl::default()),
        "read_out" => Box::new(read_out::ReadOut::default()),
        _ => {
            let Some((kind, drive)) = short.rsplit_once("_x") else { return Ok(None) };
            let kind = match kind {
                "inv" => logic::GateKind::Inv,
                "buf" => logic::GateKind::And(1),
                k => {
                    let (family, n) = k.split_at(k.find(|ch: char| ch.is_ascii_digit()).unwrap_or(k.len()));
                    let n: usize = match (family, n.parse()) {
                        ("nand" | "and", Ok(n)) => n,
                        _ => return Ok(None),
                    };
                    if family == "nand" { logic::GateKind::Nand(n) } else { logic::GateKind::And(n) }
                }
            };
            let drive: u32 = drive.parse().map_err(|_| format!("--cell {name}: drive '{drive}' is not a number"))?;
            Box::new(logic::Gate::new(kind, drive)?)
        }
    }))
}

/// The layout of a logic cell, from its schematic by the one generator.
pub fn macro_cell_layout(cell: &dyn Cell) -> Result<layout::Library, String> {
    let mut lib = layout::Library::default();
    lib.add(stick::layout(&cell.schematic())?);
    Ok(lib)
}

/// The default library plus every cell in [`MACRO_CELL_LAYOUTS`].
pub fn library_with_macro_cells() -> Library {
    let mut lib = Library::standard();
    for n in MACRO_CELL_LAYOUTS {
        lib.0.push(macro_cell(n).expect("listed names parse").expect("listed names are logic cells"));
    }
    lib
}

/// Whether `name` is one of our cells (a listed one, or any gate size
/// [`macro_cell`] makes), compared as SPICE does, without case.
pub fn is_own_cell(name: &str) -> bool {
    let lower = name.to_ascii_lowercase();
    let gate = macro_cell(&lower).ok().flatten();
    library_with_macro_cells().0.iter().chain(gate.as_ref()).any(|c| c.name() == lower)
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn own_cells_are_the_listed_ones_and_any_gate() {
        for n in ["attile_bitcell", "ATTILE_TAP", "attile_col_mux4", "attile_dff", "attile_nand2_x3"] {
            assert!(is_own_cell(n), "{n}");
        }
        for n in ["attile_sram_8x8_m1", "bitcell", "inv_x1", "attile_inv_xq", "attile_nor2_x1"] {
            assert!(!is_own_cell(n), "{n}");
        }
    }
}
