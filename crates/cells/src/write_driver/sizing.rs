//! Write driver sizing: the one place its W and L are written.
//!
//! Each stack device is 1.68 um, so the two-high stack (about 0.84 um
//! effective) in series with the column-mux pass gate (1.26 um) still pulls
//! the bitline far below the trip point of the bitcell inverter against its
//! 0.42 um pull-up; the pattern test measures it at ss and low supply.

use crate::bitcell::Fet;

#[derive(Clone, Copy, Debug, PartialEq)]
pub struct WriteDriverSizing {
    pub inv_p: Fet,
    pub inv_n: Fet,
    pub stack: Fet,
}

impl WriteDriverSizing {
    pub const DEFAULT: WriteDriverSizing = WriteDriverSizing {
        inv_p: Fet::new(840, 150),
        inv_n: Fet::new(420, 150),
        stack: Fet::new(1680, 150),
    };
}

impl Default for WriteDriverSizing {
    fn default() -> Self {
        Self::DEFAULT
    }
}
