//! The kit's model library cut down to the devices the compiler draws.
//!
//! ngspice spends 25-30 s of every run reading `sky130.lib.spice` whole: the
//! section pulls in every device of the kit (high-voltage, RF, ESD,
//! resistors, capacitors, special cells), tens of thousands of `.param`
//! lines. Our netlists instantiate only the 1.8 V logic MOSFETs
//! ([`tech::devices::MosModel`]). This module writes, into each run folder,
//! a library with the kit's sections, names and `.param` lines, in which each
//! MOSFET collection file (`corners/<c>.spice`) is replaced by the subset of
//! its includes that our devices read: their own model and mismatch files,
//! and the parameter-only files beside them (`nonfet.spice`, `all.spice`).
//! Every other include of a section (the resistor/capacitor and special-cell
//! files) defines only devices we never instantiate and is left out. The
//! kit's files are included by their paths in the kit; none is copied.
//!
//! A netlist that names a device left out fails in ngspice ("could not find
//! a valid modelname", fatal in [`crate::run`]); the unit tests compare the
//! trimmed library with the kit's whole one, digit for digit.

use std::path::{Path, PathBuf};
use tech::devices::MosModel;

/// The file name of the trimmed library in each run folder.
pub const FILE: &str = "sky130_models.lib.spice";

/// The include path of an `.include "..."` line, if it is one.
fn include_target(line: &str) -> Option<&str> {
    let t = line.trim();
    t.get(..8).filter(|p| p.eq_ignore_ascii_case(".include"))?;
    Some(t[8..].trim().trim_matches('"'))
}

/// The kit device a model file belongs to: `sky130_fd_pr__nfet_01v8__tt.pm3.spice`
/// -> `sky130_fd_pr__nfet_01v8`. `None` for files that are not per-device.
fn device_of(file: &Path) -> Option<String> {
    let name = file.file_name()?.to_str()?;
    let rest = name.strip_prefix("sky130_fd_pr__")?;
    let dev = rest.split("__").next()?;
    Some(format!("sky130_fd_pr__{dev}"))
}

/// A file that holds something besides comments and includes (parameters).
fn has_own_content(text: &str) -> bool {
    text.lines().any(|l| {
        let t = l.trim();
        !(t.is_empty() || t.starts_with('*') || include_target(t).is_some())
    })
}

fn read(path: &Path) -> Result<String, String> {
    std::fs::read_to_string(path)
        .map_err(|e| format!("model library: cannot read {}: {e}", path.display()))
}

/// The includes of a MOSFET collection file that our devices read, as
/// absolute `.include` lines: each used device's files, and each file
/// that is not a device's and holds parameters of its own.
fn collection(file: &Path, used: &[&str]) -> Result<Vec<String>, String> {
    let dir = file.parent().unwrap_or(Path::new("."));
    let mut out = vec![format!("* from {}", file.display())];
    let mut kept_devices = 0;
    for line in read(file)?.lines() {
        let Some(target) = include_target(line) else {
            continue;
        };
        let path = dir.join(target);
        let keep = match device_of(&path) {
            Some(dev) => {
                let k = used.iter().any(|u| u.eq_ignore_ascii_case(&dev));
                kept_devices += k as usize;
                k
            }
            None => has_own_content(&read(&path)?),
        };
        if keep {
            out.push(format!(".include \"{}\"", path.display()));
        }
    }
    if kept_devices == 0 {
        return Err(format!(
            "model library: {} includes no file of {}",
            file.display(),
            used.join(", ")
        ));
    }
    Ok(out)
}

/// The trimmed library text for the kit library at `lib`, keeping the
/// devices `used` (kit subcircuit names). A section that includes no MOSFET
/// collection (`mc`, the global-variation section, reads its models from
/// other files) is left out whole: a deck that asks for it fails in ngspice
/// rather than running without models.
pub fn trimmed(lib: &Path, used: &[&str]) -> Result<String, String> {
    let dir = lib.parent().unwrap_or(Path::new("."));
    let mut out = vec![
        format!("* The sections of {} with only the files of {}", lib.display(), used.join(", ")),
        "* and their parameter files (written by attile-sram for each run; see crates/ngspice/src/models.rs).".into(),
    ];
    // The section being read, and whether it has a MOSFET collection.
    let mut section: Vec<String> = vec![];
    let mut has_mosfets = false;
    let mut sections = 0;
    for line in read(lib)?.lines() {
        let t = line.trim_start().to_ascii_lowercase();
        if let Some(target) = include_target(line) {
            let path = dir.join(target);
            // The MOSFET collections sit directly in corners/; every other
            // include of a section defines other kinds of device.
            if path
                .parent()
                .and_then(Path::file_name)
                .is_some_and(|d| d == "corners")
            {
                section.extend(collection(&path, used)?);
                has_mosfets = true;
            }
        } else if t.starts_with(".lib") {
            section = vec![line.to_string()];
            has_mosfets = false;
        } else if t.starts_with(".param") || t.starts_with('+') {
            section.push(line.to_string());
        } else if t.starts_with(".endl") {
            section.push(line.to_string());
            if has_mosfets {
                out.append(&mut section);
                sections += 1;
            }
            section.clear();
        }
    }
    if sections == 0 {
        return Err(format!(
            "model library: {} has no .lib section with MOSFETs",
            lib.display()
        ));
    }
    out.push(String::new());
    Ok(out.join("\n"))
}

