//! One generator for every logic cell of the macro (flip-flop, control,
//! read path, static gates): a flat MOS-only schematic becomes one row of
//! devices, channel-routed.
//!
//! ```text
//!  y=H  ===== vdd met1 rail over the n-tap =============================
//!       pmos band: devices on their own islands, diffusion from yp0 up
//!       p-gate poly contacts                      \  met2 tracks, one per
//!       n-gate poly contacts       (one npc band)  > net (left-edge packed),
//!       nmos band: diffusion down from yn1        /  anywhere between rails
//!  y=0  ===== vss met1 rail over the p-tap =============================
//! ```
//! Every source/drain column and every gate has its own x column (no two
//! terminals share one, n and p devices never overlap in x), so each can run
//! a private met1 vertical to its net's met2 track (via1), or to a rail for
//! vdd/vss, and no vertical ever meets another. Ports other than the supplies
//! are met3 pads spanning the whole track range (so all pads share one y),
//! each on a via2 to its net's track, at x ranges M3_SPACE apart. Wells,
//! implants, npc and rails run full width; every other shape keeps half its
//! spacing rule from the left/right edges, so any two cells abut in R0 or MY.

use layout::{Cell, Rect};
use units::Length;
use netlist::{Device, Subckt};
use std::collections::BTreeMap;
use tech::layers::{DIFF, LI, LICON, MCON, MET1, MET2, MET3, NPC, NSDM, NWELL, POLY, PSDM, TAP, VIA, VIA2};
use tech::rules::{self as r, Rule};
use tech::MosModel;

const fn v(rule: Rule) -> i64 {
    rule.value.as_nm()
}
const fn max(a: i64, b: i64) -> i64 {
    if a > b {
        a
    } else {
        b
    }
}
/// Round up to the 5 nm grid.
const fn grid(x: i64) -> i64 {
    (x + units::GRID_NM - 1) / units::GRID_NM * units::GRID_NM
}

const LIC: i64 = v(r::LICON_SIZE);
/// Widest device finger drawn in each band; wider ones are split into more fingers.
pub const N_BAND: i64 = 840;
pub const P_BAND: i64 = 1680;
/// A met1 vertical holds a via (via.4a across it, via.5a along it) and an mcon.
const M1_VERT: i64 = max(v(r::VIA_SIZE) + 2 * v(r::M1_ENC_VIA), v(r::MCON_SIZE) + 2 * v(r::M1_ENC_MCON));
/// Pitch of the x columns (met1 verticals).
pub const COLUMN_PITCH: i64 = M1_VERT + v(r::M1_SPACE);
/// A met2 track holds via1 (m2.4) and via2 (via2.4) across it.
const TRACK_W: i64 = max(v(r::VIA_SIZE) + 2 * v(r::M2_ENC_VIA), v(r::VIA2_SIZE) + 2 * v(r::M2_ENC_VIA2));
pub const TRACK_PITCH: i64 = TRACK_W + v(r::M2_SPACE);
/// How far a track runs past the via at its ends (m2.5 for via1, via2.5 for via2).
const TRACK_END_VIA1: i64 = v(r::VIA_SIZE) / 2 + v(r::M2_ENC_VIA_ADJ);
const TRACK_END_VIA2: i64 = v(r::VIA2_SIZE) / 2 + v(r::M2_ENC_VIA2_ADJ);
/// Met3 pad: via2 enclosed by m3.4 across it.
pub const PAD_W: i64 = v(r::VIA2_SIZE) + 2 * v(r::M3_ENC_VIA2);
/// Diffusion past the outer contact columns (licon.5c) and from a gate's centre to a column.
const DIFF_END: i64 = LIC / 2 + v(r::DIFF_ENC_LICON_ADJ);
/// Left/right margin of everything that is not full width: half the largest
/// spacing among the layers drawn there (diff/tap, met3), and the n-well's
/// enclosure of p-diff and n-tap, since a lone cell's n-well ends at its edges.
const EDGE: i64 = max(
    grid(max(v(r::DIFFTAP_SPACE), v(r::M3_SPACE)) / 2),
    max(v(r::NWELL_ENC_PDIFF), v(r::NWELL_ENC_NTAP)),
);

