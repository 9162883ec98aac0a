//! Word-line driver layout, one bitcell row tall, placed left of each row
//! (mirrored with it) and abutting the row's first tap column.
//!
//! ```text
//!  y=H  ===== vdd met1 rail (straddles the edge, as the bitcell's) =====
//!       vdd | a | ab |   | vdd | ab | wl | ab | vdd |     (pmos, n-well)
//!       gap:   a contact (met1 pin a), ab li to the bar joining the output gates
//!       vss | a | ab |   | vss | ab | wl | ab | vss |     (nmos)
//!       ----- wl met1 rail from the output to the right edge
//!  y=0  ===== vss met1 rail =====
//! ```
//! The n-well reaches lower than the bitcell's so the output pmos fits; at
//! the right edge it keeps difftap.11 from the tap column's p-tap, which
//! (with its n-tap) also taps this cell, as it taps the bitcells.

use super::{WlDriver, PINS};
use crate::bitcell::layout::RowFrame;
use crate::draw::{self as d, v};
use crate::Cell as _;
use layout::{Cell, Library, Rect};
use tech::layers::{DIFF, LI, MET1, NSDM, NWELL, POLY, PSDM, PWELL};
use tech::rules as r;

impl WlDriver {
    pub fn layout(&self, frame: &RowFrame) -> Result<Library, String> {
        let mut lib = Library::default();
        lib.add(draw(self, frame, true)?);
        Ok(lib)
    }
}

