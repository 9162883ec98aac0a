//! Behavioural Verilog of the macro: same ports as the netlist, a write on a
//! rising clock with `ce & we`, a read on a rising clock with `ce & ~we`.
//! A read carries the macro's clk->dout latency: `dout` goes to `X` at the
//! edge and shows the word `CLK_TO_DOUT` ns later, so an RTL simulation that
//! samples it earlier than silicon delivers it sees `X`, not the word. A later
//! read before that keeps `X` until its own latency; writes and idle cycles
//! leave `dout` (and a pending read) alone. Unknown control or address gives
//! `X` (and corrupts what a write might have touched), so RTL simulation does
//! not hide what silicon would not guarantee.

use crate::interface::*;
use crate::liberty::Characterization;

/// The Liberty corner whose clk->dout the model carries.
pub const LATENCY_CORNER: &str = "tt_025C_1v80";

/// The clk->dout latency the model carries, and where it came from (the
/// written file's header quotes `from`).
#[derive(Clone, Debug, PartialEq)]
pub struct Latency {
    pub ns: f64,
    pub from: String,
}

impl Latency {
    pub fn new(ns: f64, from: impl Into<String>) -> Result<Latency, String> {
        if !(ns.is_finite() && ns > 0.0) {
            return Err(format!("clk->dout latency {ns} ns is not a positive time"));
        }
        Ok(Latency { ns, from: from.into() })
    }

    /// The largest value of the clk->dout rise and fall tables, over every slew and load.
    fn largest(rise: &[Vec<f64>], fall: &[Vec<f64>], from: String) -> Result<Latency, String> {
        let mut worst: Option<f64> = None;
        for (what, t) in [("cell_rise", rise), ("cell_fall", fall)] {
            if t.iter().all(|r| r.is_empty()) {
                return Err(format!("clk->dout {what}: empty table"));
            }
            for &v in t.iter().flatten() {
                if !v.is_finite() {
                    return Err(format!("clk->dout {what}: {v} is not a time"));
                }
                worst = Some(worst.map_or(v, |w: f64| w.max(v)));
            }
        }
        Latency::new(worst.expect("tables checked non-empty"), from)
    }

    /// From a corner characterized in this compile (its clk->dout tables only);
    /// `lib` names the Liberty file written from it.
    pub fn from_characterization(ch: &Characterization, lib: &str) -> Result<Latency, String> {
        Latency::largest(
            &ch.clk_to_dout_rise.values,
            &ch.clk_to_dout_fall.values,
            format!("the largest clk->dout cell_rise/cell_fall over every slew and load of {lib}, characterized in the same compile"),
        )
    }

    /// From a Liberty file's text: it must be the `LATENCY_CORNER` library of the cell `cell`.
    pub fn from_liberty(text: &str, file: &str, cell: &str) -> Result<Latency, String> {
        let root = crate::liberty_summary::parse(text).map_err(|e| format!("{file}: {e}"))?;
        let found = root.child("library").and_then(|l| l.child("cell")).and_then(|c| c.args.first());
        if found.map(String::as_str) != Some(cell) {
            return Err(format!("{file}: cell {} is not {cell}", found.map_or("(none)", String::as_str)));
        }
        let s = crate::liberty_summary::summarize(text).map_err(|e| format!("{file}: {e}"))?;
        if s.corner != LATENCY_CORNER {
            return Err(format!("{file}: corner {} is not {LATENCY_CORNER}", s.corner));
        }
        Latency::largest(
            &s.clk_to_dout_rise,
            &s.clk_to_dout_fall,
            format!("the largest clk->dout cell_rise/cell_fall over every slew and load of {file}"),
        )
        .map_err(|e| format!("{file}: {e}"))
    }

    /// In ps, rounded up to the model's 1 ps precision (rounding down would be optimistic).
    pub fn ps(&self) -> i64 {
        ((self.ns * 1000.0 - 1e-6).ceil() as i64).max(1)
    }
}

