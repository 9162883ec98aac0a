//! `spec`: hold measured figures against the specification table. Prints
//! measured, limit, original figure, corner, margin and pass per row, writes
//! the outcome as JSON, and fails on any miss of a brief row (a missing
//! figure is a miss). A goal row that misses goes on the unmet list instead:
//! `BUILD/unmet/<out stem>.toml`, which `attile-sram unmet` prints. Beside
//! the rows, every figure against its second method (spec::second): a
//! disagreement fails the run too.

use super::write_atomic;
use spec::{check, failed_rows, render, second, unmet, Figures, Table};
use std::path::Path;

fn load(p: &Path) -> Result<Figures, String> {
    let text = std::fs::read_to_string(p).map_err(|e| format!("figures {}: {e} (run `attile-sram bench` first)", p.display()))?;
    serde_json::from_str(&text).map_err(|e| format!("figures {}: {e}", p.display()))
}

pub fn spec(
    build: &Path,
    spec: &Path,
    figures: &Path,
    post_layout: Option<&Path>,
    out: &Path,
    rows: &[String],
    post_must_pass: bool,
) -> Result<(), String> {
    let mut table = Table::load(spec)?;
    if !rows.is_empty() {
        for r in rows {
            if !table.row.iter().any(|x| &x.name == r) {
                return Err(format!("--rows: no row '{r}' in {}", spec.display()));
            }
        }
        table.row.retain(|x| rows.contains(&x.name));
    }
    let figs = load(figures)?;
    let post = post_layout.map(load).transpose()?;
    let mut outcomes = check(&table, &figs, post.as_ref());
    if post_must_pass {
        if post.is_none() {
            return Err("--post-layout-must-pass needs --post-layout".into());
        }
        for o in outcomes.iter_mut().filter(|o| o.bound != spec::Bound::Covers) {
            let ok = o.post_layout.is_some_and(|v| if o.bound == spec::Bound::Max { v <= o.limit } else { v >= o.limit });
            if !ok {
                o.pass = false;
                o.note = format!("post-layout figure {}", o.post_layout.map(|v| format!("{v:.3} misses the limit")).unwrap_or("missing".into()));
            }
        }
    }
    println!("specification {} against {} ({})", spec.display(), figures.display(), figs.source);
    if let Some(p) = &post {
        println!("post-layout column: {}", p.source);
    }
    print!("{}", render(&outcomes, post.is_some()));
    print!("{}", spec::info::render(&table, &figs));
    let mut seconds = second::compare(&table, &figs);
    print!("{}", second::render(&seconds));
    if let Some(p) = &post {
        // The post-layout figures stand beside their own second methods too.
        let mut post_seconds = second::compare(&table, p);
        println!("post-layout:");
        print!("{}", second::render(&post_seconds));
        for c in post_seconds.iter_mut() {
            c.row = format!("{} (post-layout)", c.row);
        }
        seconds.extend(post_seconds);
    }
    let json = serde_json::json!({
        "spec": spec.display().to_string(),
        "figures": figures.display().to_string(),
        "source": figs.source,
        "post_layout": post.as_ref().map(|p| p.source.clone()),
        "pass": outcomes.iter().all(|o| o.pass) && seconds.iter().all(|c| c.pass),
        "rows": outcomes,
        "second_methods": seconds,
    });
    write_atomic(out, &serde_json::to_string_pretty(&json).map_err(|e| e.to_string())?)?;
    let goals = unmet::goal_entries(&outcomes, |row| table.row.iter().find(|r| r.name == row).and_then(|r| r.make.clone()));
    let stem = out.file_stem().map(|s| s.to_string_lossy().into_owned()).unwrap_or_else(|| "spec".into());
    let goal_file = build.join("unmet").join(format!("{stem}.toml"));
    if goals.unmet.is_empty() {
        match std::fs::remove_file(&goal_file) {
            Err(e) if e.kind() != std::io::ErrorKind::NotFound => return Err(format!("cannot remove {}: {e}", goal_file.display())),
            _ => {}
        }
    } else {
        let head = format!("# Goal rows of {} not met by {}; written by `attile-sram spec`.\n", spec.display(), figures.display());
        write_atomic(&goal_file, &(head + &goals.to_toml()?))?;
    }
    let brief = failed_rows(&outcomes, false);
    let mut disagree: Vec<&str> = seconds.iter().filter(|c| !c.pass).map(|c| c.row.as_str()).collect();
    disagree.dedup();
    match (brief.is_empty(), disagree.is_empty()) {
        (true, true) => Ok(()),
        (false, _) => Err(format!("specification not met: rows {}", brief.join(", "))),
        (true, false) => Err(format!("second methods disagree on rows {}", disagree.join(", "))),
    }
}
