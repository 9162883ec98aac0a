//! The macro's behavioural Verilog carries a measured clk->dout or is not
//! written; `macro-vectors --liberty` takes it from the macro's own tt Liberty
//! only. (No simulation here: the cases stop before any.)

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
    Path::new(env!("CARGO_MANIFEST_DIR"))
        .join("../../tests/cases")
        .join(f)
}

#[test]
fn without_a_tt_liberty_no_verilog_is_written_and_the_run_says_why() {
    let d = scratch("macro_no_tt");
    let out = d.join("out");
    let o = bin()
        .arg("--build")
        .arg(d.join("build"))
        .args(["macro", "--rows", "8", "--cols", "8", "--mux", "1", "--out"])
        .arg(&out)
        .output()
        .unwrap();
    let stdout = String::from_utf8_lossy(&o.stdout);
    assert!(o.status.success(), "{}", String::from_utf8_lossy(&o.stderr));
    let mut got: Vec<String> = std::fs::read_dir(&out)
        .unwrap()
        .map(|e| e.unwrap().file_name().to_string_lossy().into_owned())
        .collect();
    got.sort();
    assert_eq!(
        got,
        [
            "attile_sram_8x8_m1.gds",
            "attile_sram_8x8_m1.lef",
            "attile_sram_8x8_m1.spice"
        ]
    );
    let why: Vec<&str> = stdout
        .lines()
        .filter(|l| l.contains("attile_sram_8x8_m1.v"))
        .collect();
    assert_eq!(why.len(), 1, "{stdout}");
    assert!(
        why[0].contains("not written")
            && why[0].contains("tt_025C_1v80")
            && why[0].contains("add --liberty"),
        "{}",
        why[0]
    );
}

#[test]
fn macro_vectors_refuses_a_liberty_that_is_not_the_macros_own() {
    let d = scratch("vectors_liberty");
    let run = |lib: &Path| {
        let o = bin()
            .arg("--build")
            .arg(&d)
            .args([
                "macro-vectors",
                "--rows",
                "8",
                "--cols",
                "8",
                "--mux",
                "1",
                "--vectors",
            ])
            .arg(case("macro/smoke_8x8.vec"))
            .arg("--liberty")
            .arg(lib)
            .output()
            .unwrap();
        assert!(!o.status.success(), "{} was accepted", lib.display());
        let err = String::from_utf8_lossy(&o.stderr).into_owned();
        assert!(
            !err.contains("Icarus ran"),
            "simulated before refusing: {err}"
        );
        err
    };
    let other = run(&case("datasheet/attile_case__tt_025C_1v80.lib"));
    assert!(
        other.contains("--liberty: ")
            && other.contains("cell attile_case is not attile_sram_8x8_m1"),
        "{other}"
    );
    let missing = run(&d.join("none.lib"));
    assert!(
        missing.contains("--liberty: ") && missing.contains("none.lib"),
        "{missing}"
    );
}
