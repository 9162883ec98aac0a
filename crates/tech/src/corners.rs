//! Process corners (library sections of sky130.lib.spice), temperature and supply.

use std::fmt;

/// A process section of `sky130.lib.spice`. The first letter is the NMOS
/// speed and the second the PMOS speed as the kit names them; which section is
/// really fast-n/slow-p is measured by the benches, not assumed from the name.
#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash)]
pub enum Process {
    Tt,
    Ss,
    Ff,
    Sf,
    Fs,
}

impl Process {
    pub const ALL: [Process; 5] = [Process::Tt, Process::Ss, Process::Ff, Process::Sf, Process::Fs];

    pub fn name(self) -> &'static str {
        match self {
            Process::Tt => "tt",
            Process::Ss => "ss",
            Process::Ff => "ff",
            Process::Sf => "sf",
            Process::Fs => "fs",
        }
    }

    /// Library section for global corners.
    pub fn section(self) -> &'static str {
        self.name()
    }

    /// Library section with per-device mismatch (AGAUSS per instance).
    pub fn mismatch_section(self) -> String {
        format!("{}_mm", self.name())
    }

    pub fn parse(field: &str, s: &str) -> Result<Process, String> {
        Self::ALL
            .into_iter()
            .find(|p| p.name() == s.trim().to_ascii_lowercase())
            .ok_or_else(|| {
                format!("{field}: unknown process corner '{s}'; known: tt, ss, ff, sf, fs")
            })
    }
}

/// Nominal supply and its range from the specification (V).
pub const VDD_NOM: f64 = 1.8;
pub const VDD_MIN: f64 = 1.62;
pub const VDD_MAX: f64 = 1.98;

/// A simulation corner: process section, temperature and supply.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Corner {
    pub process: Process,
    pub temp_c: f64,
    pub vdd: f64,
}

impl Corner {
    pub const fn new(process: Process, temp_c: f64, vdd: f64) -> Corner {
        Corner { process, temp_c, vdd }
    }

    pub const fn typical() -> Corner {
        Corner::new(Process::Tt, 27.0, VDD_NOM)
    }

    /// A short label such as `ss_-40C_1.62V`.
    pub fn label(&self) -> String {
        format!("{}_{}C_{}V", self.process.name(), self.temp_c, self.vdd)
    }

    /// Parse `tt`, or `ss:-40:1.62` (process:temperature C:VDD V).
    pub fn parse(field: &str, s: &str) -> Result<Corner, String> {
        let mut parts = s.split(':');
        let process = Process::parse(field, parts.next().unwrap_or(""))?;
        let mut c = Corner::new(process, 27.0, VDD_NOM);
        if let Some(t) = parts.next() {
            c.temp_c = t
                .parse()
                .map_err(|_| format!("{field}: temperature '{t}' is not a number of degrees C"))?;
        }
        if let Some(v) = parts.next() {
            c.vdd = v
                .parse()
                .map_err(|_| format!("{field}: supply '{v}' is not a number of volts"))?;
        }
        if parts.next().is_some() {
            return Err(format!("{field}: '{s}' has too many fields; write process[:temp[:vdd]]"));
        }
        Ok(c)
    }
}

impl fmt::Display for Corner {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        write!(f, "{} {} C {} V", self.process.name(), self.temp_c, self.vdd)
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn unknown_corner_names_the_field() {
        let e = Corner::parse("corner", "xx").unwrap_err();
        assert!(e.starts_with("corner:") && e.contains("xx"), "{e}");
    }

    #[test]
    fn parses_full_form() {
        let c = Corner::parse("corner", "ss:-40:1.62").unwrap();
        assert_eq!((c.process, c.temp_c, c.vdd), (Process::Ss, -40.0, 1.62));
    }
}
