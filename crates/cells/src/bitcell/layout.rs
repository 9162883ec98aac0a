//! 6T bitcell layout, drawn from [`BitcellSizing`] with ordinary logic rules.
//!
//! Floorplan (x right, y up; the cell is mirror-symmetric about its centre
//! line except for the two cross-coupling contacts):
//!
//! ```text
//!  y=H  ===== vdd met1 rail (shared with the row mirrored above) =====
//!       pmos  | q |PU_L| vdd |PU_R| qb |            (in nwell)
//!       gap   q track (li) -> poly contact C2 on the right gate (q)
//!             qb track (li) -> poly contact C1 on the left gate (qb)
//!       nmos  |bl|AX_L| q |PD_L| vss |PD_R| qb |AX_R|br|   (PD part W_pd tall,
//!                                                          AX part W_ax tall)
//!       ----- wl met1 rail, poly contacts of the two access gates
//!  y=0  ===== vss met1 rail (shared with the row mirrored below) =====
//!       bl, br: met2 columns at the left and right edges
//! ```
//!
//! Gates are vertical poly lines: the device width W is the diffusion height
//! under the line, the length L the line width, both taken from the sizing.
//! Shapes on the rails straddle the top and bottom edges symmetrically, so a
//! row mirrored about either edge lands exactly on them.

use super::{BitcellSizing, PINS};
use layout::{Cell, Rect};
use tech::layers::{DIFF, LI, LICON, MCON, MET1, MET2, NPC, NSDM, NWELL, POLY, PSDM, PWELL, VIA};
use tech::rules::{self as r, Rule};

/// Layout faults planted on request into generated output only, for the
/// fault tests: each must be caught by DRC or LVS.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Fault {
    /// A poly pad drawn 30 nm closer to the neighbouring gate than poly.2 allows.
    PolySpacing,
    /// A met1 strap joining bl to br.
    BlBrShort,
    /// The q node's li strap cut between the nmos and the pmos.
    OpenNet,
    /// The left pull-down drawn 0.2 um narrower than the schematic.
    MissizedPulldown,
    /// A met1 square on no mcon or via, joined to nothing (the deck's floating_met group).
    FloatingMet,
}

impl Fault {
    pub const ALL: [Fault; 5] = [
        Fault::PolySpacing,
        Fault::BlBrShort,
        Fault::OpenNet,
        Fault::MissizedPulldown,
        Fault::FloatingMet,
    ];

    pub fn name(self) -> &'static str {
        match self {
            Fault::PolySpacing => "poly-spacing",
            Fault::BlBrShort => "bl-br-short",
            Fault::OpenNet => "open-net",
            Fault::MissizedPulldown => "missized-pulldown",
            Fault::FloatingMet => "floating-met",
        }
    }

    pub fn parse(field: &str, s: &str) -> Result<Fault, String> {
        Self::ALL.into_iter().find(|f| f.name() == s).ok_or_else(|| {
            let known: Vec<_> = Self::ALL.iter().map(|f| f.name()).collect();
            format!("{field}: unknown fault '{s}'; known: {}", known.join(", "))
        })
    }
}

/// Narrowing of the mis-sized pull-down (nm).
const MISSIZE_NM: i64 = 200;

fn v(rule: Rule) -> i64 {
    rule.value.as_nm()
}

/// Round down to the 5 nm grid.
fn snap(x: i64) -> i64 {
    x.div_euclid(units::GRID_NM) * units::GRID_NM
}

/// Half a spacing rule, rounded up to the grid: what each side of a shared edge keeps.
pub(crate) fn half_up(x: i64) -> i64 {
    (x + 2 * units::GRID_NM - 1) / (2 * units::GRID_NM) * units::GRID_NM
}

/// Bottom edges of a column of licons (or other cuts) filling `[lo, hi]`
/// with at least `margin` to each end, centred.
pub(crate) fn cut_column(lo: i64, hi: i64, margin: i64) -> Vec<i64> {
    let (size, space) = (v(r::LICON_SIZE), v(r::LICON_SPACE));
    let n = ((hi - lo - 2 * margin + space) / (size + space)).max(1);
    let total = n * size + (n - 1) * space;
    let start = lo + snap((hi - lo - total) / 2);
    (0..n).map(|k| start + k * (size + space)).collect()
}

