//! A 2x2 block of bitcells between two well-tap columns: the smallest tiled
//! block, to prove the leaf cells abut cleanly on both sides of a tap (DRC)
//! and connect as intended (LVS). Row 1 is row 0 mirrored about their shared vdd rail, as a
//! 6T array is tiled; the bitlines run up through both rows.

use crate::bitcell::{Bitcell, BitcellSizing};
use crate::tap::Tap;
use crate::Cell;
use layout::{Orient, Rect};
use netlist::Subckt;
use tech::layers::{MET1, MET2};
use units::Length;

/// Pin order shared by the `.subckt` line and the layout pins.
pub const PINS: &[&str] = &["bl[0]", "br[0]", "bl[1]", "br[1]", "wl[0]", "wl[1]", "vdd", "vss"];
const ROWS: usize = 2;
const COLS: usize = 2;

#[derive(Clone, Debug, PartialEq)]
pub struct Array2x2 {
    pub sizing: BitcellSizing,
}

impl Default for Array2x2 {
    fn default() -> Self {
        Array2x2 { sizing: BitcellSizing::DEFAULT }
    }
}

impl Array2x2 {
    fn bitcell(&self) -> Bitcell {
        Bitcell { sizing: self.sizing }
    }
    fn tap(&self) -> Tap {
        Tap { sizing: self.sizing }
    }

    pub fn layout(&self) -> Result<layout::Library, String> {
        let mut lib = self.tap().layout()?;
        lib.add(self.bitcell().tile_layout()?);
        let (bit, tap) = (lib.get("attile_bitcell").unwrap().clone(), lib.get("attile_tap").unwrap().clone());
        let (bw, h, tw) = (bit.boundary.width(), bit.boundary.height(), tap.boundary.width());
        let right_tap = tw + bw * COLS as i64;
        let mut top = layout::Cell::new(self.name(), Rect::new(Length::ZERO, Length::ZERO, right_tap + tw, h * 2));
        for row in 0..ROWS {
            // Row 1 is flipped onto row 0 about the shared top edge.
            let (y, o) = if row == 0 { (Length::ZERO, Orient::R0) } else { (h * 2, Orient::MX) };
            top.instance(&tap.name, Length::ZERO, y, o);
            for col in 0..COLS {
                top.instance(&bit.name, tw + bw * col as i64, y, o);
            }
            top.instance(&tap.name, right_tap, y, o);
        }
        // Top-level ports over the instances' own pin shapes.
        let placed = |cell: &layout::Cell, pin: &str, x: Length, row: usize| -> Rect {
            let r = cell.pins.iter().find(|p| p.name == pin).expect("declared pin").rect;
            let at = if row == 0 {
                layout::Placement { x, y: Length::ZERO, orient: Orient::R0 }
            } else {
                layout::Placement { x, y: h * 2, orient: Orient::MX }
            };
            r.place(&at)
        };
        for &p in PINS {
            let (layer, rect) = match p {
                "vdd" => (MET1, placed(&bit, "vdd", tw, 0)),
                "vss" => (MET1, placed(&bit, "vss", tw, 0)),
                _ => {
                    let (base, idx) = p.trim_end_matches(']').split_once('[').expect("indexed pin");
                    let k: usize = idx.parse().expect("index");
                    match base {
                        "bl" | "br" => {
                            let r = placed(&bit, base, tw + bw * k as i64, 0);
                            (MET2, Rect::new(r.x0, Length::ZERO, r.x1, h * 2))
                        }
                        "wl" => (MET1, placed(&bit, "wl", tw, k)),
                        _ => return Err(format!("array2x2 layout: no geometry for pin '{p}'")),
                    }
                }
            };
            top.pin(p, layer, rect)?;
        }
        lib.add(top);
        Ok(lib)
    }
}

impl Cell for Array2x2 {
    fn name(&self) -> &str {
        "attile_array2x2"
    }
    fn pins(&self) -> &'static [&'static str] {
        PINS
    }
    fn schematic(&self) -> Subckt {
        let mut s = Subckt::new(self.name(), PINS);
        let (bit, tap) = (self.bitcell(), self.tap());
        for r in 0..ROWS {
            let wl = format!("wl[{r}]");
            s.cell(&format!("tap_r{r}_left"), tap.name(), &[&wl, "vdd", "vss"]);
            for c in 0..COLS {
                let (bl, br) = (format!("bl[{c}]"), format!("br[{c}]"));
                s.cell(&format!("bit_r{r}_c{c}"), bit.name(), &[&bl, &br, &wl, "vdd", "vss"]);
            }
            s.cell(&format!("tap_r{r}_right"), tap.name(), &[&wl, "vdd", "vss"]);
        }
        s
    }
    fn dependencies(&self) -> Vec<Subckt> {
        vec![self.tap().schematic(), self.bitcell().schematic()]
    }
}
