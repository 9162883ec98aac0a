//! Precharge sizing: the one place its W and L are written.
//!
//! A 0.84 um PMOS restores a 64-row bitline (about 50 fF) from a full write
//! swing in well under the precharge phase; the equalizer only has to cancel
//! the small read differential, so it is minimum width.

use crate::bitcell::Fet;

#[derive(Clone, Copy, Debug, PartialEq)]
pub struct PrechargeSizing {
    pub pull_up: Fet,
    pub equalize: Fet,
}

impl PrechargeSizing {
    pub const DEFAULT: PrechargeSizing = PrechargeSizing {
        pull_up: Fet::new(840, 150),
        equalize: Fet::new(420, 150),
    };
}

impl Default for PrechargeSizing {
    fn default() -> Self {
        Self::DEFAULT
    }
}