/// Heights every cell of a bitcell row shares (nm from the cell's bottom edge),
/// so the well tap lines up with the bitcell it sits beside.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct RowFrame {
    /// Cell height.
    pub height: i64,
    /// Half width of the vss/vdd met1 rails centred on the bottom/top edges.
    pub rail_half: i64,
    /// The wl met1 rail.
    pub wl_rail: (i64, i64),
    /// Bottom and top of the nmos diffusion.
    pub ndiff: (i64, i64),
    /// Bottom of the pmos diffusion.
    pub pdiff_bottom: i64,
    /// Bottom of the n-well (it runs to the top edge).
    pub nwell_bottom: i64,
    /// Where nsdm (below) meets psdm (above) in the bitcell.
    pub implant_split: i64,
}

/// Horizontal positions (nm from the left edge) of the left half; the right half mirrors them.
struct Columns {
    width: i64,
    ndiff_left: i64,
    bl: i64,
    wl_gate: (i64, i64),
    wl_licon: i64,
    q: i64,
    step: i64,
    gate: i64,
    pu_gate: i64,
    c1: i64,
    vss: i64,
}

/// y of the two cross-coupling poly contacts (licon bottoms).
struct Gap {
    c1: i64,
    c2: i64,
}

pub struct BitcellLayout {
    pub frame: RowFrame,
    cols: Columns,
    gap: Gap,
    s: BitcellSizing,
}

impl BitcellLayout {
    /// Place everything from the sizing and the rule table; refuse a sizing the floorplan cannot hold.
    pub fn new(s: &BitcellSizing) -> Result<BitcellLayout, String> {
        s.validate()?;
        for (role, fet) in [("pull_down", s.pull_down), ("access", s.access), ("pull_up", s.pull_up)] {
            if fet.w < r::GATE_WIDTH.value {
                return Err(format!(
                    "bitcell layout: {role} W={} is below {} ({} um) of the logic rules",
                    fet.w.to_um_string(),
                    r::GATE_WIDTH.name,
                    r::GATE_WIDTH.value.to_um_string()
                ));
            }
        }
        let nm = |l: units::Length| l.as_nm();
        let (wpd, wax, wpu) = (nm(s.pull_down.w), nm(s.access.w), nm(s.pull_up.w));
        let (lpd, lax, lpu) = (nm(s.pull_down.l), nm(s.access.l), nm(s.pull_up.l));
        let lic = v(r::LICON_SIZE);
        let mcon = v(r::MCON_SIZE);

        // Columns.
        let ndiff_left = half_up(v(r::DIFFTAP_SPACE));
        let bl = ndiff_left + v(r::DIFF_ENC_LICON);
        let wl_l = bl + lic + v(r::LICON_GATE_SPACE);
        if wl_l - ndiff_left < v(r::DIFF_EXT_POLY) {
            return Err(format!("bitcell layout: bitline diffusion shorter than {}", r::DIFF_EXT_POLY.name));
        }
        let wl_gate = (wl_l, wl_l + lax);
        let wl_licon = snap(wl_l + lax / 2 - lic / 2);
        let q = wl_gate.1 + v(r::LICON_GATE_SPACE);
        // The qb poly contact's li must clear the q strap by li.3.
        let c1 = q + lic + v(r::LI_SPACE);
        let gate = snap(c1 + lic / 2 - lpd / 2);
        // The pull-down's drain diffusion widens at the step, poly.7 before its gate.
        let step = gate - v(r::DIFF_EXT_POLY);
        // The pull-up piece of the gate is centred on the pull-down piece where
        // the pmos q contact leaves room (licon.11), so a long pull-up costs little width.
        let pu_gate = snap(gate + lpd / 2 - lpu / 2).max(q + lic + v(r::LICON_GATE_SPACE));
        let vss = (gate + lpd).max(pu_gate + lpu) + v(r::LICON_GATE_SPACE);
        let width = 2 * (vss + lic / 2);
        let cols = Columns { width, ndiff_left, bl, wl_gate, wl_licon, q, step, gate, pu_gate, c1, vss };

        // Rows, bottom up.
        // vss/vdd rails carry mcons (m1.4) and, in the tap, vias (via.4a).
        let rail_half = (mcon / 2 + v(r::M1_ENC_MCON)).max(v(r::VIA_SIZE) / 2 + v(r::M1_ENC_VIA));
        let wl_rail = (rail_half + v(r::M1_SPACE), rail_half + v(r::M1_SPACE) + mcon + 2 * v(r::M1_ENC_MCON));
        let wl_licon_y = wl_rail.0 + v(r::M1_ENC_MCON);
        let ndiff_bottom = wl_licon_y + lic + v(r::POLY_LICON_DIFF_SPACE);
        let ndiff_top = ndiff_bottom + wpd.max(wax);
        let c1y = ndiff_top + v(r::POLY_LICON_DIFF_SPACE);
        let pad_x = v(r::POLY_ENC_LICON);
        let pad_y = v(r::POLY_ENC_LICON_ADJ);
        // Poly pads of C1 and C2 sit on neighbouring gates: keep them poly.2 apart diagonally.
        let gx = width - 2 * (c1 + lic + pad_x);
        let ps = v(r::POLY_SPACE);
        let gy = if gx >= ps { 0 } else { ((ps * ps - gx * gx) as f64).sqrt().ceil() as i64 };
        let gy = (gy + units::GRID_NM - 1) / units::GRID_NM * units::GRID_NM;
        // The q track passes over C1's li pad and C2's pad over the qb track (li.3);
        // the two poly pads must clear each other (poly.2).
        let c2y = (c1y + lic + v(r::LI_ENC_LICON_ADJ) + v(r::LI_SPACE)).max(c1y + lic + 2 * pad_y + gy);
        // The vdd strap's li (bottom edge = first pmos licon) clears C2's li pad.
        let first_p = cut_column(0, wpu, v(r::DIFF_ENC_LICON_ADJ))[0];
        // C2 keeps licon.9 to the psdm that encloses the pmos by nsd.5a.
        let pdiff_bottom = (c2y + lic + v(r::POLY_LICON_DIFF_SPACE))
            .max(c2y + lic + v(r::POLY_LICON_PSDM_SPACE) + v(r::IMPLANT_ENC_DIFF))
            .max(c2y + lic + v(r::LI_ENC_LICON_ADJ) + v(r::LI_SPACE) - first_p)
            .max(ndiff_top + v(r::NWELL_SPACE_NDIFF) + v(r::NWELL_ENC_PDIFF));
        let height = pdiff_bottom + wpu + v(r::POLY_ENDCAP) + half_up(ps);
        let nwell_bottom = (ndiff_top + v(r::NWELL_SPACE_NDIFF)).min(pdiff_bottom - v(r::NWELL_ENC_PDIFF));
        let implant_split = pdiff_bottom - v(r::IMPLANT_ENC_DIFF);
        let frame = RowFrame {
            height,
            rail_half,
            wl_rail,
            ndiff: (ndiff_bottom, ndiff_top),
            pdiff_bottom,
            nwell_bottom,
            implant_split,
        };
        Ok(BitcellLayout { frame, cols, gap: Gap { c1: c1y, c2: c2y }, s: *s })
    }

