//! The block's layout: the floorplan's slots placed on a grid, from the same
//! leaf cells for every size.
//!
//! ```text
//!   x ->  [wl driver][tap][8 bitcells][tap][8 bitcells]...[tap]
//!         rows mirrored in pairs about their shared vdd / vss rails
//!   below the array, column by column under the bitlines:
//!         precharge, column mux (one per group of `mux` columns), write driver
//! ```
//!
//! A tap column sits before every group of [`TAP_EVERY`] bitcell columns and
//! after the last; it straps each row's n-well to vdd and substrate to vss
//! and joins the rows' rails with met2. Every block is checked against the
//! latch-up tap rule ([`crate::taprule`]) before it is returned.

use crate::{nets, Config, Role};
use cells::bitcell::Bitcell;
use cells::col_mux::ColMux;
use cells::draw::ColumnFrame;
use cells::precharge::Precharge;
use cells::tap::Tap;
use cells::wl_driver::WlDriver;
use cells::write_driver::WriteDriver;
use cells::Cell as _;
use layout::{Library, Orient, Rect};
use tech::layers::{LI, MET1, MET2, NSDM, NWELL, PSDM, VIA};
use units::Length;

/// Bitcell columns between two tap columns.
pub const TAP_EVERY: usize = 8;

/// Layout faults the compiler plants on request, into output under build/ only.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum BlockFault {
    /// Every tap column left out: the latch-up rule must refuse the block.
    NoTaps,
}

impl BlockFault {
    pub const ALL: [BlockFault; 1] = [BlockFault::NoTaps];

    pub fn name(self) -> &'static str {
        match self {
            BlockFault::NoTaps => "no-taps",
        }
    }

    pub fn parse(field: &str, s: &str) -> Result<BlockFault, String> {
        Self::ALL.into_iter().find(|f| f.name() == s).ok_or_else(|| {
            let known: Vec<_> = Self::ALL.iter().map(|f| f.name()).collect();
            format!("{field}: unknown block fault '{s}'; known: {}", known.join(", "))
        })
    }
}

/// Tap columns: one before each group of [`TAP_EVERY`] columns and one after the last.
pub fn tap_columns(cols: usize) -> usize {
    cols.div_ceil(TAP_EVERY) + 1
}

/// Where the array's columns sit, in nm from the array's left edge.
pub struct Columns {
    pub bit_w: i64,
    pub tap_w: i64,
    pub cols: usize,
}

impl Columns {
    /// Left edge of bitcell column `c`.
    pub fn bit_x(&self, c: usize) -> i64 {
        (c / TAP_EVERY + 1) as i64 * self.tap_w + c as i64 * self.bit_w
    }
    /// Left edge of tap column `k`.
    pub fn tap_x(&self, k: usize) -> i64 {
        k as i64 * (self.tap_w + TAP_EVERY as i64 * self.bit_w).min(self.tap_w + self.bit_w * self.cols as i64)
    }
    pub fn width(&self) -> i64 {
        self.bit_x(self.cols - 1) + self.bit_w + self.tap_w
    }
}

