//! The macro's layout: the tiler's array, the logic cells in rows below it
//! and the row decoder beside it, supply straps on both sides, pins along the
//! bottom edge, and every signal net routed on met3/met4 by [`route`]
//! (floorplan drawing: docs/macro-layout.md).
//!
//! The logic cells come from one generator with a common height; their
//! met1 rails run on to the straps. Nothing is written unless the wires and
//! pads keep the met3/met4 spacing ([`route::spacing_violations`]) and the
//! top cell's pins equal the netlist's ports in order.

use crate::{Macro, ARRAY};
use layout::{Cell, Library, Orient, Pin, Rect, Shape};
use netlist::Device;
use tech::layers::{Purpose, LI, MET1, MET2, MET3, VIA, VIA2};
use tech::rules::{self as r, Rule};
use units::Length;

fn v(rule: Rule) -> i64 {
    rule.value.as_nm()
}

/// Half size of the met3 landing pad over a via2 (500 nm square: m3.6 minimum area).
const PAD_HALF: i64 = 250;
/// Space left between the logic rows and the array, and around the block (nm).
const GAP: i64 = 3000;
/// Step between the pad positions tried along an array pin (nm).
const ACCESS_STEP: i64 = 35;
/// How far below its end a vertical met2 array pin may be reached (inside [`GAP`]).
const EXTEND_BELOW: i64 = 1500;
/// Height of the band along the bottom edge that holds the macro's signal pins.
const PIN_BAND: i64 = 2000;
/// Width of each supply strap (met2).
const STRAP_W: i64 = 1500;
/// Space beside each supply strap.
const STRAP_SPACE: i64 = 500;
/// Stacks of row-decoder gates beside the array (gates are taller than a bitcell row).
const DECODER_STACKS: usize = 2;
/// Centre distance of the macro's pins along the bottom edge.
const PIN_PITCH: i64 = 1000;

/// How a logic cell's layout is obtained (the cell generator).
pub type CellLayout<'a> = &'a dyn Fn(&dyn cells::Cell) -> Result<Cell, String>;

/// Where each logic instance sits.
struct Placed {
    inst: String,
    cell: String,
    conns: Vec<String>,
    at: layout::Placement,
}

/// Instance names with their numbers compared as numbers (`rowdec2` before `rowdec10`).
fn natural_key(s: &str) -> (String, usize) {
    let digits = s.len() - s.trim_end_matches(|c: char| c.is_ascii_digit()).len();
    let (stem, num) = s.split_at(s.len() - digits);
    (stem.to_string(), num.parse().unwrap_or(0))
}

/// Round up to the 5 nm grid.
fn grid(x: i64) -> i64 {
    (x + 4).div_euclid(5) * 5
}

fn sh(layer: tech::layers::Layer, rect: Rect) -> Shape {
    Shape { layer, purpose: Purpose::Drawing, rect }
}

fn square(cx: i64, cy: i64, half: i64) -> Rect {
    Rect::nm(cx - half, cy - half, cx + half, cy + half)
}

/// Gap between two rectangles (negative when they overlap).
fn gap(a: &Rect, b: &Rect) -> i64 {
    let gx = (b.x0 - a.x1).max(a.x0 - b.x1).as_nm();
    let gy = (b.y0 - a.y1).max(a.y0 - b.y1).as_nm();
    gx.max(gy)
}

