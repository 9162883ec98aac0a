//! `SIM_LAUNCHER` puts a command prefix in front of every ngspice run of
//! the compiler: `probe` (its cheapest ngspice run) through a stand-in
//! launcher must leave the launcher's record in every run folder.

use std::ffi::OsStr;
use std::os::unix::fs::PermissionsExt;
use std::path::{Path, PathBuf};
use std::process::Command;

fn scratch(name: &str) -> PathBuf {
    let d = PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join(name);
    let _ = std::fs::remove_dir_all(&d);
    d
}

/// A stand-in for a scheduler's launcher: records its arguments into
/// `launched.txt` in the folder it runs in, then runs them.
fn stand_in(dir: &Path) -> PathBuf {
    std::fs::create_dir_all(dir).unwrap();
    let script = dir.join("launch.sh");
    std::fs::write(
        &script,
        "#!/bin/sh\nprintf 'args %s\\n' \"$*\" > launched.txt\nexec \"$@\"\n",
    )
    .unwrap();
    std::fs::set_permissions(&script, std::fs::Permissions::from_mode(0o755)).unwrap();
    script
}

/// The run folders under `sim`: those that hold a deck.
fn run_folders(sim: &Path, found: &mut Vec<PathBuf>) {
    for entry in std::fs::read_dir(sim).unwrap() {
        let path = entry.unwrap().path();
        if path.is_dir() {
            if path.join("deck.sp").is_file() {
                found.push(path.clone());
            }
            run_folders(&path, found);
        }
    }
}

/// `attile-sram probe` under `build` with `SIM_LAUNCHER` set to `launcher`.
fn probe(build: &Path, launcher: &OsStr) -> std::process::Output {
    let references =
        Path::new(env!("CARGO_MANIFEST_DIR")).join("../../tests/fixtures/reference_currents.txt");
    Command::new(env!("CARGO_BIN_EXE_attile-sram"))
        .env("SIM_LAUNCHER", launcher)
        .arg("--build")
        .arg(build)
        .arg("probe")
        .arg("--references")
        .arg(references)
        .output()
        .unwrap()
}

#[test]
fn every_run_goes_through_the_launcher() {
    let root = scratch("launcher");
    let script = stand_in(&root.join("bin"));
    let build = root.join("build");
    let out = probe(&build, script.as_os_str());
    assert!(
        out.status.success(),
        "{}",
        String::from_utf8_lossy(&out.stderr)
    );
    let mut folders = vec![];
    run_folders(&build.join("sim"), &mut folders);
    assert!(
        !folders.is_empty(),
        "probe ran no ngspice under {}",
        build.display()
    );
    for dir in &folders {
        let record = std::fs::read_to_string(dir.join("launched.txt"))
            .unwrap_or_else(|e| panic!("{}: no launcher record: {e}", dir.display()));
        assert_eq!(record, "args ngspice -b deck.sp\n", "{}", dir.display());
    }
}

#[test]
fn missing_launcher_program_is_refused_naming_the_variable() {
    let build = scratch("launcher_missing");
    let out = probe(&build, OsStr::new("attile-no-such-launcher -n1"));
    let err = String::from_utf8_lossy(&out.stderr);
    assert!(!out.status.success(), "a missing launcher was accepted");
    assert!(
        err.contains("SIM_LAUNCHER: cannot start 'attile-no-such-launcher'"),
        "{err}"
    );
}
