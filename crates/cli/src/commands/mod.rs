//! The subcommands, one module each. Each returns an error message a designer can act on.

pub mod bench;
pub mod check;
pub mod compile;
pub mod datasheet;
pub mod gds;
pub mod macro_block;
pub mod netlist;
pub mod pattern;
pub mod probe;
pub mod spec;
pub mod unmet;

use std::path::Path;

/// Write through a temporary file so a failed run leaves nothing half-written.
pub fn write_atomic(path: &Path, text: &str) -> Result<(), String> {
    if let Some(dir) = path.parent() {
        std::fs::create_dir_all(dir).map_err(|e| format!("{}: {e}", dir.display()))?;
    }
    let tmp = path.with_extension("partial");
    std::fs::write(&tmp, text).map_err(|e| format!("{}: {e}", tmp.display()))?;
    std::fs::rename(&tmp, path).map_err(|e| format!("{}: {e}", path.display()))
}

/// Hygiene findings, one per line.
pub fn describe(errs: &[::netlist::HygieneError]) -> String {
    errs.iter().map(|e| e.to_string()).collect::<Vec<_>>().join("\n  ")
}