/// A via stack from an array pin (met1 or met2) up to a met3 pad: the first
/// point along the pin where every pad keeps its spacing from foreign metal
/// and from the pads already placed.
fn access(pin: &Pin, flat: &[Shape], pads: &[Rect]) -> Result<(i64, i64, Vec<Shape>), String> {
    let (v1, v2) = (v(r::VIA_SIZE) / 2, v(r::VIA2_SIZE) / 2);
    // Pads are narrow across the pin (the plain enclosure) and long along it
    // (the enclosure required on one of two adjacent sides).
    let (m1_across, m1_along) = (v1 + v(r::M1_ENC_VIA), v1 + v(r::M1_ENC_VIA_ADJ));
    let (m2_across, m2_along) = ((v1 + v(r::M2_ENC_VIA)).max(v2 + v(r::M2_ENC_VIA2)), (v1 + v(r::M2_ENC_VIA_ADJ)).max(v2 + v(r::M2_ENC_VIA2_ADJ)));
    let pr = pin.rect;
    // Metal that touches the pin is the pin's own net.
    let foreign = |layer: tech::layers::Layer, pad: &Rect, space: i64| {
        flat.iter().any(|s| s.layer == layer && gap(&s.rect, &pr) > 0 && gap(&s.rect, pad) < space)
    };
    let horizontal = pr.width() >= pr.height();
    let (lo, hi) = if horizontal { (pr.x0.as_nm(), pr.x1.as_nm()) } else { (pr.y0.as_nm(), pr.y1.as_nm()) };
    // A vertical met2 pin may also be reached below its end, through a met2 stub.
    let below = if !horizontal && pin.layer == MET2 { EXTEND_BELOW } else { 0 };
    let (cx0, cy0) = pr.center();
    let pad = |cx: i64, cy: i64, across: i64, along: i64| {
        if horizontal { Rect::nm(cx - along, cy - across, cx + along, cy + across) } else { Rect::nm(cx - across, cy - along, cx + across, cy + along) }
    };
    // Pad centres along the pin; the pads overlap the pin, so they are on its net.
    let mut t = grid(hi);
    while t >= lo - below {
        let (cx, cy) = if horizontal { (t, cy0.as_nm()) } else { (cx0.as_nm(), t) };
        let m3 = square(cx, cy, PAD_HALF);
        let m2 = pad(cx, cy, m2_across, m2_along);
        let mut shapes = vec![sh(MET2, m2), sh(VIA2, square(cx, cy, v2)), sh(MET3, m3)];
        let mut m2_new = vec![m2];
        if !horizontal && cy < lo {
            let stub = Rect::new(pr.x0, Length::nm(cy), pr.x1, pr.y0);
            m2_new.push(stub);
            shapes.push(sh(MET2, stub));
        }
        let mut ok = pads.iter().all(|p| gap(p, &m3) >= v(r::M3_SPACE)) && !m2_new.iter().any(|m| foreign(MET2, m, v(r::M2_SPACE)));
        if pin.layer == MET1 {
            let m1 = pad(cx, cy, m1_across, m1_along);
            ok = ok && !foreign(MET1, &m1, v(r::M1_SPACE)) && !flat.iter().any(|s| s.layer == MET2 && gap(&s.rect, &m2) < v(r::M2_SPACE));
            shapes.extend([sh(MET1, m1), sh(VIA, square(cx, cy, v1))]);
        } else if pin.layer != MET2 {
            return Err(format!("macro layout: array pin {} is on {}, not met1 or met2", pin.name, pin.layer.name));
        }
        if ok {
            return Ok((cx, cy, shapes));
        }
        t -= ACCESS_STEP;
    }
    Err(format!("macro layout: no room for a via stack on array pin {} at {:?}", pin.name, pr))
}

/// Via1s joining a met1 rail to the met2 strap whose left edge is at `sx`.
fn vias_on(top: &mut Cell, sx: i64, rail: &Rect) -> Result<(), String> {
    let vh = v(r::VIA_SIZE) / 2;
    let enc = v(r::M1_ENC_VIA_ADJ).max(v(r::M2_ENC_VIA_ADJ));
    let (y0, y1) = (rail.y0.as_nm() + vh + enc, rail.y1.as_nm() - vh - enc);
    if y0 > y1 {
        return Err(format!("macro layout: rail {rail:?} is too narrow for a via"));
    }
    let pitch = 2 * vh + v(r::VIA_SPACE);
    let mut y = y0;
    while y <= y1 {
        let mut x = sx + vh + enc;
        while x <= sx + STRAP_W - vh - enc {
            top.rect(VIA, square(x, grid(y), vh));
            x += pitch;
        }
        y += pitch;
    }
    Ok(())
}

