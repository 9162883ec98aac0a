//! Well-tap layout, aligned to a bitcell row frame.
//!
//! The tap's implants are split lower than the bitcell's (psdm below, nsdm
//! above), by the implant spacing rule, so the bitcell's psdm and the tap's
//! psdm meet only corner to corner at that distance, while the nsdm of both
//! overlap along the shared edge and merge.

use crate::bitcell::layout::{cut_column, half_up, RowFrame};
use layout::{Cell, Rect};
use tech::layers::{LI, LICON, MCON, MET1, MET2, NSDM, NWELL, PSDM, TAP, VIA};
use tech::rules::{self as r, Rule};

fn v(rule: Rule) -> i64 {
    rule.value.as_nm()
}

/// The tap cell for a row of the given frame.
pub fn draw(name: &str, f: &RowFrame) -> Result<Cell, String> {
    let lic = v(r::LICON_SIZE);
    let mc = v(r::MCON_SIZE);
    let via = v(r::VIA_SIZE);
    let h = f.height;
    let edge = half_up(v(r::DIFFTAP_SPACE));
    let tap_enc = v(r::TAP_ENC_LICON);
    let m2w = via + 2 * v(r::M2_ENC_VIA);
    // Two met2 straps (vss left, vdd right), far enough in that the rail
    // encloses their vias by via.5a across the cell edge too.
    let m2_edge = v(r::M1_ENC_VIA_ADJ) - v(r::M2_ENC_VIA) + 10;
    let w = (2 * m2_edge + 2 * m2w + v(r::M2_SPACE)).max(2 * edge + lic + 2 * tap_enc).max(v(r::NWELL_WIDTH));
    let mut c = Cell::new(name, Rect::nm(0, 0, w, h));
    let xl = (w - lic) / 2 / units::GRID_NM * units::GRID_NM; // licon column

    // p-substrate tap in the nmos band, clear of the n-well (difftap.11) and the nsdm split.
    let tap_split = f.implant_split - v(r::IMPLANT_SPACE);
    let ptap = Rect::nm(
        edge,
        f.ndiff.0,
        w - edge,
        (f.nwell_bottom - v(r::NWELL_SPACE_PTAP)).min(tap_split - v(r::IMPLANT_ENC_DIFF)),
    );
    // n-well tap, enclosed by the n-well on every side even as a lone cell (difftap.10).
    let nenc = v(r::NWELL_ENC_NTAP);
    let ntap = Rect::nm(
        nenc,
        (f.nwell_bottom + nenc).max(tap_split + v(r::IMPLANT_ENC_DIFF)),
        w - nenc,
        h - nenc,
    );
    for t in [ptap, ntap] {
        if t.width().as_nm() < lic + 2 * v(r::DIFF_ENC_LICON) || t.height().as_nm() < lic + 2 * tap_enc {
            return Err(format!("tap layout: tap {t:?} too small for a contact"));
        }
        c.rect(TAP, t);
    }
    let li_enc = v(r::LI_ENC_LICON_ADJ);
    let pys = cut_column(ptap.y0.as_nm(), ptap.y1.as_nm(), tap_enc);
    let nys = cut_column(ntap.y0.as_nm(), ntap.y1.as_nm(), tap_enc);
    for &y in pys.iter().chain(&nys) {
        c.rect(LICON, Rect::nm(xl, y, xl + lic, y + lic));
    }
    // The wl rail lands on an li pad of its own through an mcon, so no rail of
    // the lone cell is floating metal (the deck's m1.x). The pad sits right of
    // the vss li, which crosses the rail's band li.3 apart on its left and then
    // joins the p-tap's licon column.
    let li_space = v(r::LI_SPACE);
    let vss_li_x = (w - 2 * lic - li_space) / 2 / units::GRID_NM * units::GRID_NM;
    let pad_x = vss_li_x + lic + li_space;
    let pad_h =
        (r::LI_MIN_AREA.1 * 1e6 / (lic * units::GRID_NM) as f64).ceil() as i64 * units::GRID_NM;
    let wl_mid = (f.wl_rail.0 + f.wl_rail.1) / 2 / units::GRID_NM * units::GRID_NM;
    let (pad_y, mcon_y) = (wl_mid - pad_h / 2, wl_mid - mc / 2);
    let pad = Rect::nm(pad_x, pad_y, pad_x + lic, pad_y + pad_h);
    let ptap_li = (pys[0] - li_enc, pys[pys.len() - 1] + lic + li_enc);
    // Half of li.3 to each cell edge (the mirrored row's pad lies across the bottom one).
    let half = half_up(li_space);
    if vss_li_x < half
        || vss_li_x > xl
        || w - pad.x1.as_nm() < half
        || pad_y < half
        || ptap_li.0 - pad.y1.as_nm() < li_space
    {
        return Err(format!(
            "tap layout: no room for the wl pad {pad:?} beside the vss li"
        ));
    }
    c.rect(LI, pad);
    c.rect(MCON, Rect::nm(pad_x, mcon_y, pad_x + mc, mcon_y + mc));
    c.rect(LI, Rect::nm(vss_li_x, -mc / 2, vss_li_x + lic, ptap_li.0));
    c.rect(LI, Rect::nm(vss_li_x, ptap_li.0, xl + lic, ptap_li.1));
    c.rect(LI, Rect::nm(xl, nys[0] - li_enc, xl + lic, h + mc / 2));
    c.rect(MCON, Rect::nm(vss_li_x, -mc / 2, vss_li_x + mc, mc / 2));
    c.rect(MCON, Rect::nm(xl, h - mc / 2, xl + mc, h + mc / 2));

    // Row rails, and met2 straps joining the vss (bottom) and vdd (top) rails of mirrored rows.
    let rh = f.rail_half;
    c.rect(MET1, Rect::nm(0, -rh, w, rh));
    c.rect(MET1, Rect::nm(0, f.wl_rail.0, w, f.wl_rail.1));
    c.rect(MET1, Rect::nm(0, h - rh, w, h + rh));
    let vss_x = m2_edge;
    let vdd_x = w - m2_edge - m2w;
    // The straps pass the vias on the edges by via.5a/m2.5, overlapping the mirrored row's.
    let m2_ext = via / 2 + v(r::M2_ENC_VIA_ADJ);
    c.rect(MET2, Rect::nm(vss_x, -m2_ext, vss_x + m2w, h + m2_ext));
    c.rect(MET2, Rect::nm(vdd_x, -m2_ext, vdd_x + m2w, h + m2_ext));
    let e = v(r::M2_ENC_VIA);
    c.rect(VIA, Rect::nm(vss_x + e, -via / 2, vss_x + e + via, via / 2));
    c.rect(VIA, Rect::nm(vdd_x + e, h - via / 2, vdd_x + e + via, h + via / 2));

    c.rect(NWELL, Rect::nm(0, f.nwell_bottom, w, h));
    c.rect(PSDM, Rect::nm(0, 0, w, tap_split));
    c.rect(NSDM, Rect::nm(0, tap_split, w, h));

    for &p in super::PINS {
        let rect = match p {
            "wl" => Rect::nm(0, f.wl_rail.0, w, f.wl_rail.1),
            "vdd" => Rect::nm(0, h - rh, w, h),
            "vss" => Rect::nm(0, 0, w, rh),
            other => return Err(format!("tap layout: no geometry for declared pin '{other}'")),
        };
        c.pin(p, MET1, rect)?;
    }
    Ok(c)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::bitcell::{layout::BitcellLayout, BitcellSizing};

    /// No met1 shape of the lone tap is floating metal (the deck's m1.x):
    /// each lies on an mcon or a via.
    #[test]
    fn every_met1_shape_lands_on_a_cut() {
        let f = BitcellLayout::new(&BitcellSizing::DEFAULT).unwrap().frame;
        let c = draw("t", &f).unwrap();
        let on = |l| {
            c.shapes
                .iter()
                .filter(move |s| s.layer == l)
                .map(|s| s.rect)
        };
        let cuts: Vec<Rect> = on(MCON).chain(on(VIA)).collect();
        for m in on(MET1) {
            let landed = cuts.iter().any(|x| x.overlaps(&m));
            assert!(landed, "met1 {m:?} on no mcon or via");
        }
    }
}
