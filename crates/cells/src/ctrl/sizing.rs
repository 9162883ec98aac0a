//! Control sizing: the one place its W and L are written.
//!
//! The delay chain sets the gap between the rising clock and the word line:
//! it must outlast register clock-to-q plus the predecoder (measured by the
//! macro bench at every corner, where it tracks the logic it guards).

use crate::bitcell::Fet;
use crate::logic::LogicSizing;

#[derive(Clone, Copy, Debug, PartialEq)]
pub struct CtrlSizing {
    pub logic: LogicSizing,
    /// Drive of the clock, word-line enable, write enable and precharge buffers.
    pub out_drive: u32,
    pub chain_stages: usize,
    pub chain_n: Fet,
    pub chain_p: Fet,
}

impl CtrlSizing {
    pub const DEFAULT: CtrlSizing = CtrlSizing {
        logic: LogicSizing::DEFAULT,
        out_drive: 4,
        chain_stages: 4,
        chain_n: Fet::new(420, 500),
        chain_p: Fet::new(840, 500),
    };
}

impl Default for CtrlSizing {
    fn default() -> Self {
        Self::DEFAULT
    }
}
