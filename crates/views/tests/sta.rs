//! Liberty view under OpenSTA: it reads the file, times a path through the
//! macro in a tiny wrapper, and the clock-to-output delay grows with load.
//! The characterization numbers here are test input for the writer only.

use std::process::Command;
use views::liberty::{write, Characterization, ClockState, Constraint, Edges, LibCorner, PinCap, Table2};
use views::MacroInterface;

fn sample(m: &MacroInterface) -> (String, Characterization) {
    let slews = vec![0.05, 0.2, 0.8];
    let loads = vec![0.005, 0.02, 0.08];
    let grid = |base: f64| Table2 {
        values: slews.iter().map(|s| loads.iter().map(|l| base + 0.3 * s + 8.0 * l).collect()).collect(),
    };
    let con = Constraint {
        setup: Edges { rise: vec![0.2, 0.25, 0.35], fall: vec![0.22, 0.27, 0.37] },
        hold: Edges { rise: vec![0.05, 0.06, 0.08], fall: vec![0.04, 0.05, 0.07] },
    };
    let cap = |pf: f64| PinCap { pf, clock: ClockState::Low, rising: true };
    let ch = Characterization {
        corner: LibCorner::new("tt", 25.0, 1.8),
        slews_ns: slews.clone(),
        loads_pf: loads.clone(),
        clk_to_dout_rise: grid(1.0),
        clk_to_dout_fall: grid(1.1),
        dout_rise_transition: grid(0.1),
        dout_fall_transition: grid(0.08),
        addr: con.clone(),
        din: con.clone(),
        ce: con.clone(),
        we: con,
        cap_clk: cap(0.01),
        cap_addr: cap(0.003),
        cap_din: cap(0.003),
        cap_ce: cap(0.004),
        cap_we: cap(0.004),
        min_period_ns: 4.0,
        min_pulse_high_ns: 1.5,
        min_pulse_low_ns: 1.5,
        leakage_nw: 120.0,
        leakage_window_ns: (9.0, 10.0),
        leakage_drift: 0.01,
        area_um2: Some(2500.0),
        netlist: "schematic netlist".into(),
        clock_high_window_ns: 4.0,
    };
    (write(m, &ch), ch)
}

fn sta(dir: &std::path::Path, script: &str) -> String {
    std::fs::write(dir.join("run.tcl"), script).unwrap();
    let out = Command::new("sta").args(["-no_init", "-no_splash", "-exit", "run.tcl"]).current_dir(dir).output().unwrap();
    let text = format!("{}{}", String::from_utf8_lossy(&out.stdout), String::from_utf8_lossy(&out.stderr));
    assert!(out.status.success(), "{text}");
    assert!(!text.contains("Error"), "{text}");
    text
}

#[test]
fn opensta_times_a_path_through_the_macro() {
    let m = MacroInterface::new("attile_sram_8x8_m1", 8, 8, 1).unwrap();
    let (lib, ch) = sample(&m);
    ch.check_monotonic().unwrap();
    let dir = std::env::temp_dir().join(format!("attile_sta_{}", std::process::id()));
    std::fs::create_dir_all(&dir).unwrap();
    std::fs::write(dir.join("m.lib"), lib).unwrap();
    std::fs::write(
        dir.join("wrap.v"),
        "module wrap(input clk, input ce, input we, input [2:0] addr, input [7:0] din, output [7:0] dout);\n\
         attile_sram_8x8_m1 u_mem(.clk(clk), .ce(ce), .we(we), .addr(addr), .din(din), .dout(dout));\nendmodule\n",
    )
    .unwrap();
    let base = "read_liberty m.lib\nread_verilog wrap.v\nlink_design wrap\ncreate_clock -name clk -period 10 [get_ports clk]\n\
                set_input_delay 1 -clock clk [delete_from_list [all_inputs] [get_ports clk]]\nset_output_delay 1 -clock clk [all_outputs]\n";
    let light = sta(&dir, &format!("{base}set_load 0.005 [get_ports dout*]\nreport_checks -through [get_pins u_mem/dout[0]] -format end\nreport_checks -through [get_pins u_mem/dout[0]] -fields {{slew cap}} -digits 4\n"));
    assert!(light.contains("u_mem/dout[0]"), "{light}");
    let heavy = sta(&dir, &format!("{base}set_load 0.08 [get_ports dout*]\nreport_checks -through [get_pins u_mem/dout[0]] -fields {{slew cap}} -digits 4\n"));
    let arrival = |t: &str| -> f64 {
        t.lines()
            .find(|l| l.contains("data arrival time"))
            .and_then(|l| l.split_whitespace().next())
            .and_then(|v| v.parse().ok())
            .unwrap_or_else(|| panic!("no arrival in {t}"))
    };
    assert!(arrival(&heavy) > arrival(&light), "light:\n{light}\nheavy:\n{heavy}");
    let setup = sta(&dir, &format!("{base}report_checks -to [get_pins u_mem/din[3]] -format end\n"));
    assert!(setup.contains("u_mem/din[3]"), "{setup}");
    std::fs::remove_dir_all(&dir).ok();
}

