//! sky130A technology facts, each stated once.
//!
//! Device models and their legal sizes (read off the kit's binned model cards
//! in `libs.ref/sky130_fd_pr/spice/*__tt.pm3.spice`), the library sections of
//! `libs.tech/ngspice/sky130.lib.spice`, and where the kit lives.

pub mod corners;
pub mod devices;
pub mod layers;
pub mod pdk;
pub mod rules;

pub use corners::{Corner, Process};
pub use devices::MosModel;
