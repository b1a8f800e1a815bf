// Reading ngspice output
use crate::error::{Error, Result};

// Result lines of a deck: "limen KIND name=value ..."
pub type Record = Vec<(String, f64)>;

pub const DONE: &str = "limen done";

fn parse_error(message: String) -> Error {
    Error::Characterise(message)
}

// Parse one number as ngspice prints it, refusing nan and inf
pub fn number(text: &str) -> Option<f64> {
    text.trim().parse::<f64>().ok().filter(|v| v.is_finite())
}

// Refuse a failed, empty or unfinished run
pub fn check_run(status: &str, stdout: &str, stderr: &str) -> Result<()> {
    if status != "0" {
        return Err(parse_error(format!("ngspice ended with status '{status}'")));
    }
    if stdout.trim().is_empty() {
        return Err(parse_error("ngspice printed nothing".to_string()));
    }
    for line in stdout.lines().chain(stderr.lines()) {
        let line = line.trim();
        let lower = line.to_lowercase();
        // A netlist line that ngspice cannot read is dropped with only a warning
        let dropped = lower.contains("ignored") && !lower.starts_with("limen ");
        if lower.starts_with("error")
            || lower.contains("aborted")
            || lower.starts_with("doanalyses")
            || dropped
        {
            return Err(parse_error(format!("ngspice reported '{line}'")));
        }
    }
    if !stdout.lines().any(|line| line.trim() == DONE) {
        return Err(parse_error(format!(
            "the output has no '{DONE}' line, so the run did not finish"
        )));
    }
    Ok(())
}

// Every "limen KIND ..." line, each holding only name=number pairs
pub fn records(stdout: &str, kind: &str) -> Result<Vec<Record>> {
    let prefix = format!("limen {kind}");
    let mut out = Vec::new();
    for (index, line) in stdout.lines().enumerate() {
        let line = line.trim();
        let Some(rest) = line.strip_prefix(&prefix) else {
            continue;
        };
        if !rest.is_empty() && !rest.starts_with(' ') {
            continue;
        }
        let mut record = Vec::new();
        for pair in rest.split_whitespace() {
            let parsed = pair
                .split_once('=')
                .filter(|(name, _)| !name.is_empty())
                .and_then(|(name, value)| number(value).map(|v| (name.to_string(), v)));
            match parsed {
                Some(entry) => record.push(entry),
                None => {
                    return Err(parse_error(format!(
                        "output line {}: cannot read '{pair}' in '{line}'",
                        index + 1
                    )))
                }
            }
        }
        if record.is_empty() {
            return Err(parse_error(format!(
                "output line {}: '{line}' holds no value",
                index + 1
            )));
        }
        out.push(record);
    }
    if out.is_empty() {
        return Err(parse_error(format!("the output has no '{prefix}' line")));
    }
    Ok(out)
}

// One value of a record
pub fn field(record: &Record, name: &str) -> Result<f64> {
    record
        .iter()
        .find(|(n, _)| n == name)
        .map(|(_, v)| *v)
        .ok_or_else(|| {
            let names: Vec<&str> = record.iter().map(|(n, _)| n.as_str()).collect();
            parse_error(format!(
                "a record has no '{name}' (it holds {})",
                names.join(", ")
            ))
        })
}

// A wrdata file written with wr_vecnames and wr_singlescale: a header line of names
// and rows of numbers
pub fn wrdata(text: &str) -> Result<(Vec<String>, Vec<Vec<f64>>)> {
    let mut lines = text.lines().filter(|line| !line.trim().is_empty());
    let names: Vec<String> = match lines.next() {
        Some(line) => line.split_whitespace().map(String::from).collect(),
        None => return Err(parse_error("the data file is empty".to_string())),
    };

    // Refuse a file written without wr_vecnames, whose first row would be taken as names
    if let Some(name) = names.iter().find(|name| number(name).is_some()) {
        return Err(parse_error(format!(
            "the data file's first line holds the number '{name}', not vector names"
        )));
    }
    let mut rows = Vec::new();
    for (index, line) in lines.enumerate() {
        let row: Vec<f64> = line
            .split_whitespace()
            .map(|cell| {
                number(cell).ok_or_else(|| {
                    parse_error(format!("data row {}: cannot read '{cell}'", index + 1))
                })
            })
            .collect::<Result<_>>()?;
        if row.len() != names.len() {
            return Err(parse_error(format!(
                "data row {}: {} values for {} names",
                index + 1,
                row.len(),
                names.len()
            )));
        }
        rows.push(row);
    }
    if rows.is_empty() {
        return Err(parse_error("the data file has no rows".to_string()));
    }
    Ok((names, rows))
}
