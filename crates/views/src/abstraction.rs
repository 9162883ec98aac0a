//! The LEF abstract of any layout top cell (the array block today, the macro
//! when its layout exists): size from the abutment box, pins from the cell's
//! pin shapes, and obstructions that keep a router off the internal metal
//! while every pin shape stays reachable.
//!
//! Obstructions, per routing layer that carries drawn metal:
//! - a layer with no pin: one rectangle over the whole cell;
//! - a pin layer: the drawn metal minus the pin rectangles, cut into
//!   horizontal bands (one rectangle per x-run, bands with the same runs merged
//!   vertically), so no obstruction overlaps a pin. Within a band, gaps
//!   narrower than the layer's width + 2 x spacing are blocked too: no wire
//!   fits there, and the LEF stays smaller.

use crate::lef::{LayerRect, MacroAbstract, PinAbstract, PinKind};
use layout::{Library, Rect};
use tech::layers::{Layer, LI, MET1, MET2, MET3, MET4};
use units::Length;

/// The layers a router sees, bottom up; their kit names are the tech LEF's layer names.
pub const ROUTING_LAYERS: [Layer; 5] = [LI, MET1, MET2, MET3, MET4];

/// Build the abstract of `top` in `lib`. `kinds` gives every pin's direction
/// and use; a pin with no kind, or a kind for a pin the layout lacks, is an error.
pub fn from_layout(lib: &Library, top: &str, kinds: &[(String, PinKind)]) -> Result<MacroAbstract, String> {
    let cell = lib.get(top).ok_or_else(|| format!("abstract: no cell '{top}' in the layout"))?;
    let b = cell.boundary;
    if b.x0 != Length::ZERO || b.y0 != Length::ZERO {
        return Err(format!("abstract: {top}: boundary starts at ({}, {}) um, not at the origin", b.x0.as_um(), b.y0.as_um()));
    }
    let mut pins: Vec<PinAbstract> = vec![];
    for p in &cell.pins {
        if !ROUTING_LAYERS.contains(&p.layer) {
            return Err(format!("abstract: {top}: pin '{}' is on {}, not a routing layer", p.name, p.layer.name));
        }
        if !(b.contains(p.rect.x0, p.rect.y0) && b.contains(p.rect.x1, p.rect.y1)) {
            return Err(format!("abstract: {top}: pin '{}' {:?} lies outside the boundary", p.name, p.rect));
        }
        let shape = layer_rect(p.layer, &p.rect);
        match pins.iter_mut().find(|q| q.name == p.name) {
            Some(q) => q.shapes.push(shape),
            None => {
                let kind = kinds
                    .iter()
                    .find(|(n, _)| *n == p.name)
                    .map(|(_, k)| *k)
                    .ok_or_else(|| format!("abstract: {top}: pin '{}' has no direction/use in the pin map", p.name))?;
                pins.push(PinAbstract { name: p.name.clone(), kind, shapes: vec![shape] });
            }
        }
    }
    if let Some((n, _)) = kinds.iter().find(|(n, _)| !pins.iter().any(|p| p.name == *n)) {
        return Err(format!("abstract: {top}: pin map names '{n}', which the layout has no pin for"));
    }
    let flat = lib.flatten(top)?;
    let mut obstructions = vec![];
    for layer in ROUTING_LAYERS {
        let drawn: Vec<Rect> = flat.iter().filter(|s| s.layer == layer).map(|s| s.rect).collect();
        if drawn.is_empty() {
            continue;
        }
        let pin_rects: Vec<Rect> = cell.pins.iter().filter(|p| p.layer == layer).map(|p| p.rect).collect();
        if pin_rects.is_empty() {
            obstructions.push(layer_rect(layer, &b));
        } else {
            obstructions.extend(bands(&drawn, &pin_rects, unusable_gap(layer)).iter().map(|r| layer_rect(layer, r)));
        }
    }
    Ok(MacroAbstract { name: top.to_string(), width: b.width(), height: b.height(), pins, obstructions })
}

/// A pin rectangle as (pin, layer, x0, y0, x1, y1) in nm, for comparing views.
pub type PinRect = (String, String, i64, i64, i64, i64);

fn sorted(mut v: Vec<PinRect>) -> Vec<PinRect> {
    v.sort();
    v
}

fn nm(field: &str, d: &lef21::LefDecimal) -> Result<i64, String> {
    use rust_decimal::prelude::ToPrimitive;
    let v = *d * rust_decimal::Decimal::from(1000);
    if !v.fract().is_zero() {
        return Err(format!("{field}: {d} um is not a whole nanometre"));
    }
    v.to_i64().ok_or_else(|| format!("{field}: {d} um out of range"))
}

