//! Column-mux layout: one bitcell column per way, the ways side by side.
//!
//! ```text
//!  top   (precharge above)        per way:  | bl | sel | dl |   | dlb | sel | br |
//!        poly bar joining the way's two gates, poly contact in the middle
//!        met1 tracks: sel[ways-1] .. sel[0], dl, dlb    (dl, dlb end short of the edges)
//!        vss met1 track over the p-tap
//!  y=0   (write driver below: dl and dlb leave on met2 under bl0 and br0)
//! ```

use super::ColMux;
use crate::draw::{self as d, v, ColumnFrame};
use crate::Cell as _;
use layout::{Cell, Library, Rect};
use tech::layers::{DIFF, LI, MET1, MET2, NSDM, POLY, PSDM};
use tech::rules as r;

impl ColMux {
    pub fn layout(&self, col: &ColumnFrame) -> Result<Library, String> {
        let mut lib = Library::default();
        lib.add(draw(self, col)?);
        Ok(lib)
    }
}

fn draw(m: &ColMux, col: &ColumnFrame) -> Result<Cell, String> {
    let ways = m.ways();
    let (wp, lp) = (m.sizing.pass.w.as_nm(), m.sizing.pass.l.as_nm());
    let w = col.width * ways as i64;
    let lic = d::lic();
    let th = d::track_half();
    let pitch = 2 * th + v(r::M1_SPACE);
    let mut c = Cell::new(m.name(), Rect::nm(0, 0, w, 0));

    // vss track over the p-tap.
    let rail = d::tap_rail(&mut c, w);
    let (vss, vss_cy) = (rail.track, rail.cy);
    let psdm_top = rail.tap.3 + v(r::IMPLANT_ENC_DIFF);

    // Tracks: dlb, dl (inside the cell), then one select per way (full width).
    let cy = |k: usize| vss_cy + pitch * (k as i64 + 1);
    let m1_in = d::half_up(v(r::M1_SPACE));
    let dlb = d::track(&mut c, m1_in, w - m1_in, cy(0));
    let dl = d::track(&mut c, m1_in, w - m1_in, cy(1));
    let sel: Vec<Rect> = (0..ways).map(|i| d::track(&mut c, 0, w, cy(2 + i))).collect();
    // dl and dlb leave downwards on met2 under way 0's bitlines.
    d::via(&mut c, col.bl_c(), cy(1));
    d::rect(&mut c, MET2, col.bl.0, 0, col.bl.1, cy(1));
    d::via(&mut c, col.br_c(), cy(0));
    d::rect(&mut c, MET2, col.br.0, 0, col.br.1, cy(0));

    // Poly contact (licon bottom py) above the tracks, bar over it, strips above.
    let py = cy(1 + ways) + th;
    let bar = (py + lic + v(r::POLY_ENC_LICON_ADJ) - v(r::POLY_WIDTH), py + lic + v(r::POLY_ENC_LICON_ADJ));
    let ya = (py + lic + v(r::POLY_LICON_DIFF_SPACE))
        .max(py + lic + v(r::NPC_ENC_POLY_LICON) + v(r::NPC_SPACE_GATE))
        .max(bar.1 + v(r::DIFFTAP_SPACE));
    let strip_w = 2 * d::sd_end() + lp;
    let mut bl_pins = vec![];
    for i in 0..ways {
        let ox = col.width * i as i64;
        let left = d::strip(&mut c, DIFF, ox + col.bl.1 + 10, ya, wp, &[lp], &[true, true]);
        let right = d::strip(&mut c, DIFF, ox + col.br.0 - 10 - strip_w, ya, wp, &[lp], &[true, true]);
        let (bl_x, dl_x) = (left.sd_x[0].unwrap(), left.sd_x[1].unwrap());
        let (dlb_x, br_x) = (right.sd_x[0].unwrap(), right.sd_x[1].unwrap());
        d::sd_column(&mut c, bl_x, ya, ya + wp);
        d::sd_column(&mut c, br_x, ya, ya + wp);
        let (_, hi) = d::sd_column(&mut c, dl_x, ya, ya + wp);
        d::rect(&mut c, LI, dl_x, cy(1) - lic / 2, dl_x + lic, hi);
        d::mcon(&mut c, dl_x, cy(1) - lic / 2);
        let (_, hi) = d::sd_column(&mut c, dlb_x, ya, ya + wp);
        d::rect(&mut c, LI, dlb_x, cy(0) - lic / 2, dlb_x + lic, hi);
        d::mcon(&mut c, dlb_x, cy(0) - lic / 2);
        // Bitline stubs on the topmost contacts.
        let top = d::cut_column(ya, ya + wp, v(r::DIFF_ENC_LICON_ADJ));
        let sy = top[top.len() - 1] + lic / 2;
        d::stub(&mut c, ox + col.bl_c(), bl_x, sy);
        d::stub(&mut c, ox + col.br_c(), br_x, sy);
        bl_pins.push(sy - v(r::VIA_SIZE) / 2 - v(r::M2_ENC_VIA_ADJ));
        // Gates down to the bar; the contact on the way's select track.
        let (g0, g1) = (left.gates[0], right.gates[0]);
        d::rect(&mut c, POLY, g0.0, bar.0, g0.1, ya + wp + v(r::POLY_ENDCAP));
        d::rect(&mut c, POLY, g1.0, bar.0, g1.1, ya + wp + v(r::POLY_ENDCAP));
        d::rect(&mut c, POLY, g0.0, bar.0, g1.1, bar.1);
        let px = ox + (col.width - lic) / 2 / 5 * 5;
        d::poly_contact(&mut c, px, py);
        let scy = cy(2 + i);
        d::rect(&mut c, LI, px, scy - lic / 2, px + lic, py);
        d::mcon(&mut c, px, scy - lic / 2);
    }
    let h = ya + wp + v(r::NWELL_SPACE_NDIFF);
    c.boundary = Rect::nm(0, 0, w, h);
    d::rect(&mut c, PSDM, 0, 0, w, psdm_top);
    d::rect(&mut c, NSDM, 0, ya - v(r::IMPLANT_ENC_DIFF), w, h);
    for i in 0..ways {
        let ox = col.width * i as i64;
        d::rect(&mut c, MET2, ox + col.bl.0, bl_pins[i], ox + col.bl.1, h);
        d::rect(&mut c, MET2, ox + col.br.0, bl_pins[i], ox + col.br.1, h);
    }

    for &pin in m.pins() {
        let idx = |p: &str, base: &str| p.strip_prefix(base).and_then(|k| k.parse::<usize>().ok());
        let (layer, rect) = if pin == "dl" {
            (MET2, Rect::nm(col.bl.0, 0, col.bl.1, cy(1)))
        } else if pin == "dlb" {
            (MET2, Rect::nm(col.br.0, 0, col.br.1, cy(0)))
        } else if pin == "vss" {
            (MET1, vss)
        } else if let Some(i) = idx(pin, "sel") {
            (MET1, sel[i])
        } else if let Some(i) = idx(pin, "bl") {
            let ox = col.width * i as i64;
            (MET2, Rect::nm(ox + col.bl.0, bl_pins[i], ox + col.bl.1, h))
        } else if let Some(i) = idx(pin, "br") {
            let ox = col.width * i as i64;
            (MET2, Rect::nm(ox + col.br.0, bl_pins[i], ox + col.br.1, h))
        } else {
            return Err(format!("col mux layout: no geometry for declared pin '{pin}'"));
        };
        c.pin(pin, layer, rect)?;
    }
    let _ = (dl, dlb);
    Ok(c)
}