/// Heights shared by every generated cell (nm from the bottom edge).
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct Frame {
    pub height: i64,
    /// vss rail is [0, rail), vdd rail [height - rail, height).
    pub rail: i64,
    pub ptap: (i64, i64),
    pub ntap: (i64, i64),
    /// nmos diffusion band (devices top-aligned to yn1) and pmos band (bottom-aligned to yp0).
    pub yn0: i64,
    pub yn1: i64,
    pub yp0: i64,
    pub yp1: i64,
    /// Licon bottoms of the n-gate and p-gate poly contacts.
    pub n_gate_licon: i64,
    pub p_gate_licon: i64,
    pub npc: (i64, i64),
    pub nwell_bottom: i64,
    /// Implant boundaries: psdm below `split.0`, nsdm to `split.1`, psdm to `split.2`, nsdm above.
    pub split: (i64, i64, i64),
    /// Centre of the lowest track and the number of tracks.
    pub track0: i64,
    pub tracks: usize,
}

const fn frame() -> Frame {
    let tap_edge = v(r::NWELL_ENC_NTAP);
    let tap_h = LIC + 2 * v(r::TAP_ENC_LICON);
    let rail = tap_edge + v(r::TAP_ENC_LICON) + LIC + v(r::M1_ENC_MCON_ADJ);
    let ptap = (tap_edge, tap_edge + tap_h);
    let yn0 = ptap.1 + v(r::DIFFTAP_SPACE);
    let yn1 = yn0 + N_BAND;
    let n_gate_licon = yn1 + max(v(r::POLY_LICON_DIFF_SPACE), v(r::NPC_SPACE_GATE) + v(r::NPC_ENC_POLY_LICON));
    let n_pad_top = n_gate_licon + LIC + v(r::POLY_ENC_LICON_ADJ);
    let p_gate_licon = n_pad_top + v(r::POLY_SPACE) + v(r::POLY_ENC_LICON_ADJ);
    let npc = (n_gate_licon - v(r::NPC_ENC_POLY_LICON), p_gate_licon + LIC + v(r::NPC_ENC_POLY_LICON));
    // licon.9 + nsd.5a (as Magic checks it), at least licon.14; npc.4 from the p gates.
    let to_pdiff = max(v(r::POLY_LICON_PSDM_SPACE) + v(r::IMPLANT_ENC_DIFF), v(r::POLY_LICON_DIFF_SPACE));
    let yp0 = max(p_gate_licon + LIC + to_pdiff, npc.1 + v(r::NPC_SPACE_GATE));
    let yp1 = yp0 + P_BAND;
    let ntap = (yp1 + v(r::DIFFTAP_SPACE), yp1 + v(r::DIFFTAP_SPACE) + tap_h);
    let height = ntap.1 + tap_edge;
    let split = (ptap.1 + v(r::IMPLANT_ENC_DIFF), yp0 - v(r::IMPLANT_ENC_DIFF), yp1 + v(r::IMPLANT_ENC_DIFF));
    // A via's met1 reaches via.5a past it and keeps m1.2 from the rails.
    let via_reach = v(r::VIA_SIZE) / 2 + v(r::M1_ENC_VIA_ADJ) + v(r::M1_SPACE);
    let track0 = rail + via_reach;
    let tracks = ((height - rail - via_reach - track0) / TRACK_PITCH + 1) as usize;
    Frame {
        height,
        rail,
        ptap,
        ntap,
        yn0,
        yn1,
        yp0,
        yp1,
        n_gate_licon,
        p_gate_licon,
        npc,
        nwell_bottom: yp0 - v(r::NWELL_ENC_PDIFF),
        split,
        track0,
        tracks,
    }
}

/// The frame every generated cell shares.
pub const FRAME: Frame = frame();
/// Height of every generated cell (nm): any two abut in a row.
pub const HEIGHT: i64 = FRAME.height;

const SUPPLIES: [&str; 2] = ["vdd", "vss"];