/// Pin rectangles of the one macro in a LEF library.
pub fn lef_pin_rects(lib: &lef21::LefLibrary) -> Result<Vec<PinRect>, String> {
    let m = lib.macros.first().ok_or("LEF: no MACRO")?;
    let mut out = vec![];
    for p in &m.pins {
        for port in &p.ports {
            for g in &port.layers {
                for geo in &g.geometries {
                    match geo {
                        lef21::LefGeometry::Shape(lef21::LefShape::Rect(a, b)) => {
                            let f = |d: &lef21::LefDecimal| nm(&format!("pin {}", p.name), d);
                            let (x0, y0, x1, y1) = (f(&a.x)?, f(&a.y)?, f(&b.x)?, f(&b.y)?);
                            out.push((p.name.clone(), g.layer_name.clone(), x0.min(x1), y0.min(y1), x0.max(x1), y0.max(y1)));
                        }
                        other => return Err(format!("LEF pin {}: only RECT shapes are written, found {other:?}", p.name)),
                    }
                }
            }
        }
    }
    Ok(sorted(out))
}

/// The checks a written LEF passes before it lands: lef21 reads it back equal
/// to what was meant (size, pins, obstructions), and its pin rectangles equal
/// the pin shapes read back from the GDS file written from the same layout.
pub fn check_written(lef: &std::path::Path, gds: &std::path::Path, m: &MacroAbstract) -> Result<(), String> {
    let back = lef21::LefLibrary::open(lef).map_err(|e| format!("{}: lef21 cannot read it back: {e:?}", lef.display()))?;
    let want = crate::lef::library(m);
    let (got_m, want_m) = (back.macros.first(), want.macros.first());
    if got_m.map(|x| (&x.name, &x.size)) != want_m.map(|x| (&x.name, &x.size)) {
        return Err(format!("{}: name/SIZE read back {:?}, want {:?}", lef.display(), got_m.map(|x| (&x.name, &x.size)), want_m.map(|x| (&x.name, &x.size))));
    }
    if back != want {
        return Err(format!("{}: lef21 reads back a different library than was written (pins or obstructions)", lef.display()));
    }
    let from_lef = lef_pin_rects(&back)?;
    let from_gds = sorted(
        layout::gds::read_pin_shapes(gds, &m.name)?
            .into_iter()
            .map(|p| (p.name, p.layer.name.to_string(), p.rect.x0.as_nm(), p.rect.y0.as_nm(), p.rect.x1.as_nm(), p.rect.y1.as_nm()))
            .collect(),
    );
    if from_lef != from_gds {
        let only_lef: Vec<_> = from_lef.iter().filter(|r| !from_gds.contains(r)).take(3).collect();
        let only_gds: Vec<_> = from_gds.iter().filter(|r| !from_lef.contains(r)).take(3).collect();
        return Err(format!(
            "{}: {} LEF pin rectangles differ from {} GDS pin shapes in {}: only in LEF {only_lef:?}, only in GDS {only_gds:?}",
            lef.display(),
            from_lef.len(),
            from_gds.len(),
            gds.display()
        ));
    }
    Ok(())
}

/// Below this gap (nm) between two shapes of a layer no wire fits: min. width plus spacing to both sides.
pub fn unusable_gap(layer: Layer) -> i64 {
    use tech::rules::*;
    let (w, s) = match layer.name {
        "li1" => (LI_WIDTH, LI_SPACE),
        "met1" => (M1_WIDTH, M1_SPACE),
        "met2" => (M2_WIDTH, M2_SPACE),
        "met3" => (M3_WIDTH, M3_SPACE),
        _ => (M4_WIDTH, M4_SPACE),
    };
    w.value.as_nm() + 2 * s.value.as_nm()
}

fn layer_rect(layer: Layer, r: &Rect) -> LayerRect {
    LayerRect { layer: layer.name.to_string(), x0: r.x0, y0: r.y0, x1: r.x1, y1: r.y1 }
}

/// Union of `x` intervals, sorted and merged; intervals less than `gap` apart join.
fn union(mut v: Vec<(i64, i64)>, gap: i64) -> Vec<(i64, i64)> {
    v.sort();
    let mut out: Vec<(i64, i64)> = vec![];
    for (a, b) in v {
        match out.last_mut() {
            Some(last) if a < last.1 + gap || a == last.1 => last.1 = last.1.max(b),
            _ => out.push((a, b)),
        }
    }
    out
}

