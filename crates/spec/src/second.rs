//! Second methods: beside every row of the table, its figure measured a
//! second, independent way (another analysis or another reduction of the
//! curves), compared corner by corner. A row whose corner has no second
//! figure, or whose two figures differ by more than the stated tolerance,
//! fails; so does a tolerance too loose to catch a factor of 2.

use crate::{figure_text, reduce, row_corners, Bound, Figure, Figures, Stats, Table};
use serde::{Deserialize, Serialize};

/// How far the second figure may lie from the first: the larger of a
/// relative and an absolute band (the absolute one covers a figure near the
/// simulator's resolution).
#[derive(Clone, Copy, Debug, Serialize, Deserialize, PartialEq)]
pub struct Tolerance {
    pub rel: f64,
    pub abs: f64,
}

impl Tolerance {
    /// The loosest band accepted: a figure off by a factor of 2 either way
    /// (ratio 0.5 or 2) must fall outside it.
    pub const MAX_REL: f64 = 0.25;

    pub fn band(&self, first: f64) -> f64 {
        (self.rel * first.abs()).max(self.abs)
    }

    pub fn admits(&self, first: f64, second: f64) -> bool {
        (second - first).abs() <= self.band(first)
    }

    /// Why the band is too loose to catch a factor of 2, if it is: its
    /// relative part above [`Self::MAX_REL`], or its absolute floor above that
    /// share of the row's limit (near zero a factor of 2 means nothing; near
    /// the limit it must be caught).
    pub fn too_loose(&self, limit: f64) -> Option<String> {
        if self.rel > Self::MAX_REL {
            return Some(format!(
                "relative band {:.0} % is wider than {:.0} %: a factor of 2 could pass",
                100.0 * self.rel,
                100.0 * Self::MAX_REL
            ));
        }
        (self.abs > Self::MAX_REL * limit.abs()).then(|| {
            format!(
                "absolute band {} is wider than {:.0} % of the limit {limit}: a factor of 2 could pass",
                self.abs,
                100.0 * Self::MAX_REL
            )
        })
    }
}

/// One figure measured the second way.
#[derive(Clone, Debug, Serialize, Deserialize, PartialEq)]
pub struct Second {
    /// The row figure this stands beside (a row's `figure`).
    pub beside: String,
    /// The first figure compared: the row's own, or one that shares its
    /// physics where the row's figure has no second form (the bitline row's
    /// time to 100 mV).
    pub figure: String,
    pub corner: String,
    /// How it was measured, for the table.
    pub method: String,
    pub value: f64,
    #[serde(default, skip_serializing_if = "Option::is_none")]
    pub stats: Option<Stats>,
    pub tolerance: Tolerance,
}

/// One row of the second-method table.
#[derive(Clone, Debug, Serialize, Deserialize)]
pub struct Comparison {
    pub row: String,
    pub corner: String,
    pub figure: String,
    pub method: String,
    pub first: Option<f64>,
    pub second: Option<f64>,
    pub pass: bool,
    pub note: String,
}

impl Comparison {
    pub fn ratio(&self) -> Option<f64> {
        match (self.first, self.second) {
            (Some(a), Some(b)) if a != 0.0 => Some(b / a),
            _ => None,
        }
    }
}

