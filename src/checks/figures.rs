use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

use anyhow::{bail, Context, Result};

pub fn csv_field(text: &str) -> String {
    if text.contains([',', '"', '\n']) {
        format!("\"{}\"", text.replace('"', "\"\""))
    } else {
        text.to_string()
    }
}

pub fn file_digest(path: &Path) -> Result<String> {
    let bytes = std::fs::read(path).with_context(|| format!("cannot read {}", path.display()))?;
    Ok(crate::simulation::key::sha256(&bytes))
}

/// The fields of one CSV line, or None when a quote is left open or stands inside a
/// field that does not start with one.
pub fn split_line(line: &str) -> Option<Vec<String>> {
    let mut fields = Vec::new();
    let mut field = String::new();
    let mut chars = line.chars().peekable();
    let mut quoted = false;
    let mut started = true;
    while let Some(c) = chars.next() {
        if quoted {
            match c {
                '"' if chars.peek() == Some(&'"') => {
                    chars.next();
                    field.push('"');
                }
                '"' => {
                    quoted = false;
                    if !matches!(chars.peek(), None | Some(',')) {
                        return None;
                    }
                }
                _ => field.push(c),
            }
            continue;
        }
        match c {
            '"' if started => quoted = true,
            '"' => return None,
            ',' => {
                fields.push(std::mem::take(&mut field));
                started = true;
                continue;
            }
            _ => field.push(c),
        }
        started = false;
    }
    if quoted {
        return None;
    }
    fields.push(field);
    Some(fields)
}

/// A CSV file read whole, every row as wide as the header.
pub struct Csv {
    pub path: PathBuf,
    pub header: Vec<String>,
    pub rows: Vec<(usize, Vec<String>)>,
}

impl Csv {
    pub fn read(path: &Path) -> Result<Csv> {
        let text = std::fs::read_to_string(path).with_context(|| format!("cannot read {}", path.display()))?;
        let mut lines = text.lines().enumerate().map(|(index, line)| (index + 1, line.trim_end_matches('\r')));
        let (_, first) = lines.next().with_context(|| format!("{} is empty", path.display()))?;
        let header = split_line(first).with_context(|| format!("line 1 of {} is not a CSV line", path.display()))?;
        let mut rows = Vec::new();
        for (number, line) in lines {
            if line.is_empty() {
                bail!("line {number} of {} is empty", path.display());
            }
            let fields = split_line(line).with_context(|| format!("line {number} of {} is not a CSV line: {line}", path.display()))?;
            if fields.len() != header.len() {
                bail!("line {number} of {} has {} fields where the header has {}", path.display(), fields.len(), header.len());
            }
            rows.push((number, fields));
        }
        Ok(Csv { path: path.to_path_buf(), header, rows })
    }

    pub fn column(&self, name: &str) -> Result<usize> {
        self.header.iter().position(|title| title == name).with_context(|| format!("{} has no column {name}", self.path.display()))
    }

    /// A finite number of a row, or an error that names the file, line and column.
    pub fn number(&self, number: usize, text: &str, column: &str) -> Result<f64> {
        match text.trim().parse::<f64>() {
            Ok(value) if value.is_finite() => Ok(value),
            _ => bail!("line {number} of {}: {column} is {text:?}, not a finite number", self.path.display()),
        }
    }
}

/// A per-cell figure that one of Pirb's checks wrote, with the digest of the library it judged.
#[derive(Clone, Debug, PartialEq)]
pub struct CellFigure {
    pub value: f64,
    pub library_sha256: String,
}

/// Reads a check's per-cell file, one row per cell, taking the figure of the given column.
/// A figure below zero, a digest that is not SHA-256 and a cell given twice fail.
pub fn read_cell_figures(path: &Path, column: &str) -> Result<BTreeMap<String, CellFigure>> {
    let csv = Csv::read(path)?;
    let (cell, value, digest) = (csv.column("cell")?, csv.column(column)?, csv.column("library_sha256")?);
    let mut found = BTreeMap::new();
    for (number, row) in &csv.rows {
        let figure = csv.number(*number, &row[value], column)?;
        if figure < 0.0 {
            bail!("line {number} of {}: {column} is {figure}, below zero", path.display());
        }
        let sha = &row[digest];
        if sha.len() != 64 || !sha.chars().all(|c| c.is_ascii_hexdigit()) {
            bail!("line {number} of {}: library_sha256 is {sha:?}, not a SHA-256 digest", path.display());
        }
        if found.insert(row[cell].clone(), CellFigure { value: figure, library_sha256: sha.clone() }).is_some() {
            bail!("line {number} of {}: cell {} is given twice", path.display(), row[cell]);
        }
    }
    Ok(found)
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn csv_lines_split_at_commas_outside_quotes() {
        assert_eq!(split_line("a,,\"b, c\",\"say \"\"x\"\"\"").unwrap(), ["a", "", "b, c", "say \"x\""]);
        assert_eq!(split_line("").unwrap(), [""]);
        assert!(split_line("a,\"open").is_none());
        assert!(split_line("a,b\"c").is_none());
        assert!(split_line("\"closed\"early,b").is_none());
    }
}
