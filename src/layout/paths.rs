// Build folder paths
use std::path::{Path, PathBuf};

pub fn routing_path(build: &Path, cell: &str) -> PathBuf {
    build.join(cell).join("routing.gds")
}

pub fn lef_path(build: &Path, cell: &str) -> PathBuf {
    build.join(cell).join(format!("{cell}.lef"))
}

pub fn devices_path(build: &Path, cell: &str) -> PathBuf {
    build.join(cell).join("devices.json")
}
