//! `attile-sram compile`: writes a clean netlist for a supported array, and
//! for every refused input names the field and leaves the output directory empty.

use std::path::{Path, PathBuf};
use std::process::Command;

fn bin() -> Command {
    Command::new(env!("CARGO_BIN_EXE_attile-sram"))
}

fn scratch(name: &str) -> PathBuf {
    let d = PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join(name);
    let _ = std::fs::remove_dir_all(&d);
    d
}

fn case(f: &str) -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("../../tests/cases").join(f)
}

fn entries(d: &Path) -> Vec<String> {
    match std::fs::read_dir(d) {
        Ok(rd) => rd.map(|e| e.unwrap().file_name().to_string_lossy().into_owned()).collect(),
        Err(_) => vec![],
    }
}

#[test]
fn compiles_from_flags_and_from_toml() {
    let out = scratch("compile_ok");
    let s = bin().args(["compile", "--rows", "8", "--cols", "8", "--mux", "4", "--out"]).arg(&out).output().unwrap();
    assert!(s.status.success(), "{}", String::from_utf8_lossy(&s.stderr));
    let mut got = entries(&out);
    got.sort();
    assert_eq!(got, ["attile_sram_8x8_m4.gds", "attile_sram_8x8_m4.lef", "attile_sram_8x8_m4.spice"]);
    assert_eq!(layout::gds::read_pins(&out.join("attile_sram_8x8_m4.gds"), "attile_sram_8x8_m4").map(|_| ()), Ok(()));
    let s = bin().args(["compile", "--config"]).arg(case("array_16x16_m2.toml")).arg("--out").arg(&out).output().unwrap();
    assert!(s.status.success(), "{}", String::from_utf8_lossy(&s.stderr));
    let text = std::fs::read_to_string(out.join("attile_sram_16x16_m2.spice")).unwrap();
    let n = netlist::check_text(&text, &cells::Library::standard()).unwrap();
    assert_eq!(n.subckt("attile_sram_16x16_m2").unwrap().instances.len(), 256 + 16 + 16 + 2 * 8);
}

#[test]
fn refused_inputs_name_the_field_and_write_nothing() {
    let out = scratch("compile_refused");
    let cases: Vec<(Vec<String>, &str)> = vec![
        (vec!["--rows", "0", "--cols", "8"], "rows:"),
        (vec!["--rows", "8", "--cols", "8", "--mux", "3"], "mux:"),
        (vec!["--rows", "8", "--cols", "2", "--mux", "4"], "cols:"),
        (vec!["--rows", "8", "--cols", "12"], "cols:"),
        (vec!["--cols", "8"], "rows:"),
        (vec!["--rows", "8", "--cols", "8", "--name", "8bad"], "name:"),
        (vec!["--config", case("array_bad_mux.toml").to_str().unwrap()], "mux:"),
        (vec!["--config", case("array_16x16_m2.toml").to_str().unwrap(), "--rows", "8"], "config:"),
    ]
    .into_iter()
    .map(|(a, f)| (a.into_iter().map(String::from).collect(), f))
    .collect();
    for (args, field) in cases {
        let s = bin().arg("compile").args(&args).arg("--out").arg(&out).output().unwrap();
        let err = String::from_utf8_lossy(&s.stderr);
        assert!(!s.status.success(), "{args:?} was accepted");
        assert!(err.contains(field), "{args:?}: {err}");
        assert!(entries(&out).is_empty(), "{args:?} left {:?}", entries(&out));
    }
}

#[test]
fn removed_taps_fail_the_latch_up_rule_and_write_nothing() {
    let out = scratch("build/no_taps");
    let s = bin().args(["compile", "--rows", "16", "--cols", "16", "--mux", "2", "--plant-fault", "no-taps", "--out"]).arg(&out).output().unwrap();
    let err = String::from_utf8_lossy(&s.stderr);
    assert!(!s.status.success(), "a block without taps was accepted");
    assert!(err.contains("latch-up tap distance rule LU.2"), "{err}");
    assert!(entries(&out).is_empty(), "{:?}", entries(&out));
    let s = bin().args(["compile", "--rows", "8", "--cols", "8", "--plant-fault", "no-taps", "--out", "/tmp/x"]).output().unwrap();
    assert!(String::from_utf8_lossy(&s.stderr).contains("--plant-fault"), "fault outside build/ was accepted");
}
