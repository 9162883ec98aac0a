//! Hand estimates from an alpha-power law (Sakurai-Newton) fitted to the
//! cell's own devices measured in the same corner deck:
//!   Id,sat = K ov^alpha,  Vdsat = Vd0 (ov/ov(VDD))^(alpha/2),
//!   Id = Id,sat (2 - Vds/Vdsat) Vds/Vdsat below Vdsat,
//! where the overdrive `ov` is either sharp, max(Vgs - VT, 0), or carries
//! subthreshold conduction by an EKV-style interpolation
//!   ov = s ln(1 + exp((Vgs - VT)/s)),  s = alpha n kT/q,
//! which is Vgs - VT well above VT and makes Id fall one decade per
//! n kT/q ln 10 well below it (s = 2 n kT/q is EKV's own form for alpha = 2).
//! The sharp model takes VT, alpha, K from Id,sat at three gate voltages;
//! the subthreshold one takes n, VT, alpha, K from two of them and two
//! weak-inversion points (`AlphaFet::fit`); both take Vd0 from one
//! linear-region point. Body effect and channel-length modulation are left
//! out (docs/bitcell-milestone.md). The half-cell transfer curves are solved
//! point by point from Kirchhoff's current law and reduced with the same SNM
//! code as the simulated curves.

use super::curves::{butterfly_snm, Curve};

/// Gate fractions of VDD at which Id,sat is measured (Vds = VDD), and the
/// linear-region drain voltage (Vgs = VDD).
pub const FIT_GATES: [f64; 3] = [1.0, 0.75, 0.5];
pub const FIT_VDS_LIN: f64 = 0.1;
/// Weak-inversion gate fractions of VDD (Vds = VDD; the pfet's gate is
/// referred to VDD), chosen from gate sweeps of each role at every section,
/// -40/27/85 C and 1.62/1.8/1.98 V: each lies below its corner's sharp-fit
/// VT (the nfets' by 0.2 V, the pfet's by 42 mV at least) and carries at
/// least 2e-16 A. The nfets' curve is one exponential there. The pfet's has
/// two slopes (n near 1.4 far below VT, 2.2-2.8 in the last 0.4 V below it
/// at tt, ff, fs); its points sit on the one next to VT.
pub const FIT_SUB_GATES_N: [f64; 2] = [0.12, 0.22];
pub const FIT_SUB_GATES_P: [f64; 2] = [0.30, 0.36];

/// kT/q (V) at `temp_c`.
pub fn thermal_voltage(temp_c: f64) -> f64 {
    8.617_333e-5 * (temp_c + 273.15)
}

#[derive(Clone, Copy, Debug, PartialEq)]
pub struct AlphaFet {
    pub vt: f64,
    pub alpha: f64,
    pub k: f64,
    pub vd0: f64,
    pub vdd: f64,
    /// Subthreshold slope factor; 0 gives the sharp-VT model.
    pub n: f64,
    /// kT/q (V).
    pub phi_t: f64,
}

/// Currents measured at the fit's bias points (magnitudes, A).
#[derive(Clone, Copy, Debug)]
pub struct FitCurrents {
    pub isat: [f64; 3],
    pub ilin: f64,
    pub isub: [f64; 2],
}

fn bisect(mut lo: f64, mut hi: f64, f: impl Fn(f64) -> f64) -> Option<f64> {
    let mut f_lo = f(lo);
    if f_lo * f(hi) > 0.0 {
        return None;
    }
    for _ in 0..80 {
        let (m, f_m) = (0.5 * (lo + hi), f(0.5 * (lo + hi)));
        if f_lo * f_m <= 0.0 {
            hi = m
        } else {
            (lo, f_lo) = (m, f_m)
        }
    }
    Some(0.5 * (lo + hi))
}

/// Vdsat at Vgs = VDD from Id,sat and Id at Vds = FIT_VDS_LIN (both at Vgs = VDD).
fn vd0_of(isat: f64, ilin: f64) -> f64 {
    let r = (ilin / isat).min(0.999_999);
    FIT_VDS_LIN / (1.0 - (1.0 - r).sqrt())
}

/// Overdrive with interpolation width `s` (V); s = 0 is sharp.
fn soft_overdrive(x: f64, s: f64) -> f64 {
    if s <= 0.0 {
        x.max(0.0)
    } else {
        x.max(0.0) + s * (-x.abs() / s).exp().ln_1p()
    }
}

