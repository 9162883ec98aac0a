//! Read-path sizing: the one place its W and L are written.
//!
//! Sense inverters: a 1.68 um PMOS over a 0.42 um NMOS puts the trip point
//! well above mid-supply, so a falling data line is seen after a few hundred
//! mV while the side that must stay high has the rest of the supply as margin.
//! Keeper devices are long (0.5 um) so the 1.0 um two-high stacks overturn
//! them at every corner.

use crate::bitcell::Fet;

#[derive(Clone, Copy, Debug, PartialEq)]
pub struct ReadOutSizing {
    pub pre: Fet,
    pub eq: Fet,
    pub sense_p: Fet,
    pub sense_n: Fet,
    pub stack: Fet,
    pub keep_p: Fet,
    pub keep_n: Fet,
    pub buf1_p: Fet,
    pub buf1_n: Fet,
    pub buf2_p: Fet,
    pub buf2_n: Fet,
    pub buf2_fingers: u32,
}

impl ReadOutSizing {
    pub const DEFAULT: ReadOutSizing = ReadOutSizing {
        pre: Fet::new(840, 150),
        eq: Fet::new(420, 150),
        sense_p: Fet::new(1680, 150),
        sense_n: Fet::new(420, 150),
        stack: Fet::new(1000, 150),
        keep_p: Fet::new(420, 500),
        keep_n: Fet::new(420, 500),
        buf1_p: Fet::new(1680, 150),
        buf1_n: Fet::new(840, 150),
        buf2_p: Fet::new(5040, 150),
        buf2_n: Fet::new(2520, 150),
        buf2_fingers: 2,
    };
}

impl Default for ReadOutSizing {
    fn default() -> Self {
        Self::DEFAULT
    }
}
