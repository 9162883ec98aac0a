//! Vector files: one cycle per line, `ce we addr din` (addr and din in hex,
//! `#` starts a comment), and the reference model of what `dout` shows
//! after each cycle (write-then-read semantics; `dout` holds on writes and
//! idle cycles; reading a never-written word gives an unknown).

use views::verilog::Latency;

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct Op {
    pub ce: bool,
    pub we: bool,
    pub addr: u64,
    pub din: u64,
}

pub fn parse(text: &str, words: usize, word_bits: usize) -> Result<Vec<Op>, String> {
    let mut ops = vec![];
    for (n, raw) in text.lines().enumerate() {
        let line = raw.split('#').next().unwrap_or("").trim();
        if line.is_empty() {
            continue;
        }
        let f: Vec<&str> = line.split_whitespace().collect();
        let at = |what: &str| format!("vectors line {}: {what} in '{raw}'", n + 1);
        if f.len() != 4 {
            return Err(at("want 4 fields: ce we addr din"));
        }
        let bit = |s: &str, name: &str| match s {
            "0" => Ok(false),
            "1" => Ok(true),
            _ => Err(at(&format!("{name} must be 0 or 1"))),
        };
        let hex = |s: &str, name: &str| u64::from_str_radix(s, 16).map_err(|_| at(&format!("{name} is not hex")));
        let op = Op { ce: bit(f[0], "ce")?, we: bit(f[1], "we")?, addr: hex(f[2], "addr")?, din: hex(f[3], "din")? };
        if op.addr as usize >= words {
            return Err(at(&format!("addr {:x} is out of range ({words} words)", op.addr)));
        }
        if word_bits < 64 && op.din >> word_bits != 0 {
            return Err(at(&format!("din {:x} is wider than {word_bits} bits", op.din)));
        }
        ops.push(op);
    }
    if ops.is_empty() {
        return Err("vectors: no cycles".into());
    }
    Ok(ops)
}

/// `dout` after each cycle under the reference model (`None` = unknown).
pub fn expected(ops: &[Op], words: usize) -> Vec<Option<u64>> {
    let mut mem: Vec<Option<u64>> = vec![None; words];
    let mut dout = None;
    ops.iter()
        .map(|o| {
            if o.ce && o.we {
                mem[o.addr as usize] = Some(o.din);
            } else if o.ce {
                dout = mem[o.addr as usize];
            }
            dout
        })
        .collect()
}

/// A deterministic pattern: write every word with a value derived from its
/// address (and the inverse pattern), read them back in another order, with
/// idle cycles in between.
pub fn generate(words: usize, word_bits: usize) -> Vec<Op> {
    let mask = if word_bits >= 64 { u64::MAX } else { (1 << word_bits) - 1 };
    let value = |a: usize, k: u64| ((a as u64).wrapping_mul(0x9E37_79B9_7F4A_7C15) >> 7 ^ k) & mask;
    let mut ops = vec![];
    for a in 0..words {
        ops.push(Op { ce: true, we: true, addr: a as u64, din: value(a, 0) });
    }
    for a in (0..words).rev() {
        ops.push(Op { ce: true, we: false, addr: a as u64, din: 0 });
        if a % 3 == 0 {
            // Idle: dout must hold; an ignored write must not land.
            ops.push(Op { ce: false, we: true, addr: a as u64, din: !value(a, 0) & mask });
        }
    }
    for a in [0, words - 1] {
        ops.push(Op { ce: true, we: true, addr: a as u64, din: value(a, mask) });
        ops.push(Op { ce: true, we: false, addr: a as u64, din: 0 });
    }
    ops
}

pub fn format(ops: &[Op]) -> String {
    let mut s = String::from("# ce we addr din (hex)\n");
    for o in ops {
        s.push_str(&format!("{} {} {:x} {:x}\n", o.ce as u8, o.we as u8, o.addr, o.din));
    }
    s
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn reference_model_and_parser() {
        let ops = parse("1 1 2 a5\n1 0 2 0 # read\n0 1 2 ff\n1 0 2 0\n1 0 1 0\n", 4, 8).unwrap();
        assert_eq!(expected(&ops, 4), vec![None, Some(0xa5), Some(0xa5), Some(0xa5), None]);
        assert!(parse("1 1 4 0\n", 4, 8).unwrap_err().contains("out of range"));
        assert!(parse("1 1 0 100\n", 4, 8).unwrap_err().contains("wider"));
        assert!(parse("1 x 0 0\n", 4, 8).unwrap_err().contains("we"));
        let g = generate(16, 8);
        assert_eq!(parse(&format(&g), 16, 8).unwrap(), g);
    }
}

/// Cycles where a known expected word differs from what was seen.
pub fn mismatches(want: &[Option<u64>], got: &[Option<u64>]) -> Vec<String> {
    want.iter()
        .zip(got)
        .enumerate()
        .filter_map(|(i, (w, g))| match (w, g) {
            (Some(w), Some(g)) if w == g => None,
            (Some(w), g) => Some(format!("cycle {i}: dout {} want {w:x}", g.map_or("unclean".into(), |g| format!("{g:x}")))),
            (None, _) => None,
        })
        .collect()
}

/// One line per cycle: the dout word in hex, or `x`.
pub fn format_dout(d: &[Option<u64>]) -> String {
    d.iter().map(|w| w.map_or("x\n".to_string(), |w| format!("{w:x}\n"))).collect()
}

