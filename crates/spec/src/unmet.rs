//! The unmet list: the one place where something may stand unmet.
//!
//! `spec/unmet.toml` holds a row for every figure the project set itself and
//! has not yet met, and for every row, cell and fault of the brief not yet
//! built. A goal row of the specification table that fails its check is added
//! at run time (the checker writes it under `BUILD/unmet/`); a brief row that
//! fails is never here, it fails the run. CI prints the whole list at the end
//! of every run, and a release is refused while it holds a row.

use crate::{Bound, Outcome};
use serde::{Deserialize, Serialize};
use std::collections::BTreeSet;
use std::path::Path;

/// The heading CI prints the list under (fixed: readers grep for it).
pub const HEADING: &str = "==== unmet list";

#[derive(Clone, Copy, Debug, Serialize, Deserialize, PartialEq, Eq)]
#[serde(rename_all = "lowercase")]
pub enum Kind {
    /// A figure the project set itself and has not met.
    Figure,
    /// A row, cell or fault of the brief not yet built.
    Brief,
}

#[derive(Clone, Debug, Serialize, Deserialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct Entry {
    pub name: String,
    pub kind: Kind,
    pub what: String,
    /// The figure to reach (a figure row) or what "built" means (a brief row).
    pub target: String,
    /// What stands today, with where it was measured.
    pub measured: String,
    /// The make target that measures it, where one exists already.
    #[serde(default)]
    pub make: Option<String>,
    /// The issue that carries the work.
    #[serde(default)]
    pub issue: Option<u32>,
}

#[derive(Clone, Debug, Serialize, Deserialize, Default, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct List {
    #[serde(default)]
    pub unmet: Vec<Entry>,
}

impl List {
    pub fn parse(origin: &str, text: &str) -> Result<List, String> {
        let list: List = toml::from_str(text).map_err(|e| format!("unmet list {origin}: {e}"))?;
        let mut names = BTreeSet::new();
        for e in &list.unmet {
            let field = |f: &str| format!("unmet list {origin}: entry '{}': {f}", e.name);
            if e.name.trim().is_empty() {
                return Err(format!("unmet list {origin}: an entry has an empty name"));
            }
            if !names.insert(e.name.clone()) {
                return Err(field("appears twice"));
            }
            for (f, v) in [
                ("what", &e.what),
                ("target", &e.target),
                ("measured", &e.measured),
            ] {
                if v.trim().is_empty() {
                    return Err(field(&format!("`{f}` is empty")));
                }
            }
            if e.make
                .as_deref()
                .is_some_and(|m| m.trim().is_empty() || m.contains(char::is_whitespace))
            {
                return Err(field("`make` must name one make target"));
            }
        }
        Ok(list)
    }

    pub fn load(path: &Path) -> Result<List, String> {
        let text = std::fs::read_to_string(path)
            .map_err(|e| format!("cannot read the unmet list {}: {e}", path.display()))?;
        List::parse(&path.display().to_string(), &text)
    }

    /// The committed list plus every goal row a checker wrote under `dir`
    /// (`BUILD/unmet/*.toml`, absent when no checker ran), in file-name order.
    pub fn gather(committed: &Path, dir: &Path) -> Result<List, String> {
        let mut all = List::load(committed)?;
        let mut files = match std::fs::read_dir(dir) {
            Ok(rd) => rd
                .filter_map(|e| e.ok().map(|e| e.path()))
                .filter(|p| p.extension().is_some_and(|x| x == "toml"))
                .collect(),
            Err(e) if e.kind() == std::io::ErrorKind::NotFound => vec![],
            Err(e) => return Err(format!("cannot read {}: {e}", dir.display())),
        };
        files.sort();
        for f in files {
            for e in List::load(&f)?.unmet {
                if !all.unmet.iter().any(|x| x.name == e.name) {
                    all.unmet.push(e);
                }
            }
        }
        Ok(all)
    }

    /// The list as `spec/unmet.toml` spells it (what a checker writes).
    pub fn to_toml(&self) -> Result<String, String> {
        toml::to_string(self).map_err(|e| format!("unmet list: {e}"))
    }

    /// The list under its fixed heading; the last line counts the rows.
    pub fn render(&self) -> String {
        let mut s = format!("{HEADING} (spec/unmet.toml and the goal rows not met in this run)\n");
        for (i, e) in self.unmet.iter().enumerate() {
            let kind = match e.kind {
                Kind::Figure => "figure",
                Kind::Brief => "brief",
            };
            s.push_str(&format!("{:>2}. {} [{kind}] {}\n", i + 1, e.name, e.what));
            s.push_str(&format!(
                "      target:   {}\n      measured: {}\n",
                e.target, e.measured
            ));
            let make = e
                .make
                .as_ref()
                .map(|m| format!("make {m}"))
                .unwrap_or_else(|| "no make target yet".into());
            let issue = e.issue.map(|n| format!(", issue {n}")).unwrap_or_default();
            s.push_str(&format!("      by:       {make}{issue}\n"));
        }
        s.push_str(&format!("unmet list: {} rows\n", self.unmet.len()));
        s
    }

