//! Each hand-written case in tests/cases/ must be rejected by `attile-sram check`
//! with a message that names what is wrong; the clean case must pass.

use std::process::Command;

fn check(case: &str) -> (bool, String) {
    let path = format!("{}/../../tests/cases/{case}", env!("CARGO_MANIFEST_DIR"));
    let out = Command::new(env!("CARGO_BIN_EXE_attile-sram"))
        .args(["check", &path])
        .output()
        .expect("run attile-sram");
    let text = format!("{}{}", String::from_utf8_lossy(&out.stdout), String::from_utf8_lossy(&out.stderr));
    (out.status.success(), text)
}

fn rejected(case: &str, needles: &[&str]) {
    let (ok, text) = check(case);
    assert!(!ok, "{case} was accepted:\n{text}");
    for n in needles {
        assert!(text.contains(n), "{case}: message lacks '{n}':\n{text}");
    }
}

#[test]
fn clean_netlist_passes() {
    let (ok, text) = check("hygiene_clean.spice");
    assert!(ok, "{text}");
}

#[test]
fn invented_net_on_a_gate() {
    rejected("hygiene_net1_gate.spice", &["subckt probe_cell", "instance M1", "'net1'"]);
}

#[test]
fn floating_gate() {
    rejected("hygiene_floating_gate.spice", &["subckt probe_cell", "instance M1", "'g_stub'", "single connection"]);
}

#[test]
fn swapped_pin_order() {
    rejected("hygiene_swapped_pins.spice", &["subckt attile_bitcell", "pin order 'br bl wl vdd vss'", "'bl br wl vdd vss'"]);
}

#[test]
fn unit_suffix_on_w() {
    rejected("hygiene_unit_suffix.spice", &["instance XM1", "unit suffix", "unitless microns"]);
}

#[test]
fn undefined_subckt() {
    rejected("hygiene_missing_subckt.spice", &["subckt top", "instance X1", "'inverter_that_is_not_here' is not defined"]);
}

#[test]
fn unknown_model() {
    rejected("hygiene_unknown_model.spice", &["instance XM1", "unknown device model 'sky130_fd_pr__nfet_01v8_typo'"]);
}

#[test]
fn is_missing_text() {
    rejected("hygiene_is_missing.spice", &["line 4", "IS MISSING"]);
}

#[test]
fn width_off_the_model_bins() {
    rejected("hygiene_off_bin.spice", &["instance XM1", "outside the sky130_fd_pr__pfet_01v8 model bins"]);
}

#[test]
fn subckt_shadowing_a_kit_device() {
    rejected("hygiene_shadows_kit.spice", &["subckt sky130_fd_pr__nfet_01v8", "kit's namespace", "shadow"]);
}
