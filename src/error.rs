// Errors
use std::path::PathBuf;

#[derive(Debug, thiserror::Error)]
pub enum Error {
    #[error("cannot read {path}: {source}")]
    Read {
        path: PathBuf,
        source: std::io::Error,
    },

    #[error("cannot write {path}: {source}")]
    Write {
        path: PathBuf,
        source: std::io::Error,
    },

    #[error("{path} is not a valid design file: {message}")]
    Design { path: PathBuf, message: String },

    #[error("{path} is not a valid devices file: {message}")]
    Devices { path: PathBuf, message: String },

    #[error("{path} is not a valid floorplan: {message}")]
    Floorplan { path: PathBuf, message: String },

    #[error("kit '{0}' is not supported; limen-sizer knows only ihp-sg13g2")]
    UnknownKit(String),

    #[error("{0}")]
    Layout(String),

    #[error("{path}:{line}: {message}")]
    Netlist {
        path: PathBuf,
        line: usize,
        message: String,
    },

    #[error("{path}: {message}")]
    NetlistFile { path: PathBuf, message: String },

    #[error("{path}:{line}: {message}")]
    Csv {
        path: PathBuf,
        line: usize,
        message: String,
    },

    #[error("{path}: {message}")]
    CsvFile { path: PathBuf, message: String },

    #[error("{0}")]
    Check(String),

    #[error("{path} is not a valid table: {message}")]
    Table { path: PathBuf, message: String },

    #[error("lookup failed: {0}")]
    Lookup(String),

    #[error("{0}")]
    Characterise(String),

    #[error("{0}")]
    Invalid(String),
}

pub type Result<T> = std::result::Result<T, Error>;

// One-line form of a TOML error, with the line and column where it starts
pub fn toml_message(error: &toml::de::Error, text: &str) -> String {
    let message = error.message().trim().replace('\n', " ");
    match error.span() {
        Some(span) => {
            let before = &text[..span.start.min(text.len())];
            let line = before.matches('\n').count() + 1;
            let column = before.len() - before.rfind('\n').map_or(0, |at| at + 1) + 1;
            format!("line {line}, column {column}: {message}")
        }
        None => message,
    }
}
