//! Figures from the decks' output: one corner point (static sweeps,
//! transients, leakage, the column) or one Monte Carlo point.

use super::curves::{butterfly_snm, first_crossing, ncurve, rotated_snm};
use super::hand::{self, AlphaFet, FitCurrents, HandCell, HandPair};
use super::{column, curve, decks, read_wrdata, second, Curve};
use spec::Second;
use tech::Corner;

/// Everything measured at one corner of a corner deck.
#[derive(Clone, Debug)]
pub struct PointResult {
    pub corner: Corner,
    pub hold: (Curve, Curve),
    pub read: (Curve, Curve),
    pub bounce: (Curve, Curve),
    /// The bounce butterfly with the word line on the clean supply.
    pub bounce_clean_wl: (Curve, Curve),
    pub ncurve_i: Curve,
    pub tran: Vec<Vec<f64>>,
    /// The column bench's waveforms: time, bl[0], br[0], wl[0], dl[0], dlb[0].
    pub column: Vec<Vec<f64>>,
    pub figures: Vec<(&'static str, f64)>,
    pub seconds: Vec<Second>,
    pub errors: Vec<(&'static str, String)>,
    pub hand: Option<HandPair>,
    pub ion_n_ua: f64,
    pub ion_p_ua: f64,
}

/// The ngspice runs of one section: static sweeps, transients, leakage, the column.
pub(super) struct Runs {
    pub(super) run: ngspice::Run,
    pub(super) trun: ngspice::Run,
    pub(super) lrun: ngspice::Run,
    pub(super) crun: ngspice::Run,
}

/// Hold SNM at which the cell is said to retain data: kT/q at 27 C, the thermal-noise floor.
pub const DRV_SNM_FLOOR_V: f64 = 0.025;

/// `full`: the deck swept data retention too (the full form does).
pub(super) fn parse_corner_point(runs: &Runs, i: usize, corner: Corner, full: bool) -> Result<PointResult, String> {
    let Runs { run, trun, lrun, crun } = runs;
    run.get(&format!("p{i}_done")).map_err(|e| e.to_string())?;
    trun.get(&format!("p{i}_tran_done")).map_err(|e| e.to_string())?;
    lrun.get(&format!("p{i}_leak_done")).map_err(|e| e.to_string())?;
    let col = column::parse_point(crun, i, corner.vdd);
    let dir = &run.dir;
    let vdd = corner.vdd;
    let hold = read_wrdata(&dir.join(format!("p{i}_hold.txt")))?;
    let read = read_wrdata(&dir.join(format!("p{i}_read.txt")))?;
    let tran = read_wrdata(&trun.dir.join(format!("p{i}_tran.txt")))?;
    let mut r = PointResult {
        corner,
        hold: (curve(&hold, 1)?, curve(&hold, 2)?),
        read: (curve(&read, 1)?, curve(&read, 2)?),
        bounce: (curve(&hold, 3)?, curve(&hold, 4)?),
        bounce_clean_wl: (curve(&hold, 6)?, curve(&hold, 7)?),
        // The forcing source's current leaves q; the current it pushes in is its negative.
        ncurve_i: Curve::new(hold[0].clone(), hold[5].iter().map(|i| -i).collect())?,
        tran,
        column: col.wave,
        figures: col.figures,
        seconds: vec![],
        errors: col.errors,
        hand: None,
        ion_n_ua: 0.0,
        ion_p_ua: 0.0,
    };
    let ok = |r: &mut PointResult, k: &'static str, v: Result<f64, String>| match v {
        Ok(v) => r.figures.push((k, v)),
        Err(e) => r.errors.push((k, e)),
    };
    let hold_snm = butterfly_snm(&r.hold.0, &r.hold.1).value();
    let read_snm = butterfly_snm(&r.read.0, &r.read.1).value();
    let bounce_snm = butterfly_snm(&r.bounce.0, &r.bounce.1).value();
    ok(&mut r, "hold_snm_mv", Ok(hold_snm * 1e3));
    ok(&mut r, "read_snm_mv", Ok(read_snm * 1e3));
    ok(&mut r, "bounce_read_snm_mv", Ok(bounce_snm * 1e3));
    let fall_of = |read: f64, bounce: f64| if read > 0.0 { Ok(100.0 * (read - bounce) / read) } else { Err("read SNM is zero".to_string()) };
    ok(&mut r, "bounce_fall_pct", fall_of(read_snm, bounce_snm));
    let clean_wl = butterfly_snm(&r.bounce_clean_wl.0, &r.bounce_clean_wl.1).value();
    ok(&mut r, "bounce_fall_clean_wl_pct", fall_of(read_snm, clean_wl));
    // Second method: the same butterflies reduced on rotated axes.
    let rot = |(a, b): &(Curve, Curve)| rotated_snm(a, b).map(|s| s.value());
    match (rot(&r.hold), rot(&r.read), rot(&r.bounce)) {
        (Ok(h), Ok(rd), Ok(b)) => {
            let method = "rotated-axes SNM of the same butterfly";
            r.seconds.push(second::second("hold_snm_mv", &corner, method, h * 1e3, second::SNM));
            if let Ok(f) = fall_of(rd, b) {
                r.seconds.push(second::second("bounce_fall_pct", &corner, method, f, second::FALL));
            }
        }
        (Err(e), _, _) | (_, Err(e), _) | (_, _, Err(e)) => r.errors.push(("hold_snm_mv", e)),
    }
    match ncurve(&r.ncurve_i) {
        Ok(n) => {
            ok(&mut r, "svnm_mv", Ok(n.svnm * 1e3));
            ok(&mut r, "sinm_ua", Ok(n.sinm * 1e6));
            ok(&mut r, "wtv_mv", Ok(n.wtv * 1e3));
            ok(&mut r, "wti_ua", Ok(n.wti * 1e6));
        }
        Err(e) => {
            for k in ["svnm_mv", "sinm_ua", "wtv_mv", "wti_ua"] {
                r.errors.push((k, e.clone()));
            }
        }
    }
    let get = |run: &ngspice::Run, k: String| run.get(&k).map_err(|e| e.to_string());
    let leak = (|| -> Result<f64, String> {
        let at = |tag: &str| -> Result<[f64; 2], String> { Ok([get(lrun, format!("p{i}_leak1{tag}"))?, get(run, format!("p{i}_leak0{tag}"))?]) };
        second::leakage(at("")?, at("_check")?)
    })();
    ok(&mut r, "leakage_na", leak);
    // The transient holds 1: it stands beside the operating point of the cell holding 1.
    match (get(lrun, format!("p{i}_leak1")), get(lrun, format!("p{i}_leak_tran1"))) {
        (Ok(op), Ok(tr)) => {
            ok(&mut r, "leakage_q1_na", Ok(op * 1e9));
            let method = "settled current of a transient released off its rails (cell holding 1)";
            r.seconds.push(Second { figure: "leakage_q1_na".into(), ..second::second("leakage_na", &corner, method, tr * 1e9, second::LEAKAGE) });
        }
        (Err(e), _) | (_, Err(e)) => r.errors.push(("leakage_na", e)),
    }
    match second::write_trip_dc(&dir.join(format!("p{i}_wdc.txt")), vdd) {
        Ok(v) => r.seconds.push(second::second("write_trip_mv", &corner, "DC sweep of the bitline", v * 1e3, second::WRITE_TRIP)),
        Err(e) => r.errors.push(("write_trip_mv", e)),
    }
    // The column's charge estimate stands beside its transient time to 100 mV.
    if let Some((_, est)) = r.figures.iter().find(|(k, _)| *k == "bitline_t100_est_ps") {
        let method = "charge estimate: the read current along the word line's rise draws C x 0.1 V";
        r.seconds.push(Second { figure: "bitline_t100_ps".into(), ..second::second("bitline_diff_mv", &corner, method, *est, second::BITLINE_T100) });
    }
    // Transient columns: time, blwt, q(write), q(bounce), vdd(bounce).
    let tran = r.tran.clone();
    let t = &tran[0];
    let col = |k: usize| Curve::new(t.clone(), tran[k].clone());
    let write = (|| -> Result<f64, String> {
        let q = col(2)?;
        let start = t.partition_point(|&x| x < decks::WRITE_RAMP_S.0);
        let tail = Curve::new(t[start..].to_vec(), q.y[start..].to_vec())?;
        let at = first_crossing(&tail, vdd / 2.0).ok_or("the cell never flipped while the bitline fell to 0")?;
        Ok(col(1)?.at(at) * 1e3)
    })();
    ok(&mut r, "write_trip_mv", write);
    let bt = (|| -> Result<(f64, f64), String> {
        let q = col(3)?;
        let peak = t
            .iter()
            .zip(&q.y)
            .filter(|(x, _)| **x >= decks::BOUNCE_AT_S && **x <= decks::BOUNCE_AT_S + 1.5e-9)
            .map(|(_, v)| *v)
            .fold(f64::NEG_INFINITY, f64::max);
        Ok((peak, q.y[q.y.len() - 1]))
    })();
    match bt {
        Ok((peak, end)) => {
            ok(&mut r, "bounce_peak_mv", Ok(peak * 1e3));
            let held = if end < vdd / 2.0 { Ok(1.0) } else { Err(format!("the cell flipped during the droop (q = {end:.3} V after)")) };
            ok(&mut r, "bounce_held", held);
        }
        Err(e) => r.errors.push(("bounce_peak_mv", e)),
    }
    // Data retention (full form only): hold SNM against supply, falling.
    if i == 0 && full {
        let drv = (|| -> Result<f64, String> {
            let mut prev: Option<(f64, f64)> = None;
            for (j, vd) in decks::DRV_SUPPLIES.iter().enumerate() {
                let d = read_wrdata(&dir.join(format!("p{i}_drv{j}.txt")))?;
                let s = butterfly_snm(&curve(&d, 1)?, &curve(&d, 2)?).value();
                if s < DRV_SNM_FLOOR_V {
                    return match prev {
                        None => Err(format!("hold SNM already below {DRV_SNM_FLOOR_V} V at {vd} V")),
                        Some((pv, ps)) => Ok((vd + (pv - vd) * (DRV_SNM_FLOOR_V - s) / (ps - s)) * 1e3),
                    };
                }
                prev = Some((*vd, s));
            }
            Err(format!("hold SNM still above {DRV_SNM_FLOOR_V} V at the lowest supply swept"))
        })();
        ok(&mut r, "drv_mv", drv);
    }
    // Alpha-power fits, sharp-VT and with subthreshold conduction, and their hand figures.
    let fit = |role: &str, sub: [f64; 2]| -> Result<(AlphaFet, AlphaFet, f64), String> {
        let g = |j: usize| run.get(&format!("p{i}_fit_{role}{j}")).map_err(|e| e.to_string());
        let m = FitCurrents { isat: [g(0)?, g(1)?, g(2)?], ilin: g(3)?, isub: [g(4)?, g(5)?] };
        let e = |e: String| format!("{role}: {e}");
        Ok((AlphaFet::fit_sharp(vdd, m.isat, m.ilin).map_err(e)?, AlphaFet::fit(vdd, corner.temp_c, sub, &m).map_err(e)?, m.isat[2]))
    };
    r.ion_n_ua = run.get(&format!("p{i}_fit_ax0")).map_err(|e| e.to_string())? * 1e6;
    r.ion_p_ua = run.get(&format!("p{i}_fit_pu0")).map_err(|e| e.to_string())? * 1e6;
    let (sub_n, sub_p) = (hand::FIT_SUB_GATES_N, hand::FIT_SUB_GATES_P);
    match (fit("pd", sub_n), fit("ax", sub_n), fit("pu", sub_p)) {
        (Ok(pd), Ok(ax), Ok(pu)) => {
            let sharp = HandCell { vdd, pull_down: pd.0, access: ax.0, pull_up: pu.0 };
            let sub = HandCell { vdd, pull_down: pd.1, access: ax.1, pull_up: pu.1 };
            let pair = HandPair::new(sharp, sub, [pd.2, ax.2, pu.2]);
            r.figures.extend(pair.figures_mv());
            r.hand = Some(pair);
        }
        (a, b, c) => {
            let e = [a.err(), b.err(), c.err()].into_iter().flatten().collect::<Vec<_>>().join("; ");
            r.errors.push(("hand_read_snm_mv", e));
        }
    }
    Ok(r)
}

/// Per-cell hold and read SNM (V) from a Monte Carlo deck, and the read SNM
/// of the same cells on rotated axes (the second method).
pub(super) fn parse_mc_point(run: &ngspice::Run, i: usize, n: usize) -> Result<[Vec<f64>; 3], String> {
    run.get(&format!("p{i}_done")).map_err(|e| e.to_string())?;
    let [mut hold, mut read, mut rotated] = [vec![], vec![], vec![]];
    for w in ["hold", "read"] {
        for c in 0..n.div_ceil(decks::MC_CHUNK) {
            let qb = read_wrdata(&run.dir.join(format!("p{i}_{w}_qb_{c}.txt")))?;
            let q = read_wrdata(&run.dir.join(format!("p{i}_{w}_q_{c}.txt")))?;
            for k in 1..qb.len() {
                let (right, left) = (curve(&qb, k)?, curve(&q, k)?);
                let snm = butterfly_snm(&right, &left).value();
                if w == "hold" {
                    hold.push(snm);
                } else {
                    read.push(snm);
                    rotated.push(rotated_snm(&right, &left)?.value());
                }
            }
        }
    }
    if hold.len() != n || read.len() != n {
        return Err(format!("Monte Carlo: {} hold and {} read cells, expected {n}", hold.len(), read.len()));
    }
    Ok([hold, read, rotated])
}

/// Monte Carlo samples at one corner.
#[derive(Clone, Debug)]
pub struct McResult {
    pub corner: Corner,
    pub seed: u64,
    pub hold_mv: Vec<f64>,
    pub read_mv: Vec<f64>,
    /// The same cells' read SNM on rotated axes.
    pub read_rotated_mv: Vec<f64>,
}

