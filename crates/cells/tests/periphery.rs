//! Periphery leaf cells: transistors only, sizes inside the kit's bins, pins
//! declared once and used by the schematic, netlists clean on read-back.

use cells::{Cell, Library};
use netlist::Device;

#[test]
fn every_cell_is_clean_transistors_on_its_declared_pins() {
    let lib = Library::standard();
    for name in [
        "attile_wl_driver",
        "attile_precharge",
        "attile_write_driver",
        "attile_col_mux1",
        "attile_col_mux2",
        "attile_col_mux4",
    ] {
        let c: &dyn Cell = lib.0.iter().find(|c| c.name() == name).unwrap_or_else(|| panic!("{name} not in library")).as_ref();
        let s = c.schematic();
        assert_eq!(s.ports, c.pins(), "{name}");
        for i in &s.instances {
            match &i.device {
                Device::Mos(m) => m.validate().unwrap_or_else(|e| panic!("{name} {}: {e}", i.name)),
                other => panic!("{name} {}: not a transistor: {other:?}", i.name),
            }
        }
        // Every pin is used by some device.
        for p in c.pins() {
            assert!(s.instances.iter().any(|i| i.conns.iter().any(|n| n == p)), "{name}: pin {p} unused");
        }
        let mut n = netlist::Netlist::default();
        n.add(s);
        netlist::check_text(&netlist::spice::write(&n), &lib).unwrap_or_else(|e| panic!("{name}: {e:?}"));
    }
}
