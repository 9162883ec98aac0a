//! The behavioural model under Icarus Verilog: write then read, X on unknown
//! control, and the clk->dout latency it carries.

use std::process::Command;
use views::verilog::{behavioural, Latency};
use views::MacroInterface;

fn simulate(tag: &str, m: &MacroInterface, l: &Latency, tb: &str) -> String {
    let dir = std::env::temp_dir().join(format!("attile_verilog_{tag}_{}", std::process::id()));
    std::fs::create_dir_all(&dir).unwrap();
    std::fs::write(dir.join("model.v"), behavioural(m, l)).unwrap();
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

fn expect(out: &str, want: &[&str]) {
    for w in want {
        assert!(out.lines().any(|l| l == *w), "missing '{w}' in:\n{out}");
    }
}

#[test]
fn writes_then_reads_back_and_marks_unknowns() {
    let m = MacroInterface::new("sram_16x16_m2", 16, 16, 2).unwrap();
    assert_eq!((m.words, m.word_bits, m.addr_bits()), (32, 8, 5));
    // Sampled 4 ns after each edge, past the 3 ns latency.
    let tb = r#"
module tb;
  reg clk = 0, ce = 0, we = 0; reg [4:0] addr = 0; reg [7:0] din = 0; wire [7:0] dout;
  sram_16x16_m2 dut(.clk(clk), .ce(ce), .we(we), .addr(addr), .din(din), .dout(dout));
  always #5 clk = ~clk;
  task cyc(input c, input w, input [4:0] a, input [7:0] d); begin
    @(negedge clk); ce = c; we = w; addr = a; din = d; @(posedge clk); #4; end endtask
  initial begin
    cyc(1,1,0,8'hA5); cyc(1,1,31,8'h5A); cyc(1,0,0,0); $display("R0 %h", dout);
    cyc(1,0,31,0); $display("R31 %h", dout); cyc(0,0,0,0); $display("IDLE %h", dout);
    cyc(1,1'bx,3,8'hFF); $display("WEX %h", dout); cyc(1,0,3,0); $display("R3 %h", dout);
    cyc(1,0,5'bx,0); $display("AX %h", dout);
    $finish;
  end
endmodule
"#;
    let out = simulate("unknowns", &m, &Latency::new(3.0, "test").unwrap(), tb);
    expect(&out, &["R0 a5", "R31 5a", "IDLE 5a", "WEX xx", "R3 xx", "AX xx"]);
}

/// One edge every 2 ns (at 1, 3, 5, ... ns) against a 3 ns latency, so reads
/// overlap; `dut` carries 3 ns, `fast` the same model with the parameter set to 1 ns.
/// Each sample is `$strobe`d at its time, after that time's updates.
#[test]
fn dout_shows_the_word_only_after_the_latency() {
    let m = MacroInterface::new("lat_8x8", 8, 8, 1).unwrap();
    let tb = r#"
`timescale 1ns/1ps
module tb;
  reg clk = 0, ce = 0, we = 0; reg [2:0] addr = 0; reg [7:0] din = 0; wire [7:0] dout, dfast;
  lat_8x8 dut(.clk(clk), .ce(ce), .we(we), .addr(addr), .din(din), .dout(dout));
  lat_8x8 #(.CLK_TO_DOUT(1.0)) fast(.clk(clk), .ce(ce), .we(we), .addr(addr), .din(din), .dout(dfast));
  task edge_(input c, input w, input [2:0] a, input [7:0] d); begin
    ce = c; we = w; addr = a; din = d; #1 clk = 1; #1 clk = 0; end endtask
  initial begin
    edge_(1, 1, 0, 8'ha5);      // t=1: write 0
    edge_(1, 1, 1, 8'h3c);      // t=3: write 1
    edge_(1, 0, 0, 0);          // t=5: read 0, lands at 8
    edge_(1, 1, 0, 8'h11);      // t=7: write 0 while that read is under way
    edge_(1, 0, 1, 0);          // t=9: read 1, would land at 12
    edge_(1, 0, 0, 0);          // t=11: read 0 before that: lands at 14
    edge_(0, 1, 0, 8'hff);      // t=13: idle (an ignored write)
    edge_(1, 0, 1, 0);          // t=15: read 1, would land at 18
    edge_(1, 1'bx, 2, 0);       // t=17: unknown we: that read no longer lands
    edge_(0, 0, 0, 0);          // t=19: idle
    edge_(1, 0, 3'bx, 0);       // t=21: read of an unknown address
    edge_(1, 0, 1, 0);          // t=23: read 1, lands at 26
    #10 $finish;
  end
  initial #5.5   $strobe("T5.5 %h", dout);
  initial #6     $strobe("FAST6 %h", dfast);
  initial #7.999 $strobe("T7.999 %h", dout);
  initial #8     $strobe("T8 %h", dout);
  initial #9.5   $strobe("T9.5 %h", dout);
  initial #12    $strobe("T12 %h", dout);
  initial #13.999 $strobe("T13.999 %h", dout);
  initial #14    $strobe("T14 %h", dout);
  initial #18    $strobe("T18 %h", dout);
  initial #24    $strobe("T24 %h", dout);
  initial #25.999 $strobe("T25.999 %h", dout);
  initial #26    $strobe("T26 %h", dout);
endmodule
"#;
    let out = simulate("latency", &m, &Latency::new(3.0, "test").unwrap(), tb);
    expect(
        &out,
        &[
            // X at once, the word read at the edge exactly 3 ns after it (the later write does not change it).
            "T5.5 xx",
            "T7.999 xx",
            "T8 a5",
            // The overridden parameter: the same read lands after 1 ns.
            "FAST6 a5",
            // X again at the next read's edge; the earlier read's time passes with X; the later read lands (idle between).
            "T9.5 xx",
            "T12 xx",
            "T13.999 xx",
            "T14 11",
            // Unknown control cancels the pending read; an unknown address reads X.
            "T18 xx",
            "T24 xx",
            "T25.999 xx",
            "T26 3c",
        ],
    );
}

#[test]
fn refuses_shapes_it_cannot_address() {
    assert!(MacroInterface::new("m", 12, 16, 1).is_err());
    assert!(MacroInterface::new("m", 16, 12, 8).is_err());
    assert!(MacroInterface::new("m", 0, 16, 1).is_err());
}
