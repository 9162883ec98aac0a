//! Where the process kit lies on this machine. Nothing is copied from it into
//! the repository; tools are pointed at these paths or get run-time copies under `build/`.

use std::path::PathBuf;

/// The one kit this compiler draws for.
pub const SUPPORTED: &str = "sky130A";

/// The kit files the compiler itself reads, relative to `$PDK_ROOT/$PDK`.
pub const READ_FILES: [&str; 2] = ["libs.tech/ngspice/sky130.lib.spice", "libs.tech/ngspice/spinit"];

/// `$PDK_ROOT/$PDK`, defaulting to `/opt/pdk/sky130A`.
pub fn pdk_dir() -> PathBuf {
    let (root, pdk) = vars();
    PathBuf::from(root).join(pdk)
}

fn vars() -> (String, String) {
    let root = std::env::var("PDK_ROOT").unwrap_or_else(|_| "/opt/pdk".into());
    let pdk = std::env::var("PDK").unwrap_or_else(|_| SUPPORTED.into());
    (root, pdk)
}

/// Refuse a kit the compiler cannot use, naming the variable and the path
/// looked for: a `PDK` other than sky130A, a `PDK_ROOT` that is not a folder,
/// or a kit folder without the files the compiler reads.
pub fn check() -> Result<PathBuf, String> {
    let (root, pdk) = vars();
    let dir = pdk_dir();
    if pdk != SUPPORTED {
        return Err(format!("PDK={pdk}: this compiler supports only {SUPPORTED} (looked for {})", dir.display()));
    }
    if !PathBuf::from(&root).is_dir() {
        return Err(format!("PDK_ROOT={root}: no such folder (looked for {})", dir.display()));
    }
    if !dir.is_dir() {
        return Err(format!("PDK_ROOT={root}: holds no {pdk} kit (looked for {})", dir.display()));
    }
    for f in READ_FILES {
        let path = dir.join(f);
        if !path.is_file() {
            return Err(format!("PDK_ROOT={root} PDK={pdk}: the kit lacks {f} (looked for {})", path.display()));
        }
    }
    Ok(dir)
}

/// The binned ngspice model library (reproduces the course reference currents).
pub fn ngspice_lib() -> PathBuf {
    pdk_dir().join(READ_FILES[0])
}

/// The kit's ngspice init file, copied into each run directory as `.spiceinit`.
pub fn ngspice_spinit() -> PathBuf {
    pdk_dir().join(READ_FILES[1])
}
