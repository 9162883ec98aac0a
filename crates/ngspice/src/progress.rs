//! A line on stderr every minute while ngspice runs wait or run.
//!
//! A long step (Liberty characterization, Monte Carlo) is otherwise silent
//! for many minutes: the line shows it is alive, what it is running and how
//! far it has come, e.g.
//! `ngspice: 12 of 22 runs done, 2 running (liberty_tt_025C_1v80_delay 4m10s,
//! liberty_tt_025C_1v80_high0 3m02s), 8 waiting; 9m41s so far`.
//! The counts are those of this process since its first run.

use std::collections::BTreeMap;
use std::sync::{Mutex, MutexGuard, Once};
use std::time::{Duration, Instant};

/// How often the line is printed while a run waits or runs.
const EVERY: Duration = Duration::from_secs(60);

/// Running runs named in the line; more would make it wrap on a terminal.
const NAMED: usize = 3;

/// The runs of this process: waiting for a permit, running, finished.
struct Runs {
    first: Option<Instant>,
    waiting: usize,
    /// Name (relative to build/sim) and start of each running run, by id.
    running: BTreeMap<u64, (String, Instant)>,
    done: usize,
    next_id: u64,
}

impl Runs {
    const fn new() -> Self {
        Runs {
            first: None,
            waiting: 0,
            running: BTreeMap::new(),
            done: 0,
            next_id: 0,
        }
    }

    fn wait(&mut self, now: Instant) -> u64 {
        self.first.get_or_insert(now);
        self.waiting += 1;
        self.next_id += 1;
        self.next_id
    }

    fn start(&mut self, id: u64, name: &str, now: Instant) {
        self.waiting -= 1;
        self.running.insert(id, (name.to_string(), now));
    }

    /// A run leaves the count: finished if it had started, else it never ran.
    fn leave(&mut self, id: u64) {
        match self.running.remove(&id) {
            Some(_) => self.done += 1,
            None => self.waiting -= 1,
        }
    }

    /// The line at `now`, or none when nothing waits or runs.
    fn line(&self, now: Instant) -> Option<String> {
        let first = self.first?;
        if self.waiting == 0 && self.running.is_empty() {
            return None;
        }
        let mut running: Vec<(&str, Duration)> = self
            .running
            .values()
            .map(|(name, t0)| (name.as_str(), now.saturating_duration_since(*t0)))
            .collect();
        // Longest first: the run holding the step up is the one to see.
        running.sort_by_key(|r| std::cmp::Reverse(r.1));
        Some(line(
            self.done,
            &running,
            self.waiting,
            now.saturating_duration_since(first),
        ))
    }
}

/// The progress line: `running` as (name relative to build/sim, time so far),
/// in the order to show them; each is named by its last folder.
fn line(done: usize, running: &[(&str, Duration)], waiting: usize, so_far: Duration) -> String {
    let total = done + running.len() + waiting;
    let mut names: Vec<String> = running
        .iter()
        .take(NAMED)
        .map(|(name, t)| format!("{} {}", name.rsplit('/').next().unwrap_or(name), clock(*t)))
        .collect();
    if running.len() > NAMED {
        names.push(format!("+{} more", running.len() - NAMED));
    }
    let names = if names.is_empty() {
        String::new()
    } else {
        format!(" ({})", names.join(", "))
    };
    format!(
        "ngspice: {done} of {total} runs done, {} running{names}, {waiting} waiting; {} so far",
        running.len(),
        clock(so_far)
    )
}

/// `42s`, `4m10s`, `1h02m`.
fn clock(d: Duration) -> String {
    let s = d.as_secs();
    match s {
        0..60 => format!("{s}s"),
        60..3600 => format!("{}m{:02}s", s / 60, s % 60),
        _ => format!("{}h{:02}m", s / 3600, s / 60 % 60),
    }
}

static RUNS: Mutex<Runs> = Mutex::new(Runs::new());

fn runs() -> MutexGuard<'static, Runs> {
    // The counts are changed in whole steps, so a lock poisoned by another
    // thread's panic still holds good ones.
    RUNS.lock().unwrap_or_else(|e| e.into_inner())
}

/// One run's place in the count, from before its wait for a permit until it
/// is dropped (at its end, or on an error or a panic: the count stays true).
pub(crate) struct Tracked {
    id: u64,
    name: String,
}

