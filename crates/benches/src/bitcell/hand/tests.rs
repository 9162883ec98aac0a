//! Tests of the hand model: its fits recover known parameters and its
//! subthreshold term behaves as the physics says.

use super::*;

fn fet(vt: f64, alpha: f64, k: f64, vd0: f64) -> AlphaFet {
    AlphaFet {
        vt,
        alpha,
        k,
        vd0,
        vdd: 1.8,
        n: 0.0,
        phi_t: 0.0,
    }
}

/// `f` with slope factor `n` at `t` C (n = 0: sharp).
fn at(f: AlphaFet, n: f64, t: f64) -> AlphaFet {
    AlphaFet {
        n,
        phi_t: thermal_voltage(t),
        ..f
    }
}

fn cell(pull_down: AlphaFet, access: AlphaFet, pull_up: AlphaFet) -> HandCell {
    HandCell {
        vdd: pull_down.vdd,
        pull_down,
        access,
        pull_up,
    }
}

fn currents(f: &AlphaFet, sub: [f64; 2]) -> FitCurrents {
    let v = f.vdd;
    let isat = FIT_GATES.map(|g| f.id(g * v, v));
    FitCurrents {
        isat,
        ilin: f.id(v, FIT_VDS_LIN),
        isub: sub.map(|g| f.id(g * v, v)),
    }
}

fn close(a: &AlphaFet, b: &AlphaFet) -> bool {
    let rel = |x: f64, y: f64| ((x - y) / y).abs() < 1e-6;
    let (dvt, dn) = ((a.vt - b.vt).abs(), (a.n - b.n).abs());
    dvt < 1e-6 && dn < 1e-6 && rel(a.alpha, b.alpha) && rel(a.k, b.k) && rel(a.vd0, b.vd0)
}

#[test]
fn sharp_fit_recovers_its_own_parameters() {
    let truth = fet(0.75, 1.1, 3e-4, 0.5);
    let m = currents(&truth, FIT_SUB_GATES_N);
    let f = AlphaFet::fit_sharp(1.8, m.isat, m.ilin).unwrap();
    assert!(close(&f, &truth), "{f:?}");
    assert!(AlphaFet::fit_sharp(1.8, [1e-4, 2e-4, 1e-5], 1e-5).is_err());
}

#[test]
fn subthreshold_fit_recovers_a_known_slope_factor() {
    let nfet = at(fet(0.75, 1.1, 3e-4, 0.5), 1.45, 27.0);
    let pfet = at(fet(0.7, 1.8, 4e-5, 0.5), 2.6, -40.0);
    for (truth, gates, t) in [
        (nfet, FIT_SUB_GATES_N, 27.0),
        (pfet, FIT_SUB_GATES_P, -40.0),
    ] {
        let f = AlphaFet::fit(1.8, t, gates, &currents(&truth, gates)).unwrap();
        assert!(close(&f, &truth), "{f:?} against {truth:?}");
    }
    let mut m = currents(&nfet, FIT_SUB_GATES_N);
    m.isub.reverse();
    assert!(AlphaFet::fit(1.8, 27.0, FIT_SUB_GATES_N, &m).is_err());
}

#[test]
fn one_decade_per_n_kt_over_q_ln10_below_vt() {
    for (n, t) in [(1.4, 27.0), (2.5, -40.0), (1.6, 85.0)] {
        let f = at(fet(0.75, 1.1, 3e-4, 0.5), n, t);
        let (v, decade) = (f.vt - 0.3, n * thermal_voltage(t) * 10f64.ln());
        let r = f.id(v, 1.8) / f.id(v - decade, 1.8);
        assert!((r - 10.0).abs() < 0.05, "n {n} at {t} C: {r}");
    }
}

/// The model before subthreshold conduction, written out as it was.
fn old_id(f: &AlphaFet, vgs: f64, vds: f64) -> f64 {
    if vgs <= f.vt || vds <= 0.0 {
        return 0.0;
    }
    let ov = vgs - f.vt;
    let vdsat = f.vd0 * (ov / (f.vdd - f.vt)).powf(f.alpha / 2.0);
    let x = (vds / vdsat).min(1.0);
    f.k * ov.powf(f.alpha) * (2.0 - x) * x
}

#[test]
fn sharp_limit_reproduces_the_old_model() {
    let (n, p) = (fet(0.75, 1.1, 3e-4, 0.5), fet(0.8, 1.9, 3e-5, 0.9));
    let pd = AlphaFet { k: 2.0 * n.k, ..n };
    let of = |s: f64| cell(at(pd, s, 27.0), at(n, s, 27.0), at(p, s, 27.0));
    let (sharp, small) = (of(0.0), of(0.002));
    for f in [sharp.pull_down, sharp.access, sharp.pull_up] {
        for (vgs, vds) in [(0.5, 1.8), (0.9, 0.05), (1.2, 0.3), (1.8, 1.8), (1.8, 0.1)] {
            assert_eq!(
                f.id(vgs, vds),
                old_id(&f, vgs, vds),
                "{f:?} at {vgs}, {vds}"
            );
        }
    }
    let (a, b) = (sharp.figures(), small.figures());
    let pairs = [
        (a.hold_snm, b.hold_snm),
        (a.read_snm, b.read_snm),
        (a.write_trip, b.write_trip),
    ];
    assert!(
        pairs.iter().all(|(x, y)| (x - y).abs() < 1e-4),
        "{a:?} against {b:?}"
    );
}

/// Property: over cells drawn across the corners' ranges, subthreshold
/// conduction always lowers the read SNM of the otherwise same cell.
#[test]
fn subthreshold_conduction_lowers_read_snm() {
    let mut seed = 0x2545_f491_4f6c_dd1du64;
    let mut draw = |lo: f64, hi: f64| {
        seed ^= seed << 13;
        seed ^= seed >> 7;
        seed ^= seed << 17;
        lo + (hi - lo) * (seed >> 11) as f64 / (1u64 << 53) as f64
    };
    for _ in 0..40 {
        let (vdd, t) = (draw(1.62, 1.98), draw(-40.0, 85.0));
        let mut dev = |k: f64| {
            let f = fet(draw(0.6, 0.9), draw(0.9, 1.8), k, draw(0.3, 1.0));
            at(AlphaFet { vdd, ..f }, draw(1.3, 2.8), t)
        };
        let (ax, pu, pd) = (dev(1.5e-4), dev(2e-5), dev(0.0));
        let pd = AlphaFet {
            k: ax.k * draw(1.5, 2.5),
            ..pd
        };
        let sharp = |f: AlphaFet| AlphaFet { n: 0.0, ..f };
        let with = cell(pd, ax, pu).figures();
        let without = cell(sharp(pd), sharp(ax), sharp(pu)).figures();
        let ok = with.read_snm < without.read_snm && with.read_snm > 0.0;
        assert!(
            ok,
            "{:?}: {with:?} against sharp {without:?}",
            cell(pd, ax, pu)
        );
    }
}

#[test]
fn stronger_pull_down_raises_read_margin() {
    let n = fet(0.45, 1.3, 2e-4, 0.6);
    let p = AlphaFet { k: 0.3e-4, ..n };
    let of = |pd: f64| cell(AlphaFet { k: n.k * pd, ..n }, n, p).figures();
    let (weak, strong) = (of(1.0), of(2.0));
    assert!(
        strong.read_snm > weak.read_snm && weak.read_snm > 0.0,
        "{weak:?} {strong:?}"
    );
    assert!(strong.hold_snm > strong.read_snm);
    assert!(strong.write_trip > 0.0 && strong.write_trip < 0.9);
}
