//! The second method beside each row, and the leakage figure's own checks.
//!
//! - SNM (hold, read, and the bounce fall made of them): the rotated-axes
//!   reduction of the same butterfly ([`super::curves::rotated_snm`]).
//! - Write trip: a DC sweep of the bitline beside the transient ramp.
//! - Leakage: the settled current of a transient released off its rails,
//!   beside the operating point.
//!
//! The tolerances are set from the measured agreement at every corner of
//! `make bench` (docs/bitcell-milestone.md, "Second methods"), and each is
//! far inside the factor of 2 the table must catch.

use super::read_wrdata;
use spec::{corner_key, Second, Stats, Tolerance};
use std::path::Path;
use tech::Corner;

/// Both SNM reductions interpolate the same samples: nominal butterflies
/// agree to a fraction of a millivolt; the Monte Carlo tail (mean - 6
/// sigma95) of the extracted cell's asymmetric curves to 0.75 %. 2 % (or
/// 2 mV) still flags a broken reduction or a swapped supply.
pub const SNM: Tolerance = Tolerance {
    rel: 0.02,
    abs: 2.0,
};
/// The fall, in percentage points, from two SNMs each within the above.
pub const FALL: Tolerance = Tolerance {
    rel: 0.05,
    abs: 0.5,
};
/// The DC sweep's trip lies 2.8-6.3 % above the 40 ns ramp's at every
/// corner: the ramp falls 45 mV/ns, and once the high state is gone the cell
/// takes about half a nanosecond to carry q through VDD/2.
pub const WRITE_TRIP: Tolerance = Tolerance {
    rel: 0.08,
    abs: 5.0,
};
/// The transient's average against the operating point, nA; the absolute
/// floor (2 fA) covers the cold corners, where both sit near ngspice's
/// current resolution (measured quantum 0.44 fA).
pub const LEAKAGE: Tolerance = Tolerance {
    rel: 0.10,
    abs: 2e-6,
};
/// The bitline's transient time to 100 mV against the charge estimate (the
/// time the read current along the word line's rise draws C x 0.1 V):
/// 0.991-1.010 at the 16 points of `make spec`, 1.027 on the extracted cell
/// at tt; the band leaves room for those and fails a factor of 2, a wrong
/// side or a wrong corner (the read current moves 3x across the corners).
pub const BITLINE_T100: Tolerance = Tolerance {
    rel: 0.10,
    abs: 0.0,
};
/// Lowering gmin a decade must move the leakage figure by no more than
/// this (or 1 fA, a few of the solver's current quanta).
pub const GMIN_CHECK: Tolerance = Tolerance {
    rel: 0.03,
    abs: 1e-6,
};

pub fn second(
    beside: &str,
    corner: &Corner,
    method: &str,
    value: f64,
    tolerance: Tolerance,
) -> Second {
    Second {
        beside: beside.into(),
        figure: beside.into(),
        corner: corner_key(corner),
        method: method.into(),
        value,
        stats: None,
        tolerance,
    }
}

pub fn second_stats(
    beside: &str,
    corner: &Corner,
    method: &str,
    stats: Stats,
    tolerance: Tolerance,
) -> Second {
    Second {
        stats: Some(stats),
        value: stats.mean,
        ..second(beside, corner, method, stats.mean, tolerance)
    }
}

/// Leakage per cell (nA): the larger stored value, at the leakage gmin,
/// refused if it moves when gmin drops another decade.
pub fn leakage(at_gmin: [f64; 2], at_lower_gmin: [f64; 2]) -> Result<f64, String> {
    let (a, b) = (
        at_gmin[0].max(at_gmin[1]) * 1e9,
        at_lower_gmin[0].max(at_lower_gmin[1]) * 1e9,
    );
    if !(a > 0.0) {
        return Err(format!("leakage {a:e} nA is not a positive current"));
    }
    if !GMIN_CHECK.admits(a, b) {
        return Err(format!(
            "leakage moved from {a:.6e} to {b:.6e} nA when gmin fell from {:e} to {:e} S: the solver, not the devices, sets it",
            super::decks::LEAK_GMIN,
            super::decks::LEAK_GMIN_CHECK
        ));
    }
    Ok(a)
}

/// Bitline voltage (V) at which the DC sweep (bl from VDD down) flips q,
/// from the sweep's `wrdata` file: the first point, from the top, with q
/// below VDD/2, interpolated.
pub fn write_trip_dc(path: &Path, vdd: f64) -> Result<f64, String> {
    let cols = read_wrdata(path)?;
    let (bl, q) = (&cols[0], &cols[1]);
    match q.iter().position(|&v| v < vdd / 2.0) {
        None => Err("DC write sweep: the cell never flipped while the bitline fell to 0".into()),
        Some(0) => Err(
            "DC write sweep: q is not high with the bitline at VDD (the cell did not start at 1)"
                .into(),
        ),
        Some(k) => {
            let t = (q[k - 1] - vdd / 2.0) / (q[k - 1] - q[k]);
            Ok(bl[k - 1] + t * (bl[k] - bl[k - 1]))
        }
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn leakage_is_refused_when_gmin_sets_it() {
        assert!(
            (leakage([2.28e-13, 1.9e-13], [2.281e-13, 1.9e-13]).unwrap() - 2.28e-4).abs() < 1e-12
        );
        // 4 % move: refused; 2 %: kept. Below the 1 fA floor: kept.
        assert!(leakage([1e-12, 0.0], [1.04e-12, 0.0]).is_err());
        assert!(leakage([1e-12, 0.0], [1.02e-12, 0.0]).is_ok());
        assert!(leakage([14e-15, 0.0], [14.9e-15, 0.0]).is_ok());
        assert!(leakage([14e-15, 0.0], [15.1e-15, 0.0]).is_err());
        // The old default: 9.2 pA at 1 pS against 0.23 pA at the lower gmin.
        assert!(leakage([9.2e-12, 0.0], [0.23e-12, 0.0]).is_err());
        assert!(leakage([0.0, 0.0], [0.0, 0.0]).is_err());
    }

    #[test]
    fn write_trip_dc_reads_the_flip() {
        let dir = std::env::temp_dir().join(format!("attile-wdc-{}", std::process::id()));
        std::fs::create_dir_all(&dir).unwrap();
        let p = dir.join("w.txt");
        // bl from 1.8 down by 0.1 V; q flips between 0.7 and 0.6 V.
        let mut text = String::from(" v-sweep v(xwd.q)\n");
        for k in 0..=18 {
            let bl = 1.8 - 0.1 * k as f64;
            text.push_str(&format!("{bl:e} {:e}\n", if bl > 0.65 { 1.8 } else { 0.0 }));
        }
        std::fs::write(&p, &text).unwrap();
        let v = write_trip_dc(&p, 1.8).unwrap();
        assert!(v > 0.6 && v < 0.7, "{v}");
        std::fs::write(
            &p,
            text.replace("1.8e0\n", "0e0\n").replace(" 1.8e0", " 0e0"),
        )
        .unwrap();
        assert!(write_trip_dc(&p, 1.8).is_err());
        std::fs::remove_dir_all(&dir).ok();
    }
}
