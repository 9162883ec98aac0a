//! The unmet list end to end: a goal row that misses goes on the list and the
//! checker passes; a brief row that misses fails the checker; the release
//! gate refuses while the list holds a row and passes once it is empty.

use std::path::{Path, PathBuf};
use std::process::{Command, Output};

fn bin(build: &Path) -> Command {
    let mut c = Command::new(env!("CARGO_BIN_EXE_attile-sram"));
    c.arg("--build").arg(build);
    c
}

fn text(o: &Output) -> String {
    format!(
        "{}{}",
        String::from_utf8_lossy(&o.stdout),
        String::from_utf8_lossy(&o.stderr)
    )
}

const TABLE: &str = r#"
[[row]]
name = "read_snm_tt"
what = "read SNM"
figure = "read_snm_mv"
unit = "mV"
bound = "min"
original = 150
limit = 150
corners = ["tt:27:1.8"]

[[row]]
name = "leakage_goal"
what = "leakage, the project's own goal"
figure = "leak_na"
unit = "nA"
bound = "max"
original = 1
limit = 1
corners = ["tt:27:1.8"]
goal = true
make = "spec"
"#;

fn figures(dir: &Path, snm: f64, leak: f64) -> PathBuf {
    let p = dir.join(format!("figures_{snm}_{leak}.json"));
    let json = format!(
        r#"{{"source": "test", "figures": [
            {{"figure": "read_snm_mv", "corner": "tt:27:1.8", "value": {snm}}},
            {{"figure": "leak_na", "corner": "tt:27:1.8", "value": {leak}}}],
          "second": [
            {{"beside": "read_snm_mv", "figure": "read_snm_mv", "corner": "tt:27:1.8", "method": "same", "value": {snm},
              "tolerance": {{"rel": 0.01, "abs": 0.0}}}},
            {{"beside": "leak_na", "figure": "leak_na", "corner": "tt:27:1.8", "method": "same", "value": {leak},
              "tolerance": {{"rel": 0.01, "abs": 0.0}}}}]}}"#
    );
    std::fs::write(&p, json).unwrap();
    p
}

#[test]
fn goal_rows_feed_the_list_and_the_release_gate() {
    let dir = PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join("unmet_flow");
    let _ = std::fs::remove_dir_all(&dir);
    std::fs::create_dir_all(&dir).unwrap();
    let build = dir.join("build");
    let table = dir.join("spec.toml");
    std::fs::write(&table, TABLE).unwrap();
    let committed = dir.join("unmet.toml");
    std::fs::write(&committed, "# nothing stands unmet\n").unwrap();
    let spec = |figs: &Path| {
        bin(&build)
            .arg("spec")
            .arg("--spec")
            .arg(&table)
            .arg("--figures")
            .arg(figs)
            .arg("--out")
            .arg(build.join("reports/spec.json"))
            .output()
            .unwrap()
    };
    let gate = || {
        bin(&build)
            .arg("unmet")
            .arg("--list")
            .arg(&committed)
            .arg("--require-empty")
            .output()
            .unwrap()
    };

    // The goal misses (1.5 nA against 1): the checker passes, the list gains the row.
    let o = spec(&figures(&dir, 300.0, 1.5));
    assert!(o.status.success(), "{}", text(&o));
    assert!(
        text(&o).contains("goal rows not met, added to the unmet list: leakage_goal"),
        "{}",
        text(&o)
    );
    let o = gate();
    assert!(!o.status.success(), "{}", text(&o));
    let t = text(&o);
    assert!(
        t.starts_with("==== unmet list")
            && t.contains("leakage_goal [figure]")
            && t.contains("1.500 nA at tt:27:1.8"),
        "{t}"
    );
    assert!(
        t.contains("unmet list: 1 rows")
            && t.contains("release refused")
            && t.contains("make spec"),
        "{t}"
    );

    // A brief row that misses fails the checker, one least step past its limit.
    let o = spec(&figures(&dir, 149.999, 0.5));
    assert!(
        !o.status.success() && text(&o).contains("specification not met: rows read_snm_tt"),
        "{}",
        text(&o)
    );

    // Both met: the goal row leaves the list and the gate opens.
    let o = spec(&figures(&dir, 150.0, 1.0));
    assert!(o.status.success(), "{}", text(&o));
    let o = gate();
    assert!(o.status.success(), "{}", text(&o));
    assert!(text(&o).contains("unmet list: 0 rows"), "{}", text(&o));
}
