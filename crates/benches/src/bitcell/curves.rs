//! Figures from swept curves: butterfly SNM (largest embedded square) and
//! the N-curve metrics. Pure functions of the numbers ngspice wrote.

/// y(x) sampled on increasing x.
#[derive(Clone, Debug, PartialEq)]
pub struct Curve {
    pub x: Vec<f64>,
    pub y: Vec<f64>,
}

impl Curve {
    pub fn new(x: Vec<f64>, y: Vec<f64>) -> Result<Curve, String> {
        if x.len() != y.len() || x.len() < 3 {
            return Err(format!("curve: {} x values and {} y values (need >= 3 each)", x.len(), y.len()));
        }
        if x.windows(2).any(|w| w[1] <= w[0]) {
            return Err("curve: x is not increasing".into());
        }
        Ok(Curve { x, y })
    }

    /// Linear interpolation, held flat beyond the ends.
    pub fn at(&self, x: f64) -> f64 {
        let n = self.x.len();
        if x <= self.x[0] {
            return self.y[0];
        }
        if x >= self.x[n - 1] {
            return self.y[n - 1];
        }
        let i = self.x.partition_point(|&v| v <= x) - 1;
        let t = (x - self.x[i]) / (self.x[i + 1] - self.x[i]);
        self.y[i] + t * (self.y[i + 1] - self.y[i])
    }
}

/// Both lobes of a butterfly; the cell's SNM is the smaller.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Snm {
    pub lobe_a: f64,
    pub lobe_b: f64,
}

impl Snm {
    pub fn value(&self) -> f64 {
        self.lobe_a.min(self.lobe_b)
    }
}

/// Largest square with its lower-left corner on `low` (y = low(x)) and its
/// upper-right corner on `high` (given as x = high(y)), over the lobe where
/// `high` lies right of `low`. 0 when the lobe has closed.
fn lobe(low: &Curve, high: &Curve) -> f64 {
    let y_end = high.x[high.x.len() - 1];
    let mut best: f64 = 0.0;
    for &x0 in &low.x {
        let y0 = low.at(x0);
        // g(s) falls with s for decreasing transfer curves: bisect its root.
        let g = |s: f64| high.at(y0 + s) - (x0 + s);
        if g(0.0) <= 0.0 {
            continue;
        }
        // The upper-right corner must stay inside the swept range: past its
        // end the curve is only held flat, which is no boundary of the lobe.
        let (mut lo, mut hi) = (0.0, y_end - y0);
        if hi <= 0.0 || g(hi) > 0.0 {
            continue;
        }
        for _ in 0..50 {
            let m = 0.5 * (lo + hi);
            if g(m) > 0.0 {
                lo = m
            } else {
                hi = m
            }
        }
        best = best.max(lo);
    }
    best
}

/// SNM from the two half-cell transfer curves: `right` is qb against the
/// forced q, `left` is q against the forced qb (same sweep values).
pub fn butterfly_snm(right: &Curve, left: &Curve) -> Snm {
    Snm { lobe_a: lobe(right, left), lobe_b: lobe(left, right) }
}

/// The same SNM found the classical second way (Seevinck, Rotated axes):
/// turn the butterfly by 45 degrees, so that a square's lower-left and
/// upper-right corners share the coordinate u = (x - y)/sqrt 2 and differ
/// only in v = (x + y)/sqrt 2 by the square's diagonal; each lobe's SNM is
/// the largest gap between the two turned curves, over sqrt 2. No square is
/// searched for. Errs when a curve is not single-valued in u (a transfer
/// curve that rises somewhere).
pub fn rotated_snm(right: &Curve, left: &Curve) -> Result<Snm, String> {
    let r2 = std::f64::consts::SQRT_2;
    // right: points (x, right(x)); left: points (left(t), t), reversed so u rises.
    let a: Vec<(f64, f64)> = right.x.iter().zip(&right.y).map(|(&x, &y)| ((x - y) / r2, (x + y) / r2)).collect();
    let b: Vec<(f64, f64)> = left.x.iter().zip(&left.y).rev().map(|(&t, &x)| ((x - t) / r2, (x + t) / r2)).collect();
    let turned = |p: Vec<(f64, f64)>, name: &str| {
        Curve::new(p.iter().map(|q| q.0).collect(), p.iter().map(|q| q.1).collect())
            .map_err(|e| format!("rotated SNM: the {name} curve is not single-valued after turning ({e})"))
    };
    let (a, b) = (turned(a, "right")?, turned(b, "left")?);
    let (lo, hi) = (a.x[0].max(b.x[0]), a.x[a.x.len() - 1].min(b.x[b.x.len() - 1]));
    let (mut up, mut down) = (0.0f64, 0.0f64);
    for &u in a.x.iter().chain(&b.x).filter(|&&u| u >= lo && u <= hi) {
        let d = b.at(u) - a.at(u);
        up = up.max(d);
        down = down.max(-d);
    }
    Ok(Snm { lobe_a: up / r2, lobe_b: down / r2 })
}

