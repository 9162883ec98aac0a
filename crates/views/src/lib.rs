//! Views of a compiled macro for the digital tools that consume it.

pub mod interface;
pub mod verilog;

pub use interface::MacroInterface;
