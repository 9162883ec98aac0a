//! The compiler's latch-up rule, run on every block it lays out: every
//! diffusion must lie within the kit's tap distance of a tap of the right
//! type (sky130 LU.2: n-diff to a p-tap; LU.3: p-diff to an n-tap in the
//! n-well). R and C extraction cannot see a missing tap, so the compiler
//! checks it on the flattened drawing before any view is written.
//!
//! A diffusion is p-type where it lies in an n-well, n-type elsewhere; a tap
//! likewise. The distance is Euclidean from the farthest point of the
//! diffusion rectangle to the nearest tap rectangle, which is never shorter
//! than the square growth the kit's Magic deck uses: a pass here passes there.

use layout::{Rect, Shape};
use std::collections::HashMap;
use tech::layers::{DIFF, NWELL, TAP};
use tech::rules::{Rule, LATCHUP_NDIFF_PTAP, LATCHUP_PDIFF_NTAP};

/// Bins of a spatial hash, in nm: about the rule distance.
const BIN_NM: i64 = 15_000;

struct Grid {
    bins: HashMap<(i64, i64), Vec<Rect>>,
}

impl Grid {
    fn new(rects: impl Iterator<Item = Rect>) -> Grid {
        let mut bins: HashMap<(i64, i64), Vec<Rect>> = HashMap::new();
        for r in rects {
            for bx in r.x0.as_nm().div_euclid(BIN_NM)..=r.x1.as_nm().div_euclid(BIN_NM) {
                for by in r.y0.as_nm().div_euclid(BIN_NM)..=r.y1.as_nm().div_euclid(BIN_NM) {
                    bins.entry((bx, by)).or_default().push(r);
                }
            }
        }
        Grid { bins }
    }

    /// Rectangles in the bins within `reach` bins of the point.
    fn near(&self, x: i64, y: i64, reach: i64) -> impl Iterator<Item = &Rect> {
        let (bx, by) = (x.div_euclid(BIN_NM), y.div_euclid(BIN_NM));
        (bx - reach..=bx + reach)
            .flat_map(move |i| (by - reach..=by + reach).map(move |j| (i, j)))
            .filter_map(|k| self.bins.get(&k))
            .flatten()
    }

    fn contains(&self, x: i64, y: i64) -> bool {
        self.near(x, y, 0).any(|r| r.x0.as_nm() <= x && x <= r.x1.as_nm() && r.y0.as_nm() <= y && y <= r.y1.as_nm())
    }
}

/// Distance (nm) from a point to a rectangle.
fn point_rect(x: i64, y: i64, r: &Rect) -> f64 {
    let dx = (r.x0.as_nm() - x).max(0).max(x - r.x1.as_nm()) as f64;
    let dy = (r.y0.as_nm() - y).max(0).max(y - r.y1.as_nm()) as f64;
    dx.hypot(dy)
}

/// Farthest distance (nm) from any point of `d` to `tap`: reached at a corner.
fn reach(d: &Rect, tap: &Rect) -> f64 {
    let (x0, y0, x1, y1) = (d.x0.as_nm(), d.y0.as_nm(), d.x1.as_nm(), d.y1.as_nm());
    [(x0, y0), (x1, y0), (x0, y1), (x1, y1)].iter().map(|&(x, y)| point_rect(x, y, tap)).fold(0.0, f64::max)
}

/// What a passing check measured.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Summary {
    pub ndiffs: usize,
    pub pdiffs: usize,
    /// Worst diffusion-to-tap distance found, um.
    pub worst_um: f64,
}

