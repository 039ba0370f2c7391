use std::io::Write;
use std::path::{Path, PathBuf};

use crate::Error;

/// Writes a file whole or not at all. The bytes go to a hidden file in the
/// same folder, which is renamed into place once written and flushed, so a run
/// that is killed or hits a file-size limit leaves no truncated view that make
/// would take as up to date.
pub fn write(path: &Path, bytes: &[u8]) -> Result<(), Error> {
    let temporary = temporary_path(path);
    let result = write_temporary(path, &temporary, bytes).and_then(|()| {
        std::fs::rename(&temporary, path).map_err(|e| Error::unwritable(path, "rename", &e))
    });
    if result.is_err() {
        let _ = std::fs::remove_file(&temporary);
    }
    result
}

/// Errors name the view, not the hidden file.
fn write_temporary(path: &Path, temporary: &Path, bytes: &[u8]) -> Result<(), Error> {
    let mut file = std::fs::File::create(temporary).map_err(|e| Error::unwritable(path, "create", &e))?;
    file.write_all(bytes).map_err(|e| Error::unwritable(path, "write", &e))?;
    file.sync_all().map_err(|e| Error::unwritable(path, "flush", &e))
}

fn temporary_path(path: &Path) -> PathBuf {
    let name = path.file_name().map(|name| name.to_string_lossy().to_string()).unwrap_or_default();
    path.with_file_name(format!(".{name}.{}.partial", std::process::id()))
}

/// Makes an output folder and its parents.
pub fn folder(path: &Path) -> Result<(), Error> {
    std::fs::create_dir_all(path).map_err(|e| Error::unwritable(path, "create folder", &e))
}
