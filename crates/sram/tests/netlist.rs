//! Every supported shape compiles to a hygiene-clean macro whose pins are the
//! MacroInterface ports in order, with one register per input bit and one
//! read path per data bit.

use sram::Macro;
use tiler::Config;

#[test]
fn every_shape_builds_with_the_interface_pins() {
    for rows in [4, 8, 16, 32, 64] {
        for cols in [4, 8, 16, 64] {
            for mux in [1, 2, 4] {
                if cols % mux != 0 {
                    continue;
                }
                let cfg = Config::new(rows, cols, mux, None).unwrap();
                let m = Macro::new(&cfg).unwrap_or_else(|e| panic!("{rows}x{cols} m{mux}: {e}"));
                let top = m.netlist.subckt(&cfg.name()).unwrap();
                let (a, w) = (m.interface.addr_bits(), m.interface.word_bits);
                assert_eq!(top.ports.len(), 3 + a + 2 * w + 2);
                assert_eq!(&top.ports[..3], ["clk", "ce", "we"]);
                assert_eq!(top.ports[3], "addr[0]");
                assert_eq!(top.ports.last().unwrap(), "vss");
                let count = |cell: &str| top.instances.iter().filter(|i| matches!(&i.device, netlist::Device::Cell(c) if c == cell)).count();
                assert_eq!(count("attile_dff"), 2 + a + w, "{rows}x{cols} m{mux}");
                assert_eq!(count("attile_read_out"), w);
                assert_eq!(top.instances.iter().filter(|i| i.name.starts_with("rowdec")).count(), rows);
                assert_eq!(top.instances.iter().filter(|i| i.name.starts_with("colsel")).count(), mux);
                // Only kit transistors below the macro.
                netlist::check_text(&m.text, &m.library).unwrap();
            }
        }
    }
}

#[test]
fn a_planted_fault_changes_the_netlist() {
    let cfg = Config::new(8, 8, 1, None).unwrap();
    let good = Macro::new(&cfg).unwrap();
    let bad = Macro::with_fault(&cfg, Some(sram::Fault::SwappedSense)).unwrap();
    assert_ne!(good.text, bad.text);
}
