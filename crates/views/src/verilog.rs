//! Behavioural Verilog of the macro: same ports as the netlist, a write on a
//! rising clock with `ce & we`, a read on a rising clock with `ce & ~we`
//! that drives `dout` after the edge; `dout` holds otherwise. Unknown
//! control or address gives `X` (and corrupts what a write might have touched),
//! so RTL simulation does not hide what silicon would not guarantee.

use crate::interface::*;

pub fn behavioural(m: &MacroInterface) -> String {
    let a = m.addr_bits();
    let w = m.word_bits;
    let words = m.words;
    let name = &m.name;
    format!(
        r#"// {name}: behavioural model written by attile-sram. {words} words x {w} bits, 1RW, synchronous.
`timescale 1ns/1ps
module {name} (
`ifdef USE_POWER_PINS
    inout {VDD},
    inout {VSS},
`endif
    input {CLK},
    input {CE},
    input {WE},
    input [{am1}:0] {ADDR},
    input [{wm1}:0] {DIN},
    output reg [{wm1}:0] {DOUT}
);
    reg [{wm1}:0] mem [0:{wordsm1}];
    integer i;

    always @(posedge {CLK}) begin
        if ({CE} === 1'b1 && {WE} === 1'b1) begin
            if (^{ADDR} === 1'bx || {ADDR} > {wordsm1}) begin
                // A write to an unknown address may have touched any word.
                for (i = 0; i <= {wordsm1}; i = i + 1) mem[i] <= {{{w}{{1'bx}}}};
            end else begin
                mem[{ADDR}] <= {DIN};
            end
        end else if ({CE} === 1'b1 && {WE} === 1'b0) begin
            if (^{ADDR} === 1'bx || {ADDR} > {wordsm1}) {DOUT} <= {{{w}{{1'bx}}}};
            else {DOUT} <= mem[{ADDR}];
        end else if ({CE} !== 1'b0) begin
            // Unknown chip enable or write enable: the cycle's effect is unknown.
            {DOUT} <= {{{w}{{1'bx}}}};
            if (^{ADDR} !== 1'bx && {ADDR} <= {wordsm1} && {WE} !== 1'b0) mem[{ADDR}] <= {{{w}{{1'bx}}}};
        end
    end
endmodule
"#,
        am1 = a - 1,
        wm1 = w - 1,
        wordsm1 = words - 1,
    )
}
