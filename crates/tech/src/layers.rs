//! sky130A mask layers, each written once with its GDS layer/datatype per
//! purpose. The numbers are checked against the kit's KLayout layer
//! properties (`libs.tech/klayout/tech/sky130A.lyp`) by a test.

/// What a shape on a layer means.
#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash)]
pub enum Purpose {
    Drawing,
    /// Port shape: Magic turns it into a port when a label sits on it.
    Pin,
    /// Text labels.
    Label,
}

/// One drawn layer and its GDS numbers.
#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash)]
pub struct Layer {
    /// The kit's layer name, as in `sky130A.lyp` (`li1`, `met1`, ...).
    pub name: &'static str,
    pub layer: i16,
    pub drawing: i16,
    /// GDS (layer, datatype) of the pin and label purposes, for layers that carry ports.
    pub pin: Option<(i16, i16)>,
    pub label: Option<(i16, i16)>,
}

impl Layer {
    const fn new(name: &'static str, layer: i16, drawing: i16) -> Layer {
        Layer { name, layer, drawing, pin: None, label: None }
    }
    const fn routed(name: &'static str, layer: i16, drawing: i16, pin: i16, label: i16) -> Layer {
        Layer { name, layer, drawing, pin: Some((layer, pin)), label: Some((layer, label)) }
    }

    /// GDS (layer, datatype) of a purpose, or `None` if the layer has no such purpose.
    pub fn gds(&self, p: Purpose) -> Option<(i16, i16)> {
        match p {
            Purpose::Drawing => Some((self.layer, self.drawing)),
            Purpose::Pin => self.pin,
            Purpose::Label => self.label,
        }
    }
}

pub const NWELL: Layer = Layer::routed("nwell", 64, 20, 16, 5);
/// Only its pin and label purposes are used: they name the substrate under a
/// cell that gets its substrate taps from a neighbouring tap cell.
pub const PWELL: Layer = Layer { name: "pwell", layer: 64, drawing: 44, pin: Some((122, 16)), label: Some((64, 59)) };
pub const DIFF: Layer = Layer::new("diff", 65, 20);
pub const TAP: Layer = Layer::new("tap", 65, 44);
pub const POLY: Layer = Layer::routed("poly", 66, 20, 16, 5);
pub const LICON: Layer = Layer::new("licon1", 66, 44);
pub const NPC: Layer = Layer::new("npc", 95, 20);
pub const NSDM: Layer = Layer::new("nsdm", 93, 44);
pub const PSDM: Layer = Layer::new("psdm", 94, 20);
pub const LI: Layer = Layer::routed("li1", 67, 20, 16, 5);
pub const MCON: Layer = Layer::new("mcon", 67, 44);
pub const MET1: Layer = Layer::routed("met1", 68, 20, 16, 5);
pub const VIA: Layer = Layer::new("via", 68, 44);
pub const MET2: Layer = Layer::routed("met2", 69, 20, 16, 5);
pub const VIA2: Layer = Layer::new("via2", 69, 44);
pub const MET3: Layer = Layer::routed("met3", 70, 20, 16, 5);
pub const VIA3: Layer = Layer::new("via3", 70, 44);
pub const MET4: Layer = Layer::routed("met4", 71, 20, 16, 5);
/// Cell outline (abutment box); the kit calls its purpose `boundary`.
pub const PR_BOUNDARY: Layer = Layer::new("prBoundary", 235, 4);

/// Every layer the compiler draws.
pub const ALL: [Layer; 19] =
    [NWELL, PWELL, DIFF, TAP, POLY, LICON, NPC, NSDM, PSDM, LI, MCON, MET1, VIA, MET2, VIA2, MET3, VIA3, MET4, PR_BOUNDARY];

#[cfg(test)]
mod tests {
    use super::*;
    use std::collections::HashMap;

    /// `name.purpose -> (layer, datatype)` from the kit's `<name>li1.drawing - 67/20</name>` lines.
    fn kit_layers() -> HashMap<String, (i16, i16)> {
        let path = crate::pdk::pdk_dir().join("libs.tech/klayout/tech/sky130A.lyp");
        let text = std::fs::read_to_string(&path)
            .unwrap_or_else(|e| panic!("{}: {e} (is $PDK_ROOT set?)", path.display()));
        let mut m = HashMap::new();
        for line in text.lines() {
            let Some(body) = line.trim().strip_prefix("<name>").and_then(|l| l.strip_suffix("</name>")) else {
                continue;
            };
            let Some((key, nums)) = body.split_once(" - ") else { continue };
            let Some((l, d)) = nums.split_once('/') else { continue };
            if let (Ok(l), Ok(d)) = (l.trim().parse(), d.trim().parse()) {
                m.insert(key.trim().to_string(), (l, d));
            }
        }
        m
    }

    #[test]
    fn gds_numbers_match_the_kit() {
        let kit = kit_layers();
        assert!(kit.len() > 50, "read only {} layers from sky130A.lyp", kit.len());
        for l in ALL {
            for (p, word) in [(Purpose::Drawing, "drawing"), (Purpose::Pin, "pin"), (Purpose::Label, "label")] {
                let Some(ours) = l.gds(p) else { continue };
                let key = if l.name == "prBoundary" { "prBoundary.boundary".to_string() } else { format!("{}.{word}", l.name) };
                assert_eq!(kit.get(&key), Some(&ours), "{key}: ours {ours:?}, kit {:?}", kit.get(&key));
            }
        }
    }
}
