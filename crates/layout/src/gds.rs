//! GDS writing and pin read-back through the gds21 crate (1 nm database unit).

use crate::{Library, Orient, Rect};
use gds21::{GdsBoundary, GdsElement, GdsLibrary, GdsPoint, GdsStrans, GdsStruct, GdsStructRef, GdsTextElem, GdsUnits};
use tech::layers::{Layer, Purpose, PR_BOUNDARY};
use std::path::Path;

fn pt(x: units::Length, y: units::Length) -> Result<GdsPoint, String> {
    let c = |v: i64| i32::try_from(v).map_err(|_| format!("coordinate {v} nm does not fit GDS"));
    Ok(GdsPoint::new(c(x.as_nm())?, c(y.as_nm())?))
}

fn boundary(layer: &Layer, p: Purpose, r: &Rect) -> Result<GdsElement, String> {
    let (l, d) = layer.gds(p).ok_or_else(|| format!("layer {} has no {p:?} purpose", layer.name))?;
    let xy = vec![pt(r.x0, r.y0)?, pt(r.x1, r.y0)?, pt(r.x1, r.y1)?, pt(r.x0, r.y1)?, pt(r.x0, r.y0)?];
    Ok(GdsBoundary { layer: l, datatype: d, xy, ..Default::default() }.into())
}

fn strans(o: Orient) -> Option<GdsStrans> {
    let (reflected, angle) = match o {
        Orient::R0 => return None,
        Orient::MX => (true, None),
        Orient::MY => (true, Some(180.0)),
        Orient::R180 => (false, Some(180.0)),
    };
    Some(GdsStrans { reflected, angle, ..Default::default() })
}

/// The library as gds21 data: one structure per cell, pins as pin-purpose
/// shapes with a label at their centre, the abutment box on prBoundary.
pub fn to_gds(lib: &Library) -> Result<GdsLibrary, String> {
    lib.validate()?;
    let mut g = GdsLibrary::new(lib.top().name.clone());
    g.units = GdsUnits::new(1e-3, 1e-9);
    for c in &lib.cells {
        let mut s = GdsStruct::new(c.name.clone());
        s.elems.push(boundary(&PR_BOUNDARY, Purpose::Drawing, &c.boundary)?);
        for sh in &c.shapes {
            s.elems.push(boundary(&sh.layer, sh.purpose, &sh.rect)?);
        }
        for p in &c.pins {
            s.elems.push(boundary(&p.layer, Purpose::Pin, &p.rect)?);
            let (l, t) = p.layer.gds(Purpose::Label).expect("checked when the pin was made");
            let (x, y) = p.rect.center();
            s.elems.push(GdsTextElem { string: p.name.clone(), layer: l, texttype: t, xy: pt(x, y)?, ..Default::default() }.into());
        }
        for l in &c.labels {
            s.elems.push(
                GdsTextElem { string: l.name.clone(), layer: l.layer.layer, texttype: l.layer.drawing, xy: pt(l.x, l.y)?, ..Default::default() }
                    .into(),
            );
        }
        for i in &c.instances {
            s.elems.push(
                GdsStructRef { name: i.cell.clone(), xy: pt(i.at.x, i.at.y)?, strans: strans(i.at.orient), ..Default::default() }
                    .into(),
            );
        }
        g.structs.push(s);
    }
    Ok(g)
}

/// The library as GDS bytes. gds21 stamps every library and structure with
/// the current time; the dates written are instead `SOURCE_DATE_EPOCH` when it
/// is set, else the fixed 1970-01-01 00:00:00 UTC, so the same input gives the
/// same file.
pub fn to_bytes(lib: &Library) -> Result<Vec<u8>, String> {
    let mut g = to_gds(lib)?;
    g.set_all_dates(source_date()?);
    let mut bytes = vec![];
    g.write(&mut bytes).map_err(|e| format!("{}: gds21 could not encode it: {e}", lib.top().name))?;
    Ok(bytes)
}

