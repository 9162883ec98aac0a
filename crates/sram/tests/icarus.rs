//! The vector test's Icarus half: the behavioural Verilog run on the
//! transistor bench's cycle, each read sampled just before its clk->dout
//! (must be X) and at the bench's sample time (must be the reference word).

use sram::vectors::{bench_latency, expected, generate, icarus, Op};
use views::verilog::{behavioural, Latency};
use views::MacroInterface;

const PERIOD_PS: i64 = 8000;

fn run(
    tag: &str,
    model: &Latency,
    bench: &Latency,
    ops: &[Op],
) -> Result<Vec<Option<u64>>, String> {
    let m = MacroInterface::new("attile_sram_8x8_m1", 8, 8, 1).unwrap();
    let dir = std::path::PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join(format!("icarus_{tag}"));
    let _ = std::fs::remove_dir_all(&dir);
    icarus(&dir, &m, &behavioural(&m, model), ops, PERIOD_PS, bench)
}

#[test]
fn reads_are_x_before_the_latency_and_the_reference_word_at_the_sample_time() {
    let ops = generate(8, 8);
    let want = expected(&ops, 8);
    // Without a Liberty the latency is the bench's own sample time: 3/4 period after the edge.
    let at_sample = bench_latency(PERIOD_PS).unwrap();
    assert_eq!(at_sample.ps(), 6000);
    assert!(
        at_sample
            .from
            .contains("transistor-level vector bench samples dout"),
        "{}",
        at_sample.from
    );
    assert_eq!(
        run("at_sample", &at_sample, &at_sample, &ops).unwrap(),
        want
    );
    let tt = Latency::new(2.98765, "a tt Liberty").unwrap();
    assert_eq!(run("tt", &tt, &tt, &ops).unwrap(), want);
}

#[test]
fn a_model_that_gives_the_word_early_is_refused() {
    let ops = generate(8, 8);
    let early = Latency::new(2.0, "too short").unwrap();
    let claimed = Latency::new(2.5, "the Liberty").unwrap();
    let err = run("early", &early, &claimed, &ops).unwrap_err();
    assert!(
        err.contains("before the model's clk->dout of 2500 ps") && err.contains("too early"),
        "{err}"
    );
    // One ps short of the claimed latency is still too early.
    let err = run(
        "early_1ps",
        &Latency::new(2.499, "").unwrap(),
        &claimed,
        &ops,
    )
    .unwrap_err();
    assert!(err.contains("too early"), "{err}");
}

#[test]
fn a_latency_past_the_sample_time_is_refused() {
    let ops = generate(8, 8);
    let late = Latency::new(6.001, "slow").unwrap();
    let err = run("late", &late, &late, &ops).unwrap_err();
    assert!(
        err.contains(
            "clk->dout 6001 ps is later than the bench samples dout (6000 ps after the edge"
        ),
        "{err}"
    );
}
