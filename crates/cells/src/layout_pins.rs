//! Pin order taken from the layout views: for every cell that has a layout,
//! the ports its layout draws (in the order written to GDS); for the others,
//! the declared list. The hygiene check run on every netlist the compiler
//! writes uses this, so a `.subckt` whose ports differ from its layout fails.

use crate::Library;
use netlist::PinSource;

pub struct LayoutPins<'a>(pub &'a Library);

/// The top cell's ports of a drawn cell's layout, or `None` for a cell with no layout.
pub fn layout_pins(name: &str) -> Option<Result<Vec<String>, String>> {
    let lib = match name {
        "attile_bitcell" => crate::bitcell::Bitcell::default().layout(None),
        "attile_tap" => crate::tap::Tap::default().layout(),
        "attile_array2x2" => crate::array2x2::Array2x2::default().layout(),
        other => match crate::periphery_layout(other) {
            Ok(Some((_, lib))) => Ok(lib),
            Ok(None) => match crate::macro_cell(other) {
                Ok(Some(c)) => crate::macro_cell_layout(c.as_ref()),
                Ok(None) => return None,
                Err(e) => Err(e),
            },
            Err(e) => Err(e),
        },
    };
    Some(lib.map(|l| l.top().pin_names()))
}

impl PinSource for LayoutPins<'_> {
    fn declared_pins(&self, cell: &str) -> Option<Vec<String>> {
        let name = self.0 .0.iter().find(|c| c.name().eq_ignore_ascii_case(cell))?.name().to_string();
        match layout_pins(&name) {
            Some(Ok(p)) => Some(p),
            // A layout that cannot be drawn has no pins to match: report it as an empty list.
            Some(Err(_)) => Some(vec![]),
            None => self.0.declared_pins(cell),
        }
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::Cell;

    #[test]
    fn drawn_cells_have_their_declared_pins() {
        let lib = Library::standard();
        for c in &lib.0 {
            if let Some(p) = layout_pins(c.name()) {
                assert_eq!(p.unwrap(), c.pins(), "{}", c.name());
            }
        }
        assert!(layout_pins("attile_bitcell").is_some());
        for p in crate::PERIPHERY_LAYOUTS {
            assert!(layout_pins(&format!("attile_{p}")).is_some(), "{p} has no layout pins");
        }
        let src = LayoutPins(&lib);
        assert_eq!(src.declared_pins("attile_tap").unwrap(), crate::tap::PINS);
    }
}
