//! Unit gate sizing: the one place the logic gates' W and L are written.
//! PMOS twice the NMOS width for roughly equal rise and fall.

use crate::bitcell::Fet;

#[derive(Clone, Copy, Debug, PartialEq)]
pub struct LogicSizing {
    pub n: Fet,
    pub p: Fet,
}

impl LogicSizing {
    pub const DEFAULT: LogicSizing = LogicSizing { n: Fet::new(420, 150), p: Fet::new(840, 150) };
}

impl Default for LogicSizing {
    fn default() -> Self {
        Self::DEFAULT
    }
}