/// Every row's figures against their second methods, at the corners the row
/// is checked at. Monte Carlo rows compare the reduced figures (mean - k
/// sigma95 of each method's samples).
pub fn compare(table: &Table, figs: &Figures) -> Vec<Comparison> {
    let mut out = vec![];
    for row in table.row.iter().filter(|r| r.bound != Bound::Covers) {
        for corner in row_corners(row, figs) {
            let seconds: Vec<&Second> = figs
                .second
                .iter()
                .filter(|s| s.beside == row.figure && s.corner == corner)
                .collect();
            if seconds.is_empty() {
                out.push(Comparison {
                    row: row.name.clone(),
                    corner: corner.clone(),
                    figure: row.figure.clone(),
                    method: "-".into(),
                    first: None,
                    second: None,
                    pass: false,
                    note: "no second method measured this figure here".into(),
                });
            }
            for s in seconds {
                // The row's own figure is reduced as the row reduces it; a companion figure is nominal.
                let reduced = |f: &Figure| -> Result<f64, String> {
                    if f.figure == row.figure {
                        reduce(row, f).map(|(v, _)| v)
                    } else {
                        Ok(f.value)
                    }
                };
                let first = figs
                    .find(&s.figure, &corner)
                    .ok_or_else(|| format!("no first figure {}", s.figure))
                    .and_then(reduced);
                let second = reduced(&Figure {
                    figure: s.figure.clone(),
                    corner: corner.clone(),
                    value: s.value,
                    stats: s.stats,
                });
                let mut c = Comparison {
                    row: row.name.clone(),
                    corner: corner.clone(),
                    figure: s.figure.clone(),
                    method: s.method.clone(),
                    first: first.as_ref().ok().copied(),
                    second: second.as_ref().ok().copied(),
                    pass: false,
                    note: String::new(),
                };
                match (first, second) {
                    (Err(e), _) | (_, Err(e)) => c.note = format!("FAILED TO MEASURE: {e}"),
                    (Ok(a), Ok(b)) => match s.tolerance.too_loose(row.limit) {
                        Some(why) => c.note = why,
                        None => {
                            c.pass = s.tolerance.admits(a, b);
                            let band = figure_text(s.tolerance.band(a));
                            c.note = match c.pass {
                                true => format!("within +-{band}"),
                                false => format!("OUTSIDE +-{band}: the two methods disagree"),
                            };
                        }
                    },
                }
                out.push(c);
            }
        }
    }
    out
}

/// The printed table: first, second, their ratio, pass.
pub fn render(cs: &[Comparison]) -> String {
    let mut s = format!(
        "second methods:\n{:<20} {:<16} {:<18} {:>11} {:>11} {:>7} {:<5} {}\n",
        "row", "corner", "figure", "first", "second", "ratio", "", "second method / note"
    );
    let num = |v: Option<f64>| v.map(figure_text).unwrap_or_else(|| "-".into());
    for c in cs {
        s.push_str(&format!(
            "{:<20} {:<16} {:<18} {:>11} {:>11} {:>7} {:<5} {} ({})\n",
            c.row,
            c.corner,
            c.figure,
            num(c.first),
            num(c.second),
            c.ratio()
                .map(|r| format!("{r:.4}"))
                .unwrap_or_else(|| "-".into()),
            if c.pass { "pass" } else { "FAIL" },
            c.method,
            c.note
        ));
    }
    let bad = cs.iter().filter(|c| !c.pass).count();
    s.push_str(&match bad {
        0 => format!("second methods: all {} comparisons agree\n", cs.len()),
        n => format!("second methods: {n} of {} comparisons FAIL\n", cs.len()),
    });
    s
}

#[cfg(test)]
mod tests {
    use super::*;

    const TABLE: &str = r#"
[[row]]
name = "read_snm_tt"
what = "read SNM"
figure = "read_snm_mv"
unit = "mV"
bound = "min"
original = 150
limit = 150
k_sigma = 6
corners = ["tt:27:1.8"]

[[row]]
name = "leakage"
what = "leakage"
figure = "leak_na"
unit = "nA"
bound = "max"
original = 1
limit = 1
corners = ["ff:85:1.98", "tt:27:1.8"]
"#;

    const TOL: Tolerance = Tolerance {
        rel: 0.05,
        abs: 0.0,
    };

    fn stats(mean: f64, sigma: f64) -> Stats {
        Stats {
            n: 40,
            mean,
            sigma,
            min: mean - 2.0 * sigma,
            max: mean + 2.0 * sigma,
        }
    }

    fn second(beside: &str, figure: &str, corner: &str, value: f64, s: Option<Stats>) -> Second {
        Second {
            beside: beside.into(),
            figure: figure.into(),
            corner: corner.into(),
            method: "test".into(),
            value,
            stats: s,
            tolerance: TOL,
        }
    }

