//! The column's wire capacitance: one committed figure set
//! (`spec/column_wire.toml`) that the bitline bench reads, measured from the
//! extracted block (the `<block>_caps.txt` that `scripts/pex/finish.py`
//! writes) and checked against that measurement in the CI stage `block-ci`.
//!
//! The committed figure may not be optimistic (below the measured by more than
//! [`OPTIMISTIC_TOL`]: the bench would load the bitline less than the layout
//! does) nor stale (above it by more than [`STALE_TOL`]: the layout moved and
//! the figure was not re-taken).

use serde::Deserialize;
use std::path::Path;

/// Largest fraction a committed figure may lie below the measured one.
pub const OPTIMISTIC_TOL: f64 = 0.02;
/// Largest fraction a committed figure may lie above the measured one.
pub const STALE_TOL: f64 = 0.10;

/// The three wire figures, fF.
#[derive(Clone, Copy, Debug, PartialEq, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Wire {
    /// Largest bitline (bl[c], br[c]) over the block's columns, divided by its rows.
    pub bitline_ff_per_cell: f64,
    /// Largest data line (dl[g], dlb[g]), the whole net.
    pub data_line_ff: f64,
    /// Largest word line (wl[r]) over the block's rows, divided by its columns.
    pub word_line_ff_per_cell: f64,
}

impl Wire {
    fn named(&self) -> [(&'static str, f64); 3] {
        [
            ("bitline_ff_per_cell", self.bitline_ff_per_cell),
            ("data_line_ff", self.data_line_ff),
            ("word_line_ff_per_cell", self.word_line_ff_per_cell),
        ]
    }
}

/// `spec/column_wire.toml`.
#[derive(Clone, Debug, PartialEq, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct ColumnWire {
    pub what: String,
    /// Where and how the figures were measured.
    pub measured_on: String,
    /// The make target that re-measures them.
    pub make: String,
    /// The extracted block (its subcircuit name) and its size.
    pub block: String,
    pub rows: usize,
    pub cols: usize,
    pub wire: Wire,
}

impl ColumnWire {
    pub fn parse(origin: &str, text: &str) -> Result<ColumnWire, String> {
        let c: ColumnWire = toml::from_str(text).map_err(|e| format!("{origin}: {e}"))?;
        for (field, n) in [("rows", c.rows), ("cols", c.cols)] {
            if n == 0 {
                return Err(format!("{origin}: {field} must be at least 1"));
            }
        }
        for (field, v) in c.wire.named() {
            if !(v.is_finite() && v > 0.0) {
                return Err(format!(
                    "{origin}: wire.{field} = {v}: must be a capacitance > 0 fF"
                ));
            }
        }
        Ok(c)
    }

    pub fn load(path: &Path) -> Result<ColumnWire, String> {
        let text = std::fs::read_to_string(path).map_err(|e| format!("{}: {e}", path.display()))?;
        Self::parse(&path.display().to_string(), &text)
    }

    /// The same figures measured from a block's caps file (finish.py's format:
    /// a `# <block>: ...` header, then `net fF [internal]` lines).
    pub fn measure(&self, origin: &str, caps: &str) -> Result<Wire, String> {
        let head = caps.lines().next().unwrap_or("");
        if !head.starts_with(&format!("# {}:", self.block)) {
            return Err(format!(
                "{origin}: not the caps file of block {} (first line '{head}')",
                self.block
            ));
        }
        let (mut bit, mut data, mut word) = (vec![], vec![], vec![]);
        for line in caps.lines().filter(|l| !l.starts_with('#')) {
            let f: Vec<&str> = line.split_whitespace().collect();
            let (Some(net), Some(v)) = (f.first(), f.get(1)) else {
                continue;
            };
            let v: f64 = v
                .parse()
                .map_err(|_| format!("{origin}: net {net}: '{v}' is not a capacitance"))?;
            let stem = net.split('[').next().unwrap_or("");
            match stem {
                "bl" | "br" => bit.push(v),
                "dl" | "dlb" => data.push(v),
                "wl" => word.push(v),
                _ => {}
            }
        }
        // The data lines' count depends on the mux; any is enough.
        let max = |xs: &[f64], what: &str, want: Option<usize>| -> Result<f64, String> {
            if xs.is_empty() || want.is_some_and(|n| n != xs.len()) {
                return Err(format!(
                    "{origin}: {} {what} nets, block {} has {} (an older finish.py lists pin nets only: rerun make {})",
                    xs.len(),
                    self.block,
                    want.map_or("some".into(), |n| n.to_string()),
                    self.make
                ));
            }
            Ok(xs.iter().cloned().fold(0.0, f64::max))
        };
        Ok(Wire {
            bitline_ff_per_cell: max(&bit, "bitline (bl/br)", Some(2 * self.cols))?
                / self.rows as f64,
            data_line_ff: max(&data, "data line (dl/dlb)", None)?,
            word_line_ff_per_cell: max(&word, "word line (wl)", Some(self.rows))?
                / self.cols as f64,
        })
    }
}

