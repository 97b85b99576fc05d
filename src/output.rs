//! Writing views so that a failed run leaves nothing behind.

use std::path::{Path, PathBuf};

fn partial_name(path: &Path) -> std::io::Result<PathBuf> {
    let folder = path.parent().filter(|p| !p.as_os_str().is_empty()).unwrap_or(Path::new("."));
    let name = path.file_name().ok_or_else(|| std::io::Error::other(format!("{} has no file name", path.display())))?;
    Ok(folder.join(format!(".{}.partial", name.to_string_lossy())))
}

/// Folders from `folder` up that do not exist yet, deepest first.
fn missing_folders(folder: &Path) -> Vec<PathBuf> {
    folder
        .ancestors()
        .filter(|f| !f.as_os_str().is_empty())
        .take_while(|f| !f.exists())
        .map(Path::to_path_buf)
        .collect()
}

pub fn write_atomic(path: &Path, bytes: &[u8]) -> std::io::Result<()> {
    write_all_atomic(&[(path.to_path_buf(), bytes.to_vec())])
}

/// Writes every file to a temporary name first and renames them only when all were written. On failure the
/// temporary files and every folder this call made are removed again.
pub fn write_all_atomic(files: &[(PathBuf, Vec<u8>)]) -> std::io::Result<()> {
    let mut made: Vec<PathBuf> = Vec::new();
    let mut written = Vec::new();
    let mut result = Ok(());
    for (path, bytes) in files {
        let step = partial_name(path).and_then(|temporary| {
            if let Some(folder) = temporary.parent() {
                let missing = missing_folders(folder);
                let outcome = std::fs::create_dir_all(folder);
                made.extend(missing.into_iter().filter(|f| f.is_dir()));
                outcome?;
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

    // clean up after a failure, deepest folder first
    if result.is_err() {
        for temporary in &written {
            let _ = std::fs::remove_file(temporary);
        }
        made.sort_by_key(|f| std::cmp::Reverse(f.components().count()));
        for folder in &made {
            let _ = std::fs::remove_dir(folder);
        }
    }
    result
}

#[cfg(test)]
mod tests {
    use super::*;

    fn scratch(label: &str) -> PathBuf {
        let path = std::env::temp_dir().join(format!("doorport-tiler-output-{label}-{}", std::process::id()));
        let _ = std::fs::remove_dir_all(&path);
        std::fs::create_dir_all(&path).unwrap();
        path
    }

    fn entries(folder: &Path) -> Vec<String> {
        let mut names: Vec<String> =
            std::fs::read_dir(folder).unwrap().map(|e| e.unwrap().file_name().to_string_lossy().into_owned()).collect();
        names.sort();
        names
    }

    #[test]
    fn writes_every_file() {
        let root = scratch("all");
        let files = [(root.join("out/gds/a.gds"), b"a".to_vec()), (root.join("out/spice/a.spice"), b"b".to_vec())];
        write_all_atomic(&files).unwrap();
        assert_eq!(entries(&root.join("out")), ["gds", "spice"]);
        assert_eq!(entries(&root.join("out/gds")), ["a.gds"]);
        assert_eq!(std::fs::read(root.join("out/spice/a.spice")).unwrap(), b"b");
        std::fs::remove_dir_all(root).unwrap();
    }

    #[test]
    fn failure_removes_the_folders_it_made() {
        let root = scratch("fail");
        std::fs::create_dir(root.join("kept")).unwrap();
        std::fs::write(root.join("blocker"), "in the way\n").unwrap();
        let files =
            [(root.join("kept/out/gds/a.gds"), b"a".to_vec()), (root.join("blocker/sub/b.spice"), b"b".to_vec())];
        let error = write_all_atomic(&files).unwrap_err();
        assert!(error.to_string().contains("b.spice"), "{error}");
        assert_eq!(entries(&root), ["blocker", "kept"]);
        assert!(entries(&root.join("kept")).is_empty());
        std::fs::remove_dir_all(root).unwrap();
    }
}
