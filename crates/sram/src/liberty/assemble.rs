//! Building one corner's [`Characterization`] from its finished runs: the
//! clk->dout and transition tables (the slowest bit of each), setup and hold
//! of every pin edge per slew, the clock phases and the confirmed minimum
//! period, the pin capacitances, and the leakage once its run shows it
//! settled; then the tables must not fall with load.

use super::cases::{Case, Class, Kind};
use super::deck::Windows;
use super::delay;
use super::parse::{bisected, clock_phases, holding, pin_cap, slowest};
use super::run::{Corner, Runs};
use crate::Macro;
use views::liberty::{Characterization, Constraint, Edges, Table2};

/// The characterization of `corner` from its runs. `m0` is the corner's
/// macro, `windows` the scout's; `area_um2` comes from the macro's layout,
/// `None` when there is none.
pub fn characterization(
    corner: &Corner,
    m0: &Macro,
    windows: &Windows,
    runs: Runs,
    area_um2: Option<f64>,
) -> Result<Characterization, String> {
    let (f, tag) = (corner.form, &corner.tag);
    let bits = m0.interface.word_bits;
    let Runs {
        runs: rs,
        confirmed,
    } = runs;
    let delay = &rs[0];
    let g = |r: &ngspice::Run, k: &str| r.get(k).map_err(|e| e.to_string());
    let table = |q: &str| -> Result<Table2, String> {
        let mut values = vec![];
        for i in 0..f.slews_ns.len() {
            values.push(
                (0..f.loads_pf.len())
                    .map(|j| slowest(delay, q, i, j, bits))
                    .collect::<Result<Vec<f64>, String>>()?,
            );
        }
        Ok(Table2 { values })
    };
    let edge = |class: Class, kind: Kind, rising: bool| -> Result<Vec<f64>, String> {
        let case = Case {
            class,
            kind,
            rising,
        };
        (0..f.slews_ns.len())
            .map(|i| bisected(holding(&rs, &case.key(i))?, &case.key(i), tag))
            .collect()
    };
    let con = |class: Class| -> Result<Constraint, String> {
        let edges = |kind| -> Result<Edges, String> {
            Ok(Edges {
                rise: edge(class, kind, true)?,
                fall: edge(class, kind, false)?,
            })
        };
        Ok(Constraint {
            setup: edges(Kind::Setup)?,
            hold: edges(Kind::Hold)?,
        })
    };
    let (high, low) = clock_phases(&[&rs[1], &rs[2], &rs[3], &rs[4]], tag)?;
    if g(delay, "leak_settled")? != 1.0 {
        return Err(format!(
            "liberty {tag}: leakage still moving {:.1} % over the last tenth of a {} ns run (limit {:.0} %; see {})",
            100.0 * g(delay, "leak_drift")?,
            delay::LEAK_LAST_NS,
            100.0 * delay::LEAK_DRIFT,
            delay.dir.display()
        ));
    }
    let leak_end = g(delay, "leak_end_ns")?;
    let cap = |k: &str| pin_cap(delay, m0, k).map_err(|e| format!("liberty {tag}: {e}"));
    let ch = Characterization {
        corner: corner.lib.clone(),
        slews_ns: f.slews_ns.clone(),
        loads_pf: f.loads_pf.clone(),
        clk_to_dout_rise: table("dr")?,
        clk_to_dout_fall: table("df")?,
        dout_rise_transition: table("sr")?,
        dout_fall_transition: table("sf")?,
        addr: con(Class::Addr)?,
        din: con(Class::Din)?,
        ce: con(Class::Ce)?,
        we: con(Class::We)?,
        cap_clk: cap("clk")?,
        cap_addr: cap("addr")?,
        cap_din: cap("din")?,
        cap_ce: cap("ce")?,
        cap_we: cap("we")?,
        min_period_ns: confirmed.period_ns,
        min_pulse_high_ns: high,
        min_pulse_low_ns: low,
        leakage_nw: g(delay, "leak")? * 1e9,
        leakage_window_ns: (0.9 * leak_end, leak_end),
        leakage_drift: g(delay, "leak_drift")?,
        area_um2,
        netlist: corner.source.describe().into(),
        clock_high_window_ns: windows.high,
    };
    ch.check_monotonic()?;
    Ok(ch)
}

#[cfg(test)]
mod tests {
    use super::super::nominal::Nominal;
    use super::super::run::ConfirmedPeriod;
    use super::super::{constraints, period, Form, Source};
    use super::*;

