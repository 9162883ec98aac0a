//! The committed specification table loads and holds every row of the
//! original specification with its original figure.

use spec::{Bound, Table};

#[test]
fn committed_table_holds_the_original_specification() {
    let path = std::path::Path::new(env!("CARGO_MANIFEST_DIR")).join("../../spec/spec.toml");
    let t = Table::load(&path).unwrap();
    let row = |n: &str| t.row.iter().find(|r| r.name == n).unwrap_or_else(|| panic!("row {n} missing"));
    for (name, original, bound) in [
        ("vdd_range", 1.98, Bound::Covers),
        ("hold_snm", 300.0, Bound::Min),
        ("read_snm_tt", 150.0, Bound::Min),
        ("read_snm_ss_cold", 80.0, Bound::Min),
        ("write_trip", 300.0, Bound::Min),
        ("bitline_diff", 100.0, Bound::Min),
        ("leakage", 1.0, Bound::Max),
        ("bitcell_area", 10.0, Bound::Max),
        ("bounce_read_snm", 30.0, Bound::Max),
    ] {
        let r = row(name);
        assert_eq!((r.original, r.bound), (original, bound), "{name}");
    }
    assert_eq!(row("vdd_range").original_low, Some(1.62));
    // Typical plus at least two extremes on every corner row.
    for r in t.row.iter().filter(|r| r.bound != Bound::Covers && r.name != "bitcell_area") {
        assert!(r.corners.len() >= 3, "{}: {:?}", r.name, r.corners);
    }
    assert!(row("leakage").corners.contains(&"ff:85:1.98".to_string()));
    assert!(row("read_snm_ss_cold").corners.contains(&"ss:-40:1.62".to_string()));
    assert!(row("read_snm_tt").k_sigma.is_some() && row("read_snm_ss_cold").k_sigma.is_some());
}
