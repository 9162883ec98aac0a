//! ngspice in batch, with its quiet failures made loud.
//!
//! Each run gets a scratch directory under `build/sim/<name>/` holding the
//! kit's `spinit` as `.spiceinit` (plus `set num_threads=1`), the deck and the
//! log. At most [`jobs`] ngspice processes run at once in this process, however
//! many threads call [`run`]; each uses one thread. `SIM_LAUNCHER` puts a
//! command prefix in front of each (`launcher.rs`); while runs wait or run,
//! a line a minute on stderr tells how far they are (`progress.rs`).
//!
//! A deck reports its figures by `echo RESULT <key> $&<vector>` lines in its
//! `.control` block; [`Run::get`] fails on a key that ngspice never printed,
//! so no number is reported that ngspice did not produce.

use std::collections::BTreeMap;
use std::ffi::OsStr;
use std::fmt;
use std::path::{Path, PathBuf};
use std::sync::{Condvar, Mutex, OnceLock};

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
            SimError::Launch { dir, cause } => {
                write!(f, "ngspice could not run in {}: {cause}", dir.display())
            }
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
    /// Wall time of the ngspice process (not the wait for a place among JOBS;
    /// with `SIM_LAUNCHER`, including the scheduler's).
    pub seconds: f64,
}

impl Run {
    /// The one value printed under `key` (the last, if printed more than once).
    pub fn get(&self, key: &str) -> Result<f64, SimError> {
        self.results
            .iter()
            .rev()
            .find(|(k, _)| k == key)
            .map(|(_, v)| *v)
            .ok_or_else(|| SimError::Missing {
                dir: self.dir.clone(),
                key: key.into(),
            })
    }

    /// Every value printed under `key`, in order (loops, Monte Carlo).
    pub fn all(&self, key: &str) -> Vec<f64> {
        self.results
            .iter()
            .filter(|(k, _)| k == key)
            .map(|(_, v)| *v)
            .collect()
    }

    /// Values keyed by name, last one wins.
    pub fn map(&self) -> BTreeMap<String, f64> {
        self.results.iter().cloned().collect()
    }
}

mod launcher;
pub mod models;
mod progress;

use launcher::Launcher;

/// `.lib` line for a section of the kit's binned model library, as trimmed
/// to our devices in the run folder ([`models`]).
pub fn lib_line(section: &str) -> String {
    format!(".lib \"{}\" {section}", models::FILE)
}

/// How many ngspice processes may run at once: `JOBS` from the environment
/// (a positive integer; the Makefile exports it) or else the cores this
/// process may use (`available_parallelism` honours taskset, like `nproc`).
pub fn jobs() -> Result<usize, String> {
    parse_jobs(std::env::var_os("JOBS").as_deref())
}

fn parse_jobs(value: Option<&OsStr>) -> Result<usize, String> {
    let Some(v) = value else {
        return Ok(std::thread::available_parallelism().map_or(1, |n| n.get()));
    };
    match v.to_str().map(str::parse::<usize>) {
        Some(Ok(n)) if n > 0 => Ok(n),
        _ => Err(format!(
            "JOBS: '{}' is not a positive integer (the number of ngspice processes at once)",
            v.to_string_lossy()
        )),
    }
}

/// A counting semaphore: at most `n` permits are out at once; `acquire`
/// waits for one to come back.
pub struct Limiter {
    free: Mutex<usize>,
    returned: Condvar,
}

/// Held while one ngspice process runs; gives its place back when dropped.
pub struct Permit<'a>(&'a Limiter);

impl Limiter {
    pub fn new(n: usize) -> Self {
        Limiter {
            free: Mutex::new(n.max(1)),
            returned: Condvar::new(),
        }
    }

    pub fn acquire(&self) -> Permit<'_> {
        // The count is always whole, so a lock poisoned by another thread's
        // panic still holds a good value.
        let mut free = self.free.lock().unwrap_or_else(|e| e.into_inner());
        while *free == 0 {
            free = self.returned.wait(free).unwrap_or_else(|e| e.into_inner());
        }
        *free -= 1;
        Permit(self)
    }
}

impl Drop for Permit<'_> {
    fn drop(&mut self) {
        *self.0.free.lock().unwrap_or_else(|e| e.into_inner()) += 1;
        self.0.returned.notify_one();
    }
}

/// The one limiter of this process, sized by [`jobs`] on first use.
fn limiter() -> Result<&'static Limiter, String> {
    static LIMITER: OnceLock<Result<Limiter, String>> = OnceLock::new();
    LIMITER
        .get_or_init(|| jobs().map(Limiter::new))
        .as_ref()
        .map_err(Clone::clone)
}

/// The launcher of this process, read from `SIM_LAUNCHER` on first use.
fn launcher() -> Result<&'static Launcher, String> {
    static LAUNCHER: OnceLock<Result<Launcher, String>> = OnceLock::new();
    LAUNCHER
        .get_or_init(|| Launcher::parse(std::env::var_os(launcher::VAR).as_deref()))
        .as_ref()
        .map_err(Clone::clone)
}

