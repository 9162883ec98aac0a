//! The bench report: section drive, the corner table with the hand
//! estimates beside it, the Monte Carlo statistics and the seed check.

use super::parse::{McResult, PointResult};
use super::CellSource;
use spec::{corner_key, Stats};
use tech::Process;

pub(super) fn report(
    src: &CellSource,
    points: &[PointResult],
    mc: &[McResult],
    seed_check: &Option<Result<String, String>>,
    errors: &[String],
) -> String {
    let mut s = String::new();
    let z = src.sizing_for_hand();
    s.push_str(&format!("bitcell benches on the {}\n", src.label()));
    s.push_str(&format!(
        "sizing (W/L um): pull-down {}/{}, access {}/{}, pull-up {}/{}; cell ratio {:.3}, pull-up ratio {:.3}\n\n",
        z.pull_down.w.to_um_string(),
        z.pull_down.l.to_um_string(),
        z.access.w.to_um_string(),
        z.access.l.to_um_string(),
        z.pull_up.w.to_um_string(),
        z.pull_up.l.to_um_string(),
        z.cell_ratio(),
        z.pull_up_ratio()
    ));
    // Sections ranked by measured drive at 27 C 1.8 V against tt.
    let at_tt = |p: &&PointResult| p.corner.temp_c == 27.0 && p.corner.vdd == 1.8;
    if let Some(tt) = points.iter().filter(at_tt).find(|p| p.corner.process == Process::Tt) {
        s.push_str("section drive at 27 C 1.8 V (access nfet and pull-up pfet Id,sat against tt):\n");
        for p in points.iter().filter(at_tt) {
            let (n, pp) = (p.ion_n_ua / tt.ion_n_ua, p.ion_p_ua / tt.ion_p_ua);
            let class = |r: f64| if r > 1.03 { "fast" } else if r < 0.97 { "slow" } else { "typical" };
            s.push_str(&format!(
                "  {:<3} nfet {:>7.2} uA ({:>5.3} x tt, {:<7})  pfet {:>7.2} uA ({:>5.3} x tt, {:<7})  => measured {}-n/{}-p\n",
                p.corner.process.name(),
                p.ion_n_ua,
                n,
                class(n),
                p.ion_p_ua,
                pp,
                class(pp),
                class(n),
                class(pp)
            ));
        }
        s.push('\n');
        s.push_str("hand fits at 27 C 1.8 V: VT sharp -> subthreshold (V), alpha sharp -> subthreshold, n, and the\n");
        s.push_str("subthreshold model's Id,sat at 0.5 VDD over the measured one (the point its fit leaves out):\n");
        for p in points.iter().filter(at_tt) {
            let Some(h) = &p.hand else { continue };
            s.push_str(&format!("  {:<3}", p.corner.process.name()));
            let (a, b) = (h.sharp.0, h.sub.0);
            for (r, (name, x, y)) in
                [("pd", a.pull_down, b.pull_down), ("ax", a.access, b.access), ("pu", a.pull_up, b.pull_up)].into_iter().enumerate()
            {
                s.push_str(&format!(
                    "  {name} {:.3}->{:.3} {:.2}->{:.2} n {:.2} x{:.2}",
                    x.vt, y.vt, x.alpha, y.alpha, y.n, h.mid_check[r]
                ));
            }
            s.push('\n');
        }
        s.push('\n');
    }
    let cols: [(&str, &str); 16] = [
        ("hold_snm_mv", "hold"),
        ("read_snm_mv", "read"),
        ("svnm_mv", "SVNM"),
        ("sinm_ua", "SINM uA"),
        ("wtv_mv", "WTV"),
        ("wti_ua", "WTI uA"),
        ("write_trip_mv", "wtrip"),
        ("leakage_na", "leak pA"),
        ("drv_mv", "DRV"),
        ("bitline_diff_mv", "dBL@2ns"),
        ("bitline_t100_ps", "t100 ps"),
        ("bitline_t100_est_ps", "est ps"),
        ("bitline_t100_ratio", "t/est"),
        ("bounce_read_snm_mv", "rd bnc"),
        ("bounce_fall_pct", "fall %"),
        ("bounce_fall_clean_wl_pct", "cleanWL%"),
    ];
    s.push_str(&format!("{:<16}", "corner (mV)"));
    for (_, h) in cols {
        s.push_str(&format!("{h:>9}"));
    }
    s.push_str("   hand sharp-VT: hold  read wtrip   subthreshold: hold  read wtrip\n");
    for p in points {
        s.push_str(&format!("{:<16}", corner_key(&p.corner)));
        for (k, _) in cols {
            match p.figures.iter().find(|(f, _)| *f == k) {
                Some((_, v)) if k == "leakage_na" => s.push_str(&format!("{:>9.3}", v * 1e3)),
                Some((_, v)) if k == "bitline_t100_ratio" => s.push_str(&format!("{v:>9.3}")),
                Some((_, v)) => s.push_str(&format!("{v:>9.1}")),
                None if k == "drv_mv" => s.push_str(&format!("{:>9}", "-")),
                None => s.push_str(&format!("{:>9}", "FAIL")),
            }
        }
        match &p.hand {
            Some(h) => {
                let (a, b) = (h.sharp.1, h.sub.1);
                s.push_str(&format!("   {:>19.0} {:>5.0} {:>5.0}", a.hold_snm * 1e3, a.read_snm * 1e3, a.write_trip * 1e3));
                s.push_str(&format!("   {:>18.0} {:>5.0} {:>5.0}\n", b.hold_snm * 1e3, b.read_snm * 1e3, b.write_trip * 1e3));
            }
            None => s.push_str("   hand estimate failed\n"),
        }
        for (k, e) in &p.errors {
            s.push_str(&format!("    {k}: {e}\n"));
        }
    }
    if !mc.is_empty() {
        s.push_str("\nMonte Carlo (per-device mismatch, *_mm sections), mV:\n");
        s.push_str(&format!("{:<16} {:>5} {:>6} {:>8} {:>7} {:>8} {:>11} {:>11}\n", "corner", "seed", "figure", "mean", "sigma", "min", "mean-3sigma", "mean-6sigma"));
        for m in mc {
            for (name, xs) in [("hold", &m.hold_mv), ("read", &m.read_mv)] {
                if let Ok(st) = Stats::of(xs) {
                    s.push_str(&format!(
                        "{:<16} {:>5} {:>6} {:>8.1} {:>7.2} {:>8.1} {:>11.1} {:>11.1}   (n = {})\n",
                        corner_key(&m.corner),
                        m.seed,
                        name,
                        st.mean,
                        st.sigma,
                        st.min,
                        st.mean_minus(3.0),
                        st.mean_minus(6.0),
                        st.n
                    ));
                }
            }
        }
    }
    match seed_check {
        Some(Ok(m)) => s.push_str(&format!("\nseed check: {m}\n")),
        Some(Err(e)) => s.push_str(&format!("\nseed check FAILED: {e}\n")),
        None => {}
    }
    for e in errors {
        s.push_str(&format!("\nFAILED: {e}\n"));
    }
    s
}

