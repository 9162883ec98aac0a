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
        None => {
            super::check_name_flag(&req.name)?;
            Config::new(
                req.rows.ok_or("rows: missing (--rows R or --config FILE)")?,
                req.cols.ok_or("cols: missing (--cols C or --config FILE)")?,
                req.mux.unwrap_or(1),
                req.name.clone(),
            )
        }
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

/// Write every view, the layout's checked by reading it back, into `dir`
/// all or nothing (see [`super::staged`]).
pub fn commit(dir: &Path, views: &[(String, String)], layout_view: Option<Layout>) -> Result<(), String> {
    super::staged(dir, |stage| {
        for (f, text) in views {
            stage.write(f, text)?;
        }
        if let Some(Layout { gds: f, lib, abs }) = &layout_view {
            let gds = stage.write(f, layout::gds::to_bytes(lib)?)?;
            // The written file's ports, read back, must be the block's.
            let top = lib.top();
            let found = layout::gds::read_pins(&gds, &top.name)?;
            if found != top.pin_names() {
                return Err(format!("{f}: ports read back {found:?} differ from the block's {:?}", top.pin_names()));
            }
            let lef = stage.write(&format!("{}.lef", abs.name), views::lef::write(abs)?)?;
            views::abstraction::check_written(&lef, &gds, abs)?;
        }
        Ok(())
    })?;
    Ok(())
}