/// With `body_pins` the n-well and substrate are named `vdd` and `vss`, as
/// the lone cell needs for LVS; in a block the tap column beside it straps them.
pub fn draw(wd: &WlDriver, f: &RowFrame, body_pins: bool) -> Result<Cell, String> {
    let s = &wd.sizing;
    let nm = |l: units::Length| l.as_nm();
    let nf = s.stage2_fingers as i64;
    if nf != 2 {
        return Err(format!("wl driver layout: drawn for 2 output fingers, sizing has {nf}"));
    }
    let (w1p, w1n, l1) = (nm(s.stage1_p.w), nm(s.stage1_n.w), nm(s.stage1_p.l));
    let (w2p, w2n, l2) = (nm(s.stage2_p.w) / nf, nm(s.stage2_n.w) / nf, nm(s.stage2_p.l));
    let h = f.height;
    let lic = d::lic();
    let (sp, gap_d) = (v(r::DIFFTAP_SPACE), v(r::POLY_LICON_DIFF_SPACE));
    let li_e = v(r::LI_ENC_LICON_ADJ);
    let mc = v(r::MCON_SIZE);
    let mut c = Cell::new(wd.name(), Rect::nm(0, 0, 0, h));

    // Bands: nmos from above the wl rail's half-spacing, pmos down from the top endcap margin.
    let yn = d::half_up(v(r::POLY_SPACE)) + v(r::POLY_ENDCAP);
    let yn = yn.max(d::half_up(sp));
    let yp1 = h - d::half_up(v(r::POLY_SPACE)) - v(r::POLY_ENDCAP);
    let yp0 = yp1 - w2p.max(w1p);
    let nwell_bottom = yp0 - v(r::NWELL_ENC_PDIFF);
    // The contacts' li pads keep li.3 from the nmos drains' li.
    let top_cut = |w: i64| {
        let cuts = d::cut_column(0, w, v(r::DIFF_ENC_LICON_ADJ));
        cuts[cuts.len() - 1] + lic
    };
    let gy = (yn + w2n.max(w1n) + gap_d).max(yn + top_cut(w2n.max(w1n)) + 2 * li_e + v(r::LI_SPACE));
    if gy + lic + d::poly_licon_to_pdiff() > yp0 || yn + w2n.max(w1n) + v(r::NWELL_SPACE_NDIFF) > nwell_bottom {
        return Err(format!("wl driver layout: devices do not fit the row height {h} nm"));
    }

    // Stage 1: vss/vdd | a | ab.
    let x1 = d::half_up(sp).max(300);
    let s1n = d::strip(&mut c, DIFF, x1, yn, w1n, &[l1], &[true, true]);
    d::strip(&mut c, DIFF, x1, yp1 - w1p, w1p, &[l1], &[true, true]);
    let (src1, ab_x) = (s1n.sd_x[0].unwrap(), s1n.sd_x[1].unwrap());
    // Stage 2: vss/vdd | ab | wl | ab | vss/vdd.
    let x2 = s1n.x1 + sp;
    let s2n = d::strip(&mut c, DIFF, x2, yn, w2n, &[l2, l2], &[true, true, true]);
    d::strip(&mut c, DIFF, x2, yp1 - w2p, w2p, &[l2, l2], &[true, true, true]);
    let wl_x = s2n.sd_x[1].unwrap();
    let srcs2 = [s2n.sd_x[0].unwrap(), s2n.sd_x[2].unwrap()];
    let w = s2n.x1 + sp + d::half_up(sp);
    let w = (w + 4) / 5 * 5;
    c.boundary = Rect::nm(0, 0, w, h);

    // Sources to the rails (mcons on the edges, shared with the mirrored row).
    for x in [src1].into_iter().chain(srcs2) {
        let (lo, _) = d::sd_column(&mut c, x, yn, yn + if x == src1 { w1n } else { w2n });
        d::rect(&mut c, LI, x, -mc / 2, x + lic, lo);
        d::mcon(&mut c, x, -mc / 2);
        let wp = if x == src1 { w1p } else { w2p };
        let (_, hi) = d::sd_column(&mut c, x, yp1 - wp, yp1);
        d::rect(&mut c, LI, x, hi, x + lic, h + mc / 2);
        d::mcon(&mut c, x, h - mc / 2);
    }

    // ab: stage-1 drains joined by li through the gap, across to the output gates' contact.
    let (_, abn_hi) = d::sd_column(&mut c, ab_x, yn, yn + w1n);
    let (abp_lo, _) = d::sd_column(&mut c, ab_x, yp1 - w1p, yp1);
    d::rect(&mut c, LI, ab_x, abn_hi, ab_x + lic, abp_lo);
    d::poly_contact(&mut c, wl_x, gy);
    d::rect(&mut c, LI, ab_x, gy, wl_x + lic, gy + lic);
    let (g1, g2) = (s2n.gates[0], s2n.gates[1]);
    for g in [g1, g2] {
        d::rect(&mut c, POLY, g.0, yn - v(r::POLY_ENDCAP), g.1, yp1 + v(r::POLY_ENDCAP));
    }
    d::rect(&mut c, POLY, g1.0, gy - v(r::POLY_ENC_LICON_ADJ), g2.1, gy + lic + v(r::POLY_ENC_LICON_ADJ));

    // a: contact left of the input gate, on a met1 pad (the pin).
    let ga = s1n.gates[0];
    d::rect(&mut c, POLY, ga.0, yn - v(r::POLY_ENDCAP), ga.1, yp1 + v(r::POLY_ENDCAP));
    d::poly_contact(&mut c, src1, gy);
    d::rect(&mut c, POLY, src1, gy - v(r::POLY_ENC_LICON_ADJ), ga.1, gy + lic + v(r::POLY_ENC_LICON_ADJ));
    d::mcon(&mut c, src1, gy);
    let m1 = v(r::M1_ENC_MCON_ADJ);
    let a_pad = Rect::nm(src1 - m1, gy - m1, src1 + lic + m1, gy + lic + m1);
    c.rect(MET1, a_pad);

    // wl: output drains to the wl rail (nmos, under the rail) and up a met1 strap (pmos).
    let (wn_lo, _) = d::sd_column(&mut c, wl_x, yn, yn + w2n);
    let (_, wp_hi) = d::sd_column(&mut c, wl_x, yp1 - w2p, yp1);
    let _ = (wn_lo, wp_hi);
    let e = v(r::M1_ENC_MCON);
    let rail_mcon = f.wl_rail.0 + e;
    if rail_mcon < wn_lo || rail_mcon + mc > wn_lo + lic + 2 * li_e + (w2n - lic) {
        return Err("wl driver layout: the output contacts miss the wl rail".into());
    }
    d::mcon(&mut c, wl_x, rail_mcon);
    let top_mcon = yp1 - w2p + d::cut_column(0, w2p, v(r::DIFF_ENC_LICON_ADJ))[0];
    d::mcon(&mut c, wl_x, top_mcon);
    let wl = Rect::nm(wl_x - m1, f.wl_rail.0, w, f.wl_rail.1);
    c.rect(MET1, wl);
    d::rect(&mut c, MET1, wl_x - m1, f.wl_rail.0, wl_x + lic + m1, top_mcon + mc + e);

    // Rails, well and implants (bands end on the edges, where the mirrored row continues them).
    let rh = f.rail_half;
    let (vss, vdd) = (Rect::nm(0, -rh, w, rh), Rect::nm(0, h - rh, w, h + rh));
    c.rect(MET1, vss);
    c.rect(MET1, vdd);
    d::rect(&mut c, NWELL, 0, nwell_bottom, w, h);
    let split = gy + lic / 2;
    d::rect(&mut c, NSDM, 0, 0, w, split);
    d::rect(&mut c, PSDM, 0, split, w, h);

    for &pin in PINS {
        let rect = match pin {
            "a" => a_pad,
            "wl" => wl,
            "vdd" => Rect::nm(0, h - rh, w, h),
            "vss" => Rect::nm(0, 0, w, rh),
            other => return Err(format!("wl driver layout: no geometry for declared pin '{other}'")),
        };
        c.pin(pin, MET1, rect)?;
    }
    if body_pins {
        c.pin("vdd", NWELL, Rect::nm(0, nwell_bottom, w, h))?;
        c.pin("vss", PWELL, Rect::nm(0, 0, w, yn))?;
    }
    Ok(c)
}
