//! ngspice in batch, with its quiet failures made loud.
//!
//! Each run gets a scratch directory under `build/sim/<name>/` holding the
//! kit's `spinit` as `.spiceinit`, the deck and the log. A deck reports its
//! figures by `echo RESULT <key> $&<vector>` lines in its `.control` block;
//! [`Run::get`] fails on a key that ngspice never printed, so no number is
//! reported that ngspice did not produce.

use std::collections::BTreeMap;
use std::fmt;
use std::path::{Path, PathBuf};
use std::process::Command;

/// Text in an ngspice log that means the answer cannot be trusted.
const FATAL_PATTERNS: &[&str] = &[
    "could not find a valid modelname",
    "singular matrix",
    "timestep too small",
    "is not available or has zero length",
    "no such vector",
    "no writable vector",
    "simulation interrupted",
    "unknown subckt",
    "unknown model",
    "fatal",
    "error",
];

/// Log lines that contain a fatal word but are known to be harmless.
const HARMLESS: &[&str] = &["error opening osdi lib", "no error"];

#[derive(Debug)]
pub enum SimError {
    Launch { dir: PathBuf, cause: String },
    Failed { dir: PathBuf, lines: Vec<String> },
    Missing { dir: PathBuf, key: String },
}

impl fmt::Display for SimError {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        match self {
            SimError::Launch { dir, cause } => write!(f, "ngspice could not run in {}: {cause}", dir.display()),
            SimError::Failed { dir, lines } => write!(
                f,
                "ngspice run in {} failed:\n  {}",
                dir.display(),
                lines.join("\n  ")
            ),
            SimError::Missing { dir, key } => write!(
                f,
                "ngspice run in {} never produced '{key}' (see deck.log there)",
                dir.display()
            ),
        }
    }
}

impl std::error::Error for SimError {}

/// A finished run and every `RESULT` line it printed, in order.
#[derive(Debug, Clone)]
pub struct Run {
    pub dir: PathBuf,
    pub log: String,
    pub results: Vec<(String, f64)>,
}

impl Run {
    /// The one value printed under `key` (the last, if printed more than once).
    pub fn get(&self, key: &str) -> Result<f64, SimError> {
        self.results
            .iter()
            .rev()
            .find(|(k, _)| k == key)
            .map(|(_, v)| *v)
            .ok_or_else(|| SimError::Missing { dir: self.dir.clone(), key: key.into() })
    }

    /// Every value printed under `key`, in order (loops, Monte Carlo).
    pub fn all(&self, key: &str) -> Vec<f64> {
        self.results.iter().filter(|(k, _)| k == key).map(|(_, v)| *v).collect()
    }

    /// Values keyed by name, last one wins.
    pub fn map(&self) -> BTreeMap<String, f64> {
        self.results.iter().cloned().collect()
    }
}

/// `.lib` line for a section of the kit's binned model library.
pub fn lib_line(section: &str) -> String {
    format!(".lib \"{}\" {section}", tech::pdk::ngspice_lib().display())
}

/// Run `deck` in `<build>/sim/<name>/`.
pub fn run(build: &Path, name: &str, deck: &str) -> Result<Run, SimError> {
    let dir = build.join("sim").join(name);
    let launch = |cause: String| SimError::Launch { dir: dir.clone(), cause };
    std::fs::create_dir_all(&dir).map_err(|e| launch(format!("cannot create it: {e}")))?;
    std::fs::copy(tech::pdk::ngspice_spinit(), dir.join(".spiceinit"))
        .map_err(|e| launch(format!("copying the kit's spinit: {e}")))?;
    std::fs::write(dir.join("deck.sp"), deck).map_err(|e| launch(format!("cannot write deck.sp: {e}")))?;
    let out = Command::new("ngspice")
        .args(["-b", "deck.sp"])
        .current_dir(&dir)
        .output()
        .map_err(|e| launch(e.to_string()))?;
    let log = format!(
        "{}{}",
        String::from_utf8_lossy(&out.stdout),
        String::from_utf8_lossy(&out.stderr)
    );
    std::fs::write(dir.join("deck.log"), &log).map_err(|e| launch(format!("cannot write deck.log: {e}")))?;
    let run = interpret(&dir, log)?;
    if !out.status.success() {
        return Err(SimError::Failed { dir, lines: vec![format!("ngspice exit status {}", out.status)] });
    }
    Ok(run)
}

/// Scan a log for failures and collect its RESULT lines.
pub fn interpret(dir: &Path, log: String) -> Result<Run, SimError> {
    let bad: Vec<String> = log
        .lines()
        .filter(|l| {
            let lower = l.to_ascii_lowercase();
            !lower.starts_with("result ")
                && FATAL_PATTERNS.iter().any(|p| lower.contains(p))
                && !HARMLESS.iter().any(|h| lower.contains(h))
        })
        .map(|l| l.trim().to_string())
        .collect();
    if !bad.is_empty() {
        return Err(SimError::Failed { dir: dir.to_path_buf(), lines: bad });
    }
    let mut results = vec![];
    for l in log.lines() {
        let mut t = l.split_whitespace();
        if t.next() != Some("RESULT") {
            continue;
        }
        let (Some(k), Some(v)) = (t.next(), t.next()) else { continue };
        match v.parse::<f64>() {
            Ok(x) if x.is_finite() => results.push((k.to_string(), x)),
            _ => {
                return Err(SimError::Failed {
                    dir: dir.to_path_buf(),
                    lines: vec![format!("RESULT {k} is not a number: '{v}'")],
                })
            }
        }
    }
    Ok(Run { dir: dir.to_path_buf(), log, results })
}

#[cfg(test)]
mod tests {
    use super::*;

    fn interp(log: &str) -> Result<Run, SimError> {
        interpret(Path::new("/tmp/x"), log.to_string())
    }

    #[test]
    fn quiet_failures_are_errors() {
        for log in [
            "could not find a valid modelname\n",
            "Warning: singular matrix:  check node d\n",
            "doAnalyses: TRAN:  Timestep too small; time = 1e-9\n",
            "Warning from checkvalid: vector nosuch is not available or has zero length.\n",
            "Error on line 5\n",
        ] {
            assert!(matches!(interp(log), Err(SimError::Failed { .. })), "{log}");
        }
    }

    #[test]
    fn missing_result_is_an_error() {
        let r = interp("RESULT a 1.5e-3\n").unwrap();
        assert_eq!(r.get("a").unwrap(), 1.5e-3);
        assert!(matches!(r.get("b"), Err(SimError::Missing { .. })));
    }

    #[test]
    fn non_numeric_result_is_an_error() {
        assert!(interp("RESULT a nan\n").is_err());
        assert!(interp("RESULT a $&x\n").is_err());
    }
}