    fn figs() -> Figures {
        let mut f = Figures::default();
        f.push_stats("read_snm_mv", "tt:27:1.8", stats(380.0, 11.0));
        f.push("leak_na", "ff:85:1.98", 0.066);
        f.push("leak_na", "tt:27:1.8", 0.00023);
        f.second = vec![
            second(
                "read_snm_mv",
                "read_snm_mv",
                "tt:27:1.8",
                380.2,
                Some(stats(380.2, 11.0)),
            ),
            second("leak_na", "leak_na", "ff:85:1.98", 0.0667, None),
            second("leak_na", "leak_na", "tt:27:1.8", 0.000228, None),
        ];
        f
    }

    fn verdicts(f: &Figures) -> Vec<bool> {
        compare(&Table::parse(TABLE).unwrap(), f)
            .iter()
            .map(|c| c.pass)
            .collect()
    }

    #[test]
    fn agreeing_methods_pass_and_print_their_ratio() {
        let c = compare(&Table::parse(TABLE).unwrap(), &figs());
        assert_eq!(c.len(), 3);
        assert!(c.iter().all(|c| c.pass), "{}", render(&c));
        assert!((c[1].ratio().unwrap() - 0.0667 / 0.066).abs() < 1e-9);
        assert!(render(&c).contains("all 3 comparisons agree"));
    }

    #[test]
    fn a_factor_of_two_either_way_fails() {
        for k in [2.0, 0.5] {
            let mut f = figs();
            f.second[1].value *= k;
            assert_eq!(verdicts(&f), [true, false, true], "x{k}");
        }
        // Just past the band on each side fails; just inside passes.
        for (k, pass) in [(1.051, false), (0.949, false), (1.049, true), (0.951, true)] {
            let mut f = figs();
            f.second[1].value = 0.066 * k;
            assert_eq!(verdicts(&f)[1], pass, "x{k}");
        }
    }

    #[test]
    fn the_monte_carlo_tail_not_the_mean_is_compared() {
        // Same mean, twice the sigma: mean - 6 sigma95 moves by ~80 mV.
        let mut f = figs();
        f.second[0].stats = Some(stats(380.2, 22.0));
        assert_eq!(verdicts(&f)[0], false);
        // A second figure without statistics where the row needs them fails to measure.
        f.second[0].stats = None;
        let c = compare(&Table::parse(TABLE).unwrap(), &f);
        assert!(
            !c[0].pass && c[0].note.contains("FAILED TO MEASURE"),
            "{:?}",
            c[0]
        );
    }

    #[test]
    fn a_swapped_corner_or_a_missing_second_fails() {
        let mut f = figs();
        let (a, b) = (f.second[1].value, f.second[2].value);
        f.second[1].value = b;
        f.second[2].value = a;
        assert_eq!(verdicts(&f), [true, false, false]);
        let mut f = figs();
        f.second.remove(2);
        let c = compare(&Table::parse(TABLE).unwrap(), &f);
        assert!(
            !c[2].pass && c[2].note.contains("no second method"),
            "{}",
            render(&c)
        );
    }

    #[test]
    fn a_band_too_loose_for_a_factor_of_two_fails() {
        let mut f = figs();
        f.second[1].tolerance = Tolerance {
            rel: 0.26,
            abs: 0.0,
        };
        assert_eq!(verdicts(&f)[1], false);
        // An absolute floor over a quarter of the limit (1 nA) is refused too.
        f.second[1].tolerance = Tolerance {
            rel: 0.01,
            abs: 0.26,
        };
        let c = compare(&Table::parse(TABLE).unwrap(), &f);
        assert!(
            !c[1].pass && c[1].note.contains("factor of 2"),
            "{:?}",
            c[1]
        );
        f.second[1].tolerance = Tolerance {
            rel: 0.25,
            abs: 0.0,
        };
        assert_eq!(verdicts(&f)[1], true);
        // A floor wide against a figure near zero but narrow against the limit is kept.
        f.second[1].tolerance = Tolerance {
            rel: 0.01,
            abs: 0.2,
        };
        assert_eq!(verdicts(&f)[1], true);
    }
}
