use super::describe;
use cells::{Cell, Library};
use std::path::Path;

pub fn netlist(cell: &str, out: &Path) -> Result<(), String> {
    let mut lib = cells::library_with_macro_cells();
    let find = |lib: &Library| lib.0.iter().position(|c| c.name() == cell || c.name() == format!("attile_{cell}"));
    if find(&lib).is_none() {
        // Any gate size, not only the listed ones.
        lib.0.extend(cells::macro_cell(cell)?);
    }
    let k = find(&lib).ok_or_else(|| format!("--cell: unknown cell '{cell}'; known: {}", known(&lib)))?;
    let c = &lib.0[k];
    let text = checked_spice(c.as_ref(), &lib)?;
    for path in super::staged(out, |stage| stage.write(&format!("{}.spice", c.name()), &text).map(|_| ()))? {
        println!("wrote {}", path.display());
    }
    Ok(())
}

/// Short names of the cells the command knows.
pub fn known(lib: &Library) -> String {
    lib.0.iter().map(|c| c.name().trim_start_matches("attile_").to_string()).collect::<Vec<_>>().join(", ")
}

/// Write a cell's netlist and read it back through the hygiene check.
pub fn checked_spice(c: &dyn Cell, lib: &Library) -> Result<String, String> {
    let mut n = ::netlist::Netlist::default();
    for d in c.dependencies() {
        n.add(d);
    }
    n.add(c.schematic());
    let text = format!("* {} (attile-sram)\n{}", c.name(), ::netlist::spice::write(&n));
    // Pin order is checked against the layout view where the cell has one.
    ::netlist::check_text(&text, &cells::layout_pins::LayoutPins(lib)).map_err(|errs| describe(&errs))?;
    Ok(text)
}