impl AlphaFet {
    /// Sharp-VT model from Id,sat at FIT_GATES x VDD and Id at (VDD, FIT_VDS_LIN).
    pub fn fit_sharp(vdd: f64, isat: [f64; 3], ilin: f64) -> Result<AlphaFet, String> {
        if isat.iter().chain([&ilin]).any(|i| !(*i > 0.0))
            || !(isat[0] > isat[1] && isat[1] > isat[2])
        {
            return Err(format!("alpha-power fit: currents {isat:?}, {ilin} are not positive and rising with the gate"));
        }
        let v = FIT_GATES.map(|f| f * vdd);
        // Same alpha from both pairs: bisect VT on the difference.
        let alpha_of = |vt: f64, a: usize, b: usize| {
            (isat[a] / isat[b]).ln() / ((v[a] - vt) / (v[b] - vt)).ln()
        };
        let vt = bisect(-0.5, v[2] - 1e-3, |vt| {
            alpha_of(vt, 0, 1) - alpha_of(vt, 1, 2)
        })
        .ok_or("alpha-power fit: no threshold voltage fits the three points")?;
        let alpha = alpha_of(vt, 0, 2);
        let k = isat[0] / (vdd - vt).powf(alpha);
        Ok(AlphaFet {
            vt,
            alpha,
            k,
            vd0: vd0_of(isat[0], ilin),
            vdd,
            n: 0.0,
            phi_t: 0.0,
        })
    }

    /// Model with subthreshold conduction at `temp_c`. It passes exactly
    /// through Id at VDD and 0.75 VDD and through both weak-inversion currents
    /// at `sub_gates` x VDD: n from their ratio, VT where the model meets the
    /// upper one, alpha and K from the two strong-inversion points, repeated
    /// until all settle. The 0.5 VDD point is left out: with it, no VT fits
    /// most corners once the interpolation is in (the pfet's curve keeps its
    /// weak-inversion slope up to about 0.5 VDD), so it serves as a check.
    pub fn fit(
        vdd: f64,
        temp_c: f64,
        sub_gates: [f64; 2],
        m: &FitCurrents,
    ) -> Result<AlphaFet, String> {
        let [i0, i1] = m.isub;
        if !(i0 > 0.0 && i1 > i0 && m.isat[2] > i1) {
            return Err(format!(
                "subthreshold fit: currents {:?} are not positive and rising below {:e}",
                m.isub, m.isat[2]
            ));
        }
        let phi_t = thermal_voltage(temp_c);
        let (g, v) = (sub_gates.map(|f| f * vdd), [vdd, FIT_GATES[1] * vdd]);
        let mut f = AlphaFet {
            n: (g[1] - g[0]) / (phi_t * (i1 / i0).ln()),
            phi_t,
            ..Self::fit_sharp(vdd, m.isat, m.ilin)?
        };
        for _ in 0..200 {
            let n = f.n;
            // Given VT, alpha from the two strong-inversion points (the width
            // s = alpha n kT/q moves with it), then K.
            let at_vt = |vt: f64| {
                let ov = |x: f64, a: f64| soft_overdrive(x - vt, a * n * phi_t);
                let alpha = bisect(0.2, 5.0, |a| {
                    a * (ov(v[0], a) / ov(v[1], a)).ln() - (m.isat[0] / m.isat[1]).ln()
                })?;
                Some(AlphaFet {
                    vt,
                    alpha,
                    k: m.isat[0] / ov(v[0], alpha).powf(alpha),
                    ..f
                })
            };
            let upper = |vt: f64| at_vt(vt).map_or(f64::NAN, |x| (x.id(g[1], vdd) / i1).ln());
            // The lowest root: close to 0.75 VDD alpha collapses and the model rises again.
            let step = (v[1] - 0.05 + 0.5) / 200.0;
            let x = (0..200)
                .map(|i| -0.5 + step * i as f64)
                .find(|&x| upper(x) * upper(x + step) <= 0.0)
                .and_then(|x| at_vt(bisect(x, x + step, upper)?))
                .ok_or("subthreshold fit: no threshold voltage meets the weak-inversion current")?;
            let slope = |n: f64| {
                let y = AlphaFet { n, ..x };
                x.alpha * (y.overdrive(g[1]) / y.overdrive(g[0])).ln() - (i1 / i0).ln()
            };
            let n = bisect(0.3, 20.0, slope)
                .ok_or("subthreshold fit: no slope factor in 0.3-20 fits the two points")?;
            let next = AlphaFet { n, ..x };
            if (next.vt - f.vt).abs() < 1e-9
                && (next.alpha - f.alpha).abs() < 1e-9
                && (next.n - f.n).abs() < 1e-9
            {
                return Ok(next);
            }
            f = next;
        }
        Err("subthreshold fit: VT, alpha and n do not settle".into())
    }

    /// Effective overdrive Vgs - VT (see the module comment).
    pub fn overdrive(&self, vgs: f64) -> f64 {
        soft_overdrive(vgs - self.vt, self.alpha * self.n * self.phi_t)
    }