    pub fn width(&self) -> i64 {
        self.cols.width
    }

    /// A point on the li strap of the storage node `q` (the bl side), for a
    /// block to name that net in extraction.
    pub fn q_point(&self) -> (i64, i64) {
        let lic = v(r::LICON_SIZE);
        (self.cols.q + lic / 2, snap((self.frame.ndiff.1 + self.frame.pdiff_bottom) / 2))
    }

    /// The cell, optionally with one planted fault. With `body_pins` the
    /// n-well is labelled `vdd` and the substrate `vss`, as a lone cell needs
    /// for LVS (its wells are tapped by the tap cell beside it); a tiled
    /// block omits them, so its LVS proves the taps really strap the wells.
    pub fn draw(&self, name: &str, fault: Option<Fault>, body_pins: bool) -> Result<Cell, String> {
        let f = &self.frame;
        let c = &self.cols;
        let s = &self.s;
        let nm = |l: units::Length| l.as_nm();
        let (wpd, wax, wpu) = (nm(s.pull_down.w), nm(s.access.w), nm(s.pull_up.w));
        let (lpd, lpu) = (nm(s.pull_down.l), nm(s.pull_up.l));
        let (w, h) = (c.width, f.height);
        let lic = v(r::LICON_SIZE);
        let mx = |x: i64| w - x;
        // A rectangle and its mirror image about the centre line.
        let both = |cell: &mut Cell, l, x0: i64, y0: i64, x1: i64, y1: i64| {
            cell.rect(l, Rect::nm(x0, y0, x1, y1));
            cell.rect(l, Rect::nm(mx(x1), y0, mx(x0), y1));
        };
        let mut cell = Cell::new(name, Rect::nm(0, 0, w, h));
        let (yn0, yn1) = f.ndiff;
        let yp0 = f.pdiff_bottom;
        let yp1 = yp0 + wpu;
        let m_adj = v(r::DIFF_ENC_LICON_ADJ);

        // Diffusion: access part W_ax tall, pull-down part W_pd tall, pmos strip.
        let wpd_left = if fault == Some(Fault::MissizedPulldown) { wpd - MISSIZE_NM } else { wpd };
        // Where the left pull-down's diffusion may end (mis-sized fault): just
        // past its gate, short of the vss contact, so only that gate narrows.
        let pd_split = c.gate + lpd + units::GRID_NM * 5;
        cell.rect(DIFF, Rect::nm(c.ndiff_left, yn0, mx(c.ndiff_left), yn0 + wax));
        cell.rect(DIFF, Rect::nm(c.step, yn0, pd_split, yn0 + wpd_left));
        cell.rect(DIFF, Rect::nm(pd_split, yn0, mx(c.step), yn0 + wpd));
        let pdiff_left = (c.q - v(r::DIFF_ENC_LICON)).min(c.pu_gate - v(r::DIFF_EXT_POLY));
        cell.rect(DIFF, Rect::nm(pdiff_left, yp0, mx(pdiff_left), yp1));

        // Poly: access gates with their contact pads on the wl rail.
        let endcap = v(r::POLY_ENDCAP);
        let (wly0, wly1) = (f.wl_rail.0 + v(r::M1_ENC_MCON), f.wl_rail.0 + v(r::M1_ENC_MCON) + lic);
        let (px, py) = (v(r::POLY_ENC_LICON), v(r::POLY_ENC_LICON_ADJ));
        both(&mut cell, POLY, c.wl_gate.0, wly1, c.wl_gate.1, yn0 + wax + endcap);
        both(&mut cell, POLY, c.wl_licon - px, wly0 - py, c.wl_licon + lic + px, wly1 + py);
        // Inverter gates: the pull-down piece meets the pull-up piece halfway across the gap.
        // Above C1's pad by poly.2, so the wider pull-up piece leaves no notch over it.
        let mid = snap((yn1 + yp0) / 2).max(self.gap.c1 + lic + py + v(r::POLY_SPACE));
        both(&mut cell, POLY, c.gate, yn0 - endcap, c.gate + lpd, mid);
        both(&mut cell, POLY, c.pu_gate, mid, c.pu_gate + lpu, yp1 + endcap);
        // Cross-coupling contacts: C1 on the left gate (qb), C2 on the right gate (q).
        let (c1x, c2x) = (c.c1, mx(c.c1 + lic));
        let (c1y, c2y) = (self.gap.c1, self.gap.c2);
        cell.rect(POLY, Rect::nm(c1x - px, c1y - py, c1x + lic + px, c1y + lic + py));
        cell.rect(POLY, Rect::nm(c2x - px, c2y - py, c2x + lic + px, c2y + lic + py));
        if fault == Some(Fault::PolySpacing) {
            let gate_r = mx(c.gate + lpd);
            cell.rect(POLY, Rect::nm(c1x + lic + px, c1y - py, gate_r - (v(r::POLY_SPACE) - 30), c1y + lic + py));
        }
        cell.rect(NPC, Rect::nm(
            c1x - v(r::NPC_ENC_POLY_LICON),
            c1y - v(r::NPC_ENC_POLY_LICON),
            c2x + lic + v(r::NPC_ENC_POLY_LICON),
            c2y + lic + v(r::NPC_ENC_POLY_LICON),
        ));
        if c1y - v(r::NPC_ENC_POLY_LICON) - yn1 < v(r::NPC_SPACE_GATE) {
            return Err(format!("bitcell layout: npc closer to the pull-down gate than {}", r::NPC_SPACE_GATE.name));
        }

        // Contacts on diffusion, li straps.
        let lic_at = |cell: &mut Cell, x: i64, ys: &[i64]| {
            for &y in ys {
                cell.rect(LICON, Rect::nm(x, y, x + lic, y + lic));
            }
        };
        let li_enc = v(r::LI_ENC_LICON_ADJ);
        let bl_ys = cut_column(yn0, yn0 + wax, m_adj);
        let q_ys = cut_column(yn0, yn0 + wax, m_adj);
        // The vss strap's top (licon + li.5) must clear C1's li pad by li.3.
        let vss_hi = (yn0 + wpd).min(self.gap.c1 - 2 * li_enc - v(r::LI_SPACE) + m_adj);
        let vss_ys = cut_column(yn0, vss_hi, m_adj);
        let pq_ys = cut_column(yp0, yp1, m_adj);
        for x in [c.bl, mx(c.bl + lic)] {
            lic_at(&mut cell, x, &bl_ys);
            cell.rect(LI, Rect::nm(x, bl_ys[0] - li_enc, x + lic, bl_ys[bl_ys.len() - 1] + lic + li_enc));
        }
        for x in [c.q, mx(c.q + lic)] {
            lic_at(&mut cell, x, &q_ys);
            lic_at(&mut cell, x, &pq_ys);
        }
        lic_at(&mut cell, c.vss, &vss_ys);
        lic_at(&mut cell, c.vss, &pq_ys);
        for x in [c.wl_licon, mx(c.wl_licon + lic)] {
            cell.rect(LICON, Rect::nm(x, wly0, x + lic, wly1));
            cell.rect(LI, Rect::nm(x - li_enc, wly0, x + lic + li_enc, wly1));
            cell.rect(MCON, Rect::nm(x, wly0, x + lic, wly1));
        }
        lic_at(&mut cell, c1x, &[c1y]);
        lic_at(&mut cell, c2x, &[c2y]);

        // q and qb straps from the nmos to the pmos, and the tracks to the opposite gate.
        let strap_lo = q_ys[0] - li_enc;
        let strap_hi = pq_ys[pq_ys.len() - 1] + lic + li_enc;
        let qb_x = mx(c.q + lic);
        if fault == Some(Fault::OpenNet) {
            let cut_lo = q_ys[q_ys.len() - 1] + lic + li_enc + v(r::LI_SPACE);
            cell.rect(LI, Rect::nm(c.q, strap_lo, c.q + lic, cut_lo - v(r::LI_SPACE)));
            cell.rect(LI, Rect::nm(c.q, cut_lo + v(r::LI_SPACE), c.q + lic, strap_hi));
        } else {
            cell.rect(LI, Rect::nm(c.q, strap_lo, c.q + lic, strap_hi));
        }
        cell.rect(LI, Rect::nm(qb_x, strap_lo, qb_x + lic, strap_hi));
        cell.rect(LI, Rect::nm(c1x, c1y - li_enc, c1x + lic, c1y + lic + li_enc));
        cell.rect(LI, Rect::nm(c1x, c1y, qb_x + lic, c1y + lic));
        cell.rect(LI, Rect::nm(c2x, c2y - li_enc, c2x + lic, c2y + lic + li_enc));
        cell.rect(LI, Rect::nm(c.q, c2y, c2x + lic, c2y + lic));

        // Supplies: vss strap down to the bottom rail, vdd strap up to the top rail.
        let mc = v(r::MCON_SIZE);
        let vss_top = vss_ys[vss_ys.len() - 1] + lic + li_enc;
        if vss_top + v(r::LI_SPACE) > c1y - li_enc {
            return Err("bitcell layout: vss strap too close to the qb track (li.3)".into());
        }
        cell.rect(LI, Rect::nm(c.vss, -mc / 2, c.vss + lic, vss_top));
        cell.rect(MCON, Rect::nm(c.vss, -mc / 2, c.vss + mc, mc / 2));
        cell.rect(LI, Rect::nm(c.vss - li_enc, pq_ys[0], c.vss + lic + li_enc, h + mc / 2));
        cell.rect(MCON, Rect::nm(c.vss, h - mc / 2, c.vss + mc, h + mc / 2));
        let rh = f.rail_half;
        cell.rect(MET1, Rect::nm(0, -rh, w, rh));
        cell.rect(MET1, Rect::nm(0, f.wl_rail.0, w, f.wl_rail.1));
        cell.rect(MET1, Rect::nm(0, h - rh, w, h + rh));

        // Bitlines: mcon + met1 pad + via on the bitline contact, met2 columns.
        let via = v(r::VIA_SIZE);
        let blc = c.bl + lic / 2;
        // The topmost bitline contact carries the via, farthest from the wl rail.
        let vy = bl_ys[bl_ys.len() - 1] + lic / 2;
        let pad_hx = via / 2 + v(r::M1_ENC_VIA);
        let pad_hy = via / 2 + v(r::M1_ENC_VIA_ADJ) + 10; // +10 nm keeps the pad above m1.6 area
        if vy - pad_hy - f.wl_rail.1 < v(r::M1_SPACE) {
            return Err("bitcell layout: bitline pad too close to the wl rail (m1.2)".into());
        }
        let m2h = via / 2 + v(r::M2_ENC_VIA);
        for x in [blc, mx(blc)] {
            cell.rect(MCON, Rect::nm(x - mc / 2, vy - mc / 2, x + mc / 2, vy + mc / 2));
            cell.rect(MET1, Rect::nm(x - pad_hx, vy - pad_hy, x + pad_hx, vy + pad_hy));
            cell.rect(VIA, Rect::nm(x - via / 2, vy - via / 2, x + via / 2, vy + via / 2));
            cell.rect(MET2, Rect::nm(x - m2h, 0, x + m2h, h));
        }
        if fault == Some(Fault::BlBrShort) {
            cell.rect(MET1, Rect::nm(blc, vy - pad_hy, mx(blc), vy + pad_hy));
        }
        if fault == Some(Fault::FloatingMet) {
            // m1.6's minimum area, mid-cell, between the bitline pads and the vdd rail.
            let half = half_up((r::M1_MIN_AREA.1 * 1e6).sqrt().ceil() as i64);
            let (cx, cy) = (snap(w / 2), snap(h / 2));
            cell.rect(MET1, Rect::nm(cx - half, cy - half, cx + half, cy + half));
        }

        // Well and implants: nsdm below the split, psdm and the n-well above.
        cell.rect(NWELL, Rect::nm(0, f.nwell_bottom, w, h));
        cell.rect(NSDM, Rect::nm(0, 0, w, f.implant_split));
        cell.rect(PSDM, Rect::nm(0, f.implant_split, w, h));

        // Pins, in the declared order.
        for &p in PINS {
            let (layer, rect) = match p {
                "bl" => (MET2, Rect::nm(blc - m2h, 0, blc + m2h, h)),
                "br" => (MET2, Rect::nm(mx(blc) - m2h, 0, mx(blc) + m2h, h)),
                "wl" => (MET1, Rect::nm(0, f.wl_rail.0, w, f.wl_rail.1)),
                "vdd" => (MET1, Rect::nm(0, h - rh, w, h)),
                "vss" => (MET1, Rect::nm(0, 0, w, rh)),
                other => return Err(format!("bitcell layout: no geometry for declared pin '{other}'")),
            };
            cell.pin(p, layer, rect)?;
        }
        if body_pins {
            cell.pin("vdd", NWELL, Rect::nm(0, f.nwell_bottom, w, h))?;
            cell.pin("vss", PWELL, Rect::nm(0, 0, w, f.ndiff.0))?;
            // Name the storage nodes (non-port labels) so the extracted lone
            // cell keeps the node names the benches probe.
            let (qx, qy) = self.q_point();
            cell.label("q", LI, units::Length::nm(qx), units::Length::nm(qy));
            cell.label("qb", LI, units::Length::nm(mx(qx)), units::Length::nm(qy));
        }
        Ok(cell)
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::bitcell::Fet;

    /// (W, L) in nm of every gate: each poly rectangle cut through by
    /// diffusion, W the length of its span covered by diffusion.
    fn gates(cell: &Cell) -> Vec<(i64, i64)> {
        let on = |l: tech::layers::Layer| -> Vec<Rect> {
            cell.shapes.iter().filter(|s| s.layer == l).map(|s| s.rect).collect()
        };
        let (diff, poly) = (on(DIFF), on(POLY));
        let mut out = vec![];
        for p in poly {
            let mut spans: Vec<(i64, i64)> = diff
                .iter()
                .filter(|d| d.x0 < p.x0 && p.x1 < d.x1 && d.y0 < p.y1 && p.y0 < d.y1)
                .map(|d| (d.y0.max(p.y0).as_nm(), d.y1.min(p.y1).as_nm()))
                .collect();
            spans.sort();
            let (mut w, mut reach) = (0, i64::MIN);
            for (a, b) in spans {
                w += (b - a.max(reach)).max(0);
                reach = reach.max(b);
            }
            if w > 0 {
                out.push((w, p.width().as_nm()));
            }
        }
        out.sort();
        out
    }

    fn expected(s: &BitcellSizing) -> Vec<(i64, i64)> {
        let mut v: Vec<(i64, i64)> = [s.access, s.access, s.pull_down, s.pull_down, s.pull_up, s.pull_up]
            .iter()
            .map(|f| (f.w.as_nm(), f.l.as_nm()))
            .collect();
        v.sort();
        v
    }

    #[test]
    fn gates_are_drawn_at_the_sizing() {
        let s = BitcellSizing::DEFAULT;
        let cell = BitcellLayout::new(&s).unwrap().draw("b", None, false).unwrap();
        assert_eq!(gates(&cell), expected(&s));
    }

    #[test]
    fn a_changed_size_changes_the_layout() {
        let mut s = BitcellSizing::DEFAULT;
        s.pull_down = Fet::new(1000, 150);
        s.pull_up = Fet::new(420, 150);
        let l = BitcellLayout::new(&s).unwrap();
        assert_eq!(gates(&l.draw("b", None, false).unwrap()), expected(&s));
        let d = BitcellLayout::new(&BitcellSizing::DEFAULT).unwrap();
        assert_ne!(l.frame.height, d.frame.height, "a wider pull-down must make the cell taller");
    }

    #[test]
    fn missized_fault_narrows_one_pull_down() {
        let s = BitcellSizing::DEFAULT;
        let cell = BitcellLayout::new(&s).unwrap().draw("b", Some(Fault::MissizedPulldown), false).unwrap();
        let g = gates(&cell);
        let pd = (s.pull_down.w.as_nm(), s.pull_down.l.as_nm());
        assert_eq!(g.iter().filter(|x| **x == pd).count(), 1, "{g:?}");
        assert!(g.contains(&(pd.0 - MISSIZE_NM, pd.1)), "{g:?}");
    }

    #[test]
    fn pins_follow_the_declared_list() {
        let l = BitcellLayout::new(&BitcellSizing::DEFAULT).unwrap();
        for body in [false, true] {
            assert_eq!(l.draw("b", None, body).unwrap().pin_names(), PINS);
        }
    }

    #[test]
    fn floating_met_fault_adds_one_met1_square_joined_to_nothing() {
        let l = BitcellLayout::new(&BitcellSizing::DEFAULT).unwrap();
        let on = |c: &Cell, layer| -> Vec<Rect> {
            c.shapes
                .iter()
                .filter(|s| s.layer == layer)
                .map(|s| s.rect)
                .collect()
        };
        let clean = on(&l.draw("b", None, false).unwrap(), MET1);
        let faulty = l.draw("b", Some(Fault::FloatingMet), false).unwrap();
        let added: Vec<Rect> = on(&faulty, MET1)
            .into_iter()
            .filter(|r| !clean.contains(r))
            .collect();
        assert_eq!(added.len(), 1, "{added:?}");
        let a = added[0];
        assert!(a.area_um2() >= r::M1_MIN_AREA.1, "{a:?} below m1.6");
        // Apart from the other met1 by m1.2 and from every mcon and via: on nothing.
        let gap = |b: &Rect, d: i64| {
            b.x0.as_nm() - a.x1.as_nm() >= d
                || a.x0.as_nm() - b.x1.as_nm() >= d
                || b.y0.as_nm() - a.y1.as_nm() >= d
                || a.y0.as_nm() - b.y1.as_nm() >= d
        };
        assert!(
            clean.iter().all(|b| gap(b, v(r::M1_SPACE))),
            "{a:?} near {clean:?}"
        );
        let cuts = [on(&faulty, MCON), on(&faulty, VIA)].concat();
        assert!(cuts.iter().all(|b| gap(b, 1)), "{a:?} on a cut");
    }

    #[test]
    fn faults_parse_by_name() {
        for f in Fault::ALL {
            assert_eq!(Fault::parse("--plant-fault", f.name()), Ok(f));
        }
        assert!(Fault::parse("--plant-fault", "nope").unwrap_err().starts_with("--plant-fault:"));
    }
}