/// N-curve metrics from the current the forcing source pushes into q while
/// q is swept from 0 to VDD with the word line high.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct NCurve {
    /// Static voltage noise margin: from the stable 0 (A) to the trip point (B), V.
    pub svnm: f64,
    /// Static current noise margin: peak current between A and B, A.
    pub sinm: f64,
    /// Write trip voltage: from B to the stable 1 (C), V.
    pub wtv: f64,
    /// Write trip current: magnitude of the negative peak between B and C, A.
    pub wti: f64,
}

/// Zero crossings of y(x), interpolated.
fn zeros(c: &Curve) -> Vec<f64> {
    let mut z = vec![];
    for i in 0..c.x.len() - 1 {
        let (y0, y1) = (c.y[i], c.y[i + 1]);
        if y0 == 0.0 {
            z.push(c.x[i]);
        } else if y0 * y1 < 0.0 {
            z.push(c.x[i] + (c.x[i + 1] - c.x[i]) * y0 / (y0 - y1));
        }
    }
    if c.y[c.y.len() - 1] == 0.0 {
        z.push(c.x[c.x.len() - 1]);
    }
    z.dedup_by(|a, b| (*a - *b).abs() < 1e-9);
    z
}

pub fn ncurve(i_into_q: &Curve) -> Result<NCurve, String> {
    let z = zeros(i_into_q);
    if z.len() < 3 {
        return Err(format!("N-curve: {} zero crossings (want the stable 0, the trip point and the stable 1): {z:?}", z.len()));
    }
    // A: the stable 0 (first crossing); C: the stable 1 (last); B: the first
    // crossing after A where the current turns negative (the cell starts to
    // pull q up). Extra wiggles of a skewed corner lie between A and C.
    let (a, c) = (z[0], z[z.len() - 1]);
    let b = z[1..z.len() - 1]
        .iter()
        .cloned()
        .find(|&x| i_into_q.at(x + 1e-3) < 0.0)
        .ok_or_else(|| format!("N-curve: no falling crossing between the stable points: {z:?}"))?;
    let within = |lo: f64, hi: f64| {
        i_into_q.x.iter().zip(&i_into_q.y).filter(move |(x, _)| **x >= lo && **x <= hi).map(|(_, y)| *y)
    };
    let sinm = within(a, b).fold(f64::NEG_INFINITY, f64::max);
    let wti = -within(b, c).fold(f64::INFINITY, f64::min);
    Ok(NCurve { svnm: b - a, sinm, wtv: c - b, wti })
}

/// First x where y crosses `level` (interpolated), searching from the start.
pub fn first_crossing(c: &Curve, level: f64) -> Option<f64> {
    (0..c.x.len() - 1).find_map(|i| {
        let (y0, y1) = (c.y[i] - level, c.y[i + 1] - level);
        (y0 * y1 <= 0.0 && y0 != y1).then(|| c.x[i] + (c.x[i + 1] - c.x[i]) * y0 / (y0 - y1))
    })
}

#[cfg(test)]
mod tests {
    use super::*;

    fn grid(n: usize, hi: f64) -> Vec<f64> {
        (0..=n).map(|i| hi * i as f64 / n as f64).collect()
    }

    /// Ideal inverter switching at `vm` between 0 and `vdd`.
    fn step(vdd: f64, vm: f64) -> Curve {
        let x = grid(1800, vdd);
        let y = x.iter().map(|&v| if v < vm { vdd } else { 0.0 }).collect();
        Curve::new(x, y).unwrap()
    }

    #[test]
    fn ideal_inverters_give_half_the_supply() {
        // Two ideal inverters switching at VDD/2: each lobe holds a square of VDD/2.
        let c = step(1.8, 0.9);
        let s = butterfly_snm(&c, &c);
        assert!((s.lobe_a - 0.9).abs() < 2e-3 && (s.lobe_b - 0.9).abs() < 2e-3, "{s:?}");
    }

