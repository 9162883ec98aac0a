//! `spec`: hold measured figures against the specification table. Prints
//! measured, limit, original figure, corner, margin and pass per row, writes
//! the outcome as JSON, and fails on any miss (a missing figure is a miss).

use super::write_atomic;
use spec::{check, render, Figures, Table};
use std::path::Path;

fn load(p: &Path) -> Result<Figures, String> {
    let text = std::fs::read_to_string(p).map_err(|e| format!("figures {}: {e} (run `attile-sram bench` first)", p.display()))?;
    serde_json::from_str(&text).map_err(|e| format!("figures {}: {e}", p.display()))
}

pub fn spec(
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
    let json = serde_json::json!({
        "spec": spec.display().to_string(),
        "figures": figures.display().to_string(),
        "source": figs.source,
        "post_layout": post.as_ref().map(|p| p.source.clone()),
        "pass": outcomes.iter().all(|o| o.pass),
        "rows": outcomes,
    });
    write_atomic(out, &serde_json::to_string_pretty(&json).map_err(|e| e.to_string())?)?;
    let failed: Vec<&str> = outcomes.iter().filter(|o| !o.pass).map(|o| o.row.as_str()).collect();
    if failed.is_empty() {
        Ok(())
    } else {
        let mut rows = failed.clone();
        rows.dedup();
        Err(format!("specification not met: rows {}", rows.join(", ")))
    }
}