/// The rails (met1 pins named vdd / vss) of a placed cell, in the parent's coordinates.
fn rails(c: &Cell, at: &layout::Placement) -> Vec<(String, Rect)> {
    c.pins
        .iter()
        .filter(|p| p.layer == MET1 && (p.name == "vdd" || p.name == "vss"))
        .map(|p| (p.name.clone(), p.rect.place(at)))
        .collect()
}

/// The macro's layout library: leaf cells, the array, the logic cells, the top cell last.
pub fn layout(m: &Macro, cell_layout: CellLayout) -> Result<Library, String> {
    let name = m.interface.name.clone();
    let top_sub = m.netlist.subckt(&name).ok_or_else(|| format!("macro layout: no subckt {name}"))?;
    let array_cfg = tiler::Config::new(m.config.rows, m.config.cols, m.config.mux, Some(Macro::array_name(&m.config)))?;
    let mut lib = tiler::layout::block(&array_cfg, None)?;
    let array = lib.top().clone();

    // Logic instances and their cells' layouts, one height for all.
    let mut logic: Vec<(String, String, Vec<String>)> = vec![];
    let mut array_conns: Vec<String> = vec![];
    for i in &top_sub.instances {
        match &i.device {
            Device::Cell(c) if i.name == ARRAY => {
                debug_assert_eq!(*c, array.name);
                array_conns = i.conns.clone();
            }
            Device::Cell(c) => logic.push((i.name.clone(), c.clone(), i.conns.clone())),
            _ => return Err(format!("macro layout: top-level instance {} is not a cell", i.name)),
        }
    }
    let mut cells_used: Vec<Cell> = vec![];
    for (_, c, _) in &logic {
        if !cells_used.iter().any(|u| &u.name == c) {
            let leaf = m.library.0.iter().find(|l| l.name() == c).ok_or_else(|| format!("macro layout: no leaf cell {c}"))?;
            let lay = cell_layout(leaf.as_ref())?;
            let (mut have, mut want) = (lay.pin_names(), leaf.pins().iter().map(|p| p.to_string()).collect::<Vec<_>>());
            have.sort();
            want.sort();
            if have != want {
                return Err(format!("macro layout: {c}'s layout pins {:?} differ from its declared pins {:?}", lay.pin_names(), leaf.pins()));
            }
            cells_used.push(lay);
        }
    }
    let get = |c: &str| cells_used.iter().find(|u| u.name == c).expect("laid out above");
    let h = cells_used.first().map(|c| c.boundary.height().as_nm()).ok_or("macro layout: no logic cells")?;
    if let Some(c) = cells_used.iter().find(|c| c.boundary.height().as_nm() != h) {
        return Err(format!("macro layout: logic cell {} is {} nm tall, the others {h} nm", c.name, c.boundary.height().as_nm()));
    }

    // The row decoder's gates stand in two stacks left of the array, each
    // beside its word lines; the other cells fill rows below the array,
    // nearest it first the cells that talk to it (read path, registers).
    let (decoder, mut logic): (Vec<_>, Vec<_>) = logic.into_iter().partition(|(inst, _, _)| inst.starts_with("rowdec"));
    let rank = |cell: &str| match cell {
        c if c.contains("read_out") => 0,
        c if c.contains("dff") => 1,
        c if c.contains("ctrl") => 2,
        _ => 3,
    };
    logic.sort_by_key(|(inst, cell, _)| (rank(cell), natural_key(inst)));
    let x_l = 2 * (STRAP_W + STRAP_SPACE) + GAP;
    let dec_w = decoder.iter().map(|(_, c, _)| get(c).boundary.width().as_nm()).max().unwrap_or(0);
    let x_array = x_l + DECODER_STACKS as i64 * dec_w + GAP;
    let aw = array.boundary.width().as_nm();
    let widest = cells_used.iter().map(|c| c.boundary.width().as_nm()).max().unwrap_or(0);
    let row_w = (x_array + aw - x_l).max(widest);
    // First fit: each cell into the first row (nearest the array) with room.
    let mut rows: Vec<(Vec<usize>, i64)> = vec![];
    for (k, (_, c, _)) in logic.iter().enumerate() {
        let w = get(c).boundary.width().as_nm();
        match rows.iter_mut().find(|(_, used)| used + w <= row_w) {
            Some((row, used)) => {
                row.push(k);
                *used += w;
            }
            None => rows.push((vec![k], w)),
        }
    }
    let n_rows = rows.len() as i64;
    // Row k from the bottom of a stack starting at y0; odd rows mirrored onto the row below.
    let row_at = |y0: i64, k: i64| if k % 2 == 0 { (y0 + k * h, Orient::R0) } else { (y0 + (k + 1) * h, Orient::MX) };
    let mut placed: Vec<Placed> = vec![];
    let mut place = |x: i64, (y, orient): (i64, Orient), (inst, cell, conns): &(String, String, Vec<String>)| {
        placed.push(Placed { inst: inst.clone(), cell: cell.clone(), conns: conns.clone(), at: layout::Placement { x: Length::nm(x), y: Length::nm(y), orient } });
    };
    for (t, (row, _)) in rows.iter().enumerate() {
        let mut x = x_l;
        for &i in row {
            place(x, row_at(PIN_BAND, n_rows - 1 - t as i64), &logic[i]);
            x += get(&logic[i].1).boundary.width().as_nm();
        }
    }
    let y_array = PIN_BAND + n_rows * h + GAP;
    let array_at = layout::Placement { x: Length::nm(x_array), y: Length::nm(y_array), orient: Orient::R0 };
    // Decoder gate r in stack r % 2, level r / 2, from the array's first bitcell row up.
    let y_dec = y_array + array.pins.iter().find(|p| p.name == tiler::nets::wlin(0)).map_or(0, |p| p.rect.y0.as_nm()) - grid(h / 2);
    let mut dec_top = y_dec;
    for (inst, cell, conns) in &decoder {
        let r: i64 = inst.trim_start_matches("rowdec").parse().map_err(|_| format!("macro layout: decoder instance {inst}"))?;
        let level = r / DECODER_STACKS as i64;
        place(x_l + (r % DECODER_STACKS as i64) * dec_w, row_at(y_dec, level), &(inst.clone(), cell.clone(), conns.clone()));
        dec_top = dec_top.max(y_dec + (level + 1) * h);
    }
    let strap_x = x_l + row_w + GAP;
    let straps = [("vss", STRAP_SPACE), ("vdd", 2 * STRAP_SPACE + STRAP_W), ("vss", strap_x), ("vdd", strap_x + STRAP_W + STRAP_SPACE)];
    let width = strap_x + 2 * STRAP_W + STRAP_SPACE + GAP;
    let height = (y_array + array.boundary.height().as_nm()).max(dec_top) + GAP;
    let mut top = Cell::new(&name, Rect::nm(0, 0, width, height));
    let mut metal: Vec<(String, Shape)> = vec![];
    let mut terminals: Vec<route::Terminal> = vec![];

    // Array pins: a via stack each, the met3 pad a router terminal.
    let flat: Vec<Shape> = lib
        .flatten(&array.name)?
        .into_iter()
        .filter(|s| s.layer == MET1 || s.layer == MET2)
        .map(|s| Shape { rect: s.rect.place(&array_at), ..s })
        .collect();
    let mut pads: Vec<Rect> = vec![];
    let mut by_room: Vec<(&Pin, &String)> = vec![];
    for (port, net) in array.pin_names().iter().zip(&array_conns) {
        if port != "vdd" && port != "vss" {
            by_room.push((array.pins.iter().find(|p| &p.name == port).expect("named pin"), net));
        }
    }
    // Pins with the least room first: the long rails can give way.
    by_room.sort_by_key(|(p, _)| p.rect.width().max(p.rect.height()));
    for (pin, net) in by_room {
        let placed_pin = Pin { rect: pin.rect.place(&array_at), ..pin.clone() };
        let (cx, cy, shapes) = access(&placed_pin, &flat, &pads)?;
        // The macro-level net name, so an extracted netlist carries it (benches probe `dl[g]`).
        top.label(net, MET3, Length::nm(cx), Length::nm(cy));
        pads.push(square(cx, cy, PAD_HALF));
        terminals.push(route::Terminal { net: net.clone(), x: cx, y: cy, hx: PAD_HALF, hy: PAD_HALF });
        metal.extend(shapes.into_iter().map(|s| (net.clone(), s)));
    }

    // Logic cell pins (met3 pads) are terminals; supply rails run on to the straps.
    let mut rail_runs: Vec<(String, Rect)> = vec![];
    for p in &placed {
        let c = get(&p.cell);
        let leaf_pins = m.library.0.iter().find(|l| l.name() == p.cell).expect("leaf").pins();
        for (pin, net) in leaf_pins.iter().zip(&p.conns) {
            if *pin == "vdd" || *pin == "vss" {
                continue;
            }
            let lp = c.pins.iter().find(|q| q.name == *pin && q.layer == MET3).ok_or_else(|| format!("macro layout: {} has no met3 pin {pin}", c.name))?;
            let rect = lp.rect.place(&p.at);
            let (cx, cy) = rect.center();
            terminals.push(route::Terminal {
                net: net.clone(),
                x: cx.as_nm(),
                y: cy.as_nm(),
                hx: rect.width().as_nm() / 2,
                hy: rect.height().as_nm() / 2,
            });
        }
        rail_runs.extend(rails(c, &p.at));
        top.instance(&c.name, p.at.x, p.at.y, p.at.orient);
        // Internal nets named as the schematic's hierarchy has them (`xrd0.q`).
        for l in &c.labels {
            let (x, y) = p.at.apply(l.x, l.y);
            top.label(&format!("x{}.{}", p.inst, l.name), l.layer, x, y);
        }
    }
    top.instance(&array.name, array_at.x, array_at.y, Orient::R0);
    // Storage nodes named as the schematic's hierarchy has them (`xarray.xbit_r0_c0.q`),
    // so benches set and probe them by the same name in an extracted netlist.
    for l in array.labels.iter().filter(|l| l.layer == LI) {
        let (x, y) = array_at.apply(l.x, l.y);
        top.label(&format!("x{ARRAY}.{}", l.name), LI, x, y);
    }

    // Macro signal pins along the bottom edge, each under the net's nearest terminal.
    let ports = Macro::ports(&m.interface);
    let mut wanted: Vec<(String, i64)> = vec![];
    for port in ports.iter().filter(|p| *p != "vdd" && *p != "vss") {
        let x = terminals.iter().filter(|t| &t.net == port).map(|t| t.x).min().ok_or_else(|| format!("macro layout: port {port} reaches no cell"))?;
        wanted.push((port.clone(), x));
    }
    wanted.sort_by_key(|(_, x)| *x);
    // As near each wanted x as the pitch allows, pushed back left from the straps if needed.
    let mut xs: Vec<i64> = vec![];
    for (_, x) in &wanted {
        let lo = xs.last().map_or(x_l + PIN_PITCH / 2, |p| p + PIN_PITCH);
        xs.push(grid((*x).max(lo)));
    }
    let mut hi = strap_x - GAP;
    for x in xs.iter_mut().rev() {
        *x = (*x).min(hi);
        hi = *x - PIN_PITCH;
    }
    if xs.first().is_some_and(|&x| x < x_l) {
        return Err(format!("macro layout: {} pins do not fit along the bottom edge", wanted.len()));
    }
    let mut pin_rects: Vec<(String, Rect)> = vec![];
    for ((port, _), cx) in wanted.iter().zip(xs) {
        let rect = Rect::nm(cx - PAD_HALF, 0, cx + PAD_HALF, 2 * PAD_HALF + 500);
        let (_, cy) = rect.center();
        terminals.push(route::Terminal { net: port.clone(), x: cx, y: cy.as_nm(), hx: PAD_HALF, hy: rect.height().as_nm() / 2 });
        pin_rects.push((port.clone(), rect));
        metal.push((port.clone(), sh(MET3, rect)));
    }

    // Supply: every cell row's rails run left to the left straps and, below
    // the array, right to the right straps; the array's rails run right. Via1
    // where a rail meets a strap of its net.
    rail_runs.sort_by_key(|(n, r)| (n.clone(), r.y0, r.y1, r.x0));
    let mut merged: Vec<(String, Rect)> = vec![];
    for (n, r) in rail_runs {
        match merged.last_mut() {
            Some((mn, mr)) if *mn == n && mr.y0 == r.y0 && mr.y1 == r.y1 => mr.x1 = mr.x1.max(r.x1),
            _ => merged.push((n, r)),
        }
    }
    let below_array = |r: &Rect| r.y1.as_nm() < y_array;
    for p in &array.pins {
        if p.name == "vdd" || p.name == "vss" {
            let r = p.rect.place(&array_at);
            merged.push((p.name.clone(), r));
        }
    }
    for (net, rail) in &merged {
        let is_array = rail.x0.as_nm() >= x_array;
        let (x0, x1) = (
            if is_array { rail.x1.as_nm() } else { straps[0].1 },
            if is_array || below_array(rail) { strap_x + 2 * STRAP_W + STRAP_SPACE } else { rail.x0.as_nm() },
        );
        top.rect(MET1, Rect::nm(x0, rail.y0.as_nm(), x1, rail.y1.as_nm()));
        for &(_, sx) in straps.iter().filter(|(sn, sx)| sn == net && *sx >= x0 && sx + STRAP_W <= x1.max(rail.x1.as_nm())) {
            vias_on(&mut top, sx, rail)?;
        }
    }
    for &(_, sx) in &straps {
        top.rect(MET2, Rect::nm(sx, 0, sx + STRAP_W, height));
    }

    // Route every signal net over the cells and the array; a pin alone on its
    // net is an obstacle (and an error if the net is a port's or the array's).
    let pad = |t: &route::Terminal| Rect::nm(t.x - t.hx, t.y - t.hy, t.x + t.hx, t.y + t.hy);
    let shared = |t: &route::Terminal| terminals.iter().filter(|u| u.net == t.net).count() > 1;
    let (routable, single): (Vec<route::Terminal>, Vec<route::Terminal>) = terminals.iter().cloned().partition(shared);
    if let Some(t) = single.iter().find(|t| ports.contains(&t.net) || array_conns.contains(&t.net)) {
        return Err(format!("macro layout: net {} has a single pin; nothing drives or reads it", t.net));
    }
    let obstacles = single.iter().map(|t| route::Obstacle { layer: 0, rect: pad(t) }).collect();
    let routed = route::route(&route::Problem { area: (0, 0, strap_x - GAP / 2, height), terminals: routable, obstacles })?;
    // Wires, pin pads and via-stack pads: checked for spacing, then one net's notches filled.
    let mut upper = routed.wires.clone();
    upper.extend(terminals.iter().map(|t| (t.net.clone(), sh(MET3, pad(t)))));
    upper.extend(metal.iter().filter(|(_, s)| s.layer == MET3).cloned());
    let bad = route::spacing_violations(&upper);
    if !bad.is_empty() {
        return Err(format!("macro layout: met3/met4 spacing violated:\n  {}", bad.join("\n  ")));
    }
    for (_, s) in metal.iter().chain(&routed.wires).chain(&route::fill_notches(&upper)) {
        top.rect(s.layer, s.rect);
    }

    // Ports in the netlist's order.
    for port in &ports {
        match port.as_str() {
            "vdd" | "vss" => {
                let sx = straps.iter().rev().find(|(n, _)| n == port).expect("a strap per supply").1;
                top.pin(port, MET2, Rect::nm(sx, 0, sx + STRAP_W, height))?
            }
            p => {
                let rect = pin_rects.iter().find(|(n, _)| n == p).map(|(_, r)| *r).expect("placed above");
                top.pin(p, MET3, rect)?
            }
        };
    }
    if top.pin_names() != ports {
        return Err(format!("macro layout: pins {:?} differ from the netlist's ports {ports:?}", top.pin_names()));
    }
    for c in cells_used {
        lib.add(c);
    }
    lib.add(top);
    Ok(lib)
}