    #[test]
    fn skewed_inverter_gives_the_smaller_lobe() {
        // One inverter switches at 0.6 V, the other at 0.9 V: lobes 0.6 and 0.9, SNM 0.6.
        let s = butterfly_snm(&step(1.8, 0.6), &step(1.8, 0.9));
        assert!((s.value() - 0.6).abs() < 3e-3, "{s:?}");
        assert!((s.lobe_a.max(s.lobe_b) - 0.9).abs() < 3e-3, "{s:?}");
    }

    #[test]
    fn linear_read_curve_matches_geometry() {
        // Read-like curve: flat at 1.8 until 0.8 V, then a line to (1.8, 0.3).
        // By hand the square against its own mirror has side 0.4375 V.
        let x = grid(3600, 1.8);
        let y: Vec<f64> = x.iter().map(|&v| if v < 0.8 { 1.8 } else { 1.8 - 1.5 * (v - 0.8) }).collect();
        let c = Curve::new(x, y).unwrap();
        let s = butterfly_snm(&c, &c);
        // Lower-left corner (x0, 3 - 1.5 x0) on the line, upper-right on the
        // mirror x = f(y). Against its flat part (y <= 0.8): s = 1.8 - x0, valid
        // for x0 >= 1.6; against its slope: s = 0.5 x0 - 0.6. Both give 0.2 at
        // x0 = 1.6, the largest square. (A square leaving the swept range past
        // (0, 1.8) must not count: held-flat ends are no lobe boundary.)
        let expect = 0.2;
        assert!((s.value() - expect).abs() < 2e-3, "{s:?}");
    }

    #[test]
    fn rotated_axes_find_the_same_squares() {
        let skew = (step(1.8, 0.6), step(1.8, 0.9));
        let x = grid(3600, 1.8);
        let y: Vec<f64> = x.iter().map(|&v| if v < 0.8 { 1.8 } else { 1.8 - 1.5 * (v - 0.8) }).collect();
        let read = Curve::new(x, y).unwrap();
        for (r, l) in [(&skew.0, &skew.1), (&skew.1, &skew.0), (&read, &read)] {
            let (a, b) = (butterfly_snm(r, l), rotated_snm(r, l).unwrap());
            assert!((a.lobe_a - b.lobe_a).abs() < 2e-3 && (a.lobe_b - b.lobe_b).abs() < 2e-3, "{a:?} {b:?}");
        }
        // A curve that rises is refused, not measured.
        let x = grid(10, 1.8);
        let bump = Curve::new(x.clone(), x.iter().map(|&v| if v < 0.9 { v } else { 1.8 - v }).collect()).unwrap();
        assert!(rotated_snm(&bump, &skew.0).is_err());
    }

    #[test]
    fn closed_lobe_is_zero() {
        // Both curves the same straight line y = 1.8 - x: no bistability.
        let x = grid(180, 1.8);
        let y = x.iter().map(|v| 1.8 - v).collect();
        let c = Curve::new(x, y).unwrap();
        assert!(butterfly_snm(&c, &c).value() < 1e-6);
    }

    #[test]
    fn ncurve_metrics() {
        // i(v) = v (v - 0.6) (v - 1.8) * 1e-4: zeros at 0, 0.6, 1.8.
        let x = grid(1800, 1.8);
        let y = x.iter().map(|&v| v * (v - 0.6) * (v - 1.8) * 1e-4).collect();
        let n = ncurve(&Curve::new(x, y).unwrap()).unwrap();
        assert!((n.svnm - 0.6).abs() < 1e-6 && (n.wtv - 1.2).abs() < 1e-6, "{n:?}");
        assert!(n.sinm > 0.0 && n.wti > 0.0);
        // Peak of v(v-0.6)(v-1.8) on [0, 0.6]: f' = 0 at v = (4.8 - sqrt(10.08))/6.
        let v = (4.8 - 10.08f64.sqrt()) / 6.0;
        assert!((n.sinm - v * (v - 0.6) * (v - 1.8) * 1e-4).abs() < 1e-9, "{}", n.sinm);
        let mono = Curve::new(grid(10, 1.0), grid(10, 1.0).iter().map(|v| v - 0.5).collect()).unwrap();
        assert!(ncurve(&mono).is_err());
    }

    #[test]
    fn interpolation_and_crossing() {
        let c = Curve::new(vec![0.0, 1.0, 2.0], vec![0.0, 10.0, 0.0]).unwrap();
        assert_eq!(c.at(0.5), 5.0);
        assert_eq!(c.at(-1.0), 0.0);
        assert_eq!(first_crossing(&c, 5.0), Some(0.5));
        assert!(Curve::new(vec![0.0, 0.0, 1.0], vec![0.0; 3]).is_err());
    }
}