/// What a column connects.
#[derive(Clone, Debug)]
struct Column {
    x: i64,
    net: String,
    /// Bottom of the mcon on this column's li (its met1 vertical starts there).
    mcon_y: i64,
}

/// A device as drawn: `fingers` gates of `finger_w` each; its source/drain
/// columns carry `first` and `other` alternately from the left (a MOS is
/// symmetric, so either of drain and source may come first).
#[derive(Clone)]
struct Drawn {
    nmos: bool,
    finger_w: i64,
    fingers: i64,
    l: i64,
    first: String,
    g: String,
    other: String,
}

impl Drawn {
    fn last(&self) -> &str {
        if self.fingers % 2 == 0 { &self.first } else { &self.other }
    }
}

fn devices(s: &Subckt) -> Result<Vec<Drawn>, String> {
    for p in SUPPLIES {
        if !s.ports.iter().any(|q| q == p) {
            return Err(format!("stick: cell {}: no '{p}' port (the rails are vdd and vss)", s.name));
        }
    }
    let mut out = vec![];
    for i in &s.instances {
        let Device::Mos(m) = &i.device else {
            return Err(format!("stick: cell {}: instance {} is not a MOS transistor ({:?}); only flat nfet/pfet cells are drawn", s.name, i.name, i.device));
        };
        let [d, g, src, b] = i.conns.as_slice() else {
            return Err(format!("stick: cell {}: instance {} has {} terminals, not D G S B", s.name, i.name, i.conns.len()));
        };
        let nmos = match m.model {
            MosModel::Nfet01v8 => true,
            MosModel::Pfet01v8 => false,
        };
        let body = if nmos { "vss" } else { "vdd" };
        if b != body {
            return Err(format!("stick: cell {}: {} body is '{b}'; the generator's wells and taps tie it to {body}", s.name, i.name));
        }
        if m.mult != 1 {
            return Err(format!("stick: cell {}: {} has mult={}; only nf is drawn", s.name, i.name, m.mult));
        }
        m.validate().map_err(|e| format!("stick: cell {}: {}: {e}", s.name, i.name))?;
        let band = if nmos { N_BAND } else { P_BAND };
        let wf = m.w.as_nm() / m.nf as i64;
        // Split each schematic finger into the fewest equal parts that fit the band, on the grid.
        let mut k = (wf + band - 1) / band;
        while wf % (k * units::GRID_NM) != 0 || wf / k > band {
            k += 1;
            if wf / k < m.model.w_min().as_nm() {
                return Err(format!("stick: cell {}: {}: finger width {wf} nm does not split into grid-clean parts of at most {band} nm", s.name, i.name));
            }
        }
        out.push(Drawn {
            nmos,
            finger_w: wf / k,
            fingers: m.nf as i64 * k,
            l: m.l.as_nm(),
            first: src.clone(),
            g: g.clone(),
            other: d.clone(),
        });
    }
    if out.is_empty() {
        return Err(format!("stick: cell {}: no transistors", s.name));
    }
    Ok(out)
}

fn rect(c: &mut Cell, l: tech::layers::Layer, x0: i64, y0: i64, x1: i64, y1: i64) {
    c.rect(l, Rect::nm(x0, y0, x1, y1));
}

/// Licon bottoms up a source/drain column over [y0, y1] (licon.5c at the ends).
fn cuts(y0: i64, y1: i64) -> Vec<i64> {
    crate::draw::cut_column(y0, y1, v(r::DIFF_ENC_LICON_ADJ))
}

/// How a device sits relative to the one placed before it.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
enum Place {
    /// Its own diffusion island, right of everything placed so far.
    Own,
    /// Continues the previous device's diffusion (same band), sharing its last column.
    Shared,
    /// Over or under the previous device (the other band), on the same columns.
    Stacked,
}

