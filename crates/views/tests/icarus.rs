//! The behavioural model under Icarus Verilog: write then read, X on unknown control.

use std::process::Command;
use views::{verilog::behavioural, MacroInterface};

fn simulate(m: &MacroInterface, tb: &str) -> String {
    let dir = std::env::temp_dir().join(format!("attile_verilog_{}_{}", m.name, std::process::id()));
    std::fs::create_dir_all(&dir).unwrap();
    std::fs::write(dir.join("model.v"), behavioural(m)).unwrap();
    std::fs::write(dir.join("tb.v"), tb).unwrap();
    let c = Command::new("iverilog")
        .args(["-g2005", "-o", "sim", "model.v", "tb.v"])
        .current_dir(&dir)
        .output()
        .expect("iverilog on PATH");
    assert!(c.status.success(), "{}", String::from_utf8_lossy(&c.stderr));
    let r = Command::new("vvp").args(["-n", "sim"]).current_dir(&dir).output().unwrap();
    assert!(r.status.success());
    std::fs::remove_dir_all(&dir).ok();
    String::from_utf8_lossy(&r.stdout).into_owned()
}

#[test]
fn writes_then_reads_back_and_marks_unknowns() {
    let m = MacroInterface::new("sram_16x16_m2", 16, 16, 2).unwrap();
    assert_eq!((m.words, m.word_bits, m.addr_bits()), (32, 8, 5));
    let tb = r#"
module tb;
  reg clk = 0, ce = 0, we = 0; reg [4:0] addr = 0; reg [7:0] din = 0; wire [7:0] dout;
  sram_16x16_m2 dut(.clk(clk), .ce(ce), .we(we), .addr(addr), .din(din), .dout(dout));
  always #5 clk = ~clk;
  task cyc(input c, input w, input [4:0] a, input [7:0] d); begin
    @(negedge clk); ce = c; we = w; addr = a; din = d; @(posedge clk); #1; end endtask
  initial begin
    cyc(1,1,0,8'hA5); cyc(1,1,31,8'h5A); cyc(1,0,0,0); $display("R0 %h", dout);
    cyc(1,0,31,0); $display("R31 %h", dout); cyc(0,0,0,0); $display("IDLE %h", dout);
    cyc(1,1'bx,3,8'hFF); $display("WEX %h", dout); cyc(1,0,3,0); $display("R3 %h", dout);
    cyc(1,0,5'bx,0); $display("AX %h", dout);
    $finish;
  end
endmodule
"#;
    let out = simulate(&m, tb);
    for want in ["R0 a5", "R31 5a", "IDLE 5a", "WEX xx", "R3 xx", "AX xx"] {
        assert!(out.contains(want), "missing '{want}' in:\n{out}");
    }
}

#[test]
fn refuses_shapes_it_cannot_address() {
    assert!(MacroInterface::new("m", 12, 16, 1).is_err());
    assert!(MacroInterface::new("m", 16, 12, 8).is_err());
    assert!(MacroInterface::new("m", 0, 16, 1).is_err());
}
