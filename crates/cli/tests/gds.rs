//! `attile-sram gds`: writes each cell with its ports, reports the bitcell
//! area, and refuses unknown cells and faults by field name.

use std::path::PathBuf;
use std::process::Command;

fn run(build: &PathBuf, args: &[&str]) -> std::process::Output {
    Command::new(env!("CARGO_BIN_EXE_attile-sram")).arg("--build").arg(build).args(args).output().unwrap()
}

fn scratch(name: &str) -> PathBuf {
    let d = PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join(name);
    let _ = std::fs::remove_dir_all(&d);
    d
}

#[test]
fn writes_every_cell_with_its_ports_and_the_area_report() {
    let b = scratch("gds_ok");
    let out = b.join("gds");
    for (cell, top, pins) in [
        ("bitcell", "attile_bitcell", cells::bitcell::PINS),
        ("tap", "attile_tap", cells::tap::PINS),
        ("array2x2", "attile_array2x2", cells::array2x2::PINS),
    ] {
        let o = run(&b, &["gds", "--cell", cell, "--out", out.to_str().unwrap()]);
        assert!(o.status.success(), "{cell}: {}", String::from_utf8_lossy(&o.stderr));
        let found = layout::gds::read_pins(&out.join(format!("{top}.gds")), top).unwrap();
        assert_eq!(found, pins, "{cell}");
    }
    let area = std::fs::read_to_string(b.join("reports/area.txt")).unwrap();
    assert!(area.starts_with("attile_bitcell: ") && area.contains("limit 10 um2"), "{area}");
}

#[test]
fn refuses_unknown_cells_and_faults_by_field() {
    let b = scratch("gds_bad");
    let out = b.join("gds");
    let o = run(&b, &["gds", "--cell", "bitcell", "--plant-fault", "nope", "--out", out.to_str().unwrap()]);
    assert!(!o.status.success());
    assert!(String::from_utf8_lossy(&o.stderr).contains("--plant-fault: unknown fault 'nope'"));
    let o = run(&b, &["gds", "--cell", "tap", "--plant-fault", "open-net", "--out", out.to_str().unwrap()]);
    assert!(!o.status.success());
    let o = run(&b, &["gds", "--cell", "sram", "--out", out.to_str().unwrap()]);
    assert!(String::from_utf8_lossy(&o.stderr).contains("--cell: no layout for 'sram'"));
    assert!(!out.exists(), "refused runs must write nothing");
}
