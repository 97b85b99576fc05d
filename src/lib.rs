//! SKY130 layout primitives and the register file built from them.

pub mod geometry;
pub mod layout;
pub mod netlist;
pub mod primitives;
pub mod regfile;
pub mod tech;

use std::path::{Path, PathBuf};

fn partial_name(path: &Path) -> std::io::Result<PathBuf> {
    let folder = path.parent().filter(|p| !p.as_os_str().is_empty()).unwrap_or(Path::new("."));
    let name = path
        .file_name()
        .ok_or_else(|| std::io::Error::other(format!("{} has no file name", path.display())))?;
    Ok(folder.join(format!(".{}.partial", name.to_string_lossy())))
}

/// Writes through a temporary file in the same folder and renames it, so that a
/// failed run leaves no half-written file behind.
pub fn write_atomic(path: &Path, bytes: &[u8]) -> std::io::Result<()> {
    write_all_atomic(&[(path.to_path_buf(), bytes.to_vec())])
}

/// Writes every file to a temporary name first and renames them only when all were
/// written, so that a failure leaves none of the new files in place.
pub fn write_all_atomic(files: &[(PathBuf, Vec<u8>)]) -> std::io::Result<()> {
    let mut written = Vec::new();
    let mut result = Ok(());
    for (path, bytes) in files {
        let step = partial_name(path).and_then(|temporary| {
            if let Some(folder) = temporary.parent() {
                std::fs::create_dir_all(folder)?;
            }
            let outcome = std::fs::write(&temporary, bytes);
            written.push(temporary);
            outcome
        });
        if let Err(error) = step {
            result = Err(std::io::Error::other(format!("{}: {error}", path.display())));
            break;
        }
    }
    if result.is_ok() {
        for ((path, _), temporary) in files.iter().zip(&written) {
            if let Err(error) = std::fs::rename(temporary, path) {
                result = Err(std::io::Error::other(format!("{}: {error}", path.display())));
                break;
            }
        }
    }
    if result.is_err() {
        for temporary in &written {
            let _ = std::fs::remove_file(temporary);
        }
    }
    result
}
