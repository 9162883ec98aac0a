//! Word-line driver sizing: the one place its W and L are written.
//!
//! The output stage is sized for the largest supported row (64 columns, 128
//! access gates of 0.42/0.15 um, about 80 fF with wire): a 2.52 um PMOS gives
//! a word-line rise of a few hundred ps, measured by the pattern test.

use crate::bitcell::Fet;

#[derive(Clone, Copy, Debug, PartialEq)]
pub struct WlDriverSizing {
    pub stage1_p: Fet,
    pub stage1_n: Fet,
    pub stage2_p: Fet,
    pub stage2_n: Fet,
    /// Fingers of each output-stage device.
    pub stage2_fingers: u32,
}

impl WlDriverSizing {
    pub const DEFAULT: WlDriverSizing = WlDriverSizing {
        stage1_p: Fet::new(840, 150),
        stage1_n: Fet::new(420, 150),
        stage2_p: Fet::new(2520, 150),
        stage2_n: Fet::new(1260, 150),
        stage2_fingers: 2,
    };
}

impl Default for WlDriverSizing {
    fn default() -> Self {
        Self::DEFAULT
    }
}
