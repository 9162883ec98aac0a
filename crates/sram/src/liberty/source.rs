//! The netlist characterized, and how the Liberty's comment names it.

use crate::Macro;

/// The netlist characterized: the schematic's, or an extracted one in its place.
#[derive(Clone, Copy, Debug)]
pub enum Source<'a> {
    Schematic,
    /// A C-only extraction of the layout (`.subckt` with the macro's ports).
    Extracted(&'a str),
}

impl Source<'_> {
    pub fn build(&self, cfg: &tiler::Config) -> Result<Macro, String> {
        let m = Macro::new(cfg)?;
        match self {
            Source::Schematic => Ok(m),
            Source::Extracted(text) => m.with_netlist(text),
        }
    }
    /// What the Liberty's `comment` says was simulated; an extraction with
    /// resistors in it is the R+C one (`PEX=rc`).
    pub fn describe(&self) -> &'static str {
        match self {
            Source::Schematic => "schematic netlist (no layout parasitics)",
            Source::Extracted(text) if text.lines().any(|l| l.trim_start().starts_with(['R', 'r'])) => {
                "R+C extraction of the layout (Magic; wire resistance networks, wire and coupling capacitance)"
            }
            Source::Extracted(_) => "C-only extraction of the layout (Magic; wire and coupling capacitance, coupling under 0.1 fF lumped to ground; no wire resistance)",
        }
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn the_comment_names_the_extraction_by_what_it_holds() {
        let c_only = ".subckt m a b\nC0 a vss 1f\n.ends\n";
        let rc = ".subckt m a b\nC0 a vss 1f\nR0 a a.n1 12.5\n.ends\n";
        assert!(Source::Extracted(c_only)
            .describe()
            .starts_with("C-only extraction"));
        assert!(Source::Extracted(rc)
            .describe()
            .starts_with("R+C extraction"));
        assert!(Source::Schematic.describe().starts_with("schematic"));
    }
}
