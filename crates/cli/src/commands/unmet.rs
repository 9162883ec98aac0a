//! `unmet`: print the unmet list (`spec/unmet.toml` plus the goal rows the
//! specification checker found unmet in this build) under its fixed heading;
//! with `--require-empty` (`make release`) refuse while it holds a row.

use spec::unmet::List;
use std::path::Path;

pub fn unmet(build: &Path, list: &Path, require_empty: bool) -> Result<(), String> {
    let all = List::gather(list, &build.join("unmet"))?;
    print!("{}", all.render());
    if require_empty {
        all.require_empty()?;
    }
    Ok(())
}