#[cfg(test)]
mod tests {
    use super::*;

    /// A stand-in for the cell generator: rails and one met3 pad per signal pin, 0.8 um apart.
    fn boxes(c: &dyn cells::Cell) -> Result<Cell, String> {
        let sig: Vec<&str> = c.pins().iter().copied().filter(|p| *p != "vdd" && *p != "vss").collect();
        let w = grid(800 * (sig.len() as i64 + 2) + (c.schematic().instances.len() as i64) * 300);
        let mut cell = Cell::new(c.name(), Rect::nm(0, 0, w, 6000));
        for (k, p) in sig.iter().enumerate() {
            let x = 800 * (k as i64 + 1);
            cell.rect(MET3, square(x, 3000, 250));
            cell.pin(p, MET3, square(x, 3000, 250))?;
        }
        cell.pin("vss", MET1, Rect::nm(0, 0, w, 400))?;
        cell.pin("vdd", MET1, Rect::nm(0, 5600, w, 6000))?;
        Ok(cell)
    }

    #[test]
    fn generated_cells_are_placed_routed_and_pinned() {
        for (rows, cols, mux) in [(8, 8, 1), (16, 16, 4)] {
            let cfg = tiler::Config::new(rows, cols, mux, None).unwrap();
            let m = Macro::new(&cfg).unwrap();
            let lib = m.layout().unwrap_or_else(|e| panic!("{rows}x{cols} m{mux}: {e}"));
            let top = lib.top();
            assert_eq!(top.pin_names(), Macro::ports(&m.interface));
            let logic = m.netlist.subckt(&m.interface.name).unwrap().instances.len() - 1;
            assert_eq!(top.instances.len(), logic + 1, "every logic cell and the array placed");
            // Every placed cell inside the boundary, none overlapping another.
            let boxes: Vec<Rect> = top.instances.iter().map(|i| lib.get(&i.cell).unwrap().boundary.place(&i.at)).collect();
            for (k, b) in boxes.iter().enumerate() {
                assert!(top.boundary.contains(b.x0, b.y0) && top.boundary.contains(b.x1, b.y1), "{b:?} outside");
                assert!(boxes[k + 1..].iter().all(|o| !o.overlaps(b)), "{b:?} overlaps another cell");
            }
        }
    }

    #[test]
    fn cells_of_unequal_height_are_refused() {
        let cfg = tiler::Config::new(8, 8, 1, None).unwrap();
        let m = Macro::new(&cfg).unwrap();
        let tall = |c: &dyn cells::Cell| {
            let mut x = boxes(c)?;
            if c.name().contains("dff") {
                x.boundary = Rect::nm(0, 0, x.boundary.x1.as_nm(), 7000);
            }
            Ok(x)
        };
        let e = layout(&m, &tall).err().unwrap();
        assert!(e.contains("nm tall"), "{e}");
    }
}
