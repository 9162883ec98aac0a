//! The synchronous 1RW interface every compiled macro presents: one source
//! for the port names and widths that the netlist, Verilog, LEF and Liberty share.

use crate::lef::PinKind;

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

    /// Every pin in port order (buses bit 0 first) with its direction and use:
    /// the one list the netlist, LEF and datasheet take the pins from.
    pub fn pins(&self) -> Vec<(String, PinKind)> {
        let bus = |name: &'static str, n: usize, k: PinKind| (0..n).map(move |i| (format!("{name}[{i}]"), k));
        let mut p = vec![(CLK.to_string(), PinKind::Input), (CE.to_string(), PinKind::Input), (WE.to_string(), PinKind::Input)];
        p.extend(bus(ADDR, self.addr_bits(), PinKind::Input));
        p.extend(bus(DIN, self.word_bits, PinKind::Input));
        p.extend(bus(DOUT, self.word_bits, PinKind::Output));
        p.extend([(VDD.to_string(), PinKind::Power), (VSS.to_string(), PinKind::Ground)]);
        p
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn pins_follow_the_shape() {
        let m = MacroInterface::new("m", 16, 16, 2).unwrap();
        let pins = m.pins();
        // clk ce we, 5 address bits (32 words), 8 din, 8 dout, vdd vss.
        assert_eq!(pins.len(), 3 + 5 + 8 + 8 + 2);
        assert_eq!(pins[3], ("addr[0]".to_string(), PinKind::Input));
        assert_eq!(pins[3 + 5 + 8], ("dout[0]".to_string(), PinKind::Output));
        assert_eq!(pins.last().unwrap(), &("vss".to_string(), PinKind::Ground));
    }
}
