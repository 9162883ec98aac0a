//! The netlister's device lines, byte for byte against the lines taken from the
//! course seed by scripts/fixtures.sh.

use netlist::{spice::mos_line, Mos};
use tech::MosModel;
use units::Length;

fn fixture(name: &str) -> String {
    let path = format!("{}/../../tests/fixtures/{name}", env!("CARGO_MANIFEST_DIR"));
    std::fs::read_to_string(&path).unwrap_or_else(|e| panic!("{path}: {e}"))
}

fn line(w_nm: i64) -> String {
    let m = Mos::new(MosModel::Nfet01v8, Length::nm(w_nm), Length::nm(150));
    let conns: Vec<String> = ["d", "g", "0", "0"].iter().map(|s| s.to_string()).collect();
    format!("{}\n", mos_line("M1", &m, &conns))
}

#[test]
fn w1_matches_the_reference_schematic() {
    assert_eq!(line(1000), fixture("nfet_w1_device_line.spice"));
}

#[test]
fn w2_matches_the_drawn_schematic() {
    assert_eq!(line(2000), fixture("nfet_w2_device_line.spice"));
}

#[test]
fn written_lines_read_back_to_the_same_device() {
    for nf in [1u32, 2, 4] {
        let m = Mos::new(MosModel::Pfet01v8, Length::nm(1680), Length::nm(150)).fingers(nf);
        let conns: Vec<String> = ["d", "g", "s", "b"].iter().map(|s| s.to_string()).collect();
        let text = format!(".subckt t d g s b\n{}\n.ends t\n", mos_line("M1", &m, &conns));
        let parsed = netlist::reader::parse(&text);
        assert!(parsed.errors.is_empty(), "{:?}", parsed.errors);
        assert_eq!(parsed.netlist.subckts[0].instances[0].device, netlist::Device::Mos(m));
    }
}
