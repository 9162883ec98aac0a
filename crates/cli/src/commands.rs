//! The subcommands. Each returns an error message a designer can act on.

use cells::{Cell, Library};
use std::path::{Path, PathBuf};

pub fn probe(build: &Path, references: &Path) -> Result<(), String> {
    let text = std::fs::read_to_string(references)
        .map_err(|e| format!("references: cannot read {}: {e}", references.display()))?;
    let refs = benches::probe::References::parse(&text)?;
    let cases = benches::probe::run(build, &refs)?;
    let mut report = String::from(
        "nfet_01v8 drain current at Vgs = Vds = 1.8 V, tt, 27 C (binned sky130.lib.spice)\n\
         case                                      measured uA   reference uA   deviation\n",
    );
    for c in &cases {
        report.push_str(&format!(
            "{:<42}{:>11.3}{:>15.3}{:>+11.3} %\n",
            c.label,
            c.measured_ua,
            c.reference_ua,
            c.deviation_pct()
        ));
    }
    print!("{report}");
    write_atomic(&build.join("reports/probe.txt"), &report)
}

pub fn netlist(cell: &str, out: &Path) -> Result<(), String> {
    let lib = Library::standard();
    let c = lib
        .0
        .iter()
        .find(|c| c.name() == cell || c.name() == format!("attile_{cell}"))
        .ok_or_else(|| format!("--cell: unknown cell '{cell}'; known: bitcell"))?;
    let text = checked_spice(c.as_ref(), &lib)?;
    let path = out.join(format!("{}.spice", c.name()));
    write_atomic(&path, &text)?;
    println!("wrote {}", path.display());
    Ok(())
}

/// Write a cell's netlist and read it back through the hygiene check.
fn checked_spice(c: &dyn Cell, lib: &Library) -> Result<String, String> {
    let mut n = netlist::Netlist::default();
    n.add(c.schematic());
    let text = format!("* {} (attile-sram)\n{}", c.name(), netlist::spice::write(&n));
    netlist::check_text(&text, lib).map_err(|errs| describe(&errs))?;
    Ok(text)
}

pub fn check(files: &[PathBuf]) -> Result<(), String> {
    if files.is_empty() {
        return Err("check: name at least one netlist".into());
    }
    let lib = Library::standard();
    let mut failed = vec![];
    for f in files {
        let text = std::fs::read_to_string(f).map_err(|e| format!("{}: {e}", f.display()))?;
        match netlist::check_text(&text, &lib) {
            Ok(_) => println!("{}: clean", f.display()),
            Err(errs) => failed.push(format!("{}:\n  {}", f.display(), describe(&errs))),
        }
    }
    if failed.is_empty() {
        Ok(())
    } else {
        Err(format!("netlist hygiene failed\n{}", failed.join("\n")))
    }
}

fn describe(errs: &[netlist::HygieneError]) -> String {
    errs.iter().map(|e| e.to_string()).collect::<Vec<_>>().join("\n  ")
}

/// Write through a temporary file so a failed run leaves nothing half-written.
pub fn write_atomic(path: &Path, text: &str) -> Result<(), String> {
    if let Some(dir) = path.parent() {
        std::fs::create_dir_all(dir).map_err(|e| format!("{}: {e}", dir.display()))?;
    }
    let tmp = path.with_extension("partial");
    std::fs::write(&tmp, text).map_err(|e| format!("{}: {e}", tmp.display()))?;
    std::fs::rename(&tmp, path).map_err(|e| format!("{}: {e}", path.display()))
}