/// The block's layout library (leaf cells first, the block last), checked
/// against the latch-up tap rule.
pub fn block(cfg: &Config, fault: Option<BlockFault>) -> Result<Library, String> {
    cfg.validate()?;
    let lib_cells = cells::Library::standard();
    let fp = crate::Floorplan::new(cfg, &lib_cells)?;
    let bitcell = Bitcell::default();
    let sizing = bitcell.sizing;
    let bit_layout = cells::bitcell::layout::BitcellLayout::new(&sizing)?;
    let (frame, q_point) = (bit_layout.frame, bit_layout.q_point());
    let colf = ColumnFrame::of(&sizing)?;
    let tap = Tap { sizing };
    let wld = WlDriver::default();
    let pch = Precharge::default();
    let mux = ColMux::new(cfg.mux)?;
    let wrd = WriteDriver::default();

    let mut lib = tap.layout()?;
    lib.add(bitcell.tile_layout()?);
    lib.add(cells::wl_driver::layout::draw(&wld, &frame, false)?);
    lib.merge(pch.layout(&colf)?);
    lib.merge(mux.layout(&colf)?);
    lib.merge(wrd.layout(&colf)?);
    let get = |n: &str| lib.get(n).cloned().ok_or_else(|| format!("layout: no cell {n}"));
    let (bit, tapc, wl_c, pch_c, mux_c, wd_c) =
        (get(bitcell.name())?, get(tap.name())?, get(wld.name())?, get(pch.name())?, get(mux.name())?, get(wrd.name())?);
    let h = bit.boundary.height().as_nm();
    let cols = Columns { bit_w: bit.boundary.width().as_nm(), tap_w: tapc.boundary.width().as_nm(), cols: cfg.cols };
    let ht = |c: &layout::Cell| c.boundary.height().as_nm();
    // x: word-line drivers, then the array; y: write drivers, column muxes, precharge, then the rows.
    let x0 = wl_c.boundary.width().as_nm();
    let (y_wd, y_mux) = (0, ht(&wd_c));
    let y_pch = y_mux + ht(&mux_c);
    let y0 = y_pch + ht(&pch_c);
    let right = x0 + cols.width();
    let name = cfg.name();
    let mut top = layout::Cell::new(&name, Rect::nm(0, 0, right, y0 + h * cfg.rows as i64));
    let nm = Length::nm;
    let row_at = |row: usize| -> (Length, Orient) {
        // Odd rows are flipped onto the row below about their shared edge.
        if row % 2 == 0 {
            (nm(y0 + h * row as i64), Orient::R0)
        } else {
            (nm(y0 + h * (row as i64 + 1)), Orient::MX)
        }
    };
    let mut pins: Vec<(String, layout::Pin)> = vec![];
    for slot in &fp.slots {
        let (cell, x, y, o): (&layout::Cell, Length, Length, Orient) = match slot.role {
            Role::Bitcell { row, col } => {
                let (y, o) = row_at(row);
                (&bit, nm(x0 + cols.bit_x(col)), y, o)
            }
            Role::WlDriver { row } => {
                let (y, o) = row_at(row);
                (&wl_c, Length::ZERO, y, o)
            }
            Role::Precharge { col } => (&pch_c, nm(x0 + cols.bit_x(col)), nm(y_pch), Orient::R0),
            Role::ColMux { group } => (&mux_c, nm(x0 + cols.bit_x(cfg.column(group, 0))), nm(y_mux), Orient::R0),
            Role::WriteDriver { group } => (&wd_c, nm(x0 + cols.bit_x(cfg.column(group, 0))), nm(y_wd), Orient::R0),
        };
        top.instance(&cell.name, x, y, o);
        let at = layout::Placement { x, y, orient: o };
        if let Role::Bitcell { row, col } = slot.role {
            // Name the nets a bench probes as the schematic's hierarchy does
            // (`x<instance>.q`, `bl[c]`, ...), so the same probes find them in
            // the extracted netlist: storage nodes, and bit and word lines once.
            let bw = bit.boundary.width().as_nm();
            for (node, px) in [("q", q_point.0), ("qb", bw - q_point.0)] {
                let (x, y) = at.apply(nm(px), nm(q_point.1));
                top.label(&format!("x{}.{node}", nets::bit_instance(row, col)), LI, x, y);
            }
            let mid = |p: &str| cell.pins.iter().find(|q| q.name == p).map(|q| q.rect.place(&at).center());
            if row == 0 {
                for (p, net) in [("bl", nets::bl(col)), ("br", nets::br(col))] {
                    let (x, y) = mid(p).ok_or("layout: bitcell has no bitline pin")?;
                    top.label(&net, MET2, x, y);
                }
            }
            if col == 0 {
                let (x, y) = mid("wl").ok_or("layout: bitcell has no wl pin")?;
                top.label(&nets::wl(row), MET1, x, y);
            }
        }
        // Block ports sit on the leaf pins they name.
        for (pin, net) in cells_pins(&lib_cells, &slot.cell)?.iter().zip(&slot.conns) {
            if fp.ports.contains(net) && !pins.iter().any(|(n, _)| n == net) && *net != nets::VDD && *net != nets::VSS {
                let p = cell.pins.iter().find(|p| p.name == *pin).ok_or_else(|| format!("layout: {} has no pin {pin}", cell.name))?;
                pins.push((net.clone(), layout::Pin { name: net.clone(), layer: p.layer, rect: p.rect.place(&at) }));
            }
        }
    }
    if fault != Some(BlockFault::NoTaps) {
        for row in 0..cfg.rows {
            let (y, o) = row_at(row);
            for k in 0..tap_columns(cfg.cols) {
                top.instance(&tapc.name, nm(x0 + cols.tap_x(k)), y, o);
            }
        }
    }

    // Periphery rows: their full-width rails and wells run on across the tap
    // columns (and between write drivers); the tap columns' met2 straps run
    // down through them, with vias onto the vdd and vss rails.
    let mut vias: Vec<(&str, i64)> = vec![];
    for (cell, y) in [(&pch_c, y_pch), (&mux_c, y_mux), (&wd_c, y_wd)] {
        let w = cell.boundary.width();
        for sh in &cell.shapes {
            if sh.rect.x0 == Length::ZERO && sh.rect.x1 == w && [MET1, NWELL, NSDM, PSDM].contains(&sh.layer) {
                top.rect(sh.layer, Rect::new(nm(x0), sh.rect.y0 + nm(y), nm(right), sh.rect.y1 + nm(y)));
            }
        }
        for p in &cell.pins {
            if (p.name == nets::VDD || p.name == nets::VSS) && p.layer == MET1 {
                let (_, cy) = p.rect.center();
                vias.push((if p.name == nets::VDD { nets::VDD } else { nets::VSS }, cy.as_nm() + y));
            }
        }
    }
    let strap = |net: &str| -> Result<Rect, String> {
        // The tap's vss strap is the left met2 shape, its vdd strap the right one.
        let mut m2: Vec<Rect> = tapc.shapes.iter().filter(|s| s.layer == MET2).map(|s| s.rect).collect();
        m2.sort_by_key(|r| r.x0);
        let r = if net == nets::VSS { m2.first() } else { m2.last() };
        r.copied().ok_or_else(|| "layout: tap cell has no met2 straps".to_string())
    };
    if fault != Some(BlockFault::NoTaps) {
        for k in 0..tap_columns(cfg.cols) {
            let tx = x0 + cols.tap_x(k);
            for net in [nets::VDD, nets::VSS] {
                let s = strap(net)?;
                top.rect(MET2, Rect::nm(tx + s.x0.as_nm(), 0, tx + s.x1.as_nm(), y0));
                let cx = tx + (s.x0.as_nm() + s.x1.as_nm()) / 2;
                for &(_, cy) in vias.iter().filter(|(n, _)| *n == net) {
                    let hv = tech::rules::VIA_SIZE.value.as_nm() / 2;
                    top.rect(VIA, Rect::nm(cx - hv, cy - hv, cx + hv, cy + hv));
                }
            }
        }
    }
    // Supply ports on the precharge row's vdd rail and the column muxes' vss rail.
    for (net, cell, y) in [(nets::VDD, &pch_c, y_pch), (nets::VSS, &mux_c, y_mux)] {
        let p = cell.pins.iter().find(|p| p.name == net && p.layer == MET1).ok_or_else(|| format!("layout: {} has no {net} rail", cell.name))?;
        pins.push((net.to_string(), layout::Pin { name: net.into(), layer: MET1, rect: Rect::new(nm(x0), p.rect.y0 + nm(y), nm(right), p.rect.y1 + nm(y)) }));
    }
    for port in &fp.ports {
        let (_, p) = pins.iter().find(|(n, _)| n == port).ok_or_else(|| format!("layout: no geometry for block port '{port}'"))?;
        top.pin(&p.name, p.layer, p.rect)?;
    }
    if top.pin_names() != fp.ports {
        return Err(format!("layout: block ports {:?} differ from the schematic's {:?}", top.pin_names(), fp.ports));
    }
    lib.add(top);
    let flat = lib.flatten(&name)?;
    crate::taprule::check(&name, &flat)?;
    Ok(lib)
}