/// The trimmed library of the kit on this machine for the compiler's devices,
/// built once per process.
pub fn kit_trimmed() -> Result<&'static str, String> {
    static TEXT: std::sync::OnceLock<Result<String, String>> = std::sync::OnceLock::new();
    TEXT.get_or_init(|| {
        let used: Vec<&str> = MosModel::ALL.iter().map(|m| m.spice_name()).collect();
        trimmed(&tech::pdk::ngspice_lib(), &used)
    })
    .as_deref()
    .map_err(Clone::clone)
}

/// The whole kit library's path (for the comparison with the trimmed one).
pub fn kit_whole() -> PathBuf {
    tech::pdk::ngspice_lib()
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn keeps_only_the_files_of_the_devices_used() {
        let text = kit_trimmed().unwrap();
        for want in [
            "sky130_fd_pr__nfet_01v8__tt.pm3.spice",
            "sky130_fd_pr__pfet_01v8__ss.corner.spice",
            "/all.spice",
            "tt/nonfet.spice",
        ] {
            assert!(text.contains(want), "{want} is missing");
        }
        for gone in [
            "nfet_01v8_lvt",
            "pfet_01v8_hvt",
            "g5v0d10v5",
            "r+c/",
            "specialized_cells",
            "rf.spice",
        ] {
            assert!(!text.contains(gone), "{gone} is still included");
        }
        assert_eq!(text.matches(".lib tt_mm").count(), 1);
        // The global-variation section reads no corner file: left out, not kept empty.
        assert!(!text.contains(".lib mc"));
        assert_eq!(
            text.matches(".lib ").count(),
            text.matches(".endl ").count()
        );
    }

    #[test]
    fn refuses_a_library_without_our_devices() {
        let e = trimmed(&kit_whole(), &["sky130_fd_pr__nokit_01v8"]).unwrap_err();
        assert!(
            e.contains("includes no file of sky130_fd_pr__nokit_01v8"),
            "{e}"
        );
        let e = trimmed(Path::new("/nonexistent/sky130.lib.spice"), &["x"]).unwrap_err();
        assert!(
            e.contains("cannot read /nonexistent/sky130.lib.spice"),
            "{e}"
        );
    }

    /// Drain currents of both devices at three bins over a gate sweep, each
    /// device drawn with mismatch where the section has it, printed to 15 digits.
    fn deck(lib: &str, section: &str) -> String {
        let mut t = format!("* trimmed against whole library\n.lib \"{lib}\" {section}\n.option seed=7\nvd d 0 1.8\nvg g 0 0.9\nvp p 0 1.8\n");
        for (k, (w, l)) in [(0.42, 0.15), (1.0, 0.5), (5.0, 1.0)].iter().enumerate() {
            t += &format!(
                "vn{k} d dn{k} 0\nxn{k} dn{k} g 0 0 sky130_fd_pr__nfet_01v8 w={w} l={l}\n"
            );
            t += &format!("vq{k} q{k} 0 0\nxp{k} q{k} g p p sky130_fd_pr__pfet_01v8 w={w} l={l}\n");
        }
        t += ".control\nset numdgt=15\ndc vg 0 1.8 0.3\nprint i(vn0) i(vn1) i(vn2) i(vq0) i(vq1) i(vq2)\n.endc\n.end\n";
        t
    }

    /// The value lines of a run's printout.
    fn printed(r: &crate::Run) -> Vec<String> {
        r.log
            .lines()
            .filter(|l| {
                l.split_whitespace()
                    .next()
                    .is_some_and(|w| w.parse::<usize>().is_ok())
            })
            .map(String::from)
            .collect()
    }

    #[test]
    fn trimmed_library_gives_the_whole_librarys_digits() {
        let build = std::env::temp_dir().join(format!("ngspice-models-{}", std::process::id()));
        let whole = kit_whole().display().to_string();
        // A plain corner and a mismatch section, both run with the kit's whole file and with ours.
        std::thread::scope(|s| {
            for section in ["ff", "sf_mm"] {
                let (build, whole) = (&build, &whole);
                s.spawn(move || {
                    let a = crate::run(build, &format!("{section}_whole"), &deck(whole, section))
                        .unwrap();
                    let b = crate::run(build, &format!("{section}_trim"), &deck(FILE, section))
                        .unwrap();
                    let (pa, pb) = (printed(&a), printed(&b));
                    assert_eq!(pa.len(), 7 * 2, "{section}: {pa:?}");
                    assert_eq!(pa, pb, "{section}");
                });
            }
        });
        // The mismatch section draws per device: its currents are not the plain corner's.
        let plain = crate::run(&build, "sf_trim", &deck(FILE, "sf")).unwrap();
        let drawn = crate::run(&build, "sf_mm_trim", &deck(FILE, "sf_mm")).unwrap();
        assert_ne!(printed(&plain), printed(&drawn));
        std::fs::remove_dir_all(&build).unwrap();
    }
}