/// Check every diffusion of a flattened block. The error names the rule,
/// its value and the first offending diffusions.
pub fn check(block: &str, shapes: &[Shape]) -> Result<Summary, String> {
    let on = |l: tech::layers::Layer| shapes.iter().filter(move |s| s.layer == l).map(|s| s.rect);
    let nwell = Grid::new(on(NWELL));
    let in_well = |r: &Rect| {
        let (x, y) = r.center();
        nwell.contains(x.as_nm(), y.as_nm())
    };
    let (ntaps, ptaps): (Vec<Rect>, Vec<Rect>) = on(TAP).partition(|t| in_well(t));
    let (ntaps, ptaps) = (Grid::new(ntaps.into_iter()), Grid::new(ptaps.into_iter()));
    let mut summary = Summary { ndiffs: 0, pdiffs: 0, worst_um: 0.0 };
    let mut bad: Vec<String> = vec![];
    let mut failed: Vec<&'static str> = vec![];
    for d in on(DIFF) {
        let p = in_well(&d);
        let (rule, taps, what, tap_what): (Rule, &Grid, _, _) =
            if p { (LATCHUP_PDIFF_NTAP, &ntaps, "p-diff", "n-tap") } else { (LATCHUP_NDIFF_PTAP, &ptaps, "n-diff", "p-tap") };
        if p {
            summary.pdiffs += 1
        } else {
            summary.ndiffs += 1
        }
        let (cx, cy) = d.center();
        let limit = rule.value.as_nm() as f64;
        let reach_bins = 1 + (d.width().as_nm().max(d.height().as_nm()) / BIN_NM);
        let best = taps.near(cx.as_nm(), cy.as_nm(), reach_bins).map(|t| reach(&d, t)).fold(f64::INFINITY, f64::min);
        if best <= limit {
            summary.worst_um = summary.worst_um.max(best / 1000.0);
            continue;
        }
        if !failed.contains(&rule.name) {
            failed.push(rule.name);
        }
        if bad.len() < 5 {
            let far = if best.is_finite() { format!("{:.2} um", best / 1000.0) } else { format!("more than {} um", rule.value.to_um_string()) };
            bad.push(format!(
                "{what} ({:.3}, {:.3})-({:.3}, {:.3}) um: nearest {tap_what} {far} away",
                d.x0.as_um(),
                d.y0.as_um(),
                d.x1.as_um(),
                d.y1.as_um()
            ));
        } else if bad.len() == 5 {
            bad.push("...".into());
        }
    }
    if bad.is_empty() {
        return Ok(summary);
    }
    Err(format!(
        "{block}: latch-up tap distance rule {} failed (sky130 LU.2: n-diff to p-tap, LU.3: p-diff to n-tap, each at most {} um):\n  {}",
        failed.join(" and "),
        LATCHUP_NDIFF_PTAP.value.to_um_string(),
        bad.join("\n  ")
    ))
}

#[cfg(test)]
mod tests {
    use super::*;
    use tech::layers::Purpose;

    fn sh(layer: tech::layers::Layer, x0: i64, y0: i64, x1: i64, y1: i64) -> Shape {
        Shape { layer, purpose: Purpose::Drawing, rect: Rect::nm(x0, y0, x1, y1) }
    }

    #[test]
    fn diffusion_beyond_the_rule_fails_by_name() {
        // n-diff 14.5 um right of a p-tap passes; at 15.5 um it fails LU.2.
        let tap = sh(TAP, 0, 0, 500, 500);
        let near = sh(DIFF, 14_000, 0, 15_000, 500);
        let far = sh(DIFF, 15_000, 0, 16_000, 500);
        let s = check("t", &[tap.clone(), near.clone()]).unwrap();
        assert_eq!((s.ndiffs, s.pdiffs), (1, 0));
        let e = check("t", &[tap.clone(), far]).unwrap_err();
        assert!(e.contains("LU.2") && !e.contains("rule LU.3"), "{e}");
        // The same diffusion in an n-well needs an n-tap: the p-tap does not count.
        let well = sh(NWELL, 13_000, -1000, 20_000, 2000);
        let e = check("t", &[tap, near.clone(), well.clone()]).unwrap_err();
        assert!(e.contains("rule LU.3"), "{e}");
        let ntap = sh(TAP, 18_000, 0, 18_500, 500);
        assert_eq!(check("t", &[ntap, near, well]).unwrap().pdiffs, 1);
    }
}
