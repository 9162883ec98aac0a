//! Write-driver layout, one bitcell column wide.
//!
//! ```text
//!  top   wen met1 track, poly bar joining the two enable gates
//!        stack strip  | dl | dinb | . | wen | vss | wen | . | din | dlb |
//!        vss met1 track over the p-tap
//!        inverter nmos | dinb | din | vss |
//!        gap: din poly contact (to met2 din), dinb li to the stack's dinb gate
//!        inverter pmos | dinb | din | vdd |         (n-well)
//!        vdd met1 track over the n-tap
//!  y=0
//! ```
//! The din gate is one vertical poly line through both inverter devices and
//! the stack. dl and dlb arrive on met2 at the bitlines' x; din leaves on met2
//! at the br column's x, below the stack.

use super::{WriteDriver, PINS};
use crate::draw::{self as d, v, ColumnFrame};
use crate::Cell as _;
use layout::{Cell, Library, Rect};
use tech::layers::{DIFF, LI, MET1, MET2, NSDM, NWELL, POLY, PSDM, TAP};
use tech::rules as r;

impl WriteDriver {
    pub fn layout(&self, col: &ColumnFrame) -> Result<Library, String> {
        let mut lib = Library::default();
        lib.add(draw(self, col)?);
        Ok(lib)
    }
}

