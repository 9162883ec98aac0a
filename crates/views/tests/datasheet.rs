//! The datasheet renderer on the hand-written inputs in tests/cases/datasheet:
//! every figure it prints comes from those files, a missing file gives the
//! "not measured" line with its make target and no number, and a file that
//! exists but does not parse is an error naming it.

use std::path::{Path, PathBuf};
use views::datasheet::{load, render, SourcePaths};
use views::MacroInterface;

fn case(f: &str) -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("../../tests/cases/datasheet").join(f)
}

fn paths() -> SourcePaths {
    SourcePaths {
        lef: case("attile_case.lef"),
        spec: case("spec.json"),
        spec_post_layout: case("spec_post_layout.json"),
        figures: case("figures.json"),
        liberty: ["tt_025C_1v80", "ss_n40C_1v62", "ff_n40C_1v98"].iter().map(|c| case(&format!("attile_case__{c}.lib"))).collect(),
    }
}

fn interface() -> MacroInterface {
    MacroInterface::new("attile_case", 2, 2, 1).unwrap()
}

/// The lines of one `## section`.
fn section<'a>(md: &'a str, title: &str) -> &'a str {
    let start = md.find(&format!("## {title}\n")).unwrap_or_else(|| panic!("no section {title}:\n{md}"));
    let rest = &md[start + 3..];
    &md[start..start + 3 + rest.find("\n## ").unwrap_or(rest.len())]
}

#[test]
fn renders_the_figures_of_its_inputs() {
    let r = render(&load(interface(), 2, 2, 1, paths()).unwrap());
    let md = &r.markdown;
    assert!(section(md, "Configuration").contains("| 2 | 2 | 1 | 2 x 2 | 1 |"), "{md}");
    assert!(section(md, "Pins").contains("| `dout[0..1]` | 2 | output |"), "{md}");
    // 20 x 10 um over 4 bits.
    assert!(section(md, "Area").contains("| 20.000 | 10.000 | 200.0 | 50.00 |"), "{md}");
    let spec = section(md, "Specification (bitcell)");
    // Pre-layout 312.5 against >= 300 (margin 12.5), post-layout 298 (margin -2).
    assert!(spec.contains("| hold_snm | tt:27:1.8 | >= 300 | 300 | 312.500 | 12.500 | 298.000 | -2.000 | mV | pass |"), "{spec}");
    assert!(spec.contains("| leakage | ff:85:1.98 | <= 1 | 1 | 1.250 | -0.250 | 0.750 | 0.250 | nA | FAIL |"), "{spec}");
    assert!(spec.contains("`make bench-pex`"), "{spec}");
    // Second methods with their ratio; a disagreement reads NO.
    assert!(spec.contains("| hold_snm | tt:27:1.8 | hold_snm_mv | 312.500 | 312.800 | 1.001 | rotated axes | yes |"), "{spec}");
    assert!(spec.contains("| leakage | ff:85:1.98 | leakage_na | 1.250 | 2.500 | 2.000 | settled transient | NO |"), "{spec}");
    let mc = section(md, "Monte Carlo (seeded)");
    assert!(mc.contains("| read_snm_mc_mv | tt:27:1.8 | 40 | 201.250 | 7.500 | 185.000 | 219.000 |"), "{mc}");
    assert!(!mc.contains("hold_snm_mv"), "a nominal figure is no Monte Carlo row: {mc}");
    let t = section(md, "Timing (Liberty)");
    // Worst setup over the slews: addr 0.025, din -0.075, ce -0.1, we -0.15.
    assert!(
        t.contains("| tt_025C_1v80 | 1.697 / 1.287 | 0.05 ns / 0.005 pF | 0.025 / -0.075 / -0.100 / -0.150 | 0.100 / 0.175 / 0.150 / 0.250 | 0.667 / 0.787 / 1.454 | 60.9000 |"),
        "{t}"
    );
    assert!(t.contains("| ff_n40C_1v98 | 1.038 / 1.287 |"), "{t}");
    // The two files name different netlists: each is quoted with its corner.
    assert!(
        t.contains("characterized by ngspice on the C-only extraction of the layout (tt_025C_1v80); characterized by ngspice on the schematic netlist (ff_n40C_1v98)"),
        "{t}"
    );
    assert!(t.contains("not measured: run `make macro-views` (attile_case__ss_n40C_1v62.lib missing)"), "{t}");
    assert_eq!(r.missing, vec!["macro-views".to_string()]);
}

#[test]
fn a_missing_input_says_not_measured_and_gives_no_number() {
    let mut p = paths();
    let none = case("no_such_file");
    (p.lef, p.spec, p.spec_post_layout, p.figures) = (none.clone(), none.clone(), none.clone(), none.clone());
    p.liberty = vec![none];
    let r = render(&load(interface(), 2, 2, 1, p).unwrap());
    let md = &r.markdown;
    for (title, target) in [("Area", "macro"), ("Specification (bitcell)", "spec"), ("Monte Carlo (seeded)", "spec"), ("Timing (Liberty)", "macro-views")] {
        let s = section(md, title);
        assert!(s.contains(&format!("not measured: run `make {target}`")), "{s}");
        let body: String = s.lines().skip(1).filter(|l| !l.starts_with("not measured")).collect();
        assert!(!body.chars().any(|c| c.is_ascii_digit()), "{title}: a number with no source: {s}");
    }
    assert_eq!(r.missing, vec!["macro", "spec", "macro-views"]);

    // Only the post-layout report missing: the pre-layout table stays, the column says how to fill it.
    let mut p = paths();
    p.spec_post_layout = case("no_such_file");
    let md = render(&load(interface(), 2, 2, 1, p).unwrap()).markdown;
    let spec = section(&md, "Specification (bitcell)");
    assert!(spec.contains("| hold_snm | tt:27:1.8 | >= 300 | 300 | 312.500 | 12.500 | - | - |"), "{spec}");
    assert!(spec.contains("not measured: run `make bench-pex-ci`"), "{spec}");

    // A post-layout report beside other schematic figures than the latest spec run is stale.
    let mut inputs = load(interface(), 2, 2, 1, paths()).unwrap();
    inputs.spec.as_mut().unwrap().rows[0].measured = Some(320.0);
    let md = render(&inputs).markdown;
    let spec = section(&md, "Specification (bitcell)");
    assert!(spec.contains("| 320.000 |") && !spec.contains("298.000"), "{spec}");
    assert!(spec.contains("predates the latest spec run"), "{spec}");
}

#[test]
fn a_broken_input_is_an_error_naming_the_file() {
    let mut p = paths();
    p.spec = case("attile_case.lef");
    let e = load(interface(), 2, 2, 1, p).unwrap_err();
    assert!(e.contains("attile_case.lef"), "{e}");
    let mut p = paths();
    p.liberty = vec![case("spec.json")];
    let e = load(interface(), 2, 2, 1, p).unwrap_err();
    assert!(e.contains("spec.json"), "{e}");
}
