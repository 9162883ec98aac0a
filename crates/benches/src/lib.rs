//! Test benches: each one builds an ngspice deck from the compiler's own
//! netlists, runs it, and returns only figures ngspice printed.

pub mod bitcell;
pub mod deck;
pub mod pattern;
pub mod probe;

pub use deck::Deck;
