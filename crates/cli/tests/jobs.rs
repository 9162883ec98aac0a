//! `JOBS` (how many ngspice processes at once) must be a positive integer:
//! anything else is refused naming JOBS before anything is written.

use std::path::PathBuf;
use std::process::Command;

fn scratch(name: &str) -> PathBuf {
    let d = PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join(name);
    let _ = std::fs::remove_dir_all(&d);
    d
}

fn run(jobs: &str, build: &PathBuf, args: &[&str]) -> std::process::Output {
    Command::new(env!("CARGO_BIN_EXE_attile-sram"))
        .env("JOBS", jobs)
        .arg("--build")
        .arg(build)
        .args(args)
        .output()
        .unwrap()
}

#[test]
fn bad_jobs_is_refused_naming_jobs() {
    let pattern = [
        "pattern", "--rows", "4", "--cols", "4", "--mux", "2", "--corner", "tt",
    ];
    for bad in ["0", "abc", ""] {
        let build = scratch("jobs_bad");
        let out = run(bad, &build, &pattern);
        let err = String::from_utf8_lossy(&out.stderr);
        assert!(!out.status.success(), "JOBS={bad} accepted");
        assert!(
            err.contains(&format!("JOBS: '{bad}' is not a positive integer")),
            "JOBS={bad}: {err}"
        );
        assert!(!build.exists(), "JOBS={bad}: {} written", build.display());
    }
    // A good count passes the same check.
    let build = scratch("jobs_good");
    let out_dir = build.join("out");
    let compile = [
        "compile",
        "--rows",
        "8",
        "--cols",
        "8",
        "--out",
        out_dir.to_str().unwrap(),
    ];
    let out = run("1", &build, &compile);
    assert!(
        out.status.success(),
        "{}",
        String::from_utf8_lossy(&out.stderr)
    );
}
