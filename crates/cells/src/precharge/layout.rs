//! Precharge and equalize layout, one bitcell column wide.
//!
//! ```text
//!  top   (the array's row 0 abuts here)
//!        MEQ strip  | bl | pchb | br |          (p-diff)
//!        pchb met1 track, poly bar joining the three gates, poly contact at right
//!        MPBL/MPBR strip | bl | pchb | vdd | pchb | br |
//!        vdd met1 track over the n-tap
//!  y=0   (the column mux abuts here)
//! ```
//! bl and br run through on met2 at the bitcell's x; met1 stubs drop to the
//! contacts. The n-well, nsdm and psdm span the full width so neighbours merge.

use super::{Precharge, PINS};
use crate::draw::{self as d, v, ColumnFrame};
use crate::Cell as _;
use layout::{Cell, Library, Rect};
use tech::layers::{DIFF, LI, MET1, MET2, NSDM, NWELL, POLY, PSDM};
use tech::rules as r;

impl Precharge {
    pub fn layout(&self, col: &ColumnFrame) -> Result<Library, String> {
        let mut lib = Library::default();
        lib.add(draw(self.name(), self, col)?);
        Ok(lib)
    }
}

fn draw(name: &str, p: &Precharge, col: &ColumnFrame) -> Result<Cell, String> {
    let s = &p.sizing;
    let nm = |l: units::Length| l.as_nm();
    let (wa, la) = (nm(s.pull_up.w), nm(s.pull_up.l));
    let (wb, lb) = (nm(s.equalize.w), nm(s.equalize.l));
    let w = col.width;
    let lic = d::lic();
    let th = d::track_half();
    let mut c = Cell::new(name, Rect::nm(0, 0, w, 0));

    // vdd track over the n-tap.
    let rail = d::tap_rail(&mut c, w);
    let (vdd, tap, tap_y) = (rail.track, rail.tap, rail.licon_y);
    let nsdm_top = tap.3 + v(r::IMPLANT_ENC_DIFF);

    // Strip A: bl | pchb | vdd | pchb | br.
    let ya = (tap.3 + v(r::DIFFTAP_SPACE)).max(nsdm_top + v(r::IMPLANT_ENC_DIFF));
    let wa_x = 2 * d::sd_end() + d::sd_inner() + 2 * la;
    let xa = (w - wa_x) / 2 / 5 * 5;
    let a = d::strip(&mut c, DIFF, xa, ya, wa, &[la, la], &[true, true, true]);
    let (a_bl, a_vdd, a_br) = (a.sd_x[0].unwrap(), a.sd_x[1].unwrap(), a.sd_x[2].unwrap());
    for x in [a_bl, a_br] {
        d::sd_column(&mut c, x, ya, ya + wa);
    }
    let (_, vdd_hi) = d::sd_column(&mut c, a_vdd, ya, ya + wa);
    d::rect(&mut c, LI, a_vdd, tap_y, a_vdd + lic, vdd_hi);
    let cy_a = ya + wa / 2;
    d::stub(&mut c, col.bl_c(), a_bl, cy_a);
    d::stub(&mut c, col.br_c(), a_br, cy_a);

    // Poly bar above strip A joining every gate; contact at the right, on the pchb track.
    let bar0 = ya + wa + v(r::POLY_ENDCAP);
    let bar1 = bar0 + v(r::POLY_WIDTH);
    let pcx = a.x1 + d::poly_licon_to_pdiff();
    let pcy = bar0 + v(r::POLY_WIDTH) / 2 - lic / 2;
    d::poly_contact(&mut c, pcx, pcy);
    d::mcon(&mut c, pcx, pcy);
    let pchb = d::track(&mut c, 0, w, pcy + lic / 2);
    for &(g0, g1) in &a.gates {
        d::rect(&mut c, POLY, g0, ya - v(r::POLY_ENDCAP), g1, bar1);
    }
    d::rect(&mut c, POLY, a.gates[0].0, bar0, pcx, bar1);

    // Strip B (equalizer): bl | pchb | br, centred, above the pchb track.
    let yb = (pchb.y1.as_nm() + v(r::M1_SPACE) + th - wb / 2).max(bar1 + v(r::DIFFTAP_SPACE));
    let wb_x = 2 * d::sd_end() + lb;
    let xb = (w - wb_x) / 2 / 5 * 5;
    let b = d::strip(&mut c, DIFF, xb, yb, wb, &[lb], &[true, true]);
    let (b_bl, b_br) = (b.sd_x[0].unwrap(), b.sd_x[1].unwrap());
    d::sd_column(&mut c, b_bl, yb, yb + wb);
    d::sd_column(&mut c, b_br, yb, yb + wb);
    let cy_b = yb + wb / 2;
    d::stub(&mut c, col.bl_c(), b_bl, cy_b);
    d::stub(&mut c, col.br_c(), b_br, cy_b);
    d::rect(&mut c, POLY, b.gates[0].0, bar0, b.gates[0].1, yb + wb + v(r::POLY_ENDCAP));

    // Clear of the array's vss rail (it straddles the top edge) by m1.2.
    let h = (yb + wb + v(r::POLY_ENDCAP) + d::half_up(v(r::POLY_SPACE))).max(cy_b + th + v(r::M1_SPACE) + d::track_half());
    let h = (h + 4) / 5 * 5;
    c.boundary = Rect::nm(0, 0, w, h);
    d::rect(&mut c, NWELL, 0, 0, w, h);
    d::rect(&mut c, NSDM, 0, 0, w, nsdm_top);
    d::rect(&mut c, PSDM, 0, ya - v(r::IMPLANT_ENC_DIFF), w, h);
    d::rect(&mut c, MET2, col.bl.0, 0, col.bl.1, h);
    d::rect(&mut c, MET2, col.br.0, 0, col.br.1, h);

    for &pin in PINS {
        let (layer, rect) = match pin {
            "bl" => (MET2, Rect::nm(col.bl.0, 0, col.bl.1, h)),
            "br" => (MET2, Rect::nm(col.br.0, 0, col.br.1, h)),
            "pchb" => (MET1, pchb),
            "vdd" => (MET1, vdd),
            other => return Err(format!("precharge layout: no geometry for declared pin '{other}'")),
        };
        c.pin(pin, layer, rect)?;
    }
    Ok(c)
}
