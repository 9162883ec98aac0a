//! The committed unmet list loads, and every make target it (or a goal row
//! of the specification table) names exists in the flow's Makefile.

use spec::unmet::List;
use spec::Table;
use std::collections::BTreeSet;
use std::path::{Path, PathBuf};
use std::process::Command;

fn root() -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("../..")
}

/// Every target make knows after reading the Makefile and its fragments
/// (make's database; files it merely read are "Not a target").
fn make_targets() -> BTreeSet<String> {
    let out = Command::new("make")
        .args(["-pRrq", "-f", "Makefile", "__print_the_database__"])
        .current_dir(root())
        .output()
        .expect("make runs");
    let text = String::from_utf8_lossy(&out.stdout);
    let mut targets = BTreeSet::new();
    let mut not_a_target = false;
    for line in text.lines() {
        if line.starts_with("# Not a target:") {
            not_a_target = true;
            continue;
        }
        if let Some((name, _)) = line.split_once(':') {
            let plain = !name.is_empty()
                && name
                    .chars()
                    .all(|c| c.is_ascii_alphanumeric() || "-_.".contains(c));
            if plain && !line.starts_with('#') && !line.contains(":=") && !not_a_target {
                targets.insert(name.to_string());
            }
        }
        not_a_target = false;
    }
    targets
}

#[test]
fn every_named_make_target_exists() {
    let targets = make_targets();
    // The reader itself can tell a target from a name that is none.
    assert!(
        targets.contains("test") && targets.contains("unmet") && targets.contains("release"),
        "{targets:?}"
    );
    assert!(!targets.contains("Makefile") && !targets.contains("__print_the_database__"));
    let list = List::load(&root().join("spec/unmet.toml")).unwrap();
    let table = Table::load(&root().join("spec/spec.toml")).unwrap();
    let named = list
        .unmet
        .iter()
        .filter_map(|e| e.make.clone().map(|m| (e.name.clone(), m)))
        .chain(
            table
                .row
                .iter()
                .filter_map(|r| r.make.clone().map(|m| (r.name.clone(), m))),
        );
    let missing: Vec<String> = named
        .filter(|(_, m)| !targets.contains(m))
        .map(|(n, m)| format!("{n}: make {m}"))
        .collect();
    assert!(
        missing.is_empty(),
        "the unmet list or a goal row names make targets that do not exist: {missing:?}"
    );
}
