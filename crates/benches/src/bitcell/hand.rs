//! Hand estimates from an alpha-power law (Sakurai-Newton) fitted to the
//! cell's own devices measured in the same corner deck:
//!   Id,sat = K (Vgs - VT)^alpha,  Vdsat = Vd0 ((Vgs - VT)/(VDD - VT))^(alpha/2),
//!   Id = Id,sat (2 - Vds/Vdsat) Vds/Vdsat below Vdsat.
//! VT and alpha come from Id,sat at three gate voltages, Vd0 from one
//! linear-region point. Body effect and channel-length modulation are left
//! out (stated in docs/bitcell-milestone.md). The half-cell transfer curves
//! are solved point by point from Kirchhoff's current law and reduced with
//! the same SNM code as the simulated curves.

use super::curves::{butterfly_snm, Curve};

/// Gate fractions of VDD at which Id,sat is measured (Vds = VDD), and the
/// linear-region drain voltage (Vgs = VDD).
pub const FIT_GATES: [f64; 3] = [1.0, 0.75, 0.5];
pub const FIT_VDS_LIN: f64 = 0.1;

#[derive(Clone, Copy, Debug, PartialEq)]
pub struct AlphaFet {
    pub vt: f64,
    pub alpha: f64,
    pub k: f64,
    pub vd0: f64,
    pub vdd: f64,
}

impl AlphaFet {
    /// From Id,sat at FIT_GATES x VDD and Id at (VDD, FIT_VDS_LIN); currents positive.
    pub fn fit(vdd: f64, isat: [f64; 3], ilin: f64) -> Result<AlphaFet, String> {
        if isat.iter().chain([&ilin]).any(|i| !(*i > 0.0)) || !(isat[0] > isat[1] && isat[1] > isat[2]) {
            return Err(format!("alpha-power fit: currents {isat:?}, {ilin} are not positive and rising with the gate"));
        }
        let v = FIT_GATES.map(|f| f * vdd);
        // Same alpha from both pairs: bisect VT on the difference.
        let alpha_of = |vt: f64, a: usize, b: usize| (isat[a] / isat[b]).ln() / ((v[a] - vt) / (v[b] - vt)).ln();
        let h = |vt: f64| alpha_of(vt, 0, 1) - alpha_of(vt, 1, 2);
        let (mut lo, mut hi) = (-0.5, v[2] - 1e-3);
        if h(lo) * h(hi) > 0.0 {
            return Err("alpha-power fit: no threshold voltage fits the three points".into());
        }
        for _ in 0..80 {
            let m = 0.5 * (lo + hi);
            if h(lo) * h(m) <= 0.0 {
                hi = m
            } else {
                lo = m
            }
        }
        let vt = 0.5 * (lo + hi);
        let alpha = alpha_of(vt, 0, 2);
        let k = isat[0] / (vdd - vt).powf(alpha);
        let r = (ilin / isat[0]).min(0.999_999);
        let vd0 = FIT_VDS_LIN / (1.0 - (1.0 - r).sqrt());
        Ok(AlphaFet { vt, alpha, k, vd0, vdd })
    }

    /// Drain current for Vgs, Vds >= 0 (source-referred magnitudes).
    pub fn id(&self, vgs: f64, vds: f64) -> f64 {
        if vgs <= self.vt || vds <= 0.0 {
            return 0.0;
        }
        let ov = vgs - self.vt;
        let isat = self.k * ov.powf(self.alpha);
        let vdsat = self.vd0 * (ov / (self.vdd - self.vt)).powf(self.alpha / 2.0);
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
                + if read { self.access.id(vdd - vout, vdd - vout) } else { 0.0 };
            up - self.pull_down.id(vin, vout)
        };
        // net falls as vout rises: bisect.
        let (mut lo, mut hi) = (0.0, vdd);
        for _ in 0..60 {
            let m = 0.5 * (lo + hi);
            if net(m) > 0.0 {
                lo = m
            } else {
                hi = m
            }
        }
        0.5 * (lo + hi)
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
        let (mut lo, mut hi) = (0.0, vdd);
        for _ in 0..60 {
            let m = 0.5 * (lo + hi);
            if self.half_cell(m, true) > m {
                lo = m
            } else {
                hi = m
            }
        }
        let vm = 0.5 * (lo + hi);
        let pull = |vbl: f64| self.access.id(vdd - vbl, vm - vbl) - self.pull_up.id(vdd, vdd - vm);
        // pull rises as the bitline falls.
        let (mut lo, mut hi) = (0.0, vm);
        if pull(lo) < 0.0 {
            return 0.0; // access cannot overpower the pull-up even with the bitline at 0
        }
        for _ in 0..60 {
            let m = 0.5 * (lo + hi);
            if pull(m) > 0.0 {
                lo = m
            } else {
                hi = m
            }
        }
        0.5 * (lo + hi)
    }

    pub fn figures(&self) -> HandFigures {
        HandFigures { hold_snm: self.snm(false), read_snm: self.snm(true), write_trip: self.write_trip() }
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn fit_recovers_its_own_parameters() {
        let truth = AlphaFet { vt: 0.45, alpha: 1.3, k: 2e-4, vd0: 0.6, vdd: 1.8 };
        let isat = FIT_GATES.map(|f| truth.id(f * 1.8, 1.8));
        let ilin = truth.id(1.8, FIT_VDS_LIN);
        let f = AlphaFet::fit(1.8, isat, ilin).unwrap();
        assert!((f.vt - 0.45).abs() < 1e-6 && (f.alpha - 1.3).abs() < 1e-6, "{f:?}");
        assert!((f.k - 2e-4).abs() < 1e-9 && (f.vd0 - 0.6).abs() < 1e-6, "{f:?}");
        assert!(AlphaFet::fit(1.8, [1e-4, 2e-4, 1e-5], 1e-5).is_err());
    }

    #[test]
    fn stronger_pull_down_raises_read_margin() {
        let n = AlphaFet { vt: 0.45, alpha: 1.3, k: 2e-4, vd0: 0.6, vdd: 1.8 };
        let p = AlphaFet { k: 0.3e-4, ..n };
        let cell = |pd: f64| HandCell { vdd: 1.8, pull_down: AlphaFet { k: n.k * pd, ..n }, access: n, pull_up: p };
        let (weak, strong) = (cell(1.0).figures(), cell(2.0).figures());
        assert!(strong.read_snm > weak.read_snm && weak.read_snm > 0.0, "{weak:?} {strong:?}");
        assert!(strong.hold_snm > strong.read_snm);
        assert!(strong.write_trip > 0.0 && strong.write_trip < 0.9);
    }
}
