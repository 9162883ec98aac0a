//! Netlists as data: subcircuits of MOS devices and instances, written to
//! SPICE by [`spice::write`], read back by [`reader::parse`], and checked by
//! [`hygiene::check`]. Every netlist the compiler writes is read back and
//! checked before it is used.

pub mod circuit;
pub mod geometry;
pub mod hygiene;
pub mod reader;
pub mod spice;

pub use circuit::{Device, Instance, Mos, Netlist, Subckt};
pub use geometry::DiffGeometry;
pub use hygiene::{check, check_text, HygieneError, NoPins, PinSource};
