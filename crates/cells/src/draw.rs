//! Drawing primitives the periphery layouts share: contacted source/drain
//! columns, poly contacts, met1/met2 stubs and full-width rails, all sized
//! from the rule table. Coordinates are nm from the cell's lower-left corner.

pub(crate) use crate::bitcell::layout::{cut_column, half_up};
use layout::{Cell, Rect};
use tech::layers::{Layer, LI, LICON, MCON, MET1, MET2, NPC, POLY, VIA};
use tech::rules::{self as r, Rule};

pub fn v(rule: Rule) -> i64 {
    rule.value.as_nm()
}

pub fn lic() -> i64 {
    v(r::LICON_SIZE)
}

/// Width of a contacted source/drain between two gates: licon with licon.11 each side.
pub fn sd_inner() -> i64 {
    lic() + 2 * v(r::LICON_GATE_SPACE)
}

/// Width of a contacted diffusion end: diff enclosure (licon.5c) + licon + licon.11.
pub fn sd_end() -> i64 {
    v(r::DIFF_ENC_LICON_ADJ) + lic() + v(r::LICON_GATE_SPACE)
}

pub fn rect(c: &mut Cell, l: Layer, x0: i64, y0: i64, x1: i64, y1: i64) {
    c.rect(l, Rect::nm(x0, y0, x1, y1));
}

/// A horizontal diffusion strip `[x0, ..)` x `[y0, y0 + w)` with vertical gates
/// of the given lengths, contacted source/drain regions between them (`true`
/// in `contacted`: one per region, ends included). Returns the licon x of each
/// region (`None` where uncontacted) and each gate's x range; draws diff only.
pub struct Strip {
    pub sd_x: Vec<Option<i64>>,
    pub gates: Vec<(i64, i64)>,
    pub x1: i64,
}

pub fn strip(c: &mut Cell, diff: Layer, x0: i64, y0: i64, w: i64, ls: &[i64], contacted: &[bool]) -> Strip {
    assert_eq!(contacted.len(), ls.len() + 1, "one flag per source/drain region");
    let mut x = x0;
    let mut sd_x = vec![];
    let mut gates = vec![];
    let uncontacted = v(r::POLY_SPACE).max(2 * v(r::LICON_GATE_SPACE));
    for (k, &has) in contacted.iter().enumerate() {
        let end = k == 0 || k == ls.len();
        let width = if !has {
            if end { v(r::DIFF_EXT_POLY) } else { uncontacted }
        } else if end {
            sd_end()
        } else {
            sd_inner()
        };
        let lx = if k == 0 { x + v(r::DIFF_ENC_LICON_ADJ) } else { x + v(r::LICON_GATE_SPACE) };
        sd_x.push(has.then_some(lx));
        x += width;
        if k < ls.len() {
            gates.push((x, x + ls[k]));
            x += ls[k];
        }
    }
    rect(c, diff, x0, y0, x, y0 + w);
    Strip { sd_x, gates, x1: x }
}

/// Licons up a source/drain column over `[y0, y1)` of diffusion, with li over
/// them (li.5 above and below). Returns the li rectangle's y range.
pub fn sd_column(c: &mut Cell, x: i64, y0: i64, y1: i64) -> (i64, i64) {
    let ys = cut_column(y0, y1, v(r::DIFF_ENC_LICON_ADJ));
    for &y in &ys {
        rect(c, LICON, x, y, x + lic(), y + lic());
    }
    let e = v(r::LI_ENC_LICON_ADJ);
    let (lo, hi) = (ys[0] - e, ys[ys.len() - 1] + lic() + e);
    rect(c, LI, x, lo, x + lic(), hi);
    (lo, hi)
}

/// A tap contact row: licons along x in `[x0, x1]` at licon bottom `y`, li over them.
pub fn tap_contacts(c: &mut Cell, x0: i64, x1: i64, y: i64) -> Vec<i64> {
    let xs = cut_column(x0, x1, v(r::TAP_ENC_LICON));
    for &x in &xs {
        rect(c, LICON, x, y, x + lic(), y + lic());
    }
    let e = v(r::LI_ENC_LICON_ADJ);
    rect(c, LI, xs[0] - e, y, xs[xs.len() - 1] + lic() + e, y + lic());
    xs
}

/// A poly contact with its licon's lower-left at (x, y): poly pad (licon.8/8a),
/// npc (licon.15), li pad (li.5).
pub fn poly_contact(c: &mut Cell, x: i64, y: i64) {
    let (px, py) = (v(r::POLY_ENC_LICON), v(r::POLY_ENC_LICON_ADJ));
    let l = lic();
    rect(c, POLY, x - px, y - py, x + l + px, y + l + py);
    rect(c, LICON, x, y, x + l, y + l);
    let n = v(r::NPC_ENC_POLY_LICON);
    rect(c, NPC, x - n, y - n, x + l + n, y + l + n);
    let e = v(r::LI_ENC_LICON_ADJ);
    rect(c, LI, x, y - e, x + l, y + l + e);
}

/// An mcon with its lower-left at (x, y) (the li under it is drawn by the caller).
pub fn mcon(c: &mut Cell, x: i64, y: i64) {
    rect(c, MCON, x, y, x + v(r::MCON_SIZE), y + v(r::MCON_SIZE));
}

