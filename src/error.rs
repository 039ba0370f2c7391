use std::fmt;
use std::io;
use std::path::Path;

/// Every refusal and failure of the library. Description errors carry the
/// file they came from once `kinds::load` has read it; an empty file is left
/// out of the message.
#[derive(Debug, Clone, PartialEq)]
pub enum Error {
    Unreadable { file: String, reason: String },
    Unwritable { file: String, reason: String },
    Garbled { file: String, reason: String },
    UnknownKind { file: String, value: String, kinds: String },
    Key { file: String, kind: String, key: Option<String>, value: Option<String>, message: String },
    Missing { file: String, key: String, rule: String },
    Value { file: String, key: String, value: String, rule: String },
    Under { file: String, key: String, value: String, rule: String, minimum: String },
    Over { file: String, key: String, value: String, rule: String, maximum: String },
    Size { file: String, width: f64, height: f64, maximum: f64 },
    Table { file: String, line: usize, reason: String },
    Geometry { key: &'static str, value: f64, rule: String },
    Lumped { input: &'static str, value: f64 },
    Figure { figure: String, reason: String },
    Block { file: String, block: String, error: Box<Error> },
}

impl Error {
    pub fn unreadable(path: &Path, error: &io::Error) -> Error {
        Error::Unreadable { file: path.display().to_string(), reason: plain(error) }
    }

    pub fn unwritable(path: &Path, operation: &str, error: &io::Error) -> Error {
        Error::Unwritable { file: path.display().to_string(), reason: format!("{operation} failed: {}", plain(error)) }
    }

    /// The same error, naming the description file it came from.
    pub fn in_file(self, path: &Path) -> Error {
        let shown = path.display().to_string();
        match self {
            Error::Garbled { reason, .. } => Error::Garbled { file: shown, reason },
            Error::UnknownKind { value, kinds, .. } => Error::UnknownKind { file: shown, value, kinds },
            Error::Key { kind, key, value, message, .. } => Error::Key { file: shown, kind, key, value, message },
            Error::Missing { key, rule, .. } => Error::Missing { file: shown, key, rule },
            Error::Value { key, value, rule, .. } => Error::Value { file: shown, key, value, rule },
            Error::Under { key, value, rule, minimum, .. } => Error::Under { file: shown, key, value, rule, minimum },
            Error::Over { key, value, rule, maximum, .. } => Error::Over { file: shown, key, value, rule, maximum },
            Error::Size { width, height, maximum, .. } => Error::Size { file: shown, width, height, maximum },
            Error::Block { block, error, .. } => Error::Block { file: shown, block, error },
            other => other,
        }
    }

    /// A refused value with the rule that refuses it.
    pub fn value(key: &str, value: impl fmt::Display, rule: impl Into<String>) -> Error {
        Error::Value { file: String::new(), key: key.into(), value: value.to_string(), rule: rule.into() }
    }

    pub fn under(key: &str, value: impl fmt::Display, rule: &str, minimum: impl Into<String>) -> Error {
        Error::Under { file: String::new(), key: key.into(), value: value.to_string(), rule: rule.into(), minimum: minimum.into() }
    }

    pub fn over(key: &str, value: impl fmt::Display, rule: &str, maximum: impl Into<String>) -> Error {
        Error::Over { file: String::new(), key: key.into(), value: value.to_string(), rule: rule.into(), maximum: maximum.into() }
    }

    /// The same error, naming the block whose description it refuses.
    pub fn in_block(self, block: &str) -> Error {
        Error::Block { file: String::new(), block: block.into(), error: Box::new(self) }
    }
}

/// A number as a message shows it: plain in the usual range, in exponent form
/// far outside it, so that 1e300 does not print as 301 digits.
pub fn number(value: f64) -> String {
    let magnitude = value.abs();
    if value.is_finite() && magnitude != 0.0 && !(1e-4..1e9).contains(&magnitude) {
        format!("{value:e}")
    } else {
        value.to_string()
    }
}

/// An I/O error in words, without Rust's debug form or the OS error number.
fn plain(error: &io::Error) -> String {
    let text = error.to_string();
    let text = match text.find(" (os error") {
        Some(end) => text[..end].to_string(),
        None => text,
    };
    let mut letters = text.chars();
    match letters.next() {
        Some(first) => first.to_lowercase().chain(letters).collect(),
        None => format!("{:?}", error.kind()).to_lowercase(),
    }
}

fn prefix(f: &mut fmt::Formatter, file: &str) -> fmt::Result {
    if file.is_empty() {
        Ok(())
    } else {
        write!(f, "{file}: ")
    }
}

impl fmt::Display for Error {
    fn fmt(&self, f: &mut fmt::Formatter) -> fmt::Result {
        match self {
            Error::Unreadable { file, reason } => write!(f, "{file}: cannot be read ({reason})"),
            Error::Unwritable { file, reason } => write!(f, "{file}: cannot be written ({reason})"),
            Error::Garbled { file, reason } => {
                prefix(f, file)?;
                write!(f, "is not valid TOML ({reason})")
            }
            Error::UnknownKind { file, value, kinds } => {
                prefix(f, file)?;
                write!(f, "kind = {value} is not a kind of piploom (the kinds are {kinds})")
            }
            Error::Key { file, kind, key, value, message } => {
                prefix(f, file)?;
                match (key, value) {
                    (Some(key), Some(value)) => write!(f, "{key} = {value} is refused ({message}, in kind {kind})"),
                    (Some(key), None) => write!(f, "{key} is refused ({message}, in kind {kind})"),
                    _ => write!(f, "{message} (in kind {kind})"),
                }
            }
            Error::Missing { file, key, rule } => {
                prefix(f, file)?;
                write!(f, "{key} is missing (rule: {rule})")
            }
            Error::Value { file, key, value, rule } => {
                prefix(f, file)?;
                write!(f, "{key} = {value} is refused ({rule})")
            }
            Error::Under { file, key, value, rule, minimum } => {
                prefix(f, file)?;
                write!(f, "{key} = {value} is under {rule} (minimum {minimum})")
            }
            Error::Over { file, key, value, rule, maximum } => {
                prefix(f, file)?;
                write!(f, "{key} = {value} is over {rule} (maximum {maximum})")
            }
            Error::Size { file, width, height, maximum } => {
                prefix(f, file)?;
                write!(f, "the cell is {width:.3} um by {height:.3} um, over the largest cell of {maximum} um a side")
            }
            Error::Table { file, line, reason } => match line {
                0 => write!(f, "{file}: {reason}"),
                line => write!(f, "{file} line {line}: {reason}"),
            },
            Error::Geometry { key, value, rule } => write!(f, "{key} = {} is {rule}", number(*value)),
            Error::Lumped { input, value } => {
                write!(f, "{input} = {} is refused: the lumped network needs a positive finite number", number(*value))
            }
            Error::Figure { figure, reason } => write!(f, "{figure} cannot be worked out ({reason})"),
            Error::Block { file, block, error } => {
                prefix(f, file)?;
                write!(f, "in block {block}, {error}")
            }
        }
    }
}

impl std::error::Error for Error {}

// TESTS
#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn io_errors_read_in_plain_words() {
        let error = io::Error::from_raw_os_error(2);
        let message = Error::unreadable(Path::new("cells/x.toml"), &error).to_string();
        assert_eq!(message, "cells/x.toml: cannot be read (no such file or directory)");
        let message = Error::unwritable(Path::new("build/gds/x.gds"), "rename", &io::Error::from_raw_os_error(13)).to_string();
        assert_eq!(message, "build/gds/x.gds: cannot be written (rename failed: permission denied)");
    }

    #[test]
    fn numbers_far_out_show_an_exponent() {
        assert_eq!(number(1e300), "1e300");
        assert_eq!(number(-2.5e-7), "-2.5e-7");
        assert_eq!(number(0.125), "0.125");
        assert_eq!(number(999999999.0), "999999999");
        assert_eq!(number(f64::NAN), "NaN");
    }

    #[test]
    fn description_errors_take_their_file() {
        let error = Error::under("l", 0.125, "Gat.a1", "0.130 um");
        assert_eq!(error.to_string(), "l = 0.125 is under Gat.a1 (minimum 0.130 um)");
        assert_eq!(error.in_file(Path::new("cells/a.toml")).to_string(), "cells/a.toml: l = 0.125 is under Gat.a1 (minimum 0.130 um)");
    }
}