pub fn behavioural(m: &MacroInterface, l: &Latency) -> String {
    let a = m.addr_bits();
    let w = m.word_bits;
    let words = m.words;
    let name = &m.name;
    let ps = l.ps();
    let ns = format!("{}.{:03}", ps / 1000, ps % 1000);
    let rounded = if ns.parse::<f64>() == Ok(l.ns) { String::new() } else { format!(" ({} ns rounded up to 1 ps)", l.ns) };
    format!(
        r#"// {name}: behavioural model written by attile-sram. {words} words x {w} bits, 1RW, synchronous.
// A read (ce & ~we at the rising clock) sets {DOUT} to X at the edge and shows the word CLK_TO_DOUT ns
// later, unless another read (or a cycle of unknown control) came in between; writes and idle
// cycles leave {DOUT} as it is.
// CLK_TO_DOUT = {ns} ns{rounded}: {from}.
`timescale 1ns/1ps
module {name} #(
    parameter real CLK_TO_DOUT = {ns}
) (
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
    // Every read edge (and every cycle of unknown control) takes the next
    // number; a read's word lands only if no later one has taken a number.
    reg [{wm1}:0] rd_word;
    integer rd_seq = 0;
    integer rd_landed;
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
            rd_seq = rd_seq + 1;
            if (^{ADDR} === 1'bx || {ADDR} > {wordsm1}) rd_word = {{{w}{{1'bx}}}};
            else rd_word = mem[{ADDR}];
            {DOUT} <= {{{w}{{1'bx}}}};
            rd_landed <= #(CLK_TO_DOUT) rd_seq;
        end else if ({CE} !== 1'b0) begin
            // Unknown chip enable or write enable: the cycle's effect is unknown,
            // and a read still under way no longer lands.
            rd_seq = rd_seq + 1;
            {DOUT} <= {{{w}{{1'bx}}}};
            if (^{ADDR} !== 1'bx && {ADDR} <= {wordsm1} && {WE} !== 1'b0) mem[{ADDR}] <= {{{w}{{1'bx}}}};
        end
    end

    always @(rd_landed) if (rd_landed == rd_seq) {DOUT} <= rd_word;
endmodule
"#,
        from = l.from,
        am1 = a - 1,
        wm1 = w - 1,
        wordsm1 = words - 1,
    )
}

#[cfg(test)]
mod tests {
    use super::*;

    fn case(f: &str) -> String {
        std::fs::read_to_string(format!("{}/../../tests/cases/datasheet/{f}", env!("CARGO_MANIFEST_DIR"))).unwrap()
    }

    #[test]
    fn the_latency_is_the_largest_table_value_rounded_up() {
        let rise = vec![vec![1.0, 2.9], vec![1.5, 2.0]];
        let fall = vec![vec![2.95, 1.0], vec![0.5, 0.7]];
        let l = Latency::largest(&rise, &fall, "t".into()).unwrap();
        assert_eq!(l.ns, 2.95);
        let l = Latency::largest(&fall, &[vec![3.0001]], "t".into()).unwrap();
        assert_eq!((l.ns, l.ps()), (3.0001, 3001));
        assert_eq!(Latency::new(2.5, "t").unwrap().ps(), 2500);
        assert!(Latency::largest(&rise, &[vec![]], "t".into()).unwrap_err().contains("cell_fall: empty"));
        assert!(Latency::largest(&rise, &[vec![f64::NAN]], "t".into()).unwrap_err().contains("not a time"));
        assert!(Latency::largest(&[vec![-1.0]], &[vec![0.0]], "t".into()).unwrap_err().contains("not a positive time"));
    }

    #[test]
    fn the_corner_is_the_first_standard_one() {
        assert_eq!(crate::liberty::LibCorner::standard()[0].suffix(), LATENCY_CORNER);
    }

    #[test]
    fn reads_the_tt_liberty_of_its_own_cell_only() {
        let tt = case("attile_case__tt_025C_1v80.lib");
        let l = Latency::from_liberty(&tt, "case.lib", "attile_case").unwrap();
        // The largest of cell_rise (1.697 .. 1.850) and cell_fall (1.287 .. 1.420).
        assert_eq!(l.ns, 1.85);
        assert!(l.from.contains("case.lib"), "{}", l.from);
        let other = Latency::from_liberty(&tt, "case.lib", "attile_sram_8x8_m1").unwrap_err();
        assert!(other.contains("cell attile_case is not attile_sram_8x8_m1"), "{other}");
        let ff = Latency::from_liberty(&case("attile_case__ff_n40C_1v98.lib"), "ff.lib", "attile_case").unwrap_err();
        assert!(ff.contains("corner ff_n40C_1v98 is not tt_025C_1v80"), "{ff}");
    }

    #[test]
    fn the_header_names_the_latency_and_its_source() {
        let m = MacroInterface::new("m", 8, 8, 1).unwrap();
        let v = behavioural(&m, &Latency::new(2.98765, "the largest clk->dout of m__tt_025C_1v80.lib").unwrap());
        assert!(v.contains("parameter real CLK_TO_DOUT = 2.988\n"), "{v}");
        assert!(
            v.contains("// CLK_TO_DOUT = 2.988 ns (2.98765 ns rounded up to 1 ps): the largest clk->dout of m__tt_025C_1v80.lib."),
            "{v}"
        );
        let v = behavioural(&m, &Latency::new(2.5, "a bench").unwrap());
        assert!(v.contains("// CLK_TO_DOUT = 2.500 ns: a bench.\n"), "{v}");
    }
}