    /// A finished run that printed `value(key)` under every key its deck echoes.
    fn printed(d: &benches::Deck, value: &dyn Fn(&str) -> f64) -> ngspice::Run {
        let results = d
            .control
            .iter()
            .flat_map(|l| l.lines())
            .filter_map(|l| l.trim().strip_prefix("echo RESULT "))
            .map(|r| {
                let k = r.split_whitespace().next().unwrap();
                (k.to_string(), value(k))
            })
            .collect();
        ngspice::Run {
            dir: "/nowhere".into(),
            log: String::new(),
            results,
            seconds: 0.0,
        }
    }

    #[test]
    fn every_figure_is_read_under_a_key_its_deck_prints() {
        let m = crate::liberty::deck::test_macro(1);
        let lib = views::liberty::LibCorner::standard()[0].clone();
        let f = Form::datasheet();
        let build = std::path::Path::new("/nowhere");
        let corner = Corner::new(build, &m.config, Source::Schematic, &lib, &f);
        let w = Windows::from_nominal(3.0, 2.1);
        let n = Nominal {
            read_ones: 3.0,
            read_zeros: 2.5,
            write_zeros: 2.0,
            write_ones: 2.1,
        };
        // In run order: delay, the four clock-phase runs, the constraint runs.
        let c = &corner.sim;
        let mut decks = vec![delay::deck(&m, c, &f, &w).unwrap()];
        decks.extend(
            period::decks(&m, c, &f, &w)
                .unwrap()
                .into_iter()
                .map(|(_, d)| d),
        );
        let cons = constraints::decks(&m, c, &f, &w, &n, &Class::ALL, Some(1.3)).unwrap();
        decks.extend(cons.into_iter().map(|(_, d)| d));
        // Every bisection passes at its bound and the leakage settled; each
        // constraint case prints its own figure, delays grow with the load.
        let cases = Case::all();
        let value = |k: &str| -> f64 {
            if k.ends_with("_ok") || k == "leak_settled" {
                return 1.0;
            }
            if let Some(p) =
                (0..f.slews_ns.len()).find_map(|i| cases.iter().position(|c| c.key(i) == k))
            {
                return 0.5 + p as f64 / 100.0;
            }
            match k.split('_').next().unwrap() {
                "dr" | "df" | "sr" | "sf" => {
                    let j: f64 = k.split('_').nth(2).unwrap().parse().unwrap();
                    (1.0 + j) * 1e-9
                }
                "cap" => 2e-15,
                "leak" if k == "leak_end_ns" => 40.0,
                "leak" if k == "leak_drift" => 0.001,
                "leak" => 1e-8,
                _ => 0.25,
            }
        };
        let runs = Runs {
            runs: decks.iter().map(|d| printed(d, &value)).collect(),
            confirmed: ConfirmedPeriod {
                period_ns: 2.5,
                grown_steps: 0,
            },
        };
        let ch = characterization(&corner, &m, &w, runs, None).unwrap();
        let close = |a: f64, b: f64| (a - b).abs() < 1e-9;
        assert!(close(ch.clk_to_dout_fall.values[1][2], 3.0));
        assert!(close(ch.dout_rise_transition.values[0][1], 2.0));
        for (class, con) in [
            (Class::Addr, &ch.addr),
            (Class::Din, &ch.din),
            (Class::Ce, &ch.ce),
            (Class::We, &ch.we),
        ] {
            for (kind, edges) in [(Kind::Setup, &con.setup), (Kind::Hold, &con.hold)] {
                for (rising, e) in [(true, &edges.rise), (false, &edges.fall)] {
                    let case = Case {
                        class,
                        kind,
                        rising,
                    };
                    let p = cases.iter().position(|c| *c == case).unwrap();
                    assert_eq!(e.len(), f.slews_ns.len(), "{case:?}");
                    assert!(
                        e.iter().all(|&x| close(x, 0.5 + p as f64 / 100.0)),
                        "{case:?}"
                    );
                }
            }
        }
        assert!(close(ch.cap_din.pf, 0.002) && close(ch.leakage_nw, 10.0));
        assert_eq!((ch.min_pulse_high_ns, ch.min_pulse_low_ns), (0.25, 0.25));
        assert_eq!(
            (ch.min_period_ns, ch.leakage_window_ns),
            (2.5, (36.0, 40.0))
        );
    }
}
