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
    /// A layout fault to plant (`no-taps`); the output must lie under build/.
    pub plant_fault: Option<String>,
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
    let fault = req.plant_fault.as_deref().map(|f| tiler::layout::BlockFault::parse("--plant-fault", f)).transpose()?;
    if fault.is_some() && !req.out.components().any(|c| c.as_os_str() == "build") {
        return Err(format!("--plant-fault: write planted faults under build/ only, not {}", req.out.display()));
    }
    // Every view is built and checked before anything touches DIR; the
    // layout passes the latch-up tap rule or nothing is written.
    let views = vec![(format!("{}.spice", cfg.name()), tiler::spice(&cfg)?)];
    let block = tiler::layout::block(&cfg, fault)?;
    let gds = format!("{}.gds", cfg.name());
    let top = block.top();
    let kinds = sram::array_pin_kinds(&top.pin_names());
    let abs = views::abstraction::from_layout(&block, &top.name, &kinds)?;
    commit(&req.out, &views, Some(Layout { gds: &gds, lib: &block, abs: &abs }))?;
    for (f, _) in &views {
        println!("wrote {}", req.out.join(f).display());
    }
    println!("wrote {} (latch-up tap rule LU.2/LU.3 checked)", req.out.join(&gds).display());
    println!(
        "wrote {} ({} pins, {} obstruction rectangles; read back by lef21, pins equal to the GDS pins)",
        req.out.join(format!("{}.lef", cfg.name())).display(),
        abs.pins.len(),
        abs.obstructions.len()
    );
    Ok(())
}

/// A layout view and its LEF abstract, written side by side.
pub struct Layout<'a> {
    pub gds: &'a str,
    pub lib: &'a layout::Library,
    pub abs: &'a views::lef::MacroAbstract,
}

/// Write every view into a hidden staging directory inside `dir`, then move
/// each into place; on any error the staging directory is removed.
pub fn commit(dir: &Path, views: &[(String, String)], layout_view: Option<Layout>) -> Result<(), String> {
    std::fs::create_dir_all(dir).map_err(|e| format!("out: {}: {e}", dir.display()))?;
    let stage = dir.join(format!(".staging-{}", std::process::id()));
    let result = (|| {
        std::fs::create_dir_all(&stage).map_err(|e| format!("out: {}: {e}", stage.display()))?;
        for (f, text) in views {
            std::fs::write(stage.join(f), text).map_err(|e| format!("out: {}: {e}", stage.join(f).display()))?;
        }
        let mut files: Vec<String> = views.iter().map(|(f, _)| f.clone()).collect();
        if let Some(Layout { gds: f, lib, abs }) = &layout_view {
            layout::gds::write(lib, &stage.join(f)).map_err(|e| format!("out: {e}"))?;
            // The written file's ports, read back, must be the block's.
            let top = lib.top();
            let found = layout::gds::read_pins(&stage.join(f), &top.name)?;
            if found != top.pin_names() {
                return Err(format!("{f}: ports read back {found:?} differ from the block's {:?}", top.pin_names()));
            }
            let lef = format!("{}.lef", abs.name);
            std::fs::write(stage.join(&lef), views::lef::write(abs)?).map_err(|e| format!("out: {}: {e}", stage.join(&lef).display()))?;
            views::abstraction::check_written(&stage.join(&lef), &stage.join(f), abs)?;
            files.push(f.to_string());
            files.push(lef);
        }
        for f in &files {
            std::fs::rename(stage.join(f), dir.join(f)).map_err(|e| format!("out: {}: {e}", dir.join(f).display()))?;
        }
        Ok(())
    })();
    let _ = std::fs::remove_dir_all(&stage);
    result
}
