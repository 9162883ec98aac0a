//! `pattern`: the corner-word write/read pattern test on the array, every
//! corner (and the supply-bounce variant) in its own ngspice process, JOBS at once.

use super::write_atomic;
use benches::pattern::{self, Fault, Options, Report};
use std::path::{Path, PathBuf};
use tech::Corner;
use tiler::Config;

pub struct Request {
    pub config: Config,
    pub corners: Vec<String>,
    pub bounce: bool,
    pub short: bool,
    pub fault: Option<String>,
    pub netlist: Option<PathBuf>,
    pub max_step_ps: i64,
}

pub fn pattern(build: &Path, req: &Request) -> Result<(), String> {
    let fault = req.fault.as_deref().map(|f| Fault::parse("plant-fault", f)).transpose()?;
    let corners: Vec<Corner> = req.corners.iter().map(|c| Corner::parse("corner", c)).collect::<Result<_, _>>()?;
    if corners.is_empty() {
        return Err("corner: name at least one".into());
    }
    if req.max_step_ps <= 0 {
        return Err(format!("max-step-ps: {} must be positive", req.max_step_ps));
    }
    let supplies: &[bool] = if req.bounce { &[false, true] } else { &[false] };
    let jobs: Vec<Options> = corners
        .iter()
        .flat_map(|&corner| {
            supplies.iter().map(move |&bounce| Options {
                config: req.config.clone(),
                corner,
                bounce,
                short: req.short,
                fault,
                netlist: req.netlist.clone(),
                max_step_ps: req.max_step_ps,
            })
        })
        .collect();
    let n = jobs.len();
    // A thread per run; ngspice::run lets JOBS of them simulate at once.
    eprintln!("pattern: {n} runs, at most {} ngspice processes at once", ngspice::jobs()?);
    let results: Vec<Result<Report, String>> = std::thread::scope(|s| {
        let handles: Vec<_> = jobs
            .iter()
            .enumerate()
            .map(|(i, j)| {
                eprintln!("pattern: queued {} of {n}: {}", i + 1, j.label());
                s.spawn(move || {
                    let r = pattern::run(build, j);
                    match &r {
                        Ok(rep) => eprintln!("pattern: done {}", rep.summary()),
                        Err(e) => eprintln!("pattern: error {e}"),
                    }
                    r
                })
            })
            .collect();
        handles.into_iter().map(|h| h.join().unwrap_or_else(|_| Err("pattern run panicked".into()))).collect()
    });

    let mut text = String::new();
    let mut failed = vec![];
    for (j, r) in jobs.iter().zip(&results) {
        match r {
            Ok(rep) => {
                text.push_str(&rep.summary());
                text.push('\n');
                for f in rep.findings() {
                    text.push_str(&format!("  {f}\n"));
                }
                if !rep.passed() {
                    failed.push(rep.label.clone());
                }
            }
            Err(e) => {
                text.push_str(&format!("{}: ERROR {e}\n", j.label()));
                failed.push(j.label());
            }
        }
    }
    print!("{text}");
    let report = build.join(format!("reports/pattern_{}.txt", jobs[0].label()));
    write_atomic(&report, &text)?;
    if failed.is_empty() {
        Ok(())
    } else {
        Err(format!("pattern test failed: {}", failed.join(", ")))
    }
}
