//! LEF abstract of a macro, written with the lef21 crate.
//!
//! lef21 (3.0.0-pre.2) writes `MACRO <name> ;` with a semicolon, which its own
//! reader rejects; [`write`] removes that semicolon where the text is produced.

use lef21::{
    LefDecimal, LefGeometry, LefLayerGeometries, LefLibrary, LefMacro, LefMacroClass, LefPin, LefPinDirection,
    LefPinUse, LefPoint, LefPort, LefShape,
};
use units::Length;

/// An axis-aligned rectangle on a routing layer, by LEF layer name (`met1`, ...).
#[derive(Clone, Debug, PartialEq)]
pub struct LayerRect {
    pub layer: String,
    pub x0: Length,
    pub y0: Length,
    pub x1: Length,
    pub y1: Length,
}

#[derive(Clone, Copy, Debug, PartialEq)]
pub enum PinKind {
    Input,
    Output,
    /// A signal driven from both sides (the array block's data lines).
    Inout,
    Power,
    Ground,
}

#[derive(Clone, Debug, PartialEq)]
pub struct PinAbstract {
    pub name: String,
    pub kind: PinKind,
    pub shapes: Vec<LayerRect>,
}

/// What a placer needs to know of a macro: its size, pins and blockages.
#[derive(Clone, Debug, PartialEq)]
pub struct MacroAbstract {
    pub name: String,
    pub width: Length,
    pub height: Length,
    pub pins: Vec<PinAbstract>,
    pub obstructions: Vec<LayerRect>,
}

fn dec(l: Length) -> LefDecimal {
    LefDecimal::new(l.as_nm(), 3)
}

fn geometries(rects: &[LayerRect]) -> Vec<LefLayerGeometries> {
    let mut layers: Vec<LefLayerGeometries> = vec![];
    for r in rects {
        let shape = LefGeometry::Shape(LefShape::Rect(
            LefPoint::new(dec(r.x0), dec(r.y0)),
            LefPoint::new(dec(r.x1), dec(r.y1)),
        ));
        match layers.iter_mut().find(|g| g.layer_name == r.layer) {
            Some(g) => g.geometries.push(shape),
            None => layers.push(LefLayerGeometries {
                layer_name: r.layer.clone(),
                geometries: vec![shape],
                ..Default::default()
            }),
        }
    }
    layers
}

pub fn library(m: &MacroAbstract) -> LefLibrary {
    let mut mac = LefMacro::new(&m.name);
    mac.class = Some(LefMacroClass::Block { tp: None });
    mac.origin = Some(LefPoint::new(LefDecimal::ZERO, LefDecimal::ZERO));
    // The GDS cell of the same name, placed at the origin.
    mac.foreign = Some(lef21::LefForeign {
        cell_name: m.name.clone(),
        pt: Some(LefPoint::new(LefDecimal::ZERO, LefDecimal::ZERO)),
        orient: None,
    });
    mac.size = Some((dec(m.width), dec(m.height)));
    mac.symmetry = Some(vec![lef21::LefSymmetry::X, lef21::LefSymmetry::Y]);
    mac.pins = m
        .pins
        .iter()
        .map(|p| {
            let (direction, use_) = match p.kind {
                PinKind::Input => (LefPinDirection::Input, LefPinUse::Signal),
                PinKind::Output => (LefPinDirection::Output { tristate: false }, LefPinUse::Signal),
                PinKind::Inout => (LefPinDirection::Inout, LefPinUse::Signal),
                PinKind::Power => (LefPinDirection::Inout, LefPinUse::Power),
                PinKind::Ground => (LefPinDirection::Inout, LefPinUse::Ground),
            };
            LefPin {
                name: p.name.clone(),
                ports: vec![LefPort { class: None, layers: geometries(&p.shapes) }],
                direction: Some(direction),
                use_: Some(use_),
                ..Default::default()
            }
        })
        .collect();
    mac.obs = geometries(&m.obstructions);
    let mut lib = LefLibrary::new();
    lib.version = Some(LefDecimal::new(58, 1));
    lib.bus_bit_chars = Some(('[', ']'));
    lib.divider_char = Some('/');
    lib.macros.push(mac);
    lib
}

/// LEF text that lef21's reader, OpenROAD and KLayout all accept.
pub fn write(m: &MacroAbstract) -> Result<String, String> {
    let text = library(m).to_string().map_err(|e| format!("lef21 could not write {}: {e:?}", m.name))?;
    let broken = format!("MACRO {} ;", m.name);
    Ok(text
        .lines()
        .map(|l| if l.trim_end() == broken { l.trim_end().trim_end_matches(" ;").to_string() } else { l.to_string() })
        .collect::<Vec<_>>()
        .join("\n")
        + "\n")
}
