//! The cell under test: the compiler's schematic or a netlist file (the
//! post-layout hook), as the `.subckt attile_bitcell` text every deck loads.

use cells::bitcell::{BitcellSizing, PINS};
use cells::Cell;
use std::path::PathBuf;

/// The cell under test: the compiler's schematic, or a netlist file (post-layout).
#[derive(Clone, Debug)]
pub enum CellSource {
    Schematic(BitcellSizing),
    /// A file defining `.subckt attile_bitcell bl br wl vdd vss` (extra
    /// parasitic elements allowed). `storage` names its storage nodes when an
    /// extractor gave them other names than `q` and `qb` (e.g. `a_110_132`);
    /// they are renamed to `q`/`qb` token by token.
    File { path: PathBuf, storage: Option<(String, String)> },
}

impl CellSource {
    pub fn label(&self) -> String {
        match self {
            CellSource::Schematic(_) => "schematic".into(),
            CellSource::File { path, .. } => format!("netlist {}", path.display()),
        }
    }

    /// The `.subckt attile_bitcell` text for the deck.
    pub fn text(&self) -> Result<String, String> {
        match self {
            CellSource::Schematic(s) => {
                let cell = cells::bitcell::Bitcell { sizing: *s };
                let mut n = netlist::Netlist::default();
                n.add(cell.schematic());
                Ok(netlist::spice::write(&n))
            }
            CellSource::File { path: p, storage } => {
                let mut text = std::fs::read_to_string(p).map_err(|e| format!("--bitcell-netlist {}: {e}", p.display()))?;
                if let Some((q, qb)) = storage {
                    text = rename_nodes(&text, &[(q.as_str(), "q"), (qb.as_str(), "qb")]);
                }
                let parsed = netlist::reader::parse(&text);
                let sub = parsed.netlist.subckt("attile_bitcell").ok_or_else(|| {
                    format!("--bitcell-netlist {}: defines no .subckt attile_bitcell", p.display())
                })?;
                if sub.ports != PINS {
                    return Err(format!(
                        "--bitcell-netlist {}: attile_bitcell pins are '{}', the cell's are '{}'",
                        p.display(),
                        sub.ports.join(" "),
                        PINS.join(" ")
                    ));
                }
                for node in ["q", "qb"] {
                    if !sub.instances.iter().any(|i| i.conns.iter().any(|c| c == node)) {
                        return Err(format!(
                            "--bitcell-netlist {}: no internal node '{node}'; the benches force and read the storage nodes q and qb by name",
                            p.display()
                        ));
                    }
                }
                Ok(text)
            }
        }
    }

    /// Device sizes for the hand estimates (a netlist file is checked against the design sizing).
    pub fn sizing_for_hand(&self) -> BitcellSizing {
        match self {
            CellSource::Schematic(s) => *s,
            CellSource::File { .. } => BitcellSizing::DEFAULT,
        }
    }
}

/// Rename whole whitespace-separated tokens (node names) in SPICE text.
fn rename_nodes(text: &str, map: &[(&str, &str)]) -> String {
    text.lines()
        .map(|l| {
            l.split(' ')
                .map(|t| map.iter().find(|(from, _)| *from == t).map(|(_, to)| *to).unwrap_or(t))
                .collect::<Vec<_>>()
                .join(" ")
        })
        .collect::<Vec<_>>()
        .join("\n")
        + "\n"
}


#[cfg(test)]
mod tests {
    use super::*;

    fn file_dir(name: &str) -> std::path::PathBuf {
        std::env::temp_dir().join(format!("attile-bench-{}-{name}", std::process::id()))
    }

    fn file(name: &str, text: &str) -> CellSource {
        let dir = file_dir(name);
        std::fs::create_dir_all(&dir).unwrap();
        let p = dir.join("cell.spice");
        std::fs::write(&p, text).unwrap();
        CellSource::File { path: p, storage: None }
    }

    #[test]
    fn netlist_file_is_the_schematic_when_written_out() {
        let sch = CellSource::Schematic(BitcellSizing::DEFAULT).text().unwrap();
        // An extracted-style file with a parasitic capacitor is accepted as is.
        let with_c = sch.replace(".ends", "C0 q qb 0.05f\n.ends");
        assert_eq!(file("ok", &with_c).text().unwrap(), with_c);
        std::fs::remove_dir_all(file_dir("ok")).ok();
    }

    #[test]
    fn netlist_file_errors_name_the_problem() {
        let sch = CellSource::Schematic(BitcellSizing::DEFAULT).text().unwrap();
        let e = file("pins", &sch.replace("bl br wl vdd vss", "br bl wl vdd vss")).text().unwrap_err();
        assert!(e.contains("pins are 'br bl"), "{e}");
        let e = file("q", &sch.replace(" q ", " n_q ")).text().unwrap_err();
        assert!(e.contains("'q'"), "{e}");
        let e = file("none", "* nothing\n").text().unwrap_err();
        assert!(e.contains("no .subckt attile_bitcell"), "{e}");
        // Extracted names mapped onto q/qb are accepted.
        let CellSource::File { path, .. } = file("map", &sch.replace(" q ", " a_1_2 ").replace(" qb ", " a_3_4 ")) else { unreachable!() };
        let mapped = CellSource::File { path, storage: Some(("a_1_2".into(), "a_3_4".into())) };
        assert!(mapped.text().unwrap().contains(" q "));
        for name in ["pins", "q", "none", "map"] {
            std::fs::remove_dir_all(file_dir(name)).ok();
        }
    }
}