/// Run `deck` in `<build>/sim/<name>/`, waiting for a free place among the
/// [`jobs`] allowed at once, behind the `SIM_LAUNCHER` prefix if one is set.
pub fn run(build: &Path, name: &str, deck: &str) -> Result<Run, SimError> {
    let dir = build.join("sim").join(name);
    let launcher = launcher().map_err(|cause| SimError::Launch { dir, cause })?;
    run_with(build, name, deck, launcher)
}

/// [`run`] with the launcher given, so tests need not set the variable for
/// the whole process.
fn run_with(build: &Path, name: &str, deck: &str, launcher: &Launcher) -> Result<Run, SimError> {
    let dir = build.join("sim").join(name);
    let launch = |cause: String| SimError::Launch {
        dir: dir.clone(),
        cause,
    };
    let limiter = limiter().map_err(launch)?;
    std::fs::create_dir_all(&dir).map_err(|e| launch(format!("cannot create it: {e}")))?;
    let spinit = std::fs::read_to_string(tech::pdk::ngspice_spinit())
        .map_err(|e| launch(format!("reading the kit's spinit: {e}")))?;
    // The ngspice here links OpenMP: one thread a run, so N runs use N cores.
    std::fs::write(
        dir.join(".spiceinit"),
        format!("{spinit}\nset num_threads=1\n"),
    )
    .map_err(|e| launch(format!("cannot write .spiceinit: {e}")))?;
    let models = models::kit_trimmed().map_err(|e| launch(e.clone()))?;
    std::fs::write(dir.join(models::FILE), models)
        .map_err(|e| launch(format!("cannot write {}: {e}", models::FILE)))?;
    std::fs::write(dir.join("deck.sp"), deck)
        .map_err(|e| launch(format!("cannot write deck.sp: {e}")))?;
    let tracked = progress::waiting(name);
    // The permit is held until the launched command returns: with a
    // scheduler's prefix, JOBS bounds the jobs in flight.
    let permit = limiter.acquire();
    tracked.start();
    let started = std::time::Instant::now();
    let out = launcher
        .command()
        .env("OMP_NUM_THREADS", "1")
        .current_dir(&dir)
        .output()
        .map_err(|e| launch(launcher.start_error(&e)))?;
    let seconds = started.elapsed().as_secs_f64();
    drop(permit);
    drop(tracked);
    let log = format!(
        "{}{}",
        String::from_utf8_lossy(&out.stdout),
        String::from_utf8_lossy(&out.stderr)
    );
    std::fs::write(dir.join("deck.log"), &log)
        .map_err(|e| launch(format!("cannot write deck.log: {e}")))?;
    let run = Run {
        seconds,
        ..interpret(&dir, log)?
    };
    if !out.status.success() {
        let status = format!("ngspice {}{}", out.status, launcher.note());
        return Err(SimError::Failed {
            dir,
            lines: vec![status],
        });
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
        return Err(SimError::Failed {
            dir: dir.to_path_buf(),
            lines: bad,
        });
    }
    let mut results = vec![];
    for l in log.lines() {
        let mut t = l.split_whitespace();
        if t.next() != Some("RESULT") {
            continue;
        }
        let (Some(k), Some(v)) = (t.next(), t.next()) else {
            continue;
        };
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
    Ok(Run {
        dir: dir.to_path_buf(),
        log,
        results,
        seconds: 0.0,
    })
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
    fn run_folder_sets_one_thread() {
        let build = std::env::temp_dir().join(format!("ngspice-threads-{}", std::process::id()));
        let deck = "* one thread\nv1 a 0 1\nr1 a 0 1k\n.control\nop\necho RESULT threads $num_threads\n.endc\n.end\n";
        let r = run(&build, "threads", deck).unwrap();
        let init = std::fs::read_to_string(r.dir.join(".spiceinit")).unwrap();
        let kit = std::fs::read_to_string(tech::pdk::ngspice_spinit()).unwrap();
        assert!(
            init.starts_with(&kit),
            "the kit's spinit comes first:\n{init}"
        );
        assert!(
            init.lines().any(|l| l.trim() == "set num_threads=1"),
            "{init}"
        );
        assert_eq!(
            r.get("threads").unwrap(),
            1.0,
            "ngspice read num_threads from .spiceinit"
        );
        std::fs::remove_dir_all(&build).unwrap();
    }

    /// A stand-in for a scheduler's launcher: records its arguments, its
    /// folder and OMP_NUM_THREADS into `launched.txt` there, then runs them.
    fn stand_in(dir: &Path) -> PathBuf {
        use std::os::unix::fs::PermissionsExt;
        let script = dir.join("launch.sh");
        std::fs::create_dir_all(dir).unwrap();
        std::fs::write(
            &script,
            "#!/bin/sh\nprintf 'args %s\\ncwd %s\\nomp %s\\n' \"$*\" \"$(pwd -P)\" \"$OMP_NUM_THREADS\" > launched.txt\nexec \"$@\"\n",
        )
        .unwrap();
        std::fs::set_permissions(&script, std::fs::Permissions::from_mode(0o755)).unwrap();
        script
    }

    fn prefix(words: &str) -> Launcher {
        Launcher::parse(Some(OsStr::new(words))).unwrap()
    }

    const THREADS_DECK: &str =
        "* one thread\nv1 a 0 1\nr1 a 0 1k\n.control\nop\necho RESULT threads $num_threads\n.endc\n.end\n";

    #[test]
    fn launcher_runs_ngspice_in_the_run_folder() {
        let build = std::env::temp_dir().join(format!("ngspice-launcher-{}", std::process::id()));
        let script = stand_in(&build.join("bin"));
        let r = run_with(
            &build,
            "launched",
            THREADS_DECK,
            &prefix(&script.display().to_string()),
        )
        .unwrap();
        assert_eq!(r.get("threads").unwrap(), 1.0, "the run's RESULT came back");
        let record = std::fs::read_to_string(r.dir.join("launched.txt")).unwrap();
        let cwd = r.dir.canonicalize().unwrap();
        assert_eq!(
            record,
            format!("args ngspice -b deck.sp\ncwd {}\nomp 1\n", cwd.display())
        );
        std::fs::remove_dir_all(&build).unwrap();
    }

    #[test]
    fn launcher_words_pass_to_the_program() {
        let build =
            std::env::temp_dir().join(format!("ngspice-launcher-env-{}", std::process::id()));
        // ngspice's `shell` shows the environment the prefix gave it.
        let deck = "* env\nv1 a 0 1\nr1 a 0 1k\n.control\nop\nshell printenv ATTILE_LAUNCHER_WORD\necho RESULT one 1\n.endc\n.end\n";
        let r = run_with(
            &build,
            "env",
            deck,
            &prefix("env ATTILE_LAUNCHER_WORD=from-the-prefix"),
        )
        .unwrap();
        assert_eq!(r.get("one").unwrap(), 1.0);
        assert!(
            r.log.lines().any(|l| l.trim() == "from-the-prefix"),
            "{}",
            r.log
        );
        std::fs::remove_dir_all(&build).unwrap();
    }

    #[test]
    fn missing_launcher_program_is_an_error_naming_the_variable() {
        let build =
            std::env::temp_dir().join(format!("ngspice-launcher-missing-{}", std::process::id()));
        let e = run_with(
            &build,
            "missing",
            THREADS_DECK,
            &prefix("attile-no-such-launcher -n1"),
        )
        .unwrap_err();
        let msg = e.to_string();
        assert!(matches!(e, SimError::Launch { .. }), "{msg}");
        assert!(
            msg.contains("SIM_LAUNCHER") && msg.contains("'attile-no-such-launcher'"),
            "{msg}"
        );
        std::fs::remove_dir_all(&build).unwrap();
    }

    #[test]
    fn jobs_is_a_positive_integer() {
        assert_eq!(parse_jobs(Some(OsStr::new("3"))), Ok(3));
        let cores = std::thread::available_parallelism().unwrap().get();
        assert_eq!(parse_jobs(None), Ok(cores));
        for bad in ["0", "abc", "", "-2", "1.5"] {
            let e = parse_jobs(Some(OsStr::new(bad))).unwrap_err();
            assert!(
                e.starts_with("JOBS: ") && e.contains(&format!("'{bad}'")),
                "{bad}: {e}"
            );
        }
    }

    /// Peak concurrency of `threads` threads through a limiter of `n`.
    fn peak(n: usize, threads: usize) -> usize {
        use std::sync::atomic::{AtomicUsize, Ordering::SeqCst};
        let limiter = Limiter::new(n);
        let (now, peak) = (AtomicUsize::new(0), AtomicUsize::new(0));
        std::thread::scope(|s| {
            for _ in 0..threads {
                s.spawn(|| {
                    let _permit = limiter.acquire();
                    peak.fetch_max(now.fetch_add(1, SeqCst) + 1, SeqCst);
                    // Hold the place long enough for the others to pile up.
                    std::thread::sleep(std::time::Duration::from_millis(5));
                    now.fetch_sub(1, SeqCst);
                });
            }
        });
        peak.into_inner()
    }

    #[test]
    fn limiter_bounds_concurrency() {
        for n in [1, 3] {
            let p = peak(n, 24);
            assert!(p <= n, "{p} at once through a limiter of {n}");
            assert!(
                n == 1 || p > 1,
                "a limiter of {n} let only one through at a time"
            );
        }
    }

    #[test]
    fn non_numeric_result_is_an_error() {
        assert!(interp("RESULT a nan\n").is_err());
        assert!(interp("RESULT a $&x\n").is_err());
    }
}
