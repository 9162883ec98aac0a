//! The `delay` deck: clk->dout and dout transitions over clock slew x dout
//! load (the slowest bit of each), input pin capacitances at both clock
//! levels and both swings, and leakage.
//! [`super::parse`] reads them back (`slowest`, `pin_cap`).

use super::deck::{
    base_deck, levels_for, pulse_alter, ramp, reset_sources, src, tran_step, Plan, Windows,
    EDGE_STEP_PS, MEASURE_STEP_PS, OWN_TRTOL, SETTLED, TE,
};
use super::Form;
use crate::bench::{preset, SimCorner, DUT_PREFIX};
use crate::{bus, Macro};
use benches::Deck;
use views::interface as pins;
use views::liberty::{ClockState, DELAY_PCT, SLEW_LOWER_PCT, SLEW_UPPER_PCT};

/// Leakage: first run length, longest run, ns, and the largest relative
/// change of the supply current from one tenth of the run to the last that
/// counts as settled. A node settling logarithmically adds a current ~1/t,
/// which changes 12 % from tenth to tenth: a 0.5 % change bounds such a tail
/// to about 4 % of the figure (3 % let it be a quarter).
pub const LEAK_FIRST_NS: f64 = 10.0;
pub const LEAK_LAST_NS: f64 = 640.0;
pub const LEAK_DRIFT: f64 = 0.005;

/// The pin classes whose capacitance the Liberty states, each with every
/// pin it stands for (a bus's figure must cover its worst bit).
pub fn cap_pins(m: &Macro) -> Vec<(&'static str, Vec<String>)> {
    let i = &m.interface;
    vec![
        ("clk", vec![pins::CLK.to_string()]),
        ("ce", vec![pins::CE.to_string()]),
        ("we", vec![pins::WE.to_string()]),
        (
            "addr",
            (0..i.addr_bits()).map(|b| bus(pins::ADDR, b)).collect(),
        ),
        ("din", (0..i.word_bits).map(|b| bus(pins::DIN, b)).collect()),
    ]
}

pub fn deck(m: &Macro, c: &SimCorner, f: &Form, w: &Windows) -> Result<Deck, String> {
    let p = Plan::new(m)?;
    let vdd = c.vdd;
    let mut d = base_deck(m, c, "delay", f.loads_pf[0], false);
    let v = |pct: f64| pct / 100.0 * vdd;
    let (lo, mid, hi) = (v(SLEW_LOWER_PCT), v(DELAY_PCT), v(SLEW_UPPER_PCT));
    let (high, per) = (w.high, 2.0 * w.high);
    for (i, &s) in f.slews_ns.iter().enumerate() {
        for (j, &load) in f.loads_pf.iter().enumerate() {
            // Cycle 0 reads a1 (every dout bit rises), cycle 1 reads word 0 (every bit falls).
            d.control
                .extend(reset_sources(m, vdd, &levels_for(p.a1, true, false, false)));
            let r = ramp(s);
            d.control.push(format!(
                "alter @vclk[pulse] = [ 0 {vdd} {}n {r}n {r}n {}n {per}n ]",
                TE - r / 2.0,
                high - r
            ));
            d.control.push(pulse_alter(
                &bus(pins::ADDR, p.top),
                vdd,
                0.0,
                &format!("{}n", TE + high + 1.0),
                0.05,
                100.0,
            ));
            for k in 0..m.interface.word_bits {
                d.control.push(format!("alter cload{k} = {load}p"));
            }
            d.control
                .push(tran_step(&format!("{}n", TE + per + high), EDGE_STEP_PS));
            let k = format!("{i}_{j}");
            for b in 0..m.interface.word_bits {
                let dout = format!("v({})", bus(pins::DOUT, b));
                d.control.push(format!("meas tran dr_{k}_{b} trig v(clk) val={mid} rise=1 targ {dout} val={mid} td={SETTLED}n rise=1"));
                d.control.push(format!("meas tran df_{k}_{b} trig v(clk) val={mid} rise=2 targ {dout} val={mid} td={SETTLED}n fall=1"));
                d.control.push(format!("meas tran sr_{k}_{b} trig {dout} val={lo} td={SETTLED}n rise=1 targ {dout} val={hi} td={SETTLED}n rise=1"));
                d.control.push(format!("meas tran sf_{k}_{b} trig {dout} val={hi} td={SETTLED}n fall=1 targ {dout} val={lo} td={SETTLED}n fall=1"));
                for q in ["dr", "df", "sr", "sf"] {
                    d.control
                        .push(format!("echo RESULT {q}_{k}_{b} $&{q}_{k}_{b}"));
                }
            }
        }
    }
    d.control.extend(capacitances(m, c));
    d.control.extend(leakage(m, c, &mut d.bench));
    Ok(d)
}

