//! Flip-flop sizing: the one place its W and L are written. Feedback
//! devices are minimum width (they only hold a node); the output inverter is
//! doubled because `q` fans out to a decoder or write driver.

use crate::bitcell::Fet;

#[derive(Clone, Copy, Debug, PartialEq)]
pub struct DffSizing {
    pub inv_n: Fet,
    pub inv_p: Fet,
    pub pass_n: Fet,
    pub pass_p: Fet,
    pub keep_n: Fet,
    pub keep_p: Fet,
    pub out_n: Fet,
    pub out_p: Fet,
}

impl DffSizing {
    pub const DEFAULT: DffSizing = DffSizing {
        inv_n: Fet::new(420, 150),
        inv_p: Fet::new(840, 150),
        pass_n: Fet::new(420, 150),
        pass_p: Fet::new(420, 150),
        keep_n: Fet::new(420, 150),
        keep_p: Fet::new(420, 150),
        out_n: Fet::new(840, 150),
        out_p: Fet::new(1680, 150),
    };
}

impl Default for DffSizing {
    fn default() -> Self {
        Self::DEFAULT
    }
}
