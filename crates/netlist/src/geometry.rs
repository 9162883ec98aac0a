//! Source/drain diffusion geometry, computed the way the kit's xschem symbols
//! (`libs.tech/xschem/sky130_fd_pr/nfet_01v8.sym`) compute it from W and nf:
//!
//! ```text
//! ad = int((nf+1)/2) * W/nf * 0.29      pd = 2*int((nf+1)/2) * (W/nf + 0.29)
//! as = int((nf+2)/2) * W/nf * 0.29      ps = 2*int((nf+2)/2) * (W/nf + 0.29)
//! nrd = nrs = 0.29 / W
//! ```

use crate::circuit::Mos;

#[derive(Clone, Copy, Debug, PartialEq)]
pub struct DiffGeometry {
    pub ad: f64,
    pub as_: f64,
    pub pd: f64,
    pub ps: f64,
    pub nrd: f64,
    pub nrs: f64,
}

impl DiffGeometry {
    pub fn of(m: &Mos) -> DiffGeometry {
        let nf = m.nf as i64;
        let w = m.w.as_um();
        let wf = w / nf as f64;
        let ext = m.model.diff_ext().as_um();
        let drains = ((nf + 1) / 2) as f64;
        let sources = ((nf + 2) / 2) as f64;
        DiffGeometry {
            ad: drains * wf * ext,
            as_: sources * wf * ext,
            pd: 2.0 * drains * (wf + ext),
            ps: 2.0 * sources * (wf + ext),
            nrd: ext / w,
            nrs: ext / w,
        }
    }
}

/// A derived figure as SPICE text: at most six decimals, no trailing zeros.
pub fn fmt_num(v: f64) -> String {
    let s = format!("{v:.6}");
    let s = s.trim_end_matches('0').trim_end_matches('.');
    if s == "-0" { "0".into() } else { s.into() }
}
