//! `SIM_LAUNCHER`: a command prefix put in front of `ngspice -b deck.sp`.
//!
//! Each run folder holds all a run reads besides the kit (deck, `.spiceinit`,
//! the trimmed model library that includes kit files by absolute path), so
//! a prefix such as `srun -n1 -c1` hands each run to a batch scheduler. The
//! prefix runs in the run folder with the run's environment; the permit of
//! the [`crate::Limiter`] is held until it returns, so `JOBS` then bounds the
//! jobs in flight.

use std::ffi::OsStr;
use std::process::Command;

/// The variable that holds the prefix.
pub const VAR: &str = "SIM_LAUNCHER";

/// The prefix's words: none runs ngspice directly.
#[derive(Debug, Clone, Default, PartialEq)]
pub struct Launcher(Vec<String>);

impl Launcher {
    /// From the value of `SIM_LAUNCHER`, split on whitespace (no quoting);
    /// unset or blank is no prefix.
    pub fn parse(value: Option<&OsStr>) -> Result<Self, String> {
        let Some(v) = value else {
            return Ok(Launcher::default());
        };
        let v = v
            .to_str()
            .ok_or_else(|| format!("{VAR}: '{}' is not valid UTF-8", v.to_string_lossy()))?;
        Ok(Launcher(v.split_whitespace().map(String::from).collect()))
    }

    /// `ngspice -b deck.sp`, behind the prefix if there is one.
    pub fn command(&self) -> Command {
        let mut c = match self.0.split_first() {
            Some((program, args)) => {
                let mut c = Command::new(program);
                c.args(args).arg("ngspice");
                c
            }
            None => Command::new("ngspice"),
        };
        c.args(["-b", "deck.sp"]);
        c
    }

    /// Why the command could not start, naming the variable when the
    /// program that could not start was the prefix's.
    pub fn start_error(&self, e: &std::io::Error) -> String {
        match self.0.first() {
            Some(program) => format!(
                "{VAR}: cannot start '{program}' (of '{}'): {e}",
                self.0.join(" ")
            ),
            None => format!("cannot start ngspice: {e}"),
        }
    }

    /// A note for a failed exit status: with a prefix, the failure may be
    /// the prefix's (a refused job, ngspice missing on the node).
    pub fn note(&self) -> String {
        if self.0.is_empty() {
            String::new()
        } else {
            format!(" (launched by {VAR} '{}')", self.0.join(" "))
        }
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn words(value: Option<&str>) -> Vec<String> {
        let c = Launcher::parse(value.map(OsStr::new)).unwrap().command();
        std::iter::once(c.get_program())
            .chain(c.get_args())
            .map(|w| w.to_string_lossy().into_owned())
            .collect()
    }

    #[test]
    fn prefix_goes_in_front_of_ngspice() {
        for none in [None, Some(""), Some("  \t ")] {
            assert_eq!(words(none), ["ngspice", "-b", "deck.sp"], "{none:?}");
        }
        assert_eq!(
            words(Some(" srun  -n1\t-c1 ")),
            ["srun", "-n1", "-c1", "ngspice", "-b", "deck.sp"]
        );
    }

    #[test]
    fn start_error_names_the_variable_and_program() {
        let e = std::io::Error::from(std::io::ErrorKind::NotFound);
        let l = Launcher::parse(Some(OsStr::new("srun -n1"))).unwrap();
        let msg = l.start_error(&e);
        assert!(
            msg.starts_with("SIM_LAUNCHER: cannot start 'srun' (of 'srun -n1'): "),
            "{msg}"
        );
        let msg = Launcher::default().start_error(&e);
        assert!(
            msg.starts_with("cannot start ngspice: ") && !msg.contains(VAR),
            "{msg}"
        );
    }
}
