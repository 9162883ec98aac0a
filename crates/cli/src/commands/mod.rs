//! The subcommands, one module each. Each returns an error message a designer can act on.

pub mod bench;
pub mod check;
pub mod compile;
pub mod datasheet;
pub mod gds;
pub mod macro_block;
pub mod netlist;
pub mod pattern;
pub mod probe;
pub mod spec;
pub mod unmet;

use std::path::{Path, PathBuf};

/// Write through a temporary file beside `path`, renamed into place, so a
/// failed run leaves nothing half-written; an error names the path.
pub fn write_atomic(path: &Path, bytes: impl AsRef<[u8]>) -> Result<(), String> {
    if let Some(dir) = path.parent() {
        std::fs::create_dir_all(dir).map_err(|e| format!("cannot create {}: {e}", dir.display()))?;
    }
    let mut tmp = path.as_os_str().to_owned();
    tmp.push(".partial");
    std::fs::write(&tmp, bytes).and_then(|()| std::fs::rename(&tmp, path)).map_err(|e| {
        let _ = std::fs::remove_file(&tmp);
        format!("cannot write {}: {e}", path.display())
    })
}

/// Files for an output folder, staged in a hidden folder inside it until all are written.
pub struct Stage {
    dir: PathBuf,
    tmp: PathBuf,
    files: Vec<String>,
}

impl Stage {
    /// Where to stage `name` (relative to the output folder), its folder made.
    pub fn path(&mut self, name: &str) -> Result<PathBuf, String> {
        let p = self.tmp.join(name);
        if let Some(d) = p.parent() {
            std::fs::create_dir_all(d).map_err(|e| format!("cannot create {}: {e}", self.dir.join(name).display()))?;
        }
        self.files.push(name.to_string());
        Ok(p)
    }

    /// Stage `name` with these bytes; an error names the file in the output folder.
    pub fn write(&mut self, name: &str, bytes: impl AsRef<[u8]>) -> Result<PathBuf, String> {
        let p = self.path(name)?;
        std::fs::write(&p, bytes).map_err(|e| format!("cannot write {}: {e}", self.dir.join(name).display()))?;
        Ok(p)
    }

    fn move_into(&self) -> Result<Vec<PathBuf>, String> {
        let mut written = vec![];
        for f in &self.files {
            let to = self.dir.join(f);
            let folder = to.parent().map_or(Ok(()), std::fs::create_dir_all);
            if let Err(e) = folder.and_then(|()| std::fs::rename(self.tmp.join(f), &to)) {
                // All or nothing: take back the files already moved.
                for w in &written {
                    let _ = std::fs::remove_file(w);
                }
                return Err(format!("cannot write {}: {e}", to.display()));
            }
            written.push(to);
        }
        Ok(written)
    }
}

/// Write an output folder all or nothing: `fill` stages every file, then each
/// moves into `dir`. The staging folder is always removed; on an error so are
/// the folders of `dir` this run created (deepest first, only while empty),
/// never one that was there before. Returns the files written.
pub fn staged(dir: &Path, fill: impl FnOnce(&mut Stage) -> Result<(), String>) -> Result<Vec<PathBuf>, String> {
    let created: Vec<PathBuf> =
        dir.ancestors().take_while(|d| !d.as_os_str().is_empty() && !d.exists()).map(Path::to_path_buf).collect();
    let mut stage = Stage { dir: dir.to_path_buf(), tmp: dir.join(format!(".staging-{}", std::process::id())), files: vec![] };
    let result = (|| {
        std::fs::create_dir_all(&stage.tmp).map_err(|e| format!("cannot create {}: {e}", dir.display()))?;
        fill(&mut stage)?;
        stage.move_into()
    })();
    let _ = std::fs::remove_dir_all(&stage.tmp);
    if result.is_err() {
        for d in &created {
            let _ = std::fs::remove_dir(d);
        }
    }
    result
}

/// A `--name` flag's value, refused under the flag's name.
pub fn check_name_flag(name: &Option<String>) -> Result<(), String> {
    name.as_deref().map_or(Ok(()), |n| tiler::config::check_name(n).map_err(|e| format!("--name: {e}")))
}

/// Hygiene findings, one per line.
pub fn describe(errs: &[::netlist::HygieneError]) -> String {
    errs.iter().map(|e| e.to_string()).collect::<Vec<_>>().join("\n  ")
}