fn draw(wd: &WriteDriver, col: &ColumnFrame) -> Result<Cell, String> {
    let s = &wd.sizing;
    let nm = |l: units::Length| l.as_nm();
    let (wp, lp) = (nm(s.inv_p.w), nm(s.inv_p.l));
    let (wn, ln) = (nm(s.inv_n.w), nm(s.inv_n.l));
    let (ws, ls) = (nm(s.stack.w), nm(s.stack.l));
    if lp != ln || lp != ls {
        return Err("write driver layout: the din gate is one poly line, so inverter and stack L must match".into());
    }
    let w = col.width;
    let lic = d::lic();
    let th = d::track_half();
    let (enc, gap_d, sp) = (v(r::IMPLANT_ENC_DIFF), v(r::POLY_LICON_DIFF_SPACE), v(r::DIFFTAP_SPACE));
    let mut c = Cell::new(wd.name(), Rect::nm(0, 0, w, 0));

    // vdd track over the n-tap.
    let rail = d::tap_rail(&mut c, w);
    let (vdd, ntap, ntap_y) = (rail.track, rail.tap, rail.licon_y);
    let nsdm0_top = ntap.3 + enc;

    // Stack x: dl | dinb-gate | . | wen | vss | wen | . | din-gate | dlb, centred.
    let stack_x = 2 * d::sd_end() + d::sd_inner() + 2 * v(r::POLY_SPACE).max(2 * v(r::LICON_GATE_SPACE)) + 4 * ls;
    let sx0 = (w - stack_x) / 2 / 5 * 5;
    // The din gate's x, shared with the inverter strips below.
    let din_g0 = sx0 + stack_x - d::sd_end() - ls;
    let inv_x0 = din_g0 - d::sd_end();

    // Inverter pmos.
    let yp = (ntap.3 + sp).max(nsdm0_top + enc);
    let pinv = d::strip(&mut c, DIFF, inv_x0, yp, wp, &[lp], &[true, true]);
    let (dinb_x, vdd_x) = (pinv.sd_x[0].unwrap(), pinv.sd_x[1].unwrap());
    let (p_lo, p_hi) = d::sd_column(&mut c, dinb_x, yp, yp + wp);
    let (vdd_lo, _) = d::sd_column(&mut c, vdd_x, yp, yp + wp);
    d::rect(&mut c, LI, vdd_x, ntap_y, vdd_x + lic, vdd_lo);
    let nwell_top = yp + wp + v(r::NWELL_ENC_PDIFF);

    // Gap: din contact right of the din gate, dinb contact on the stack's dinb gate.
    let gy = yp + wp + d::poly_licon_to_pdiff();
    let gcy = gy + lic / 2;
    // The nmos contacts' li keeps li.3 from the din contact's li pad.
    let li_e = v(r::LI_ENC_LICON_ADJ);
    let first_cut = d::cut_column(0, wn, v(r::DIFF_ENC_LICON_ADJ))[0];
    let yn = (gy + lic + gap_d)
        .max(nwell_top + v(r::NWELL_SPACE_NDIFF))
        .max(gy + lic + li_e + v(r::LI_SPACE) + li_e - first_cut);
    let din_px = dinb_x + lic + v(r::LI_SPACE);
    d::poly_contact(&mut c, din_px, gy);
    d::rect(&mut c, POLY, din_g0, gy - v(r::POLY_ENC_LICON_ADJ), din_px, gy + lic + v(r::POLY_ENC_LICON_ADJ));
    d::stub(&mut c, col.br_c(), din_px, gcy);

    // Inverter nmos.
    let ninv = d::strip(&mut c, DIFF, inv_x0, yn, wn, &[ln], &[true, true]);
    let vss_x = ninv.sd_x[1].unwrap();
    let (n_lo, n_hi) = d::sd_column(&mut c, dinb_x, yn, yn + wn);
    d::rect(&mut c, LI, dinb_x, p_lo, dinb_x + lic, n_hi.max(p_hi).max(n_lo));
    let (_, nvss_hi) = d::sd_column(&mut c, vss_x, yn, yn + wn);

    // p-tap and vss track between the inverter and the stack, clear of the two long gates.
    let ptap_y0 = (yn + wn + sp).max(yn + wn + 2 * enc);
    let tap_enc = v(r::TAP_ENC_LICON);
    let ptap_licon = ptap_y0 + tap_enc;
    let vss_cy = ptap_licon + lic / 2;
    let ptap_y1 = ptap_licon + lic + tap_enc;
    let dinb_g0 = sx0 + d::sd_end();
    let ptap_x = (dinb_g0 + ls + v(r::POLY_SPACE), din_g0 - v(r::POLY_SPACE));
    d::rect(&mut c, TAP, ptap_x.0, ptap_y0, ptap_x.1, ptap_y1);
    d::tap_to_track(&mut c, ptap_x.0, ptap_x.1, ptap_licon);
    let vss = d::track(&mut c, 0, w, vss_cy);
    d::rect(&mut c, LI, vss_x, nvss_hi - lic, vss_x + lic, vss_cy + lic / 2);
    d::mcon(&mut c, vss_x, vss_cy - lic / 2);

    // Stack.
    let ys = (ptap_y1 + sp).max(ptap_y1 + 2 * enc);
    let un = false;
    let stack = d::strip(&mut c, DIFF, sx0, ys, ws, &[ls, ls, ls, ls], &[true, un, true, un, true]);
    debug_assert_eq!(stack.gates[3].0, din_g0);
    let (dl_x, svss_x, dlb_x) = (stack.sd_x[0].unwrap(), stack.sd_x[2].unwrap(), stack.sd_x[4].unwrap());
    d::sd_column(&mut c, dl_x, ys, ys + ws);
    d::sd_column(&mut c, dlb_x, ys, ys + ws);
    let (svss_lo, _) = d::sd_column(&mut c, svss_x, ys, ys + ws);
    d::rect(&mut c, LI, svss_x, ptap_licon, svss_x + lic, svss_lo);
    let cuts = d::cut_column(ys, ys + ws, v(r::DIFF_ENC_LICON_ADJ));
    let sy = cuts[cuts.len() - 1] + lic / 2;
    d::stub(&mut c, col.bl_c(), dl_x, sy);
    d::stub(&mut c, col.br_c(), dlb_x, sy);
    let endcap_top = ys + ws + v(r::POLY_ENDCAP);

    // dinb gate down to its contact in the gap, li across to the inverter's dinb.
    let dinb_px = dinb_g0 + ls / 2 - lic / 2;
    d::poly_contact(&mut c, dinb_px, gy);
    d::rect(&mut c, POLY, dinb_g0, gy, dinb_g0 + ls, endcap_top);
    d::rect(&mut c, LI, dinb_px, gy, dinb_x + lic, gy + lic);
    // din gate from the pmos endcap to the stack's top.
    d::rect(&mut c, POLY, din_g0, yp - v(r::POLY_ENDCAP), din_g0 + ls, endcap_top);

    // Enable gates up to a bar and a contact on the wen track.
    let wy = (ys + ws + gap_d)
        .max(sy + th + v(r::M1_SPACE) + th - lic / 2)
        .max(cuts[cuts.len() - 1] + lic + 2 * li_e + v(r::LI_SPACE));
    let wpx = stack.sd_x[2].unwrap();
    d::poly_contact(&mut c, wpx, wy);
    d::mcon(&mut c, wpx, wy);
    let wen = d::track(&mut c, 0, w, wy + lic / 2);
    let bar1 = wy + lic + v(r::POLY_ENC_LICON_ADJ);
    let (g1, g2) = (stack.gates[1], stack.gates[2]);
    d::rect(&mut c, POLY, g1.0, ys - v(r::POLY_ENDCAP), g1.1, bar1);
    d::rect(&mut c, POLY, g2.0, ys - v(r::POLY_ENDCAP), g2.1, bar1);
    // The bar spans the contact's pad, which sits between the two gates.
    d::rect(&mut c, POLY, g1.0, wy - v(r::POLY_ENC_LICON_ADJ), g2.1, bar1);

    let h = (bar1 + d::half_up(v(r::POLY_SPACE))).max(wen.y1.as_nm() + d::half_up(v(r::M1_SPACE)));
    let h = (h + 4) / 5 * 5;
    c.boundary = Rect::nm(0, 0, w, h);
    d::rect(&mut c, NWELL, 0, 0, w, nwell_top);
    d::rect(&mut c, NSDM, 0, 0, w, nsdm0_top);
    d::rect(&mut c, PSDM, 0, yp - enc, w, yp + wp + enc);
    d::rect(&mut c, NSDM, 0, yn - enc, w, yn + wn + enc);
    d::rect(&mut c, PSDM, 0, ptap_y0 - enc, w, ptap_y1 + enc);
    d::rect(&mut c, NSDM, 0, ys - enc, w, h);
    let m2_lo = sy - v(r::VIA_SIZE) / 2 - v(r::M2_ENC_VIA_ADJ);
    let din_hi = gcy + v(r::VIA_SIZE) / 2 + v(r::M2_ENC_VIA_ADJ);
    d::rect(&mut c, MET2, col.bl.0, m2_lo, col.bl.1, h);
    d::rect(&mut c, MET2, col.br.0, m2_lo, col.br.1, h);
    d::rect(&mut c, MET2, col.br.0, 0, col.br.1, din_hi);

    for &pin in PINS {
        let (layer, rect) = match pin {
            "din" => (MET2, Rect::nm(col.br.0, 0, col.br.1, din_hi)),
            "wen" => (MET1, wen),
            "dl" => (MET2, Rect::nm(col.bl.0, m2_lo, col.bl.1, h)),
            "dlb" => (MET2, Rect::nm(col.br.0, m2_lo, col.br.1, h)),
            "vdd" => (MET1, vdd),
            "vss" => (MET1, vss),
            other => return Err(format!("write driver layout: no geometry for declared pin '{other}'")),
        };
        c.pin(pin, layer, rect)?;
    }
    Ok(c)
}
