//! The synchronous 1RW interface every compiled macro presents: one source
//! for the port names and widths that the netlist, Verilog, LEF and Liberty share.

/// Port names of the 1RW interface.
pub const CLK: &str = "clk";
pub const CE: &str = "ce";
pub const WE: &str = "we";
pub const ADDR: &str = "addr";
pub const DIN: &str = "din";
pub const DOUT: &str = "dout";
pub const VDD: &str = "vdd";
pub const VSS: &str = "vss";

#[derive(Clone, Debug, PartialEq, Eq)]
pub struct MacroInterface {
    pub name: String,
    /// Words stored (rows x column-mux ways).
    pub words: usize,
    /// Bits per word (columns / mux).
    pub word_bits: usize,
}

impl MacroInterface {
    /// From the array shape. `rows * mux` must be a power of two so that
    /// every address is in range.
    pub fn new(name: &str, rows: usize, cols: usize, mux: usize) -> Result<MacroInterface, String> {
        if rows == 0 || cols == 0 || mux == 0 {
            return Err("rows, cols and mux must be at least 1".into());
        }
        if cols % mux != 0 {
            return Err(format!("cols: {cols} is not divisible by mux {mux}"));
        }
        if !(rows * mux).is_power_of_two() {
            return Err(format!("rows: {rows} x mux {mux} words is not a power of two"));
        }
        Ok(MacroInterface { name: name.into(), words: rows * mux, word_bits: cols / mux })
    }

    pub fn addr_bits(&self) -> usize {
        self.words.trailing_zeros().max(1) as usize
    }
}
