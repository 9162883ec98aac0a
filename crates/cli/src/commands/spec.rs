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

pub fn spec(spec: &Path, figures: &Path, post_layout: Option<&Path>, out: &Path) -> Result<(), String> {
    let table = Table::load(spec)?;
    let figs = load(figures)?;
    let post = post_layout.map(load).transpose()?;
    let outcomes = check(&table, &figs, post.as_ref());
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
