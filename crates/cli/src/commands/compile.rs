//! `compile`: a validated configuration to the array's views in DIR, all or nothing.

use std::path::{Path, PathBuf};
use tiler::Config;

pub struct Request {
    pub config: Option<PathBuf>,
    pub rows: Option<usize>,
    pub cols: Option<usize>,
    pub mux: Option<usize>,
    pub name: Option<String>,
    pub out: PathBuf,
}

/// The configuration from a TOML file or from the flags, not both.
pub fn config(req: &Request) -> Result<Config, String> {
    let flags = req.rows.is_some() || req.cols.is_some() || req.mux.is_some() || req.name.is_some();
    match &req.config {
        Some(p) if flags => Err(format!(
            "config: {} and --rows/--cols/--mux/--name given together; use one or the other",
            p.display()
        )),
        Some(p) => {
            let text = std::fs::read_to_string(p).map_err(|e| format!("config: cannot read {}: {e}", p.display()))?;
            Config::from_toml(&text).map_err(|e| format!("{}: {e}", p.display()))
        }
        None => Config::new(
            req.rows.ok_or("rows: missing (--rows R or --config FILE)")?,
            req.cols.ok_or("cols: missing (--cols C or --config FILE)")?,
            req.mux.unwrap_or(1),
            req.name.clone(),
        ),
    }
}

pub fn compile(req: &Request) -> Result<(), String> {
    let cfg = config(req)?;
    // Every view is built and checked before anything touches DIR.
    let views = vec![(format!("{}.spice", cfg.name()), tiler::spice(&cfg)?)];
    commit(&req.out, &views)?;
    for (f, _) in &views {
        println!("wrote {}", req.out.join(f).display());
    }
    Ok(())
}

/// Write every view into a hidden staging directory inside `dir`, then move
/// each into place; on any error the staging directory is removed.
fn commit(dir: &Path, views: &[(String, String)]) -> Result<(), String> {
    std::fs::create_dir_all(dir).map_err(|e| format!("out: {}: {e}", dir.display()))?;
    let stage = dir.join(format!(".staging-{}", std::process::id()));
    let result = (|| {
        std::fs::create_dir_all(&stage).map_err(|e| format!("out: {}: {e}", stage.display()))?;
        for (f, text) in views {
            std::fs::write(stage.join(f), text).map_err(|e| format!("out: {}: {e}", stage.join(f).display()))?;
        }
        for (f, _) in views {
            std::fs::rename(stage.join(f), dir.join(f)).map_err(|e| format!("out: {}: {e}", dir.join(f).display()))?;
        }
        Ok(())
    })();
    let _ = std::fs::remove_dir_all(&stage);
    result
}
