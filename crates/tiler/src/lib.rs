//! The tiler: from a validated [`Config`] to a [`Floorplan`] that says which
//! leaf cell sits in which slot (row, column, column group) on which nets, and
//! from the floorplan to the array's schematic. A layout view places the same
//! slots; nothing about the array is decided twice.
//!
//! Every net is named here ([`nets`]); no name is left to a netlister.

pub mod config;
pub mod floorplan;
pub mod layout;
pub mod nets;
pub mod schematic;
pub mod taprule;

pub use config::Config;
pub use floorplan::{Floorplan, Role, Slot};

/// The array's SPICE netlist (leaf cells, then the array), read back through
/// the hygiene check with the library's declared pins before it is returned.
pub fn spice(cfg: &Config) -> Result<String, String> {
    let lib = cells::Library::standard();
    let fp = Floorplan::new(cfg, &lib)?;
    let n = schematic::netlist(&fp, &lib)?;
    let text = format!(
        "* {} - {} rows x {} columns, {}-way column mux (attile-sram)\n{}",
        cfg.name(),
        cfg.rows,
        cfg.cols,
        cfg.mux,
        netlist::spice::write(&n)
    );
    netlist::check_text(&text, &lib).map_err(|errs| {
        let msgs: Vec<String> = errs.iter().map(|e| e.to_string()).collect();
        format!("array {}: netlist hygiene failed:\n  {}", cfg.name(), msgs.join("\n  "))
    })?;
    Ok(text)
}
