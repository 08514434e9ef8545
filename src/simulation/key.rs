use std::collections::BTreeSet;

use anyhow::{Context, Result};
use sha2::{Digest, Sha256};

use crate::kits::includes::Read;

pub fn hex(bytes: &[u8]) -> String {
    bytes.iter().map(|byte| format!("{byte:02x}")).collect()
}

pub fn sha256(bytes: &[u8]) -> String {
    hex(&Sha256::digest(bytes))
}

/// Contents of every file that ngspice reads, with the section read from each. Paths are
/// left out, so a moved but equal model tree keeps its keys.
pub fn files_digest(reads: &BTreeSet<Read>) -> Result<String> {
    let mut entries = Vec::new();
    for read in reads {
        let bytes = std::fs::read(&read.path).with_context(|| format!("reading {}", read.path.display()))?;
        entries.push(format!("{} {}", sha256(&bytes), read.section.as_deref().unwrap_or("-")));
    }
    entries.sort();
    Ok(sha256(entries.join("\n").as_bytes()))
}

/// A deck's text with the project's folder replaced by a fixed word, so that a copy of
/// the project, as signoff makes for each fault, keeps the keys of its store.
pub fn portable(text: &str) -> Result<String> {
    let root = std::env::current_dir()?.canonicalize()?;
    Ok(text.replace(&root.display().to_string(), "$PROJECT"))
}

/// Everything that decides a simulation's result, apart from the case's own lines.
#[derive(Clone, Debug)]
pub struct SessionKey {
    pub deck: String,
    pub options: Vec<String>,
    pub init: Vec<String>,
    pub simulator: String,
    pub measurement: String,
    pub files: String,
}

impl SessionKey {
    pub fn case(&self, case_lines: &[String]) -> String {
        let mut hasher = Sha256::new();
        for (label, text) in [
            ("deck", self.deck.as_str()),
            ("options", &self.options.join("\n")),
            ("init", &self.init.join("\n")),
            ("simulator", &self.simulator),
            ("measurement", &self.measurement),
            ("files", &self.files),
            ("case", &case_lines.join("\n")),
        ] {
            hasher.update(label.as_bytes());
            hasher.update((text.len() as u64).to_le_bytes());
            hasher.update(text.as_bytes());
        }
        hex(&hasher.finalize())
    }
}

pub fn measurement_version() -> &'static str {
    env!("PIRB_MEASURE_VERSION")
}

/// A program found on PATH: its file name and the SHA-256 of its contents.
pub fn executable_identity(name: &str) -> Result<String> {
    let path = std::env::var_os("PATH").context("PATH is not set")?;
    for folder in std::env::split_paths(&path) {
        let candidate = folder.join(name);
        if candidate.is_file() {
            let resolved = candidate.canonicalize()?;
            let bytes = std::fs::read(&resolved).with_context(|| format!("reading {}", resolved.display()))?;
            return Ok(format!("{name}:{}", sha256(&bytes)));
        }
    }
    anyhow::bail!("{name} is not on PATH")
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn portable_text_drops_the_project_folder() {
        let root = std::env::current_dir().unwrap().canonicalize().unwrap();
        let deck = format!(".include {}/build/extracted/cell.spice\n.lib /opt/models.lib tt\n", root.display());
        assert_eq!(portable(&deck).unwrap(), ".include $PROJECT/build/extracted/cell.spice\n.lib /opt/models.lib tt\n");
    }

    #[test]
    fn labelled_fields_do_not_run_together() {
        let session = |deck: &str, options: &[&str]| SessionKey {
            deck: deck.into(),
            options: options.iter().map(|line| line.to_string()).collect(),
            init: Vec::new(),
            simulator: "simulator".into(),
            measurement: "measurement".into(),
            files: "files".into(),
        };
        let lines = vec!["alter c_load = 1e-15".to_string()];
        assert_ne!(session("deck a", &["b"]).case(&lines), session("deck ", &["ab"]).case(&lines));
        assert_eq!(session("deck", &["b"]).case(&lines), session("deck", &["b"]).case(&lines));
        assert_ne!(session("deck", &["b"]).case(&lines), session("deck", &["b"]).case(&["alter c_load = 2e-15".to_string()]));
    }
}
