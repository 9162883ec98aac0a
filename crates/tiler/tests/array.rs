//! The array netlist: every supported size is hygiene-clean, every net is named
//! by the tiler, and the connectivity is what the floorplan says.

use tiler::{nets, Config};

fn read(cfg: &Config) -> netlist::Netlist {
    let text = tiler::spice(cfg).unwrap();
    netlist::check_text(&text, &cells::Library::standard()).unwrap()
}

#[test]
fn nets_are_named_and_connected() {
    let cfg = Config::new(8, 16, 4, None).unwrap();
    let n = read(&cfg);
    let top = n.subckt(&cfg.name()).unwrap();
    assert_eq!(top.instances.len(), 8 * 16 + 8 + 16 + 2 * 4);
    for i in &top.instances {
        for c in &i.conns {
            assert!(!netlist::hygiene::is_invented_net(c), "{c}");
        }
    }
    // Bit cell (5, 13) sits on bl[13], br[13], wl[5].
    let b = top.instances.iter().find(|i| i.name == nets::bit_instance(5, 13)).unwrap();
    assert_eq!(b.conns, ["bl[13]", "br[13]", "wl[5]", "vdd", "vss"]);
    // Column 13 is way 1 of group 3.
    let m = top.instances.iter().find(|i| i.name == nets::col_mux_instance(3)).unwrap();
    assert_eq!(&m.conns[2..4], ["bl[13]", "br[13]"]);
    assert_eq!(&m.conns[8..], ["sel[0]", "sel[1]", "sel[2]", "sel[3]", "dl[3]", "dlb[3]", "vss"]);
    // Every bit line reaches its rows, its precharge and its mux.
    let uses = top.instances.iter().filter(|i| i.conns.iter().any(|c| c == "bl[13]")).count();
    assert_eq!(uses, 8 + 2);
}

#[test]
fn every_supported_shape_is_clean() {
    for (r, c, m) in [(2, 2, 1), (2, 4, 4), (8, 8, 2), (64, 64, 4), (64, 2, 2)] {
        let cfg = Config::new(r, c, m, None).unwrap();
        let n = read(&cfg);
        let top = n.subckt(&cfg.name()).unwrap();
        assert_eq!(top.ports.len(), r + 2 + m + 3 * (c / m) + 2);
    }
}

#[test]
fn a_miswired_array_fails_the_read_back() {
    // A bit cell instance that lost a pin must fail the read-back check.
    let cfg = Config::new(4, 4, 2, None).unwrap();
    let text = tiler::spice(&cfg).unwrap();
    let broken = text.replacen("Xbit_r0_c0 bl[0] br[0] wl[0] vdd vss", "Xbit_r0_c0 bl[0] br[0] wl[0] vdd", 1);
    assert_ne!(broken, text);
    assert!(netlist::check_text(&broken, &cells::Library::standard()).is_err());
}