/// Pin capacitance: the charge drawn from each pin's source over one full
/// swing, up then down, with the clock held low (the registers' master
/// latches transparent: the input sees them) and held high; every pin of
/// every class, one after another in one transient per clock level.
fn capacitances(m: &Macro, c: &SimCorner) -> Vec<String> {
    let vdd = c.vdd;
    let mut l = vec![];
    for clock in [ClockState::Low, ClockState::High] {
        let st = clock_key(clock);
        let high = clock == ClockState::High;
        // The clock pin is measured once, from low (its rising swing is the edge).
        let measured: Vec<String> = cap_pins(m)
            .into_iter()
            .filter(|(k, _)| !(high && *k == "clk"))
            .flat_map(|(_, p)| p)
            .collect();
        l.extend(reset_sources(m, vdd, &|pin| pin == pins::CLK && high));
        for (n, pin) in measured.iter().enumerate() {
            let t = 1.0 + 2.0 * n as f64;
            // Up at t, down at t + 1 (a pulse 0.8 ns wide after its 0.1 ns ramp).
            l.push(format!(
                "alter @{}[pulse] = [ 0 {vdd} {t}n 0.1n 0.1n 0.9n 1000n ]",
                src(pin)
            ));
        }
        l.push(tran_step(
            &format!("{}n", 1.0 + 2.0 * measured.len() as f64),
            MEASURE_STEP_PS,
        ));
        for (n, pin) in measured.iter().enumerate() {
            let t = 1.0 + 2.0 * n as f64;
            for (edge, from) in [("rise", t - 0.05), ("fall", t + 0.95)] {
                let q = format!("q_{}_{st}_{edge}", src(pin));
                l.push(format!(
                    "meas tran {q} integ i({}) from={from}n to={}n",
                    src(pin),
                    from + 0.75
                ));
                l.push(format!("let c_{q} = abs({q})/{vdd}"));
                l.push(format!("echo RESULT cap_{}_{st}_{edge} $&c_{q}", src(pin)));
            }
        }
    }
    l
}

/// The clock level in a capacitance's result key (`cap_vce_clklow_rise`).
pub fn clock_key(c: ClockState) -> &'static str {
    match c {
        ClockState::Low => "clklow",
        ClockState::High => "clkhigh",
    }
}