/// The date stamped into GDS files (see [`to_bytes`]).
fn source_date() -> Result<chrono::NaiveDateTime, String> {
    let secs = match std::env::var("SOURCE_DATE_EPOCH") {
        Ok(v) => v.trim().parse::<i64>().map_err(|_| {
            format!("SOURCE_DATE_EPOCH={v}: not a whole number of seconds since 1970-01-01 00:00:00 UTC")
        })?,
        Err(_) => 0,
    };
    // GDS years count from 1900 in 16 bits.
    chrono::DateTime::from_timestamp(secs, 0)
        .map(|d| d.naive_utc())
        .filter(|d| (1900..1900 + i16::MAX as i32).contains(&chrono::Datelike::year(d)))
        .ok_or_else(|| format!("SOURCE_DATE_EPOCH={secs}: outside the dates a GDS file can hold"))
}

/// The ports a GDS file's top cell carries, in file order: text labels on a
/// label purpose that sit on a pin-purpose shape of the same layer (the pair
/// Magic turns into a port). Labels with no pin shape under them are refused.
pub fn read_pins(path: &Path, top: &str) -> Result<Vec<String>, String> {
    Ok(read_ports(path, top)?.0)
}

/// A port shape read back from a GDS file: its name (the label on it), layer and rectangle.
#[derive(Clone, Debug, PartialEq)]
pub struct PortShape {
    pub name: String,
    pub layer: Layer,
    pub rect: Rect,
}

/// Every pin-purpose shape of the top cell with the name of the label on it.
/// A pin shape with no label, or with two different labels, is refused.
pub fn read_pin_shapes(path: &Path, top: &str) -> Result<Vec<PortShape>, String> {
    Ok(read_ports(path, top)?.1)
}