/// An nmos and a pmos that can be stacked on the same columns: one gate net,
/// the same fingers and gate length, one source/drain on the band's supply
/// and the other on the same signal net. Each column is then either that
/// signal (one vertical joins both) or vss below and vdd above (verticals
/// to opposite rails). Returns them turned supply-first, nmos first.
fn complementary(a: &Drawn, b: &Drawn) -> Option<(Drawn, Drawn)> {
    let (n, p) = if a.nmos { (a, b) } else { (b, a) };
    if n.nmos == p.nmos || n.g != p.g || n.fingers != p.fingers || n.l != p.l {
        return None;
    }
    let supply_first = |d: &Drawn, supply: &str| {
        let mut d = d.clone();
        if d.other == supply {
            std::mem::swap(&mut d.first, &mut d.other);
        }
        (d.first == supply && !SUPPLIES.contains(&d.other.as_str())).then_some(d)
    };
    let (n, p) = (supply_first(n, "vss")?, supply_first(p, "vdd")?);
    (n.other == p.other).then_some((n, p))
}

/// Placement order. With `stack`, complementary pairs (inverters) go on the
/// same columns. With `share`, after each lone device comes the first
/// remaining lone one of its band and finger width that has a source/drain on
/// the net of the previous device's last column, turned to put it first: the
/// two then share that column and one diffusion. Otherwise schematic order.
fn order(devs: Vec<Drawn>, stack: bool, share: bool) -> Vec<(Drawn, Place)> {
    let mut units: Vec<Vec<Drawn>> = vec![];
    let mut taken = vec![false; devs.len()];
    for i in 0..devs.len() {
        if taken[i] {
            continue;
        }
        taken[i] = true;
        let pair = (i + 1..devs.len()).filter(|_| stack).find_map(|j| Some((j, complementary(&devs[i], &devs[j]).filter(|_| !taken[j])?)));
        match pair {
            Some((j, (n, p))) => {
                taken[j] = true;
                units.push(vec![n, p]);
            }
            None => units.push(vec![devs[i].clone()]),
        }
    }
    let lone = |u: &Vec<Drawn>| u.len() == 1;
    let fits = |d: &Drawn, e: &Drawn, net: &str| e.nmos == d.nmos && e.finger_w == d.finger_w && (e.first == net || e.other == net);
    let mut out: Vec<(Drawn, Place)> = vec![];
    while !units.is_empty() {
        let prev = out.last().filter(|(_, p)| share && *p != Place::Stacked).map(|(d, _)| d.clone());
        let next = prev.and_then(|p| {
            let k = units.iter().position(|u| lone(u) && fits(&p, &u[0], p.last()))?;
            let mut d = units.remove(k).remove(0);
            if d.first != p.last() {
                std::mem::swap(&mut d.first, &mut d.other);
            }
            Some(d)
        });
        if let Some(d) = next {
            out.push((d, Place::Shared));
            continue;
        }
        let mut u = units.remove(0);
        if u.len() == 2 {
            let p = u.pop().expect("pair");
            out.push((u.pop().expect("pair"), Place::Own));
            out.push((p, Place::Stacked));
            continue;
        }
        // A new island: turn it so its last column can start a shared one.
        let mut d = u.remove(0);
        let continues = |net: &str| units.iter().any(|e| lone(e) && fits(&d, &e[0], net));
        if share && !continues(d.last()) && d.fingers % 2 == 1 && continues(&d.first) {
            std::mem::swap(&mut d.first, &mut d.other);
        }
        out.push((d, Place::Own));
    }
    out
}

