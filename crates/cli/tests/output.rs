//! What the compiler writes: the same input gives byte-identical files (GDS
//! dates fixed, or taken from SOURCE_DATE_EPOCH), and a failed write reads
//! as a sentence naming the path and leaves no output folder behind.

use gds21::{GdsDateTime, GdsLibrary};
use std::path::{Path, PathBuf};
use std::process::{Command, Output};

fn scratch(name: &str) -> PathBuf {
    let d = PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join(name);
    let _ = std::fs::remove_dir_all(&d);
    d
}

fn bin() -> Command {
    let mut c = Command::new(env!("CARGO_BIN_EXE_attile-sram"));
    c.env_remove("SOURCE_DATE_EPOCH");
    c
}

fn ok(o: Output) -> Output {
    assert!(o.status.success(), "{}", String::from_utf8_lossy(&o.stderr));
    o
}

fn compile(out: &Path, epoch: Option<&str>) {
    let mut c = bin();
    if let Some(e) = epoch {
        c.env("SOURCE_DATE_EPOCH", e);
    }
    ok(c.args([
        "compile", "--rows", "8", "--cols", "8", "--mux", "2", "--out",
    ])
    .arg(out)
    .output()
    .unwrap());
}

fn read(p: PathBuf) -> Vec<u8> {
    std::fs::read(&p).unwrap_or_else(|e| panic!("{}: {e}", p.display()))
}

/// The library's and every structure's dates, each (modified, accessed).
fn dates(gds: &[u8]) -> Vec<(GdsDateTime, GdsDateTime)> {
    let g = GdsLibrary::from_bytes(gds).unwrap();
    std::iter::once(&g.dates)
        .chain(g.structs.iter().map(|s| &s.dates))
        .map(|d| (d.modified.clone(), d.accessed.clone()))
        .collect()
}

fn date(y: i16, mo: i16, d: i16, h: i16, mi: i16, s: i16) -> GdsDateTime {
    GdsDateTime {
        year: y - 1900,
        month: mo,
        day: d,
        hour: h,
        minute: mi,
        second: s,
    }
}

#[test]
fn the_same_input_gives_byte_identical_files() {
    let d = scratch("reproducible");
    let name = "attile_sram_8x8_m2";
    compile(&d.join("a"), None);
    compile(&d.join("b"), None);
    for ext in ["gds", "lef", "spice"] {
        let f = format!("{name}.{ext}");
        assert!(
            read(d.join("a").join(&f)) == read(d.join("b").join(&f)),
            "{f} differs between two runs"
        );
    }
    for o in ["ga", "gb"] {
        ok(bin()
            .arg("--build")
            .arg(d.join("build"))
            .args(["gds", "--cell", "bitcell", "--out"])
            .arg(d.join(o))
            .output()
            .unwrap());
    }
    assert!(
        read(d.join("ga/attile_bitcell.gds")) == read(d.join("gb/attile_bitcell.gds")),
        "bitcell GDS differs"
    );

    // Without SOURCE_DATE_EPOCH every date is 1970-01-01 00:00:00.
    let plain = read(d.join("a").join(format!("{name}.gds")));
    let stamps = dates(&plain);
    assert!(
        stamps.len() > 5
            && stamps
                .iter()
                .all(|s| *s == (date(1970, 1, 1, 0, 0, 0), date(1970, 1, 1, 0, 0, 0))),
        "{stamps:?}"
    );

    // With it, two runs agree, carry that date, and differ from the plain file in the dates only.
    compile(&d.join("s1"), Some("1700000000"));
    compile(&d.join("s2"), Some("1700000000"));
    let s1 = read(d.join("s1").join(format!("{name}.gds")));
    assert!(
        s1 == read(d.join("s2").join(format!("{name}.gds"))),
        "same SOURCE_DATE_EPOCH, different GDS"
    );
    let want = date(2023, 11, 14, 22, 13, 20);
    assert!(
        dates(&s1)
            .iter()
            .all(|s| *s == (want.clone(), want.clone())),
        "{:?}",
        dates(&s1)
    );
    assert!(s1 != plain);
    let mut g = GdsLibrary::from_bytes(&s1).unwrap();
    g.set_all_dates(date(1970, 1, 1, 0, 0, 0));
    assert!(
        g == GdsLibrary::from_bytes(&plain).unwrap(),
        "the files differ in more than their dates"
    );

    let o = bin()
        .env("SOURCE_DATE_EPOCH", "yesterday")
        .args(["compile", "--rows", "8", "--cols", "8", "--out"])
        .arg(d.join("bad"))
        .output()
        .unwrap();
    assert!(
        !o.status.success()
            && String::from_utf8_lossy(&o.stderr)
                .contains("SOURCE_DATE_EPOCH=yesterday: not a whole number")
    );
    assert!(!d.join("bad").exists());
}

/// Run under a 512-byte file size limit (sh's `ulimit -f 1`) with SIGXFSZ
/// ignored, so every larger write fails with EFBIG as a full disk would.
fn limited(args: &[&str], out: &Path) -> String {
    let o = Command::new("sh")
        .args([
            "-c",
            "ulimit -f 1; trap '' XFSZ; exec \"$0\" \"$@\"",
            env!("CARGO_BIN_EXE_attile-sram"),
        ])
        .args(args)
        .arg("--out")
        .arg(out)
        .output()
        .unwrap();
    let err = String::from_utf8_lossy(&o.stderr).into_owned();
    assert!(
        !o.status.success(),
        "{args:?} succeeded under the limit:\n{err}"
    );
    assert!(
        !err.contains("Os {") && !err.contains("Boxed("),
        "{args:?}: {err}"
    );
    err
}

#[test]
fn a_failed_write_names_the_path_and_leaves_no_output_folder() {
    let d = scratch("write_errors");
    let build = d.join("build");
    let b = build.to_str().unwrap();
    for (args, out, file) in [
        (
            vec!["compile", "--rows", "8", "--cols", "8"],
            d.join("compile"),
            "attile_sram_8x8_m1.spice",
        ),
        (
            vec!["--build", b, "macro", "--rows", "8", "--cols", "8"],
            d.join("macro/deep/er"),
            "attile_sram_8x8_m1.spice",
        ),
        (
            vec!["--build", b, "gds", "--cell", "array2x2"],
            d.join("gds"),
            "attile_array2x2.gds",
        ),
        (
            vec!["netlist", "--cell", "array2x2"],
            d.join("netlist"),
            "attile_array2x2.spice",
        ),
    ] {
        let err = limited(&args, &out);
        let want = format!(
            "cannot write {}: File too large (os error 27)",
            out.join(file).display()
        );
        assert!(
            err.contains(&want),
            "{args:?}: message lacks '{want}':\n{err}"
        );
        let top = d.join(out.strip_prefix(&d).unwrap().components().next().unwrap());
        assert!(!top.exists(), "{args:?} left {}", top.display());
    }
    // A folder that was there before stays, empty.
    let pre = d.join("pre");
    std::fs::create_dir_all(&pre).unwrap();
    limited(&["--build", b, "gds", "--cell", "array2x2"], &pre);
    assert_eq!(std::fs::read_dir(&pre).unwrap().count(), 0);
    // An output folder under a regular file.
    std::fs::write(d.join("file"), "").unwrap();
    let o = bin()
        .args(["compile", "--rows", "8", "--cols", "8", "--out"])
        .arg(d.join("file/out"))
        .output()
        .unwrap();
    let err = String::from_utf8_lossy(&o.stderr);
    assert!(
        err.contains(&format!(
            "cannot create {}: Not a directory",
            d.join("file/out").display()
        )),
        "{err}"
    );
}
