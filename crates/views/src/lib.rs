//! Views of a compiled macro for the digital tools that consume it.

pub mod abstraction;
pub mod datasheet;
pub mod interface;
pub mod lef;
pub mod liberty;
pub mod liberty_summary;
pub mod verilog;

pub use interface::MacroInterface;