/// A via centred at (cx, cy) with a met2 pad enclosing it (m2.4/m2.5).
pub fn via(c: &mut Cell, cx: i64, cy: i64) {
    let h = v(r::VIA_SIZE) / 2;
    rect(c, VIA, cx - h, cy - h, cx + h, cy + h);
    let (ex, ey) = (h + v(r::M2_ENC_VIA), h + v(r::M2_ENC_VIA_ADJ));
    rect(c, MET2, cx - ex, cy - ey, cx + ex, cy + ey);
}

/// A met1 stub at height `cy` from a via centred at `via_cx` to an mcon whose
/// left edge is `mcon_x` (mcon drawn here too), enclosing both.
pub fn stub(c: &mut Cell, via_cx: i64, mcon_x: i64, cy: i64) {
    let m = v(r::MCON_SIZE);
    mcon(c, mcon_x, cy - m / 2);
    via(c, via_cx, cy);
    let vh = v(r::VIA_SIZE) / 2;
    let left = (via_cx - vh - v(r::M1_ENC_VIA)).min(mcon_x - v(r::M1_ENC_MCON_ADJ));
    let right = (via_cx + vh + v(r::M1_ENC_VIA)).max(mcon_x + m + v(r::M1_ENC_MCON_ADJ));
    let hy = (vh + v(r::M1_ENC_VIA_ADJ)).max(m / 2 + v(r::M1_ENC_MCON));
    rect(c, MET1, left, cy - hy, right, cy + hy);
}

/// Half height of a met1 track that holds mcons and vias (m1.4, via.5a).
pub fn track_half() -> i64 {
    (v(r::MCON_SIZE) / 2 + v(r::M1_ENC_MCON)).max(v(r::VIA_SIZE) / 2 + v(r::M1_ENC_VIA_ADJ))
}

/// A met1 track centred at `cy` over `[x0, x1)`.
pub fn track(c: &mut Cell, x0: i64, x1: i64, cy: i64) -> Rect {
    let h = track_half();
    let r = Rect::nm(x0, cy - h, x1, cy + h);
    c.rect(MET1, r);
    r
}

/// What column periphery needs from the bitcell above it: the column pitch
/// and where the bitlines run (met2).
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct ColumnFrame {
    pub width: i64,
    pub bl: (i64, i64),
    pub br: (i64, i64),
}

impl ColumnFrame {
    pub fn of(sizing: &crate::bitcell::BitcellSizing) -> Result<ColumnFrame, String> {
        let cell = crate::bitcell::layout::BitcellLayout::new(sizing)?.draw("b", None, false)?;
        let pin = |n: &str| {
            let r = cell.pins.iter().find(|p| p.name == n).expect("bitcell pin").rect;
            (r.x0.as_nm(), r.x1.as_nm())
        };
        Ok(ColumnFrame { width: cell.boundary.width().as_nm(), bl: pin("bl"), br: pin("br") })
    }
    pub fn bl_c(&self) -> i64 {
        (self.bl.0 + self.bl.1) / 2
    }
    pub fn br_c(&self) -> i64 {
        (self.br.0 + self.br.1) / 2
    }
}

/// Tap contacts along `[x0, x1]` with an mcon on every other licon (ct.2 is
/// wider than licon.2), for a met1 track over them.
pub fn tap_to_track(c: &mut Cell, x0: i64, x1: i64, y: i64) {
    for x in tap_contacts(c, x0, x1, y).into_iter().step_by(2) {
        mcon(c, x, y);
    }
}

/// Poly licon to p-diffusion: licon.9 to the psdm that encloses the diffusion
/// by nsd.5a (Magic checks the sum), at least licon.14.
pub fn poly_licon_to_pdiff() -> i64 {
    (v(r::POLY_LICON_PSDM_SPACE) + v(r::IMPLANT_ENC_DIFF)).max(v(r::POLY_LICON_DIFF_SPACE))
}

/// The supply rail along the bottom of a periphery cell `w` wide: a tap strip
/// 200 nm in from each side, its contacts strapped to a full-width met1 track
/// two m1.2 spaces up (clear of the neighbour's rail across the abutment).
pub struct TapRail {
    /// The met1 track (the supply pin) and its centre line.
    pub track: Rect,
    pub cy: i64,
    /// The tap diffusion (x0, y0, x1, y1).
    pub tap: (i64, i64, i64, i64),
    /// Bottom of the tap's licons.
    pub licon_y: i64,
}

pub fn tap_rail(c: &mut Cell, w: i64) -> TapRail {
    let tap_enc = v(r::TAP_ENC_LICON);
    let cy = track_half() + 2 * v(r::M1_SPACE);
    let licon_y = cy - lic() / 2;
    let tap = (200, licon_y - tap_enc, w - 200, licon_y + lic() + tap_enc);
    rect(c, tech::layers::TAP, tap.0, tap.1, tap.2, tap.3);
    tap_to_track(c, tap.0, tap.2, licon_y);
    TapRail { track: track(c, 0, w, cy), cy, tap, licon_y }
}
