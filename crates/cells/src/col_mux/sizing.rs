//! Column-mux sizing: the one place its W and L are written.
//!
//! The pass gate is in series with the write driver's stack, so it is wider
//! than the bitcell access device (1.26 against 0.42 um) to keep the write
//! path strong; its gate load on the select line is small at 16 groups.

use crate::bitcell::Fet;

#[derive(Clone, Copy, Debug, PartialEq)]
pub struct ColMuxSizing {
    pub pass: Fet,
}

impl ColMuxSizing {
    pub const DEFAULT: ColMuxSizing = ColMuxSizing { pass: Fet::new(1260, 150) };
}

impl Default for ColMuxSizing {
    fn default() -> Self {
        Self::DEFAULT
    }
}