    /// Drain current for Vgs, Vds >= 0 (source-referred magnitudes).
    pub fn id(&self, vgs: f64, vds: f64) -> f64 {
        let ov = self.overdrive(vgs);
        if ov <= 0.0 || vds <= 0.0 {
            return 0.0;
        }
        let isat = self.k * ov.powf(self.alpha);
        let vdsat = self.vd0 * (ov / self.overdrive(self.vdd)).powf(self.alpha / 2.0);
        if vds >= vdsat {
            isat
        } else {
            let x = vds / vdsat;
            isat * (2.0 - x) * x
        }
    }
}

/// The three device roles fitted at one corner.
#[derive(Clone, Copy, Debug)]
pub struct HandCell {
    pub vdd: f64,
    pub pull_down: AlphaFet,
    pub access: AlphaFet,
    pub pull_up: AlphaFet,
}

#[derive(Clone, Copy, Debug)]
pub struct HandFigures {
    pub hold_snm: f64,
    pub read_snm: f64,
    pub write_trip: f64,
}

impl HandCell {
    /// Output of a half cell for input `vin`; in read, the access device ties
    /// the output to a bitline at VDD with its gate at VDD.
    pub fn half_cell(&self, vin: f64, read: bool) -> f64 {
        let vdd = self.vdd;
        let net = |vout: f64| {
            let up = self.pull_up.id(vdd - vin, vdd - vout)
                + if read {
                    self.access.id(vdd - vout, vdd - vout)
                } else {
                    0.0
                };
            up - self.pull_down.id(vin, vout)
        };
        // net falls from >= 0 at 0 to <= 0 at VDD.
        bisect(0.0, vdd, net).unwrap_or(0.0)
    }

    fn snm(&self, read: bool) -> f64 {
        let x: Vec<f64> = (0..=360).map(|i| self.vdd * i as f64 / 360.0).collect();
        let y = x.iter().map(|&v| self.half_cell(v, read)).collect();
        let c = Curve::new(x, y).expect("grid is increasing");
        butterfly_snm(&c, &c).value()
    }

    /// Bitline voltage at which q (held at 1 by the pull-up) is pulled down to
    /// the trip point of the other half cell.
    pub fn write_trip(&self) -> f64 {
        let vdd = self.vdd;
        // Trip point of the qb half cell (read-loaded): where out = in.
        let vm = bisect(0.0, vdd, |v| self.half_cell(v, true) - v).unwrap_or(0.0);
        let pull = |vbl: f64| self.access.id(vdd - vbl, vm - vbl) - self.pull_up.id(vdd, vdd - vm);
        // pull rises as the bitline falls; none: the access cannot overpower
        // the pull-up even with the bitline at 0.
        bisect(0.0, vm, pull).unwrap_or(0.0)
    }

    pub fn figures(&self) -> HandFigures {
        HandFigures {
            hold_snm: self.snm(false),
            read_snm: self.snm(true),
            write_trip: self.write_trip(),
        }
    }
}

/// The sharp-VT and the subthreshold model of one corner's cell, with their
/// figures, and the subthreshold model's Id,sat at 0.5 VDD over the measured
/// one (pull-down, access, pull-up): the point its fit leaves out.
#[derive(Clone, Copy, Debug)]
pub struct HandPair {
    pub sharp: (HandCell, HandFigures),
    pub sub: (HandCell, HandFigures),
    pub mid_check: [f64; 3],
}

impl HandPair {
    /// `isat_mid`: measured Id,sat at 0.5 VDD of pull-down, access, pull-up.
    pub fn new(sharp: HandCell, sub: HandCell, isat_mid: [f64; 3]) -> HandPair {
        let v = FIT_GATES[2] * sub.vdd;
        let fets = [sub.pull_down, sub.access, sub.pull_up];
        let mid_check = [0, 1, 2].map(|r| fets[r].id(v, sub.vdd) / isat_mid[r]);
        HandPair {
            sharp: (sharp, sharp.figures()),
            sub: (sub, sub.figures()),
            mid_check,
        }
    }

    /// Figures in mV: hand_* from the subthreshold model, hand_sharp_* from the sharp one.
    pub fn figures_mv(&self) -> [(&'static str, f64); 6] {
        let (s, h) = (self.sharp.1, self.sub.1);
        [
            ("hand_hold_snm_mv", h.hold_snm * 1e3),
            ("hand_read_snm_mv", h.read_snm * 1e3),
            ("hand_write_trip_mv", h.write_trip * 1e3),
            ("hand_sharp_hold_snm_mv", s.hold_snm * 1e3),
            ("hand_sharp_read_snm_mv", s.read_snm * 1e3),
            ("hand_sharp_write_trip_mv", s.write_trip * 1e3),
        ]
    }
}

#[cfg(test)]
mod tests;
