use super::describe;
use cells::Library;
use std::path::PathBuf;

pub fn check(files: &[PathBuf]) -> Result<(), String> {
    if files.is_empty() {
        return Err("check: name at least one netlist".into());
    }
    let lib = Library::standard();
    let mut failed = vec![];
    for f in files {
        let text = std::fs::read_to_string(f).map_err(|e| format!("{}: {e}", f.display()))?;
        match netlist::check_text(&text, &lib) {
            Ok(_) => println!("{}: clean", f.display()),
            Err(errs) => failed.push(format!("{}:\n  {}", f.display(), describe(&errs))),
        }
    }
    if failed.is_empty() {
        Ok(())
    } else {
        Err(format!("netlist hygiene failed\n{}", failed.join("\n")))
    }
}

