//! `attile-sram datasheet` on a build tree laid out from tests/cases/datasheet:
//! the Markdown and the clk->dout plot land in OUT; `--require-all` with a
//! Liberty corner missing fails and writes nothing; a LEF of another cell is refused.

use std::path::{Path, PathBuf};
use std::process::{Command, Output};

fn case(f: &str) -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("../../tests/cases/datasheet").join(f)
}

fn build_tree(name: &str) -> PathBuf {
    let d = PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join(name);
    let _ = std::fs::remove_dir_all(&d);
    for (from, to) in [
        ("spec.json", "reports/spec.json"),
        ("spec_post_layout.json", "reports/spec_post_layout.json"),
        ("figures.json", "reports/bitcell_schematic_figures.json"),
        ("attile_case.lef", "array/attile_case.lef"),
        ("attile_case__tt_025C_1v80.lib", "macro/attile_case__tt_025C_1v80.lib"),
        ("attile_case__ff_n40C_1v98.lib", "macro/attile_case__ff_n40C_1v98.lib"),
    ] {
        let t = d.join(to);
        std::fs::create_dir_all(t.parent().unwrap()).unwrap();
        std::fs::copy(case(from), t).unwrap();
    }
    d
}

fn run(build: &Path, out: &Path, extra: &[&str]) -> Output {
    Command::new(env!("CARGO_BIN_EXE_attile-sram"))
        .arg("--build")
        .arg(build)
        .args(["datasheet", "--rows", "2", "--cols", "2", "--mux", "1", "--out"])
        .arg(out)
        .args(extra)
        .output()
        .unwrap()
}

#[test]
fn writes_the_datasheet_and_its_plot() {
    let b = build_tree("datasheet_ok");
    let out = b.join("datasheet");
    let s = run(&b, &out, &["--name", "attile_case"]);
    assert!(s.status.success(), "{}", String::from_utf8_lossy(&s.stderr));
    let md = std::fs::read_to_string(out.join("attile_case_datasheet.md")).unwrap();
    assert!(md.contains("![clk->dout rise vs dout load per corner, from the Liberty files](plots/attile_case_clk_dout_vs_load.png)"), "{md}");
    let png = std::fs::read(out.join("plots/attile_case_clk_dout_vs_load.png")).unwrap();
    assert_eq!(&png[1..4], b"PNG");
    assert!(String::from_utf8_lossy(&s.stderr).contains("not measured: run `make macro-views`"));
}

#[test]
fn require_all_fails_on_a_missing_corner_and_writes_nothing() {
    let b = build_tree("datasheet_require_all");
    let out = b.join("datasheet");
    let s = run(&b, &out, &["--name", "attile_case", "--require-all"]);
    assert!(!s.status.success());
    let e = String::from_utf8_lossy(&s.stderr);
    assert!(e.contains("--require-all") && e.contains("make macro-views"), "{e}");
    // Not even the output folder: the failed run removes the one it made.
    assert!(!out.exists(), "something was written: {:?}", std::fs::read_dir(&out).map(|d| d.count()));
}

#[test]
fn a_lef_of_another_cell_is_refused() {
    let b = build_tree("datasheet_wrong_lef");
    let out = b.join("datasheet");
    let lef = b.join("array/attile_case.lef");
    let s = run(&b, &out, &["--name", "attile_other", "--lef", lef.to_str().unwrap()]);
    let e = String::from_utf8_lossy(&s.stderr);
    assert!(!s.status.success() && e.contains("describes attile_case, not attile_other"), "{e}");
}