/// Leakage: chip disabled, clock low, every register holding 0 (what it
/// would capture from these inputs), from the operating point of that
/// state. The slave latches hold undriven while the clock is low, so a
/// `.nodeset` steers the operating point to that state, not to their
/// metastable point (`uic` runs compute no operating point and ignore it).
/// A clock pulse would set them too, but it kicks the middle nodes of
/// off transistor stacks (register feedback, decoder NANDs), which then
/// settle logarithmically: the extracted 8x8 at ss -40 C still drew
/// 2.7 nA at 640 ns, falling as 1/t toward the 1.17 nA of the operating point.
fn leakage(m: &Macro, c: &SimCorner, bench: &mut Vec<String>) -> Vec<String> {
    let vdd = c.vdd;
    let slaves: Vec<(String, f64)> = Macro::registers(&m.interface)
        .iter()
        .map(|r| {
            (
                format!("{DUT_PREFIX}x{}.{}", r.inst, cells::dff::SLAVE),
                vdd,
            )
        })
        .collect();
    bench.extend(preset(m, ".nodeset", &slaves));
    let mut l = reset_sources(m, vdd, &levels_for(0, false, false, false));
    // The current is averaged over the last tenth of the run and accepted
    // once it differs by at most LEAK_DRIFT from the tenth before; otherwise
    // the run doubles, up to LEAK_LAST_NS. Nothing switches, so the longest
    // time step grows with the run.
    l.push(format!("let lend = {LEAK_FIRST_NS}"));
    l.push("let lsettled = 0".into());
    l.push("let ldrift = 0".into());
    l.push(format!("while lend <= {LEAK_LAST_NS}"));
    l.push("let lstop = lend*1n".into());
    l.push("let lmid = 0.9*lend*1n".into());
    l.push("let lfrom = 0.8*lend*1n".into());
    l.push("let lmax = lend*4p".into());
    // From the operating point, not `uic`: from 0 V the nodes behind off
    // transistors take hundreds of ns (tt 16x16: 102 nW at 80 ns from `uic`
    // against 79.5 nW settled by 10 ns from the operating point).
    l.push(OWN_TRTOL.into());
    l.push("tran 5p $&lstop 0 $&lmax".into());
    l.push("meas tran iprev avg i(vvdd) from=$&lfrom to=$&lmid".into());
    l.push("meas tran ileak avg i(vvdd) from=$&lmid to=$&lstop".into());
    l.push("let ldrift = abs(ileak - iprev)/abs(ileak)".into());
    l.push(format!(
        "if ldrift <= {LEAK_DRIFT}\n  let lsettled = 1\n  break\nend"
    ));
    l.push("let lend = 2*lend".into());
    l.push("end".into());
    l.push(format!("let leak = abs(ileak)*{vdd}"));
    l.push("echo RESULT leak $&leak".into());
    l.push("echo RESULT leak_settled $&lsettled".into());
    l.push("echo RESULT leak_drift $&ldrift".into());
    l.push("echo RESULT leak_end_ns $&lend".into());
    l
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn leakage_starts_from_the_operating_point_of_the_held_state() {
        let m = crate::liberty::deck::test_macro(2);
        let c = SimCorner::from_lib(&views::liberty::LibCorner::standard()[1]);
        let d = deck(&m, &c, &Form::short(), &Windows::from_nominal(1.0, 1.0)).unwrap();
        let nodeset = d
            .bench
            .iter()
            .filter(|l| l.starts_with(".nodeset"))
            .cloned()
            .collect::<Vec<_>>()
            .join(" ");
        for r in Macro::registers(&m.interface) {
            assert!(
                nodeset.contains(&format!("v({DUT_PREFIX}x{}.sn)={}", r.inst, c.vdd)),
                "{} not held: {nodeset}",
                r.inst
            );
        }
        // The leakage run is the one transient not from `uic`, and no clock
        // pulse may come between the last reset and it.
        let leak = d
            .control
            .iter()
            .position(|l| l.starts_with("tran") && !l.ends_with("uic"))
            .expect("the leakage run");
        let clock = d.control[..leak]
            .iter()
            .rposition(|l| l.starts_with("alter @vclk"))
            .expect("a clock reset");
        assert!(
            d.control[clock].starts_with("alter @vclk[pulse] = [ 0 0 "),
            "{}",
            d.control[clock]
        );
    }

    #[test]
    fn every_input_class_is_measured_at_both_clock_levels_and_every_bit_timed() {
        let m = crate::liberty::deck::test_macro(2);
        let c = SimCorner::parse("tt").unwrap();
        let d = deck(&m, &c, &Form::short(), &Windows::from_nominal(1.0, 1.0))
            .unwrap()
            .control
            .join("\n");
        // Every pin of every bus, not one bit standing for it.
        let mut pins = vec!["vce".to_string(), "vwe".into()];
        pins.extend((0..m.interface.addr_bits()).map(|b| format!("vaddr_{b}_")));
        pins.extend((0..m.interface.word_bits).map(|b| format!("vdin_{b}_")));
        for pin in pins {
            for st in ["clklow", "clkhigh"] {
                for edge in ["rise", "fall"] {
                    let k = format!("echo RESULT cap_{pin}_{st}_{edge} ");
                    assert!(d.contains(&k), "{k}");
                }
            }
        }
        assert!(
            d.contains("RESULT cap_vclk_clklow_rise") && !d.contains("RESULT cap_vclk_clkhigh")
        );
        // The clock held high while the others swing.
        assert!(
            d.contains(&format!("alter @vclk[pulse] = [ {v} {v} 0", v = c.vdd)),
            "{d}"
        );
        for b in 0..m.interface.word_bits {
            assert!(d.contains(&format!("RESULT df_0_1_{b} ")), "bit {b}");
        }
    }
}
