//! `attile-sram gds`: write a cell's layout as GDS, check its ports against
//! the schematic's `.subckt` pin list, and report the bitcell area.

use super::write_atomic;
use cells::bitcell::layout::Fault;
use cells::Cell;
use std::path::Path;

/// The original specification's bitcell area limit (um^2).
pub const BITCELL_AREA_LIMIT_UM2: f64 = 10.0;

pub fn gds(cell: &str, out: &Path, fault: Option<&str>, reports: &Path) -> Result<(), String> {
    let fault = fault.map(|f| Fault::parse("--plant-fault", f)).transpose()?;
    let bitcell = cells::bitcell::Bitcell::default();
    let (c, lib): (Box<dyn Cell>, layout::Library) = match cell.trim_start_matches("attile_") {
        "bitcell" => (Box::new(bitcell.clone()), bitcell.layout(fault)?),
        "tap" | "array2x2" if fault.is_some() => {
            return Err(format!("--plant-fault: faults are planted in the bitcell only, not in '{cell}'"))
        }
        "tap" => (Box::new(cells::tap::Tap::default()), cells::tap::Tap::default().layout()?),
        "array2x2" => (Box::new(cells::array2x2::Array2x2::default()), cells::array2x2::Array2x2::default().layout()?),
        other => match (cells::periphery_layout(other)?, cells::macro_cell(other)?) {
            (_, _) if fault.is_some() => {
                return Err(format!("--plant-fault: faults are planted in the bitcell only, not in '{cell}'"))
            }
            (Some(pair), _) => pair,
            (None, Some(c)) => {
                let l = cells::macro_cell_layout(c.as_ref())?;
                (c, l)
            }
            (None, None) => {
                return Err(format!(
                    "--cell: no layout for '{cell}'; known: bitcell, tap, array2x2, {}, {} (and any gate inv_x<d>, buf_x<d>, nand<k>_x<d>, and<k>_x<d>)",
                    cells::PERIPHERY_LAYOUTS.join(", "),
                    cells::MACRO_CELL_LAYOUTS.join(", ")
                ))
            }
        },
    };
    let file = format!("{}.gds", c.name());
    super::staged(out, |stage| {
        let written = stage.write(&file, layout::gds::to_bytes(&lib)?)?;
        check_ports(c.as_ref(), &written)
    })?;
    let path = out.join(file);
    let what = fault.map(|f| format!(" with planted fault {}", f.name())).unwrap_or_default();
    println!("wrote {}{what} (top cell {}, ports match the .subckt)", path.display(), c.name());
    if c.name() == bitcell.name() && fault.is_none() {
        let top = lib.top();
        let a = top.area_um2();
        let verdict = if a <= BITCELL_AREA_LIMIT_UM2 { "pass" } else { "FAIL" };
        let line = format!(
            "{}: {} x {} um = {a:.3} um2 (limit {BITCELL_AREA_LIMIT_UM2} um2, original figure): {verdict}\n",
            top.name,
            top.boundary.width().to_um_string(),
            top.boundary.height().to_um_string()
        );
        print!("{line}");
        write_atomic(&reports.join("area.txt"), &line)?;
        if a > BITCELL_AREA_LIMIT_UM2 {
            return Err(format!("bitcell area {a:.3} um2 exceeds the {BITCELL_AREA_LIMIT_UM2} um2 limit"));
        }
    }
    Ok(())
}

/// The ports found in the written layout must be the `.subckt` pins, in order.
fn check_ports(c: &dyn Cell, gds: &Path) -> Result<(), String> {
    let found = layout::gds::read_pins(gds, c.name())?;
    let sub = c.schematic();
    if found != sub.ports {
        return Err(format!(
            "{}: layout ports {:?} differ from the .subckt pins {:?}",
            gds.display(),
            found,
            sub.ports
        ));
    }
    let lib = cells::library_with_macro_cells();
    match netlist::PinSource::declared_pins(&lib, c.name()) {
        Some(d) if d == found => Ok(()),
        d => Err(format!("{}: layout ports {found:?} differ from the declared pins {d:?}", c.name())),
    }
}