/// The clk->dout a model runs with when no Liberty gives one: the time after
/// the rising edge at which the transistor-level bench samples dout.
pub fn bench_latency(period_ps: i64) -> Result<Latency, String> {
    let s = crate::bench::dout_sample_after_edge_ps(period_ps);
    Latency::new(
        s as f64 / 1000.0,
        format!("no Liberty given: the time after the rising edge at which the transistor-level vector bench samples dout (3/4 of its {period_ps} ps period)"),
    )
}

/// An Icarus testbench applying `ops` to the behavioural model with the
/// transistor bench's cycle (inputs at the cycle start, rising clock at
/// mid-cycle). Each cycle's dout is printed twice: `EARLY` 1 ps before the
/// model's clk->dout `l`, and `DOUT` when the transistor bench samples it.
pub fn testbench(m: &views::MacroInterface, ops: &[Op], period_ps: i64, l: &Latency) -> Result<String, String> {
    use views::interface::*;
    let (half, late, lat) = (period_ps / 2, crate::bench::dout_sample_after_edge_ps(period_ps), l.ps());
    if half < 1 || lat > late {
        return Err(format!(
            "clk->dout {lat} ps is later than the bench samples dout ({late} ps after the edge, 3/4 of the {period_ps} ps period): \
             a longer period is needed"
        ));
    }
    let (a, w) = (m.addr_bits(), m.word_bits);
    let mut s = format!(
        "`timescale 1ps/1ps\nmodule tb;\n  reg {CLK} = 0, {CE} = 0, {WE} = 0;\n  reg [{}:0] {ADDR} = 0;\n  reg [{}:0] {DIN} = 0;\n  wire [{}:0] {DOUT};\n  \
         {} dut(.{CLK}({CLK}), .{CE}({CE}), .{WE}({WE}), .{ADDR}({ADDR}), .{DIN}({DIN}), .{DOUT}({DOUT}));\n",
        a - 1,
        w - 1,
        w - 1,
        m.name
    );
    let early = lat - 1;
    s.push_str(&format!(
        "  initial begin\n    #{};\n    repeat ({}) begin\n      $strobe(\"EARLY %h\", {DOUT});\n      #{} $strobe(\"DOUT %h\", {DOUT});\n      #{};\n    end\n  end\n",
        half + early,
        ops.len(),
        late - early,
        period_ps - (late - early)
    ));
    s.push_str("  initial begin\n");
    for o in ops {
        s.push_str(&format!(
            "    {CE} = {}; {WE} = {}; {ADDR} = {a}'h{:x}; {DIN} = {w}'h{:x}; #{half} {CLK} = 1; #{} {CLK} = 0;\n",
            o.ce as u8,
            o.we as u8,
            o.addr,
            o.din,
            period_ps - half
        ));
    }
    s.push_str(&format!("    #{period_ps} $finish;\n  end\nendmodule\n"));
    Ok(s)
}

/// Run the behavioural Verilog under Icarus on `ops`; dout after each cycle
/// (`None` where any bit is x/z). Every read must show all X just before `l`.
pub fn icarus(
    dir: &std::path::Path,
    m: &views::MacroInterface,
    verilog: &str,
    ops: &[Op],
    period_ps: i64,
    l: &Latency,
) -> Result<Vec<Option<u64>>, String> {
    use std::process::Command;
    let tb = testbench(m, ops, period_ps, l)?;
    std::fs::create_dir_all(dir).map_err(|e| format!("cannot create {}: {e}", dir.display()))?;
    for (f, text) in [("macro.v", verilog), ("tb.v", tb.as_str())] {
        std::fs::write(dir.join(f), text).map_err(|e| format!("cannot write {}: {e}", dir.join(f).display()))?;
    }
    let c = Command::new("iverilog")
        .args(["-g2005", "-o", "sim", "tb.v", "macro.v"])
        .current_dir(dir)
        .output()
        .map_err(|e| format!("iverilog: {e}"))?;
    if !c.status.success() {
        return Err(format!("iverilog failed:\n{}", String::from_utf8_lossy(&c.stderr)));
    }
    let r = Command::new("vvp").args(["-n", "sim"]).current_dir(dir).output().map_err(|e| format!("vvp: {e}"))?;
    let out = String::from_utf8_lossy(&r.stdout).to_string();
    if !r.status.success() {
        return Err(format!("vvp failed:\n{out}{}", String::from_utf8_lossy(&r.stderr)));
    }
    let printed = |tag: &str| -> Vec<&str> { out.lines().filter_map(|l| l.strip_prefix(tag)).map(str::trim).collect() };
    let (early, late) = (printed("EARLY "), printed("DOUT "));
    if early.len() != ops.len() || late.len() != ops.len() {
        return Err(format!("vvp printed {} early and {} dout words for {} cycles:\n{out}", early.len(), late.len(), ops.len()));
    }
    for (i, (o, e)) in ops.iter().zip(&early).enumerate() {
        if o.ce && !o.we && !e.chars().all(|c| c == 'x') {
            return Err(format!(
                "cycle {i}: a read showed dout {e} {} ps after the edge, before the model's clk->dout of {} ps: \
                 the behavioural Verilog gives the word too early",
                l.ps() - 1,
                l.ps()
            ));
        }
    }
    Ok(late.iter().map(|h| u64::from_str_radix(h, 16).ok()).collect())
}

/// Cycles where both sequences are known and differ, or where only one is known.
pub fn compare(a: &[Option<u64>], b: &[Option<u64>]) -> Vec<String> {
    a.iter()
        .zip(b)
        .enumerate()
        .filter(|(_, (x, y))| x != y)
        .map(|(i, (x, y))| {
            let f = |v: &Option<u64>| v.map_or("x".to_string(), |v| format!("{v:x}"));
            format!("cycle {i}: {} vs {}", f(x), f(y))
        })
        .collect()
}
