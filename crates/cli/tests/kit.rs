//! The kit and the names: a wrong, missing or incomplete kit is refused by
//! every subcommand before anything is written, and an array or macro name
//! that would shadow a kit device or one of our own cells is refused by field.

use std::path::{Path, PathBuf};
use std::process::{Command, Output};
use std::sync::atomic::{AtomicUsize, Ordering};

fn scratch(name: &str) -> PathBuf {
    let d = PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join(name);
    let _ = std::fs::remove_dir_all(&d);
    std::fs::create_dir_all(&d).unwrap();
    d
}

fn case(f: &str) -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR"))
        .join("../../tests/cases")
        .join(f)
}

/// Run in `dir` with relative output paths, so anything written lands there.
fn run(dir: &Path, env: &[(&str, &str)], args: &[&str]) -> Output {
    Command::new(env!("CARGO_BIN_EXE_attile-sram"))
        .current_dir(dir)
        .envs(env.iter().copied())
        .args(args)
        .output()
        .unwrap()
}

fn entries(d: &Path) -> Vec<String> {
    std::fs::read_dir(d)
        .unwrap()
        .map(|e| e.unwrap().file_name().to_string_lossy().into_owned())
        .collect()
}

const WRITERS: [&[&str]; 4] = [
    &["compile", "--rows", "8", "--cols", "8", "--out", "out"],
    &["--build", "b", "gds", "--cell", "bitcell", "--out", "out"],
    &[
        "--build", "b", "macro", "--rows", "8", "--cols", "8", "--out", "out",
    ],
    // No --build: the default build/ must not appear either.
    &["netlist", "--cell", "bitcell", "--out", "out"],
];

#[test]
fn a_wrong_or_incomplete_kit_is_refused_before_anything_is_written() {
    let root = std::env::var("PDK_ROOT").unwrap_or_else(|_| "/opt/pdk".into());
    let partial = scratch("kit_partial");
    std::fs::create_dir_all(partial.join("sky130A/libs.tech/ngspice")).unwrap();
    let partial = partial.to_str().unwrap();
    let lacks = format!("(looked for {partial}/sky130A/libs.tech/ngspice/sky130.lib.spice)");
    let empty = scratch("kit_empty_root");
    let empty = empty.to_str().unwrap();
    let no_kit = format!("PDK_ROOT={empty}: holds no sky130A kit (looked for {empty}/sky130A)");
    let cases: Vec<(Vec<(&str, &str)>, Vec<String>)> = vec![
        (
            vec![("PDK", "nokit")],
            vec![format!(
                "PDK=nokit: this compiler supports only sky130A (looked for {root}/nokit)"
            )],
        ),
        (
            vec![("PDK_ROOT", "/nonexistent"), ("PDK", "sky130A")],
            vec!["PDK_ROOT=/nonexistent: no such folder (looked for /nonexistent/sky130A)".into()],
        ),
        (vec![("PDK_ROOT", empty), ("PDK", "sky130A")], vec![no_kit]),
        (
            vec![("PDK_ROOT", partial), ("PDK", "sky130A")],
            vec![
                "the kit lacks libs.tech/ngspice/sky130.lib.spice".into(),
                lacks,
            ],
        ),
    ];
    for (env, needles) in &cases {
        for args in WRITERS {
            let dir = scratch("kit_refused");
            let o = run(&dir, env, args);
            let err = String::from_utf8_lossy(&o.stderr);
            assert!(!o.status.success(), "{env:?} {args:?} was accepted");
            for n in needles {
                assert!(
                    err.contains(n.as_str()),
                    "{env:?} {args:?}: message lacks '{n}':\n{err}"
                );
            }
            assert!(
                entries(&dir).is_empty(),
                "{env:?} {args:?} wrote {:?}",
                entries(&dir)
            );
        }
    }
    // The same runs pass the check with the kit as set up (compile and netlist are quick).
    for args in [WRITERS[0], WRITERS[3]] {
        let dir = scratch("kit_ok");
        let o = run(&dir, &[], args);
        assert!(
            o.status.success(),
            "{args:?}: {}",
            String::from_utf8_lossy(&o.stderr)
        );
    }
}

