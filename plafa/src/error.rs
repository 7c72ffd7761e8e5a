// ============================================================================
// error.rs  --  one error type that names the file and line
// ============================================================================

use std::fmt;

#[derive(Debug, Clone, PartialEq, Eq)]
pub struct Error {
    pub message: String,
}

impl Error {
    pub fn new(message: impl Into<String>) -> Error {
        Error { message: message.into() }
    }
    /// An input that could not be read, with its file and (1-based) line.
    pub fn at(file: &str, line: usize, message: impl AsRef<str>) -> Error {
        Error { message: format!("{}:{}: {}", file, line, message.as_ref()) }
    }
}

impl fmt::Display for Error {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        f.write_str(&self.message)
    }
}

impl std::error::Error for Error {}

pub type Result<T> = std::result::Result<T, Error>;
