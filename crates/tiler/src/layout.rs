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

use crate::Config;
use cells::bitcell::Bitcell;
use cells::tap::Tap;
use cells::Cell as _;
use layout::{Library, Orient, Rect};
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
    let bitcell = Bitcell::default();
    let tap = Tap { sizing: bitcell.sizing };
    let mut lib = tap.layout()?;
    lib.add(bitcell.tile_layout()?);
    let (bit, tapc) = (lib.get(bitcell.name()).unwrap().clone(), lib.get(tap.name()).unwrap().clone());
    let h = bit.boundary.height().as_nm();
    let cols = Columns { bit_w: bit.boundary.width().as_nm(), tap_w: tapc.boundary.width().as_nm(), cols: cfg.cols };
    let name = cfg.name();
    let mut top = layout::Cell::new(&name, Rect::nm(0, 0, cols.width(), h * cfg.rows as i64));
    let at = |x: i64, row: usize| -> (Length, Length, Orient) {
        // Odd rows are flipped onto the row below about their shared edge.
        if row % 2 == 0 {
            (Length::nm(x), Length::nm(h * row as i64), Orient::R0)
        } else {
            (Length::nm(x), Length::nm(h * (row as i64 + 1)), Orient::MX)
        }
    };
    for row in 0..cfg.rows {
        if fault != Some(BlockFault::NoTaps) {
            for k in 0..tap_columns(cfg.cols) {
                let (x, y, o) = at(cols.tap_x(k), row);
                top.instance(&tapc.name, x, y, o);
            }
        }
        for c in 0..cfg.cols {
            let (x, y, o) = at(cols.bit_x(c), row);
            top.instance(&bit.name, x, y, o);
        }
    }
    lib.add(top);
    let flat = lib.flatten(&name)?;
    crate::taprule::check(&name, &flat)?;
    Ok(lib)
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