/// Draw one device with its first source/drain column at `x` (already drawn
/// by the previous device when `shared`); returns its columns and its last column's x.
fn draw_device(c: &mut Cell, dev: &Drawn, x: i64, shared: bool) -> (Vec<Column>, i64) {
    let f = FRAME;
    let step = max(COLUMN_PITCH, grid(LIC / 2 + v(r::LICON_GATE_SPACE) + dev.l / 2));
    let (dy0, dy1) = if dev.nmos { (f.yn1 - dev.finger_w, f.yn1) } else { (f.yp0, f.yp0 + dev.finger_w) };
    let n = dev.fingers;
    let x_end = x + 2 * n * step;
    rect(c, DIFF, x - DIFF_END, dy0, x_end + DIFF_END, dy1);
    let mut cols = vec![];
    let ys = cuts(dy0, dy1);
    let li_e = v(r::LI_ENC_LICON_ADJ);
    for k in (shared as i64)..=n {
        let cx = x + 2 * k * step;
        let net = if k % 2 == 0 { &dev.first } else { &dev.other };
        for &y in &ys {
            rect(c, LICON, cx - LIC / 2, y, cx + LIC / 2, y + LIC);
        }
        rect(c, LI, cx - LIC / 2, ys[0] - li_e, cx + LIC / 2, ys[ys.len() - 1] + LIC + li_e);
        // The mcon sits on the contact nearest where its vertical goes: the rail, or the channel.
        let to_bottom = if SUPPLIES.contains(&net.as_str()) { net == "vss" } else { !dev.nmos };
        let mcon_y = if to_bottom { ys[0] } else { ys[ys.len() - 1] };
        cols.push(Column { x: cx, net: net.clone(), mcon_y });
    }
    let endcap = v(r::POLY_ENDCAP);
    let (pe, pe_adj) = (v(r::POLY_ENC_LICON), v(r::POLY_ENC_LICON_ADJ));
    for k in 0..n {
        let gx = x + (2 * k + 1) * step;
        let (g0, g1) = (gx - dev.l / 2, gx - dev.l / 2 + dev.l);
        let ly = if dev.nmos { f.n_gate_licon } else { f.p_gate_licon };
        if dev.nmos {
            rect(c, POLY, g0, dy0 - endcap, g1, ly);
        } else {
            rect(c, POLY, g0, ly + LIC, g1, dy1 + endcap);
        }
        let half = max(LIC / 2 + pe, dev.l / 2);
        rect(c, POLY, gx - half, ly - pe_adj, gx + half, ly + LIC + pe_adj);
        rect(c, LICON, gx - LIC / 2, ly, gx + LIC / 2, ly + LIC);
        rect(c, LI, gx - LIC / 2, ly - li_e, gx + LIC / 2, ly + LIC + li_e);
        cols.push(Column { x: gx, net: dev.g.clone(), mcon_y: ly });
    }
    (cols, x_end)
}

/// Assign each interval (by index) to the lowest track free from its left end (left-edge algorithm).
fn left_edge(intervals: &[(i64, i64)]) -> Vec<usize> {
    let mut order: Vec<usize> = (0..intervals.len()).collect();
    order.sort_by_key(|&i| intervals[i]);
    let mut ends: Vec<i64> = vec![];
    let mut track = vec![0; intervals.len()];
    for i in order {
        let (a, b) = intervals[i];
        match ends.iter().position(|&e| e + v(r::M2_SPACE) <= a) {
            Some(t) => {
                ends[t] = b;
                track[i] = t;
            }
            None => {
                ends.push(b);
                track[i] = ends.len() - 1;
            }
        }
    }
    track
}

/// Lay out a flat nfet/pfet subcircuit with body terminals on vss/vdd. The
/// placements are tried densest first (stacked pairs and shared columns,
/// then each alone, then schematic order); the first whose nets fit the
/// frame's tracks is drawn.
pub fn layout(s: &Subckt) -> Result<Cell, String> {
    let devs = devices(s)?;
    let mut err = String::new();
    for (stack, share) in [(true, true), (true, false), (false, true), (false, false)] {
        match place_and_route(s, order(devs.clone(), stack, share)) {
            Ok(c) => return Ok(c),
            Err(e) => err = e,
        }
    }
    Err(err)
}