fn refused(args: &[&str], needles: &[&str]) {
    // Tests run in parallel: a folder of its own for each run.
    static RUNS: AtomicUsize = AtomicUsize::new(0);
    let dir = scratch(&format!(
        "name_refused_{}",
        RUNS.fetch_add(1, Ordering::Relaxed)
    ));
    let o = run(&dir, &[], args);
    let err = String::from_utf8_lossy(&o.stderr);
    assert!(!o.status.success(), "{args:?} was accepted");
    for n in needles {
        assert!(err.contains(n), "{args:?}: message lacks '{n}':\n{err}");
    }
    assert!(
        entries(&dir).is_empty(),
        "{args:?} wrote {:?}",
        entries(&dir)
    );
}

#[test]
fn names_of_kit_devices_are_refused_by_field() {
    for name in [
        "sky130_fd_pr__nfet_01v8",
        "sky130_fd_pr__pfet_01v8",
        "SKY130_fd_sc_hd__inv_1",
    ] {
        for cmd in ["compile", "macro"] {
            refused(
                &[
                    "--build", "b", cmd, "--rows", "8", "--cols", "8", "--name", name, "--out",
                    "out",
                ],
                &[
                    &format!("--name: '{name}' is in the kit's namespace"),
                    "shadow",
                ],
            );
        }
    }
    let file = case("array_name_kit.toml");
    let file = file.to_str().unwrap();
    refused(
        &["compile", "--config", file, "--out", "out"],
        &[&format!(
            "{file}: name: 'sky130_fd_pr__nfet_01v8' is in the kit's namespace"
        )],
    );
}

#[test]
fn names_of_our_own_cells_are_refused_by_field() {
    let names: Vec<String> = cells::library_with_macro_cells()
        .0
        .iter()
        .map(|c| c.name().to_string())
        .collect();
    assert!(
        names.len() > 10 && names.contains(&"attile_bitcell".to_string()),
        "{names:?}"
    );
    for name in names.iter().map(String::as_str).chain(["attile_nand2_x3"]) {
        refused(
            &[
                "compile", "--rows", "8", "--cols", "8", "--name", name, "--out", "out",
            ],
            &[&format!(
                "--name: '{name}' is one of the compiler's own cells"
            )],
        );
    }
    refused(
        &[
            "--build",
            "b",
            "macro",
            "--rows",
            "8",
            "--cols",
            "8",
            "--name",
            "attile_tap",
            "--out",
            "out",
        ],
        &["--name: 'attile_tap' is one of the compiler's own cells"],
    );
    let file = case("array_name_cell.toml");
    let file = file.to_str().unwrap();
    refused(
        &["compile", "--config", file, "--out", "out"],
        &[&format!(
            "{file}: name: 'attile_precharge' is one of the compiler's own cells"
        )],
    );
}

#[test]
fn the_flow_scripts_refuse_a_kit_in_the_same_words() {
    let script = Path::new(env!("CARGO_MANIFEST_DIR")).join("../../scripts/kit_check.sh");
    let dir = scratch("kit_shell");
    for env in [
        vec![("PDK", "nokit")],
        vec![("PDK_ROOT", "/nonexistent"), ("PDK", "sky130A")],
    ] {
        let sh = Command::new("sh")
            .arg(&script)
            .arg("libs.tech/ngspice/sky130.lib.spice")
            .envs(env.iter().copied())
            .output()
            .unwrap();
        let ours = run(
            &dir,
            &env,
            &["compile", "--rows", "8", "--cols", "8", "--out", "out"],
        );
        let (sh_err, our_err) = (
            String::from_utf8_lossy(&sh.stderr),
            String::from_utf8_lossy(&ours.stderr),
        );
        assert_eq!(sh.status.code(), Some(2), "{env:?}: {sh_err}");
        let said = |s: &str, prefix: &str| s.trim().strip_prefix(prefix).map(str::to_string);
        assert_eq!(
            said(&sh_err, "kit_check.sh: "),
            said(&our_err, "attile-sram: error: "),
            "{env:?}"
        );
    }
    // The kit as set up passes.
    let sh = Command::new("sh")
        .arg(&script)
        .arg("libs.tech/ngspice/sky130.lib.spice")
        .output()
        .unwrap();
    assert!(
        sh.status.success(),
        "{}",
        String::from_utf8_lossy(&sh.stderr)
    );
}
