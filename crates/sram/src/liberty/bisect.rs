//! Bisection in ngspice's control language: each run is judged on a list
//! of nodes, every one of which must sit on its side of mid-supply.
//! Its answer is read back by [`super::parse::bisected`].

use super::deck::{tran, Plan};
use crate::{bus, Macro};
use views::interface as pins;

/// A node that must sit on one side of mid-supply at time `at` (an ngspice
/// control expression in seconds, e.g. `$&dl`).
#[derive(Clone, Debug)]
pub struct Check {
    pub node: String,
    pub high: bool,
    pub at: String,
}

impl Check {
    /// Every node of `nodes` at `high` at `at`.
    pub fn all(nodes: impl IntoIterator<Item = String>, high: bool, at: &str) -> Vec<Check> {
        nodes
            .into_iter()
            .map(|node| Check {
                node,
                high,
                at: at.to_string(),
            })
            .collect()
    }
    /// Every dout bit at `high` at `at`.
    pub fn dout(m: &Macro, high: bool, at: &str) -> Vec<Check> {
        Check::all(
            (0..m.interface.word_bits).map(|j| format!("v({})", bus(pins::DOUT, j))),
            high,
            at,
        )
    }
    /// Every cell of a word at `high` at `at`.
    pub fn cells(p: &Plan, word: usize, high: bool, at: &str) -> Vec<Check> {
        Check::all(p.cells(word).iter().map(|n| format!("v({n})")), high, at)
    }
}

/// Control lines that run one transient to just past the latest check time
/// and leave `ok` = 1 when every check holds.
fn judged_run(checks: &[Check], vdd: f64) -> Vec<String> {
    let mut l = vec![format!("let tend = {}", checks[0].at.replace("$&", ""))];
    for c in &checks[1..] {
        let at = c.at.replace("$&", "");
        l.push(format!("if {at} > tend\n  let tend = {at}\nend"));
    }
    // Run a little past the last probe: a probe at the very last time point can miss.
    l.push("let tend = tend + 0.1n".into());
    l.push(tran("$&tend"));
    l.push("let ok = 1".into());
    for (n, c) in checks.iter().enumerate() {
        l.push(format!("meas tran chk{n} find {} at={}", c.node, c.at));
        let fail = if c.high { "<" } else { ">" };
        l.push(format!("if chk{n} {fail} {}\n  let ok = 0\nend", vdd / 2.0));
    }
    l
}

/// A bisection on `x` (ns) in [lo, hi]: `setup` lines run before each
/// transient (they may use `$&tdx`, set from `td_expr` in seconds); a run
/// passes when every check holds. Prints the smallest passing x (ns) under
/// `key`, and `key_ok` = 1 when the upper bound passed.
#[allow(clippy::too_many_arguments)]
pub fn bisect(
    key: &str,
    lo: f64,
    hi: f64,
    steps: usize,
    td_expr: &str,
    setup: &[String],
    checks: &[Check],
    vdd: f64,
) -> Vec<String> {
    let mut l = vec![
        format!("let lo = {lo}"),
        format!("let hi = {hi}"),
        "let x = hi".into(),
    ];
    let body = |l: &mut Vec<String>| {
        l.push(format!("let tdx = {td_expr}"));
        l.extend(setup.iter().cloned());
        l.extend(judged_run(checks, vdd));
    };
    body(&mut l);
    l.push(format!("echo RESULT {key}_ok $&ok"));
    l.push("let it = 0".into());
    l.push(format!("while it < {steps}"));
    l.push("let x = (lo + hi) / 2".into());
    body(&mut l);
    l.push("if ok = 1\n  let hi = x\nelse\n  let lo = x\nend".into());
    l.push("let it = it + 1".into());
    l.push("end".into());
    l.push(format!("echo RESULT {key} $&hi"));
    l
}