/// Count a run as waiting; the first one starts the reporter.
pub(crate) fn waiting(name: &str) -> Tracked {
    static REPORTER: Once = Once::new();
    REPORTER.call_once(start_reporter);
    Tracked {
        id: runs().wait(Instant::now()),
        name: name.to_string(),
    }
}

impl Tracked {
    /// The run has its permit and its process starts now.
    pub(crate) fn start(&self) {
        runs().start(self.id, &self.name, Instant::now());
    }
}

impl Drop for Tracked {
    fn drop(&mut self) {
        runs().leave(self.id);
    }
}

/// A detached thread: the process exits without waiting for it.
fn start_reporter() {
    let spawned = std::thread::Builder::new()
        .name("ngspice-progress".into())
        .spawn(|| loop {
            std::thread::sleep(EVERY);
            // Built under the lock, printed after it: stderr may block.
            let line = runs().line(Instant::now());
            if let Some(line) = line {
                eprintln!("{line}");
            }
        });
    if let Err(e) = spawned {
        eprintln!("ngspice: no progress lines: cannot start their thread: {e}");
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn secs(s: u64) -> Duration {
        Duration::from_secs(s)
    }

    #[test]
    fn line_names_the_running_runs() {
        let running = [
            (
                "macro/attile_sram_8x8_m1/liberty_tt_025C_1v80_delay",
                secs(250),
            ),
            (
                "macro/attile_sram_8x8_m1/liberty_tt_025C_1v80_high0",
                secs(182),
            ),
        ];
        assert_eq!(
            line(12, &running, 8, secs(581)),
            "ngspice: 12 of 22 runs done, 2 running (liberty_tt_025C_1v80_delay 4m10s, \
             liberty_tt_025C_1v80_high0 3m02s), 8 waiting; 9m41s so far"
        );
        assert_eq!(
            line(0, &[], 3, secs(5)),
            "ngspice: 0 of 3 runs done, 0 running, 3 waiting; 5s so far"
        );
    }

    #[test]
    fn line_stays_short_when_many_run() {
        let names: Vec<String> = (0..40).map(|k| format!("pattern/run{k}")).collect();
        let running: Vec<(&str, Duration)> = names.iter().map(|n| (n.as_str(), secs(61))).collect();
        assert_eq!(
            line(2, &running, 0, secs(3725)),
            "ngspice: 2 of 42 runs done, 40 running (run0 1m01s, run1 1m01s, run2 1m01s, +37 more), \
             0 waiting; 1h02m so far"
        );
    }

    #[test]
    fn clock_reads_at_a_glance() {
        for (s, want) in [
            (0, "0s"),
            (59, "59s"),
            (60, "1m00s"),
            (3599, "59m59s"),
            (3600, "1h00m"),
            (36000 + 59 * 60, "10h59m"),
        ] {
            assert_eq!(clock(secs(s)), want);
        }
    }

    #[test]
    fn counts_follow_the_runs() {
        let t0 = Instant::now();
        let mut runs = Runs::new();
        assert_eq!(runs.line(t0), None, "nothing has run");
        let (a, b, c) = (runs.wait(t0), runs.wait(t0), runs.wait(t0));
        runs.start(a, "probe", t0 + secs(1));
        runs.start(b, "pattern/tt", t0 + secs(2));
        runs.leave(a);
        // A run that fails before its permit leaves without counting as done.
        runs.leave(c);
        let line = runs.line(t0 + secs(70)).unwrap();
        assert_eq!(
            line,
            "ngspice: 1 of 2 runs done, 1 running (tt 1m08s), 0 waiting; 1m10s so far"
        );
        runs.leave(b);
        assert_eq!(runs.line(t0 + secs(80)), None, "nothing waits or runs");
    }

    #[test]
    fn longest_running_comes_first() {
        let t0 = Instant::now();
        let mut runs = Runs::new();
        let (a, b) = (runs.wait(t0), runs.wait(t0));
        runs.start(a, "late", t0 + secs(30));
        runs.start(b, "early", t0 + secs(10));
        let line = runs.line(t0 + secs(60)).unwrap();
        assert!(line.contains("(early 50s, late 30s)"), "{line}");
    }
}
