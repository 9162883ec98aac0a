//! Every net and instance name of the array, in one place, so the benches
//! probe exactly what the tiler wrote.

/// Word line of row `r` (driven by the word-line driver).
pub fn wl(r: usize) -> String {
    format!("wl[{r}]")
}
/// Row select input of row `r` (word-line driver input; the decoder's output later).
pub fn wlin(r: usize) -> String {
    format!("wlin[{r}]")
}
pub fn bl(c: usize) -> String {
    format!("bl[{c}]")
}
pub fn br(c: usize) -> String {
    format!("br[{c}]")
}
/// Column select of mux way `s`, shared by every group.
pub fn sel(s: usize) -> String {
    format!("sel[{s}]")
}
/// Data-line pair and write data of data bit (column group) `g`.
pub fn dl(g: usize) -> String {
    format!("dl[{g}]")
}
pub fn dlb(g: usize) -> String {
    format!("dlb[{g}]")
}
pub fn din(g: usize) -> String {
    format!("din[{g}]")
}
/// Precharge enable, active low, shared by every column.
pub const PCHB: &str = "pchb";
/// Write enable, shared by every write driver.
pub const WEN: &str = "wen";
pub const VDD: &str = "vdd";
pub const VSS: &str = "vss";

/// Instance names (written with a leading `X`; ngspice lower-cases them).
pub fn bit_instance(r: usize, c: usize) -> String {
    format!("bit_r{r}_c{c}")
}
pub fn wl_driver_instance(r: usize) -> String {
    format!("wld_r{r}")
}
pub fn precharge_instance(c: usize) -> String {
    format!("pch_c{c}")
}
pub fn col_mux_instance(g: usize) -> String {
    format!("mux_g{g}")
}
pub fn write_driver_instance(g: usize) -> String {
    format!("wd_g{g}")
}
