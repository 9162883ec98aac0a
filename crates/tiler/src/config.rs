//! What a user may ask for, refused early with the field named.

use serde::Deserialize;

/// Supported rows and columns: powers of two in this range (the row decoder
/// and column select of the macro are binary).
pub const MIN_DIM: usize = 2;
pub const MAX_DIM: usize = 64;
/// Supported column-mux widths.
pub const MUX_WAYS: [usize; 3] = cells::col_mux::WAYS;

#[derive(Clone, Debug, PartialEq, Eq, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Config {
    pub rows: usize,
    pub cols: usize,
    pub mux: usize,
    /// Subcircuit name of the array; defaults to `attile_sram_<R>x<C>_m<M>`.
    #[serde(default)]
    pub name: Option<String>,
}

/// A subcircuit name the user may choose: an identifier that shadows neither
/// a kit device or model nor one of our own cells in the written netlist.
pub fn check_name(n: &str) -> Result<(), String> {
    let ok = n.chars().next().is_some_and(|c| c.is_ascii_alphabetic())
        && n.chars().all(|c| c.is_ascii_alphanumeric() || c == '_');
    if !ok {
        return Err(format!("'{n}' must start with a letter and hold only letters, digits and '_'"));
    }
    if tech::devices::is_kit_name(n) {
        return Err(format!(
            "'{n}' is in the kit's namespace ({}*); the subcircuit would shadow the kit's device or model",
            tech::devices::KIT_NAMESPACE
        ));
    }
    if cells::is_own_cell(n) {
        return Err(format!("'{n}' is one of the compiler's own cells; the subcircuit would shadow it"));
    }
    Ok(())
}

impl Config {
    /// A checked configuration.
    pub fn new(rows: usize, cols: usize, mux: usize, name: Option<String>) -> Result<Config, String> {
        let c = Config { rows, cols, mux, name };
        c.validate()?;
        Ok(c)
    }

    /// Read a TOML file's text (`rows`, `cols`, `mux`, optional `name`).
    pub fn from_toml(text: &str) -> Result<Config, String> {
        let c: Config = toml::from_str(text).map_err(|e| format!("config: {}", e.message()))?;
        c.validate()?;
        Ok(c)
    }

    pub fn validate(&self) -> Result<(), String> {
        for (field, v) in [("rows", self.rows), ("cols", self.cols)] {
            if !(MIN_DIM..=MAX_DIM).contains(&v) || !v.is_power_of_two() {
                return Err(format!(
                    "{field}: {v} is not supported; {field} must be a power of two from {MIN_DIM} to {MAX_DIM}"
                ));
            }
        }
        if !MUX_WAYS.contains(&self.mux) {
            return Err(format!("mux: {} is not supported; choose 1, 2 or 4", self.mux));
        }
        if self.cols % self.mux != 0 {
            return Err(format!("cols: {} columns do not divide into {}-way mux groups", self.cols, self.mux));
        }
        if let Some(n) = &self.name {
            check_name(n).map_err(|e| format!("name: {e}"))?;
        }
        Ok(())
    }

    pub fn name(&self) -> String {
        self.name.clone().unwrap_or_else(|| format!("attile_sram_{}x{}_m{}", self.rows, self.cols, self.mux))
    }

    /// Column groups, one data bit each.
    pub fn groups(&self) -> usize {
        self.cols / self.mux
    }

    /// Bit cell column of data bit `group` at mux select `sel`.
    pub fn column(&self, group: usize, sel: usize) -> usize {
        group * self.mux + sel
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn field_of(e: &str) -> &str {
        e.split(':').next().unwrap()
    }

    #[test]
    fn refuses_unsupported_sizes_naming_the_field() {
        for (r, c, m, field) in [
            (0, 8, 1, "rows"),
            (6, 8, 1, "rows"),
            (128, 8, 1, "rows"),
            (8, 0, 1, "cols"),
            (8, 1, 1, "cols"),
            (8, 8, 3, "mux"),
            (8, 8, 0, "mux"),
            (8, 2, 4, "cols"),
        ] {
            let e = Config::new(r, c, m, None).unwrap_err();
            assert_eq!(field_of(&e), field, "{r}x{c} m{m}: {e}");
        }
        for bad in ["9x", "sky130_fd_pr__nfet_01v8", "SKY130_fd_sc_hd__inv_1", "attile_bitcell", "attile_wl_driver"] {
            assert_eq!(field_of(&Config::new(8, 8, 1, Some(bad.into())).unwrap_err()), "name", "{bad}");
        }
        Config::new(8, 8, 1, Some("my_sky130_sram".into())).unwrap();
    }

    #[test]
    fn accepts_every_supported_size() {
        let mut n = 0;
        for r in [2, 4, 8, 16, 32, 64] {
            for c in [2, 4, 8, 16, 32, 64] {
                for m in MUX_WAYS {
                    if c % m == 0 {
                        Config::new(r, c, m, None).unwrap();
                        n += 1;
                    }
                }
            }
        }
        assert_eq!(n, 6 * (6 + 6 + 5));
    }

    #[test]
    fn toml_fields_and_errors() {
        let c = Config::from_toml("rows = 16\ncols = 16\nmux = 2\n").unwrap();
        assert_eq!((c.rows, c.cols, c.mux, c.name()), (16, 16, 2, "attile_sram_16x16_m2".to_string()));
        assert!(Config::from_toml("rows = 16\ncols = 16\nmux = 3\n").unwrap_err().starts_with("mux:"));
        let e = Config::from_toml("rows = 16\ncols = 16\nmux = 2\nwidth = 3\n").unwrap_err();
        assert!(e.contains("width"), "{e}");
        let e = Config::from_toml("rows = 16\ncols = 16\n").unwrap_err();
        assert!(e.contains("mux"), "{e}");
    }
}