fn read_ports(path: &Path, top: &str) -> Result<(Vec<String>, Vec<PortShape>), String> {
    let bytes = std::fs::read(path).map_err(|e| format!("cannot read {}: {e}", path.display()))?;
    let g = GdsLibrary::from_bytes(&bytes).map_err(|e| format!("{}: gds21 cannot read it: {e}", path.display()))?;
    let s = g.structs.iter().find(|s| s.name == top).ok_or_else(|| format!("{}: no cell {top}", path.display()))?;
    let routed: Vec<Layer> = tech::layers::ALL.into_iter().filter(|l| l.pin.is_some()).collect();
    let mut pin_shapes: Vec<(Layer, Rect)> = vec![];
    for e in &s.elems {
        if let GdsElement::GdsBoundary(b) = e {
            if let Some(layer) = routed.iter().find(|l| l.gds(Purpose::Pin) == Some((b.layer, b.datatype))) {
                let xs = b.xy.iter().map(|p| p.x as i64);
                let ys = b.xy.iter().map(|p| p.y as i64);
                let r = Rect::nm(xs.clone().min().unwrap(), ys.clone().min().unwrap(), xs.max().unwrap(), ys.max().unwrap());
                pin_shapes.push((*layer, r));
            }
        }
    }
    let mut names: Vec<String> = vec![];
    let mut labels: Vec<(Layer, units::Length, units::Length, String)> = vec![];
    for e in &s.elems {
        if let GdsElement::GdsTextElem(t) = e {
            let Some(layer) = routed.iter().find(|l| l.gds(Purpose::Label) == Some((t.layer, t.texttype))) else {
                continue;
            };
            let (x, y) = (units::Length::nm(t.xy.x as i64), units::Length::nm(t.xy.y as i64));
            if !pin_shapes.iter().any(|(l, r)| l == layer && r.contains(x, y)) {
                return Err(format!("{}: label '{}' in {top} has no pin shape under it", path.display(), t.string));
            }
            if !names.contains(&t.string) {
                names.push(t.string.clone());
            }
            labels.push((*layer, x, y, t.string.clone()));
        }
    }
    let mut shapes = vec![];
    for (layer, r) in pin_shapes {
        let mut on: Vec<&str> = labels.iter().filter(|(l, x, y, _)| *l == layer && r.contains(*x, *y)).map(|(.., n)| n.as_str()).collect();
        on.sort();
        on.dedup();
        match on.as_slice() {
            [name] => shapes.push(PortShape { name: name.to_string(), layer, rect: r }),
            [] => return Err(format!("{}: {} pin shape {r:?} in {top} has no label", path.display(), layer.name)),
            many => return Err(format!("{}: {} pin shape {r:?} in {top} carries labels {many:?}", path.display(), layer.name)),
        }
    }
    Ok((names, shapes))
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::Cell;
    use units::Length;

    #[test]
    fn writes_and_reads_back_pins_and_mirrored_refs() {
        let mut lib = Library::default();
        let mut leaf = Cell::new("leaf", Rect::nm(0, 0, 1000, 1000));
        leaf.rect(tech::layers::MET1, Rect::nm(0, 0, 1000, 200));
        leaf.pin("vss", tech::layers::MET1, Rect::nm(0, 0, 1000, 200)).unwrap();
        leaf.pin("bl", tech::layers::MET2, Rect::nm(0, 0, 200, 1000)).unwrap();
        lib.add(leaf);
        let mut top = Cell::new("top", Rect::nm(0, 0, 1000, 2000));
        top.instance("leaf", Length::ZERO, Length::nm(2000), Orient::MX);
        lib.add(top);
        let dir = std::env::temp_dir().join(format!("layout-gds-{}", std::process::id()));
        let path = dir.join("t.gds");
        std::fs::create_dir_all(&dir).unwrap();
        std::fs::write(&path, to_bytes(&lib).unwrap()).unwrap();
        assert_eq!(read_pins(&path, "leaf").unwrap(), vec!["vss", "bl"]);
        let shapes = read_pin_shapes(&path, "leaf").unwrap();
        assert_eq!(shapes.len(), 2);
        assert_eq!((shapes[1].name.as_str(), shapes[1].layer.name, shapes[1].rect), ("bl", "met2", Rect::nm(0, 0, 200, 1000)));
        assert!(read_pins(&path, "top").unwrap().is_empty());
        let g = GdsLibrary::open(&path).unwrap();
        let top = g.structs.iter().find(|s| s.name == "top").unwrap();
        let GdsElement::GdsStructRef(r) = &top.elems[1] else { panic!("no ref") };
        assert!(r.strans.as_ref().unwrap().reflected);
        std::fs::remove_dir_all(dir).ok();
    }

    #[test]
    fn net_labels_are_drawing_text_and_not_ports() {
        let mut lib = Library::default();
        let mut c = Cell::new("c", Rect::nm(0, 0, 1000, 1000));
        c.rect(tech::layers::LI, Rect::nm(0, 0, 1000, 200));
        c.label("xbit.q", tech::layers::LI, Length::nm(500), Length::nm(100));
        c.pin("a", tech::layers::MET1, Rect::nm(0, 0, 200, 200)).unwrap();
        lib.add(c);
        let dir = std::env::temp_dir().join(format!("layout-label-{}", std::process::id()));
        let path = dir.join("l.gds");
        std::fs::create_dir_all(&dir).unwrap();
        std::fs::write(&path, to_bytes(&lib).unwrap()).unwrap();
        assert_eq!(read_pins(&path, "c").unwrap(), vec!["a"]);
        let g = GdsLibrary::open(&path).unwrap();
        let texts: Vec<(String, i16, i16)> = g.structs[0]
            .elems
            .iter()
            .filter_map(|e| if let GdsElement::GdsTextElem(t) = e { Some((t.string.clone(), t.layer, t.texttype)) } else { None })
            .collect();
        assert!(texts.contains(&("xbit.q".to_string(), 67, 20)), "{texts:?}");
        std::fs::remove_dir_all(dir).ok();
    }
}