/// Declared pins of a leaf cell, by name.
fn cells_pins(lib: &cells::Library, cell: &str) -> Result<Vec<String>, String> {
    netlist::PinSource::declared_pins(lib, cell).ok_or_else(|| format!("library: no leaf cell '{cell}'"))
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn taps_every_eight_columns() {
        for (cols, taps) in [(2, 2), (8, 2), (16, 3), (64, 9)] {
            assert_eq!(tap_columns(cols), taps, "{cols}");
        }
        let c = Columns { bit_w: 100, tap_w: 10, cols: 16 };
        assert_eq!((c.bit_x(0), c.bit_x(7), c.bit_x(8)), (10, 710, 820));
        assert_eq!((c.tap_x(1), c.tap_x(2)), (810, 1620));
        assert_eq!(c.width(), 1630);
        let c = Columns { bit_w: 100, tap_w: 10, cols: 4 };
        assert_eq!((c.tap_x(1), c.width()), (410, 420));
    }

    #[test]
    fn block_places_every_slot_and_a_tap_column_every_eight_columns() {
        let cfg = Config::new(16, 16, 4, None).unwrap();
        let lib = block(&cfg, None).unwrap();
        let top = lib.top();
        let count = |cell: &str| top.instances.iter().filter(|i| i.cell == cell).count();
        assert_eq!(count("attile_bitcell"), 256);
        assert_eq!(count("attile_tap"), 16 * 3);
        assert_eq!(count("attile_wl_driver"), 16);
        assert_eq!(count("attile_precharge"), 16);
        assert_eq!((count("attile_col_mux4"), count("attile_write_driver")), (4, 4));
        assert_eq!(top.pin_names(), crate::Floorplan::new(&cfg, &cells::Library::standard()).unwrap().ports);
        // Three tap columns, eight bitcell columns apart.
        let mut cols: Vec<i64> = top.instances.iter().filter(|i| i.cell == "attile_tap").map(|i| i.at.x.as_nm()).collect();
        cols.sort();
        cols.dedup();
        assert_eq!(cols.len(), 3, "{cols:?}");
        assert_eq!(cols[1] - cols[0], cols[2] - cols[1], "tap columns evenly spaced: {cols:?}");
        let tap_w = lib.get("attile_tap").unwrap().boundary.width().as_nm();
        let bit_w = lib.get("attile_bitcell").unwrap().boundary.width().as_nm();
        assert_eq!(cols[1] - cols[0], tap_w + 8 * bit_w);
    }

    #[test]
    fn every_size_passes_the_tap_rule_and_no_taps_fails_it() {
        for (r, c, m) in [(2, 2, 1), (8, 8, 2), (16, 16, 4), (4, 64, 4)] {
            let cfg = Config::new(r, c, m, None).unwrap();
            block(&cfg, None).unwrap_or_else(|e| panic!("{r}x{c}: {e}"));
        }
        let cfg = Config::new(16, 16, 2, None).unwrap();
        let e = block(&cfg, Some(BlockFault::NoTaps)).unwrap_err();
        assert!(e.contains("latch-up tap distance rule LU.2 and LU.3"), "{e}");
    }
}
