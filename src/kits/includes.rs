use std::collections::BTreeSet;
use std::path::{Path, PathBuf};

use anyhow::{bail, Context, Result};

/// A file that ngspice reads, and the `.lib` section read from it (None for the whole file).
#[derive(Clone, Debug, PartialEq, Eq, PartialOrd, Ord)]
pub struct Read {
    pub path: PathBuf,
    pub section: Option<String>,
}

fn unquote(word: &str) -> &str {
    word.trim_matches(|c| c == '"' || c == '\'')
}

fn resolve(base: &Path, name: &str) -> Result<PathBuf> {
    let expanded = crate::kits::kit::expand(name)?;
    let path = Path::new(&expanded);
    let path = if path.is_absolute() { path.to_path_buf() } else { base.join(path) };
    path.canonicalize().with_context(|| format!("cannot resolve {} (from {})", name, base.display()))
}

/// Lines of a deck with continuations joined and comments dropped.
fn logical_lines(text: &str) -> Vec<String> {
    let mut lines: Vec<String> = Vec::new();
    for raw in text.lines() {
        let line = raw.trim_end();
        if let Some(rest) = line.trim_start().strip_prefix('+') {
            if let Some(last) = lines.last_mut() {
                last.push(' ');
                last.push_str(rest);
            }
            continue;
        }
        lines.push(line.to_string());
    }
    lines.into_iter().filter(|line| !line.trim_start().starts_with('*')).collect()
}

/// Every file that ngspice reads for a deck, following `.lib` and `.include` from the
/// deck text. An include that can't be resolved is an error.
pub fn files_read(deck_text: &str, deck_folder: &Path) -> Result<BTreeSet<Read>> {
    let mut found = BTreeSet::new();
    let mut pending: Vec<(String, PathBuf, Option<(String, PathBuf)>)> = vec![(deck_text.to_string(), deck_folder.to_path_buf(), None)];
    while let Some((text, folder, section)) = pending.pop() {
        let mut inside = section.is_none();
        let mut seen_section = section.is_none();
        for line in logical_lines(&text) {
            let words: Vec<&str> = line.split_whitespace().collect();
            let Some(first) = words.first() else { continue };
            let directive = first.to_lowercase();

            // section bounds of a library file
            if let Some((wanted, _)) = &section {
                if directive == ".lib" && words.len() == 2 {
                    inside = words[1].eq_ignore_ascii_case(wanted);
                    seen_section |= inside;
                    continue;
                }
                if directive == ".endl" {
                    inside = false;
                    continue;
                }
            }
            if !inside {
                continue;
            }

            let target = match directive.as_str() {
                ".include" | ".inc" | ".incl" if words.len() >= 2 => Some((words[1..].join(" "), None)),
                ".lib" if words.len() >= 3 => Some((words[1].to_string(), Some(words[2].to_string()))),
                _ => None,
            };
            let Some((name, wanted)) = target else { continue };
            let path = resolve(&folder, unquote(&name))?;
            let read = Read { path: path.clone(), section: wanted.clone() };
            if found.insert(read) {
                let text = std::fs::read_to_string(&path).with_context(|| format!("reading {}", path.display()))?;
                let parent = path.parent().context("a file without a folder")?.to_path_buf();
                pending.push((text, parent, wanted.map(|wanted| (wanted, path))));
            }
        }
        if let (false, Some((wanted, path))) = (seen_section, &section) {
            bail!("section {wanted} was not found in {}", path.display());
        }
    }
    Ok(found)
}

/// The distinct paths of `files_read`, each once.
pub fn paths(reads: &BTreeSet<Read>) -> BTreeSet<PathBuf> {
    reads.iter().map(|read| read.path.clone()).collect()
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn follows_sections_and_includes() {
        let folder = Path::new("tests/cases/includes").canonicalize().unwrap();
        let deck = ".lib top.lib tt\n.include cell.spice\n";
        let reads = files_read(deck, &folder).unwrap();
        let mut names: Vec<String> = paths(&reads).iter().map(|path| path.file_name().unwrap().to_string_lossy().into_owned()).collect();
        names.sort();
        assert_eq!(names, ["cell.spice", "nested.spice", "top.lib", "tt.spice"]);
    }

    #[test]
    fn other_sections_are_not_followed() {
        let folder = Path::new("tests/cases/includes").canonicalize().unwrap();
        let reads = files_read(".lib top.lib ff\n", &folder).unwrap();
        assert!(paths(&reads).iter().all(|path| !path.ends_with("tt.spice")));
        assert!(paths(&reads).iter().any(|path| path.ends_with("ff.spice")));
    }

    #[test]
    fn unresolved_include_fails() {
        let folder = Path::new("tests/cases/includes").canonicalize().unwrap();
        assert!(files_read(".include missing.spice\n", &folder).is_err());
        assert!(files_read(".lib top.lib nokit\n", &folder).is_err());
        assert!(files_read(".lib top.lib broken\n", &folder).is_err());
    }

    #[test]
    fn a_missing_section_names_its_model_file() {
        let folder = Path::new("tests/cases/includes").canonicalize().unwrap();
        let error = format!("{:#}", files_read(".lib top.lib zz\n", &folder).unwrap_err());
        assert_eq!(error, format!("section zz was not found in {}", folder.join("top.lib").display()));
    }
}