#[test]
fn header_states_where_area_period_and_leakage_come_from() {
    let m = MacroInterface::new("attile_sram_8x8_m1", 8, 8, 1).unwrap();
    let (lib, mut ch) = sample(&m);
    assert!(lib.contains("area : 2500.000;"), "{lib}");
    assert!(lib.contains("area: from the macro's layout"), "{lib}");
    assert!(lib.contains("averaged 9-10 ns"), "{lib}");
    // high + low = 3.0 ns, the period 4.0 ns: the sum failed back to back.
    assert!(lib.contains("(3.000 ns) failed that run (+33.3 %)"), "{lib}");
    ch.area_um2 = None;
    ch.min_period_ns = 3.0;
    let lib = write(&m, &ch);
    assert!(lib.contains("area : 0.000;") && lib.contains("no layout given"), "{lib}");
    assert!(lib.contains("3.000 ns = min high + min low, confirmed"), "{lib}");
}

/// At the worst characterized point (largest clock slew, max_capacitance) no
/// pin of the macro is over a limit; a dout limit one picosecond under its
/// own largest transition is flagged there.
#[test]
fn the_transition_limits_hold_at_the_worst_characterized_point_and_one_ps_less_fails() {
    let m = MacroInterface::new("attile_sram_8x8_m1", 8, 8, 1).unwrap();
    let (lib, ch) = sample(&m);
    let dir = std::env::temp_dir().join(format!("attile_sta_slew_{}", std::process::id()));
    std::fs::create_dir_all(&dir).unwrap();
    std::fs::write(
        dir.join("wrap.v"),
        "module wrap(input clk, input ce, input we, input [2:0] addr, input [7:0] din, output [7:0] dout);\n\
         attile_sram_8x8_m1 u_mem(.clk(clk), .ce(ce), .we(we), .addr(addr), .din(din), .dout(dout));\nendmodule\n",
    )
    .unwrap();
    let worst = ch.dout_max_transition();
    let script = format!(
        "read_liberty m.lib\nread_verilog wrap.v\nlink_design wrap\ncreate_clock -name clk -period 10 [get_ports clk]\n\
         set_clock_transition {} [get_clocks clk]\nset_load {} [get_ports dout*]\n\
         report_check_types -max_slew -max_capacitance -violators\nreport_check_types -max_slew\n",
        ch.slews_ns.last().unwrap(),
        ch.loads_pf.last().unwrap()
    );
    std::fs::write(dir.join("m.lib"), &lib).unwrap();
    let ok = sta(&dir, &script);
    assert!(!ok.contains("VIOLATED") && ok.contains(&format!("{worst:.2}")), "{ok}");
    let tight = lib.replace(&format!("max_transition : {worst};"), &format!("max_transition : {};", worst - 0.001));
    assert_ne!(tight, lib);
    std::fs::write(dir.join("m.lib"), tight).unwrap();
    let bad = sta(&dir, &script);
    assert!(bad.contains("u_mem/dout[0]") && bad.contains("VIOLATED"), "{bad}");
    std::fs::remove_dir_all(&dir).ok();
}