/// An extracted lone bitcell's own bitline wire (the larger of its `bl`
/// and `br` pin nets in its caps file), fF: already in a bench that
/// simulates that netlist, so the column's per-cell figure is reduced by it.
pub fn cell_bitline_ff(origin: &str, caps: &str) -> Result<f64, String> {
    let mut found = vec![];
    for line in caps.lines().filter(|l| !l.starts_with('#')) {
        let f: Vec<&str> = line.split_whitespace().collect();
        if let [net @ ("bl" | "br"), v, ..] = f.as_slice() {
            found.push(
                v.parse::<f64>()
                    .map_err(|_| format!("{origin}: net {net}: '{v}' is not a capacitance"))?,
            );
        }
    }
    if found.len() != 2 {
        return Err(format!(
            "{origin}: expected the pin nets bl and br of a bitcell's caps file, found {}",
            found.len()
        ));
    }
    Ok(found[0].max(found[1]))
}

/// Committed against measured: one line per figure; Err if any is
/// optimistic or stale.
pub fn check(committed: &Wire, measured: &Wire) -> Result<String, String> {
    let mut lines = vec![];
    let mut bad = 0;
    for ((name, c), (_, m)) in committed.named().into_iter().zip(measured.named()) {
        let dev = c / m - 1.0;
        let verdict = if dev < -OPTIMISTIC_TOL {
            bad += 1;
            format!(
                "OPTIMISTIC (more than {:.0} % below)",
                OPTIMISTIC_TOL * 100.0
            )
        } else if dev > STALE_TOL {
            bad += 1;
            format!("STALE (more than {:.0} % above)", STALE_TOL * 100.0)
        } else {
            "ok".into()
        };
        lines.push(format!(
            "{name:<22} committed {c:>8.4} fF  measured {m:>8.4} fF  {:>+6.2} %  {verdict}",
            dev * 100.0
        ));
    }
    let text = lines.join("\n");
    if bad > 0 {
        Err(text)
    } else {
        Ok(text)
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    const TOML: &str = "what = 'w'\nmeasured_on = 'm'\nmake = 'block-ci'\nblock = 'blk'\nrows = 2\ncols = 2\n\
                        [wire]\nbitline_ff_per_cell = 1.5\ndata_line_ff = 10\nword_line_ff_per_cell = 1.25\n";
    const CAPS: &str = "# blk: extracted wire capacitance per pin net, fF (1 devices)\nwlin[0] 0.6\ndl[0] 9.5\ndlb[0] 10\n\
                        bl[0] 3 internal\nbl[1] 2.9 internal\nbr[0] 2.5 internal\nbr[1] 2.8 internal\nwl[0] 2.5 internal\nwl[1] 2.4 internal\n";

    fn wire(b: f64) -> Wire {
        Wire {
            bitline_ff_per_cell: b,
            data_line_ff: 10.0,
            word_line_ff_per_cell: 1.25,
        }
    }

    #[test]
    fn measures_the_largest_net_per_cell() {
        let c = ColumnWire::parse("t", TOML).unwrap();
        assert_eq!(c.measure("caps", CAPS).unwrap(), wire(1.5));
        assert!(c
            .measure("caps", &CAPS.replace("# blk:", "# other:"))
            .unwrap_err()
            .contains("not the caps file"));
        let old: String = CAPS
            .lines()
            .filter(|l| !l.ends_with("internal"))
            .map(|l| format!("{l}\n"))
            .collect();
        assert!(c.measure("caps", &old).unwrap_err().contains("0 bitline"));
    }

    #[test]
    fn lone_cell_bitline_wire() {
        let caps = "# attile_bitcell: extracted\nbl 0.8009\nbr 0.7\nwl 1.5\n";
        assert_eq!(cell_bitline_ff("c", caps).unwrap(), 0.8009);
        assert!(cell_bitline_ff("c", "bl 1\n")
            .unwrap_err()
            .contains("found 1"));
    }

    #[test]
    fn bad_fields_are_named() {
        let e = ColumnWire::parse("t", &TOML.replace("data_line_ff = 10", "data_line_ff = -1"))
            .unwrap_err();
        assert!(e.contains("wire.data_line_ff"), "{e}");
        let e = ColumnWire::parse("t", &TOML.replace("rows = 2", "rows = 0")).unwrap_err();
        assert!(e.contains("rows"), "{e}");
        assert!(ColumnWire::parse("t", &format!("{TOML}extra = 1\n"))
            .unwrap_err()
            .contains("extra"));
    }

    #[test]
    fn committed_figure_just_past_each_bound_fails() {
        let m = wire(1.0);
        assert!(check(&wire(1.0 - OPTIMISTIC_TOL + 0.001), &m).is_ok());
        let e = check(&wire(1.0 - OPTIMISTIC_TOL - 0.001), &m).unwrap_err();
        assert!(e.contains("OPTIMISTIC"), "{e}");
        assert!(check(&wire(1.0 + STALE_TOL - 0.001), &m).is_ok());
        let e = check(&wire(1.0 + STALE_TOL + 0.001), &m).unwrap_err();
        assert!(e.contains("STALE"), "{e}");
    }
}
