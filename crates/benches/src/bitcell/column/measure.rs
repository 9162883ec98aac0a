//! The column bench's figures from its runs, and the second method beside
//! them (see the parent module).

use super::super::curves::{first_crossing, Curve};
use super::super::read_wrdata;
use super::{SENSE_AFTER_S, SWING_V, WLIN_RISE_S, WL_RAMP_S};

/// Everything the column bench measured at one point.
#[derive(Clone, Debug, Default)]
pub struct ColumnPoint {
    pub figures: Vec<(&'static str, f64)>,
    pub errors: Vec<(&'static str, String)>,
    /// time, bl[0], br[0], wl[0], dl[0], dlb[0].
    pub wave: Vec<Vec<f64>>,
}

/// When the charge drawn along the word line's rise, the integral of
/// `i_wl(wl(t))` from `from`, reaches `q` (linear within a step).
pub fn charge_time(t: &[f64], wl: &[f64], i_wl: &Curve, from: f64, q: f64) -> Option<f64> {
    let mut acc = 0.0;
    for k in (1..t.len()).filter(|&k| t[k - 1] >= from) {
        let dq = 0.5 * (i_wl.at(wl[k - 1]) + i_wl.at(wl[k])) * (t[k] - t[k - 1]);
        if dq > 0.0 && acc + dq >= q {
            return Some(t[k - 1] + (t[k] - t[k - 1]) * (q - acc) / dq);
        }
        acc += dq;
    }
    None
}

/// The column bench's figures at point `i`; whatever cannot be measured is
/// an error on its figure (the row's `bitline_diff_mv` when nothing is).
pub fn parse_point(run: &ngspice::Run, i: usize, vdd: f64) -> ColumnPoint {
    let mut out = ColumnPoint::default();
    if let Err(e) = measure(run, i, vdd, &mut out) {
        out.errors.push(("bitline_diff_mv", e));
    }
    out
}

fn measure(run: &ngspice::Run, i: usize, vdd: f64, out: &mut ColumnPoint) -> Result<(), String> {
    run.get(&format!("p{i}_column_done"))
        .map_err(|e| e.to_string())?;
    out.wave = read_wrdata(&run.dir.join(format!("p{i}_column.txt")))?;
    let fine = read_wrdata(&run.dir.join(format!("p{i}_fine.txt")))?;
    // br - bl over time, and the word line, of one run.
    let curves = |w: &[Vec<f64>]| -> Result<(Curve, Curve), String> {
        let (bl, br) = (
            Curve::new(w[0].clone(), w[1].clone())?,
            Curve::new(w[0].clone(), w[2].clone())?,
        );
        let diff = w[0].iter().map(|&x| br.at(x) - bl.at(x)).collect();
        Ok((
            Curve::new(w[0].clone(), diff)?,
            Curve::new(w[0].clone(), w[3].clone())?,
        ))
    };
    let (diff, wl) = curves(&out.wave)?;
    let (fine_diff, fine_wl) = curves(&fine)?;
    // The word line at the finer steps while they last.
    let (mut wl_t, mut wl_v) = (fine_wl.x.clone(), fine_wl.y.clone());
    let end = wl_t[wl_t.len() - 1];
    for (x, y) in wl.x.iter().zip(&wl.y).filter(|(x, _)| **x > end) {
        wl_t.push(*x);
        wl_v.push(*y);
    }
    let mid =
        first_crossing(&fine_wl, vdd / 2.0).ok_or("the word line wl[0] never crossed VDD/2")?;
    let t = out.wave[0].clone();
    let sense = mid + SENSE_AFTER_S;
    if sense > t[t.len() - 1] {
        return Err(format!(
            "the transient ends before the sense time {:.3} ns",
            sense * 1e9
        ));
    }
    let diff_mv = diff.at(sense) * 1e3;

    // Second method: C and I(V_wl) from the static transient.
    let c = run.get(&format!("p{i}_cbl")).map_err(|e| e.to_string())?;
    let st = read_wrdata(&run.dir.join(format!("p{i}_static.txt")))?;
    let ramp = (0..st[0].len()).filter(|&k| st[0][k] > WL_RAMP_S.0 && st[0][k] <= WL_RAMP_S.1);
    let i_wl = Curve::new(
        ramp.clone().map(|k| st[2][k]).collect(),
        ramp.map(|k| st[1][k]).collect(),
    )?;
    let i_full = i_wl.at(vdd);
    out.figures.push(("bitline_c_ff", c * 1e15));
    out.figures.push(("bitline_iread_ua", i_full * 1e6));
    out.figures
        .push(("bitline_t100_flat_ps", c * SWING_V / i_full * 1e12));
    let est = if st[3].iter().any(|&q| q > vdd / 2.0) {
        Err("the read cell (row 0) lost its q = 0 in the static transient".to_string())
    } else {
        charge_time(&wl_t, &wl_v, &i_wl, WLIN_RISE_S, c * SWING_V)
            .map(|x| (x - mid) * 1e12)
            .ok_or_else(|| "the cell never drew C x 0.1 V along the word line's rise".to_string())
    };
    if let Ok(e) = est {
        out.figures.push(("bitline_t100_est_ps", e));
    }

    let Some((cross, times)) = [&fine_diff, &diff]
        .into_iter()
        .find_map(|d| first_crossing(d, SWING_V).map(|x| (x, &d.x)))
    else {
        // Nothing to compare: a column that never develops 100 mV fails on its figure.
        out.figures.push(("bitline_diff_mv", diff_mv));
        out.errors.push((
            "bitline_t100_ps",
            "the differential never reached 100 mV".into(),
        ));
        return Ok(());
    };
    let t100 = cross - mid;
    // The steps actually taken over the event, not the requested one.
    let widest = times
        .windows(2)
        .filter(|w| w[1] > mid && w[0] < cross)
        .map(|w| w[1] - w[0])
        .fold(0.0, f64::max);
    if t100 <= 0.0 || widest > t100 / 10.0 {
        return Err(format!(
            "time to 100 mV {:.2} ps after the word-line midpoint, widest step {:.3} ps: the step must be t100/10 or finer",
            t100 * 1e12,
            widest * 1e12
        ));
    }
    let t100_ps = t100 * 1e12;
    out.figures.push(("bitline_t100_ps", t100_ps));
    out.figures.push(("bitline_diff_mv", diff_mv));
    // The charge estimate stands beside t100 in the second-method table.
    match est {
        Ok(e) => out.figures.push(("bitline_t100_ratio", t100_ps / e)),
        Err(e) => out.errors.push(("bitline_t100_est_ps", e)),
    }
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn charge_time_integrates_the_current_along_the_word_line() {
        // Word line 0 -> 1 V over 1..2 ns; the cell draws 1 uA per volt of word line.
        let t: Vec<f64> = (0..=400).map(|k| k as f64 * 1e-11).collect();
        let wl: Vec<f64> = t
            .iter()
            .map(|&x| ((x - 1e-9) / 1e-9).clamp(0.0, 1.0))
            .collect();
        let i_wl = Curve::new(vec![0.0, 0.5, 1.0], vec![0.0, 0.5e-6, 1e-6]).unwrap();
        // Charge 0.5 uA x 1 ns by the top of the ramp, then 1 uA: 1 fC at 2.5 ns.
        let at = charge_time(&t, &wl, &i_wl, 0.0, 1e-15).unwrap();
        assert!((at - 2.5e-9).abs() < 1e-12, "{at}");
        assert!(charge_time(&t, &wl, &i_wl, 0.0, 1e-14).is_none());
        // Charge before `from` does not count.
        assert!((charge_time(&t, &wl, &i_wl, 1.995e-9, 1e-15).unwrap() - 3e-9).abs() < 1e-12);
    }
}
