//! SKY130 layout primitives and the register file built from them.

pub mod geometry;
pub mod layout;
pub mod netlist;
pub mod primitives;
pub mod regfile;
pub mod tech;

use std::path::Path;

/// Writes through a temporary file in the same folder and renames it, so that a
/// failed run leaves no half-written file behind.
pub fn write_atomic(path: &Path, bytes: &[u8]) -> std::io::Result<()> {
    let folder = path.parent().filter(|p| !p.as_os_str().is_empty()).unwrap_or(Path::new("."));
    let name = path
        .file_name()
        .ok_or_else(|| std::io::Error::other(format!("{} has no file name", path.display())))?;
    let temporary = folder.join(format!(".{}.partial", name.to_string_lossy()));
    std::fs::write(&temporary, bytes)?;
    std::fs::rename(&temporary, path).inspect_err(|_| {
        let _ = std::fs::remove_file(&temporary);
    })
}