/// `keep` minus `cut`, both sorted and disjoint.
fn subtract(keep: &[(i64, i64)], cut: &[(i64, i64)]) -> Vec<(i64, i64)> {
    let mut out = vec![];
    for &(a, b) in keep {
        let mut start = a;
        for &(c, d) in cut.iter().filter(|(c, d)| *d > a && *c < b) {
            if c > start {
                out.push((start, c));
            }
            start = start.max(d);
        }
        if start < b {
            out.push((start, b));
        }
    }
    out
}

/// The area of `drawn` outside `pins`, as rectangles in horizontal bands;
/// within a band, gaps narrower than `fill_below` nm are filled (before the pins are cut out).
pub fn bands(drawn: &[Rect], pins: &[Rect], fill_below: i64) -> Vec<Rect> {
    let mut ys: Vec<i64> = drawn.iter().chain(pins).flat_map(|r| [r.y0.as_nm(), r.y1.as_nm()]).collect();
    ys.sort();
    ys.dedup();
    let spanning = |rs: &[Rect], y0: i64, y1: i64, gap: i64| -> Vec<(i64, i64)> {
        union(rs.iter().filter(|r| r.y0.as_nm() <= y0 && r.y1.as_nm() >= y1).map(|r| (r.x0.as_nm(), r.x1.as_nm())).collect(), gap)
    };
    // Rectangles sorted by bottom edge; the active set holds those reaching into the band.
    let mut by_y0: Vec<Rect> = drawn.to_vec();
    by_y0.sort_by_key(|r| r.y0.as_nm());
    let (mut next, mut active): (usize, Vec<Rect>) = (0, vec![]);
    let mut open: Vec<(i64, i64, i64)> = vec![]; // runs of the band below: (x0, x1, y0)
    let mut out = vec![];
    let close = |runs: &mut Vec<(i64, i64, i64)>, y: i64, out: &mut Vec<Rect>| {
        for (x0, x1, y0) in runs.drain(..) {
            out.push(Rect::nm(x0, y0, x1, y));
        }
    };
    for w in ys.windows(2) {
        let (y0, y1) = (w[0], w[1]);
        active.retain(|r| r.y1.as_nm() > y0);
        while next < by_y0.len() && by_y0[next].y0.as_nm() <= y0 {
            if by_y0[next].y1.as_nm() > y0 {
                active.push(by_y0[next]);
            }
            next += 1;
        }
        let runs = subtract(&spanning(&active, y0, y1, fill_below), &spanning(pins, y0, y1, 0));
        let same = runs.len() == open.len() && runs.iter().zip(&open).all(|(a, b)| a.0 == b.0 && a.1 == b.1);
        if !same {
            close(&mut open, y0, &mut out);
            open = runs.into_iter().map(|(a, b)| (a, b, y0)).collect();
        }
    }
    if let Some(&y) = ys.last() {
        close(&mut open, y, &mut out);
    }
    out
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn bands_cut_pins_out_and_merge_equal_rows() {
        // Two stacked rectangles of the same x extent merge into one band; a
        // pin in the middle of the lower one splits that band around it.
        let drawn = [Rect::nm(0, 0, 100, 50), Rect::nm(0, 50, 100, 100)];
        assert_eq!(bands(&drawn, &[], 0), vec![Rect::nm(0, 0, 100, 100)]);
        let pin = Rect::nm(40, 10, 60, 20);
        let got = bands(&drawn, &[pin], 0);
        assert_eq!(
            got,
            vec![Rect::nm(0, 0, 100, 10), Rect::nm(0, 10, 40, 20), Rect::nm(60, 10, 100, 20), Rect::nm(0, 20, 100, 100)]
        );
        let area: f64 = got.iter().map(|r| r.area_um2()).sum();
        assert!((area - (0.01 - 0.0002)).abs() < 1e-12, "{area}");
    }

    #[test]
    fn bands_keep_usable_gaps_and_fill_narrow_ones_but_never_a_pin() {
        let drawn = [Rect::nm(0, 0, 100, 100), Rect::nm(200, 0, 300, 100), Rect::nm(50, 0, 150, 100)];
        assert_eq!(bands(&drawn, &[], 50), vec![Rect::nm(0, 0, 150, 100), Rect::nm(200, 0, 300, 100)]);
        assert_eq!(bands(&drawn, &[], 55), vec![Rect::nm(0, 0, 300, 100)]);
        // A pin in the filled gap stays open.
        assert_eq!(bands(&drawn, &[Rect::nm(160, 0, 190, 100)], 55), vec![Rect::nm(0, 0, 160, 100), Rect::nm(190, 0, 300, 100)]);
    }
}
