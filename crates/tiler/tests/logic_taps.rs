//! Every generated logic cell meets the latch-up rule on its own taps, and
//! with its taps removed it would not be (so the check sees them).

use tech::layers::TAP;

#[test]
fn every_logic_cell_meets_latchup_alone() {
    for name in cells::MACRO_CELL_LAYOUTS {
        let c = cells::macro_cell(name).unwrap().unwrap();
        let lib = cells::macro_cell_layout(c.as_ref()).unwrap();
        let shapes = lib.flatten(c.name()).unwrap();
        let s = tiler::taprule::check(c.name(), &shapes).unwrap_or_else(|e| panic!("{e}"));
        assert!(s.ndiffs > 0 && s.pdiffs > 0, "{name}: {s:?}");
        let untapped: Vec<_> = shapes.iter().filter(|s| s.layer != TAP).cloned().collect();
        let e = tiler::taprule::check(c.name(), &untapped).unwrap_err();
        assert!(e.contains("LU.2") && e.contains("LU.3"), "{name}: {e}");
    }
}