fn place_and_route(s: &Subckt, devs: Vec<(Drawn, Place)>) -> Result<Cell, String> {
    let f = FRAME;
    let mut c = Cell::new(&s.name, Rect::nm(0, 0, 0, f.height));

    // Devices left to right; a diffusion gap only between islands of one band.
    let mut cols: Vec<Column> = vec![];
    // The previous device's first and last column, the last column of each band's diffusion, the rightmost column.
    let mut prev: Option<(i64, i64)> = None;
    let (mut n_end, mut p_end): (Option<i64>, Option<i64>) = (None, None);
    let mut right = EDGE + DIFF_END - COLUMN_PITCH;
    for (k, (d, place)) in devs.iter().enumerate() {
        // An island keeps difftap.3 from its band's last diffusion, and from the other band's if a device stacks on it.
        let stacked_next = devs.get(k + 1).is_some_and(|(_, p)| *p == Place::Stacked);
        let ends = [if d.nmos || stacked_next { n_end } else { None }, if !d.nmos || stacked_next { p_end } else { None }];
        let x = match (place, prev) {
            (Place::Shared, Some((_, end))) => end,
            (Place::Stacked, Some((start, _))) => start,
            _ => ends.into_iter().flatten().fold(right + COLUMN_PITCH, |x, e| x.max(e + 2 * DIFF_END + v(r::DIFFTAP_SPACE))),
        };
        let (cs, end) = draw_device(&mut c, d, x, *place == Place::Shared);
        cols.extend(cs);
        prev = Some((x, end));
        if d.nmos { n_end = Some(end) } else { p_end = Some(end) }
        right = right.max(end);
    }
    let dev_right = right + DIFF_END + EDGE;

    // Port pads: at their net's mean column x, pushed right to keep m3.2 between them.
    let mut nets: BTreeMap<&str, Vec<i64>> = BTreeMap::new();
    for col in &cols {
        if !SUPPLIES.contains(&col.net.as_str()) {
            nets.entry(col.net.as_str()).or_default().push(col.x);
        }
    }
    let mut wanted: Vec<(i64, &str)> = vec![];
    for p in &s.ports {
        if SUPPLIES.contains(&p.as_str()) {
            continue;
        }
        let xs = nets.get(p.as_str()).ok_or_else(|| format!("stick: cell {}: port '{p}' connects to no device", s.name))?;
        wanted.push((grid(xs.iter().sum::<i64>() / xs.len() as i64), p.as_str()));
    }
    wanted.sort();
    let mut pads: BTreeMap<&str, i64> = BTreeMap::new();
    let mut next = EDGE + PAD_W / 2;
    for (want, p) in wanted {
        let cx = want.max(next);
        pads.insert(p, cx);
        next = cx + PAD_W + v(r::M3_SPACE);
    }
    let pad_right = pads.values().map(|&cx| cx + PAD_W / 2 + EDGE).max().unwrap_or(0);
    let w = grid(dev_right.max(pad_right));
    c.boundary = Rect::nm(0, 0, w, f.height);

    // Tracks: one interval per signal net, covering its vias and its pad's via2.
    let names: Vec<&str> = nets.keys().copied().collect();
    let spans: Vec<(i64, i64)> = names
        .iter()
        .map(|n| {
            let xs = &nets[n];
            let (mut a, mut b) = (xs.iter().min().unwrap() - TRACK_END_VIA1, xs.iter().max().unwrap() + TRACK_END_VIA1);
            if let Some(&p) = pads.get(n) {
                a = a.min(p - TRACK_END_VIA2);
                b = b.max(p + TRACK_END_VIA2);
            }
            (a, b)
        })
        .collect();
    let tracks = left_edge(&spans);
    let used = tracks.iter().max().map_or(0, |t| t + 1);
    if used > f.tracks {
        return Err(format!("stick: cell {}: needs {used} met2 tracks, the frame holds {}", s.name, f.tracks));
    }
    let track_y = |t: usize| f.track0 + t as i64 * TRACK_PITCH;
    let mut net_y: BTreeMap<&str, i64> = BTreeMap::new();
    for (k, n) in names.iter().enumerate() {
        let y = track_y(tracks[k]);
        net_y.insert(n, y);
        rect(&mut c, MET2, spans[k].0, y - TRACK_W / 2, spans[k].1, y + TRACK_W / 2);
        // Internal nets carry their schematic name, so a parent can name them
        // in its hierarchy and benches find them in an extracted netlist.
        if !s.ports.iter().any(|p| p == n) {
            c.label(n, MET2, Length::nm((spans[k].0 + spans[k].1) / 2), Length::nm(y));
        }
    }

    // Verticals: mcon to the net's track (via1) or to its rail.
    let (mc, vs) = (v(r::MCON_SIZE), v(r::VIA_SIZE));
    let (mcon_enc, via_enc) = (v(r::M1_ENC_MCON_ADJ), v(r::M1_ENC_VIA_ADJ));
    let min_len = grid((r::M1_MIN_AREA.1 * 1e6 / M1_VERT as f64).ceil() as i64);
    for col in &cols {
        rect(&mut c, MCON, col.x - mc / 2, col.mcon_y, col.x + mc / 2, col.mcon_y + mc);
        let (mut y0, mut y1) = (col.mcon_y - mcon_enc, col.mcon_y + mc + mcon_enc);
        match col.net.as_str() {
            "vss" => y0 = 0,
            "vdd" => y1 = f.height,
            n => {
                let ty = net_y[n];
                rect(&mut c, VIA, col.x - vs / 2, ty - vs / 2, col.x + vs / 2, ty + vs / 2);
                y0 = y0.min(ty - vs / 2 - via_enc);
                y1 = y1.max(ty + vs / 2 + via_enc);
                if y1 - y0 < min_len {
                    y1 = y0 + min_len;
                }
            }
        }
        rect(&mut c, MET1, col.x - M1_VERT / 2, y0, col.x + M1_VERT / 2, y1);
    }

    // Pads span every track position, so all of them share one y range.
    let (v2, m3e) = (v(r::VIA2_SIZE), v(r::M3_ENC_VIA2));
    let pad_y = (f.track0 - v2 / 2 - m3e, track_y(f.tracks - 1) + v2 / 2 + m3e);
    let mut pins: Vec<(&str, tech::layers::Layer, Rect)> = vec![];
    for p in &s.ports {
        let pin = match p.as_str() {
            "vss" => (MET1, Rect::nm(0, 0, w, f.rail)),
            "vdd" => (MET1, Rect::nm(0, f.height - f.rail, w, f.height)),
            n => {
                let (cx, ty) = (pads[n], net_y[n]);
                rect(&mut c, VIA2, cx - v2 / 2, ty - v2 / 2, cx + v2 / 2, ty + v2 / 2);
                let pad = Rect::nm(cx - PAD_W / 2, pad_y.0, cx + PAD_W / 2, pad_y.1);
                c.rect(MET3, pad);
                (MET3, pad)
            }
        };
        pins.push((p.as_str(), pin.0, pin.1));
    }

    // Taps under the rails: licons along x, li over them, an mcon on every other one (ct.2).
    for (y0, y1) in [f.ptap, f.ntap] {
        rect(&mut c, TAP, EDGE, y0, w - EDGE, y1);
        let ly = y0 + v(r::TAP_ENC_LICON);
        let xs = crate::draw::cut_column(EDGE, w - EDGE, v(r::TAP_ENC_LICON));
        for &lx in &xs {
            rect(&mut c, LICON, lx, ly, lx + LIC, ly + LIC);
        }
        let li_e = v(r::LI_ENC_LICON_ADJ);
        rect(&mut c, LI, xs[0] - li_e, ly, xs[xs.len() - 1] + LIC + li_e, ly + LIC);
        for &lx in xs.iter().step_by(2) {
            rect(&mut c, MCON, lx, ly, lx + mc, ly + mc);
        }
    }

    // Full-width layers: rails, well, implants, npc.
    rect(&mut c, MET1, 0, 0, w, f.rail);
    rect(&mut c, MET1, 0, f.height - f.rail, w, f.height);
    rect(&mut c, NWELL, 0, f.nwell_bottom, w, f.height);
    rect(&mut c, PSDM, 0, 0, w, f.split.0);
    rect(&mut c, NSDM, 0, f.split.0, w, f.split.1);
    rect(&mut c, PSDM, 0, f.split.1, w, f.split.2);
    rect(&mut c, NSDM, 0, f.split.2, w, f.height);
    rect(&mut c, NPC, 0, f.npc.0, w, f.npc.1);

    for (name, layer, r) in pins {
        c.pin(name, layer, r)?;
    }
    Ok(c)
}

#[cfg(test)]
mod tests;
