//! The Liberty view read by its consumer: OpenSTA (`sta`) loads the file,
//! links the macro inside a small wrapper design and must report a timed path
//! out of the macro (clk -> dout) and a setup check into it (-> din), with the
//! arrival growing with the dout load, and no pin over its transition or
//! capacitance limit at the characterized loads.

use std::path::Path;
use std::process::Command;
use views::interface::*;
use views::MacroInterface;

fn wrapper(m: &MacroInterface) -> String {
    let (a, w) = (m.addr_bits(), m.word_bits);
    format!(
        "module wrap(input {CLK}, input {CE}, input {WE}, input [{}:0] {ADDR}, input [{}:0] {DIN}, output [{}:0] {DOUT});\n  \
         {} u_mem(.{CLK}({CLK}), .{CE}({CE}), .{WE}({WE}), .{ADDR}({ADDR}), .{DIN}({DIN}), .{DOUT}({DOUT}));\nendmodule\n",
        a - 1,
        w - 1,
        w - 1,
        m.name
    )
}

fn run(dir: &Path, script: &str) -> Result<String, String> {
    let tcl = dir.join("run.tcl");
    std::fs::write(&tcl, script).map_err(|e| format!("cannot write {}: {e}", tcl.display()))?;
    let out = Command::new("sta")
        .args(["-no_init", "-no_splash", "-exit", "run.tcl"])
        .current_dir(dir)
        .output()
        .map_err(|e| format!("sta: {e}"))?;
    let text = format!("{}{}", String::from_utf8_lossy(&out.stdout), String::from_utf8_lossy(&out.stderr));
    if !out.status.success() || text.contains("Error") || text.contains("Warning") {
        return Err(format!("OpenSTA on {}:\n{text}", dir.display()));
    }
    Ok(text)
}

/// Every pin over its transition or capacitance limit.
pub const LIMITS: &str = "report_check_types -max_slew -max_capacitance -violators";

fn arrival(text: &str) -> Option<f64> {
    text.lines().find(|l| l.contains("data arrival time")).and_then(|l| l.split_whitespace().next()).and_then(|v| v.parse().ok())
}

/// Check one Liberty text with the clock at its largest characterized slew
/// (where dout's transition is largest); returns the clk->dout[0] arrival at
/// the light load, ns.
pub fn check(dir: &Path, m: &MacroInterface, lib: &str, clock_slew_ns: f64, light_pf: f64, heavy_pf: f64) -> Result<f64, String> {
    std::fs::create_dir_all(dir).map_err(|e| format!("cannot create {}: {e}", dir.display()))?;
    for (f, text) in [("macro.lib", lib.to_string()), ("wrap.v", wrapper(m))] {
        std::fs::write(dir.join(f), text).map_err(|e| format!("cannot write {}: {e}", dir.join(f).display()))?;
    }
    let base = format!(
        "read_liberty macro.lib\nread_verilog wrap.v\nlink_design wrap\ncreate_clock -name clk -period 20 [get_ports {CLK}]\nset_clock_transition {clock_slew_ns} [get_clocks clk]\n\
         set_input_delay 1 -clock clk [delete_from_list [all_inputs] [get_ports {CLK}]]\nset_output_delay 1 -clock clk [all_outputs]\n"
    );
    let path = |load: f64| -> Result<(String, f64), String> {
        let t = run(
            dir,
            &format!("{base}set_load {load} [get_ports {DOUT}*]\nreport_checks -through [get_pins u_mem/{DOUT}[0]] -digits 4\n{LIMITS}\n"),
        )?;
        if t.contains("VIOLATED") {
            return Err(format!("OpenSTA: a pin of the macro is over its limit at {load} pF:\n{t}"));
        }
        if !t.contains(&format!("u_mem/{DOUT}[0]")) {
            return Err(format!("OpenSTA reported no path through u_mem/{DOUT}[0]:\n{t}"));
        }
        let a = arrival(&t).ok_or_else(|| format!("OpenSTA printed no arrival time:\n{t}"))?;
        Ok((t, a))
    };
    let (_, light) = path(light_pf)?;
    let (_, heavy) = path(heavy_pf)?;
    if heavy <= light {
        return Err(format!("OpenSTA: clk->dout arrival does not grow with load ({light} ns at {light_pf} pF, {heavy} ns at {heavy_pf} pF)"));
    }
    let setup = run(dir, &format!("{base}report_checks -to [get_pins u_mem/{DIN}[0]] -digits 4\n"))?;
    if !setup.contains("library setup time") {
        return Err(format!("OpenSTA reported no setup check at u_mem/{DIN}[0]:\n{setup}"));
    }
    Ok(light)
}