    /// Refuse a release while anything stands unmet.
    pub fn require_empty(&self) -> Result<(), String> {
        match self.unmet.len() {
            0 => Ok(()),
            n => Err(format!(
                "release refused: the unmet list holds {n} rows ({})",
                self.unmet
                    .iter()
                    .map(|e| e.name.as_str())
                    .collect::<Vec<_>>()
                    .join(", ")
            )),
        }
    }
}

/// The unmet entries for failed outcomes of goal rows: one per row, naming
/// every corner it missed at.
pub fn goal_entries(outcomes: &[Outcome], make: impl Fn(&str) -> Option<String>) -> List {
    let mut list = List::default();
    for o in outcomes.iter().filter(|o| !o.pass) {
        let at = format!(
            "{} {} at {}",
            o.measured
                .map(|v| format!("{v:.3}"))
                .unwrap_or_else(|| "not measured".into()),
            o.unit,
            o.corner
        );
        if let Some(e) = list.unmet.iter_mut().find(|e| e.name == o.row) {
            e.measured.push_str(&format!("; {at}"));
            continue;
        }
        let bound = match o.bound {
            Bound::Min => ">=",
            Bound::Max => "<=",
            Bound::Covers => "covers",
        };
        list.unmet.push(Entry {
            name: o.row.clone(),
            kind: Kind::Figure,
            what: format!("goal row: {}", o.what),
            target: format!("{bound} {} {} (original {})", o.limit, o.unit, o.original),
            measured: at,
            make: make(&o.row),
            issue: None,
        });
    }
    list
}

#[cfg(test)]
mod tests {
    use super::*;

    const LIST: &str = r#"
[[unmet]]
name = "sense_amplifier"
kind = "brief"
what = "latch sense amplifier"
target = "built, DRC/LVS clean"
measured = "not built"
issue = 19

[[unmet]]
name = "ci_two_cores"
kind = "figure"
what = "CI wall time on two cores"
target = "<= 30 min"
measured = "46.8 min"
make = "test"
"#;

    #[test]
    fn parses_renders_and_refuses_a_release() {
        let l = List::parse("t", LIST).unwrap();
        assert_eq!(l.unmet.len(), 2);
        let text = l.render();
        assert!(text.starts_with(HEADING), "{text}");
        assert!(text.ends_with("unmet list: 2 rows\n"), "{text}");
        assert!(
            text.contains("by:       make test") && text.contains("no make target yet, issue 19"),
            "{text}"
        );
        let e = l.require_empty().unwrap_err();
        assert!(e.contains("2 rows") && e.contains("sense_amplifier"), "{e}");
        assert!(List::default().require_empty().is_ok());
        assert!(List::parse("t", "")
            .unwrap()
            .render()
            .ends_with("unmet list: 0 rows\n"));
        assert_eq!(List::parse("t", &l.to_toml().unwrap()).unwrap(), l);
    }

    #[test]
    fn refuses_bad_entries_naming_the_field() {
        let e = List::parse(
            "t",
            &format!(
                "{LIST}{}",
                &LIST[..LIST.find("[[unmet]]\nname = \"ci").unwrap()]
            ),
        )
        .unwrap_err();
        assert!(e.contains("'sense_amplifier': appears twice"), "{e}");
        let e = List::parse(
            "t",
            &LIST.replace("measured = \"46.8 min\"", "measured = \" \""),
        )
        .unwrap_err();
        assert!(
            e.contains("'ci_two_cores'") && e.contains("`measured`"),
            "{e}"
        );
        let e = List::parse(
            "t",
            &LIST.replace("make = \"test\"", "make = \"test pattern\""),
        )
        .unwrap_err();
        assert!(e.contains("`make`"), "{e}");
        assert!(List::parse("t", &LIST.replace("kind = \"brief\"", "kind = \"wish\"")).is_err());
        assert!(List::parse(
            "t",
            &LIST.replace("issue = 19", "issue = 19\nwaived = true")
        )
        .is_err());
    }

    #[test]
    fn gathers_goal_rows_written_by_a_checker() {
        let dir = std::env::temp_dir().join(format!("attile-unmet-{}", std::process::id()));
        let _ = std::fs::remove_dir_all(&dir);
        std::fs::create_dir_all(dir.join("run")).unwrap();
        let committed = dir.join("unmet.toml");
        std::fs::write(&committed, LIST).unwrap();
        assert_eq!(
            List::gather(&committed, &dir.join("absent"))
                .unwrap()
                .unmet
                .len(),
            2
        );
        let goal = LIST
            .replace("sense_amplifier", "goal_a")
            .replace("ci_two_cores", "goal_b");
        std::fs::write(dir.join("run/spec.toml"), goal).unwrap();
        std::fs::write(dir.join("run/notes.txt"), "not a list").unwrap();
        let all = List::gather(&committed, &dir.join("run")).unwrap();
        let names: Vec<&str> = all.unmet.iter().map(|e| e.name.as_str()).collect();
        assert_eq!(
            names,
            ["sense_amplifier", "ci_two_cores", "goal_a", "goal_b"]
        );
        std::fs::remove_dir_all(&dir).unwrap();
    }
}
