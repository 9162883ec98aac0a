//! Where the process kit lies on this machine. Nothing is copied from it into
//! the repository; tools are pointed at these paths or get run-time copies under `build/`.

use std::path::PathBuf;

/// `$PDK_ROOT/$PDK`, defaulting to `/opt/pdk/sky130A`.
pub fn pdk_dir() -> PathBuf {
    let root = std::env::var("PDK_ROOT").unwrap_or_else(|_| "/opt/pdk".into());
    let pdk = std::env::var("PDK").unwrap_or_else(|_| "sky130A".into());
    PathBuf::from(root).join(pdk)
}

/// The binned ngspice model library (reproduces the course reference currents).
pub fn ngspice_lib() -> PathBuf {
    pdk_dir().join("libs.tech/ngspice/sky130.lib.spice")
}

/// The kit's ngspice init file, copied into each run directory as `.spiceinit`.
pub fn ngspice_spinit() -> PathBuf {
    pdk_dir().join("libs.tech/ngspice/spinit")
}
