//! Read path of one data bit, without a sense amplifier: the data lines are
//! precharged high with the bitlines; in a read, the side whose cell holds 0
//! falls. Two skewed inverters (high trip point) watch `dlb` (falls when a 1
//! is read) and `dl` (falls when a 0 is read); whichever trips first sets or
//! resets a latch through a stack gated by `rden`, and the latch drives
//! `dout` through a two-stage buffer. Dual-rail: `dout` changes once, when
//! the data are there, and holds through precharge, writes and idle cycles.
//! The margin (trip point against the droop of the side that must not fall)
//! is measured by the macro bench.

pub mod sizing;

pub use sizing::ReadOutSizing;

use crate::Cell;
use netlist::Subckt;
use tech::MosModel::{Nfet01v8, Pfet01v8};

/// Pin order shared by the `.subckt` line and the layout pins.
pub const PINS: &[&str] = &["dl", "dlb", "pchb", "rden", "dout", "vdd", "vss"];

#[derive(Clone, Debug, PartialEq, Default)]
pub struct ReadOut {
    pub sizing: ReadOutSizing,
}

impl Cell for ReadOut {
    fn name(&self) -> &str {
        "attile_read_out"
    }
    fn pins(&self) -> &'static [&'static str] {
        PINS
    }
    fn schematic(&self) -> Subckt {
        let s = &self.sizing;
        let mut c = Subckt::new(self.name(), PINS);
        // Data-line precharge and equalize (the NMOS column mux cannot pass a full high).
        c.mos("MPDL", s.pre.mos(Pfet01v8), "dl", "pchb", "vdd", "vdd")
            .mos("MPDLB", s.pre.mos(Pfet01v8), "dlb", "pchb", "vdd", "vdd")
            .mos("MEQ", s.eq.mos(Pfet01v8), "dl", "pchb", "dlb", "vdd");
        // Skewed sense inverters: st rises when dlb falls (a 1 is read), sf when dl falls.
        c.mos("MPST", s.sense_p.mos(Pfet01v8), "st", "dlb", "vdd", "vdd")
            .mos("MNST", s.sense_n.mos(Nfet01v8), "st", "dlb", "vss", "vss")
            .mos("MPSF", s.sense_p.mos(Pfet01v8), "sf", "dl", "vdd", "vdd")
            .mos("MNSF", s.sense_n.mos(Nfet01v8), "sf", "dl", "vss", "vss");
        // Set pulls qb low, reset pulls q low, each only while rden.
        c.mos("MNS1", s.stack.mos(Nfet01v8), "qb", "st", "set_m", "vss")
            .mos("MNS2", s.stack.mos(Nfet01v8), "set_m", "rden", "vss", "vss")
            .mos("MNR1", s.stack.mos(Nfet01v8), "q", "sf", "rst_m", "vss")
            .mos("MNR2", s.stack.mos(Nfet01v8), "rst_m", "rden", "vss", "vss");
        // Weak cross-coupled keeper.
        c.mos("MPKQ", s.keep_p.mos(Pfet01v8), "q", "qb", "vdd", "vdd")
            .mos("MNKQ", s.keep_n.mos(Nfet01v8), "q", "qb", "vss", "vss")
            .mos("MPKQB", s.keep_p.mos(Pfet01v8), "qb", "q", "vdd", "vdd")
            .mos("MNKQB", s.keep_n.mos(Nfet01v8), "qb", "q", "vss", "vss");
        // Output buffer: dout follows q.
        c.mos("MPO1", s.buf1_p.mos(Pfet01v8), "doutb", "q", "vdd", "vdd")
            .mos("MNO1", s.buf1_n.mos(Nfet01v8), "doutb", "q", "vss", "vss")
            .mos("MPO2", s.buf2_p.mos(Pfet01v8).fingers(s.buf2_fingers), "dout", "doutb", "vdd", "vdd")
            .mos("MNO2", s.buf2_n.mos(Nfet01v8).fingers(s.buf2_fingers), "dout", "doutb", "vss", "vss");
        c
    }
}
