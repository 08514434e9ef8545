use std::collections::BTreeSet;
use std::fmt::Write;
use std::io::{BufRead, BufReader};
use std::path::{Path, PathBuf};

use anyhow::{bail, Context, Result};

use crate::kits::cells::CellsFile;
use crate::kits::kit::{self, Kit};

#[derive(Clone, Copy, Debug, PartialEq)]
pub enum Kind {
    Netlist,
    Liberty,
    Lef,
}

impl Kind {
    fn key(self) -> &'static str {
        match self {
            Kind::Netlist => "sources",
            Kind::Liberty => "libraries",
            Kind::Lef => "lef",
        }
    }
}

/// The files that one kit key names, each with the cells it holds.
pub struct Files {
    pub kind: Kind,
    pub patterns: Vec<(String, usize)>,
    pub files: Vec<(PathBuf, BTreeSet<String>)>,
}

pub struct KitFiles {
    pub name: String,
    pub file: PathBuf,
    pub prefix: String,
    pub netlists: Files,
    pub liberty: Files,
    pub lef: Files,
}

/// The files of one key that hold a cell and those that do not.
#[derive(Debug, PartialEq)]
pub struct Presence {
    pub found: Vec<PathBuf>,
    pub missing: Vec<PathBuf>,
}

pub struct Row {
    pub kit: String,
    pub cell: String,
    pub netlists: Presence,
    pub liberty: Presence,
    pub lef: Presence,
}

impl Row {
    pub fn missing(&self) -> Vec<&'static str> {
        [("netlists", &self.netlists), ("Liberty", &self.liberty), ("LEF", &self.lef)]
            .into_iter()
            .filter(|(_, presence)| !presence.missing.is_empty())
            .map(|(column, _)| column)
            .collect()
    }
}

pub struct Survey {
    pub cells_file: PathBuf,
    pub folder: PathBuf,
    pub kits: Vec<KitFiles>,
    pub rows: Vec<Row>,
}

/// The cell that a line of the given kind of file opens, if any.
pub fn opens(kind: Kind, line: &[u8]) -> Result<Option<String>> {
    // most lines of a Liberty file are table rows, so look at the bytes first
    let start = line.iter().position(|byte| !byte.is_ascii_whitespace()).unwrap_or(line.len());
    let head = &line[start..];
    let candidate = match kind {
        Kind::Netlist => head.len() >= 7 && head[..7].eq_ignore_ascii_case(b".subckt"),
        Kind::Liberty => head.starts_with(b"cell"),
        Kind::Lef => head.starts_with(b"MACRO"),
    };
    if !candidate {
        return Ok(None);
    }
    let text = String::from_utf8_lossy(head);
    let text = text.trim();
    let mut words = text.split_whitespace();
    let first = words.next().unwrap_or("");
    match kind {
        Kind::Netlist if first.eq_ignore_ascii_case(".subckt") => {
            words.next().map(|name| Some(name.to_string())).context("a .subckt line names no cell")
        }
        Kind::Lef if first == "MACRO" => words.next().map(|name| Some(name.to_string())).context("a MACRO line names no cell"),
        Kind::Liberty => liberty_cell(text),
        _ => Ok(None),
    }
}

fn group_name<'a>(text: &'a str, group: &str) -> Option<&'a str> {
    let rest = text.strip_prefix(group)?;
    if rest.starts_with(|c: char| c.is_whitespace() || c == '(') {
        Some(rest.trim_start())
    } else {
        None
    }
}

fn liberty_cell(text: &str) -> Result<Option<String>> {
    let Some(rest) = group_name(text, "cell") else {
        return Ok(None);
    };
    let garbled = || format!("cannot read the cell group '{text}'");
    let rest = rest.strip_prefix('(').with_context(garbled)?.trim_start();
    let (name, rest) = match rest.strip_prefix('"') {
        Some(quoted) => {
            let end = quoted.find('"').with_context(garbled)?;
            (&quoted[..end], &quoted[end + 1..])
        }
        None => {
            let end = rest.find(|c: char| c.is_whitespace() || c == ')').with_context(garbled)?;
            (&rest[..end], &rest[end..])
        }
    };
    if name.is_empty() || !rest.trim_start().starts_with(')') {
        bail!(garbled());
    }
    Ok(Some(name.to_string()))
}

/// Reads a file line by line, gzip or plain, and returns the cells it opens. A file
/// that opens no group of its kind at all is refused, since it is not a file of that kind.
pub fn scan(kind: Kind, path: &Path) -> Result<BTreeSet<String>> {
    let file = std::fs::File::open(path).with_context(|| format!("cannot open {}", path.display()))?;
    let mut reader: Box<dyn BufRead> = if path.extension().is_some_and(|extension| extension == "gz") {
        Box::new(BufReader::with_capacity(1 << 20, flate2::read::MultiGzDecoder::new(file)))
    } else {
        Box::new(BufReader::with_capacity(1 << 20, file))
    };

    let mut cells = BTreeSet::new();
    let mut library = false;
    let mut line = Vec::new();
    let mut number = 0;
    loop {
        line.clear();
        let read = reader.read_until(b'\n', &mut line).with_context(|| format!("cannot read {} after line {number}", path.display()))?;
        if read == 0 {
            break;
        }
        number += 1;
        if kind == Kind::Liberty && !library {
            library = group_name(String::from_utf8_lossy(&line).trim_start(), "library").is_some();
        }
        if let Some(name) = opens(kind, &line).with_context(|| format!("{} line {number}", path.display()))? {
            cells.insert(name);
        }
    }

    match kind {
        Kind::Liberty if !library => bail!("{} holds no library group", path.display()),
        Kind::Netlist if cells.is_empty() => bail!("{} holds no .subckt line", path.display()),
        Kind::Lef if cells.is_empty() => bail!("{} holds no MACRO", path.display()),
        _ => Ok(cells),
    }
}

/// Whether a file name fits a pattern in which `*` stands for any run of characters.
pub fn fits(pattern: &str, name: &str) -> bool {
    let parts: Vec<&str> = pattern.split('*').collect();
    if parts.len() == 1 {
        return pattern == name;
    }
    let (first, last) = (parts[0], parts[parts.len() - 1]);
    if name.len() < first.len() + last.len() || !name.starts_with(first) || !name.ends_with(last) {
        return false;
    }
    let mut rest = &name[first.len()..name.len() - last.len()];
    for part in &parts[1..parts.len() - 1] {
        match rest.find(part) {
            Some(at) => rest = &rest[at + part.len()..],
            None => return false,
        }
    }
    true
}

/// The files a path names, in name order. Only the file name may hold `*`.
pub fn matches(pattern: &str) -> Result<Vec<PathBuf>> {
    let path = Path::new(pattern);
    if !pattern.contains('*') {
        return Ok(vec![path.to_path_buf()]);
    }
    let name = path.file_name().and_then(|name| name.to_str()).with_context(|| format!("{pattern} has no file name"))?;
    let folder = path.parent().filter(|folder| !folder.as_os_str().is_empty()).unwrap_or(Path::new("."));
    if folder.to_string_lossy().contains('*') {
        bail!("{pattern}: only the file name may hold *");
    }
    let mut found = Vec::new();
    for entry in std::fs::read_dir(folder).with_context(|| format!("cannot list {} for {pattern}", folder.display()))? {
        let entry = entry.with_context(|| format!("cannot list {} for {pattern}", folder.display()))?;
        if entry.file_name().to_str().is_some_and(|entry_name| fits(name, entry_name)) {
            found.push(folder.join(entry.file_name()));
        }
    }
    if found.is_empty() {
        bail!("{pattern} matches no file");
    }
    found.sort();
    Ok(found)
}

fn read_key(kit: &Kit, kind: Kind, paths: &[String]) -> Result<Files> {
    let key = kind.key();
    if paths.is_empty() {
        bail!("kit file {}: key {key} is missing or empty", kit.file.display());
    }
    let mut files = Files { kind, patterns: Vec::new(), files: Vec::new() };
    for path in paths {
        if path.trim().is_empty() {
            bail!("kit file {}: key {key} holds an empty path", kit.file.display());
        }
        let expanded = kit::expand(path).with_context(|| format!("kit file {}, key {key}", kit.file.display()))?;
        let found = matches(&expanded).with_context(|| format!("kit file {}, key {key}", kit.file.display()))?;
        files.patterns.push((path.clone(), found.len()));
        for file in found {
            let cells = scan(kind, &file).with_context(|| format!("kit file {}, key {key}", kit.file.display()))?;
            files.files.push((file, cells));
        }
    }
    Ok(files)
}

pub fn read_kit(kit: &Kit) -> Result<KitFiles> {
    let read = || -> Result<KitFiles> {
        Ok(KitFiles {
            name: kit.name.clone(),
            file: kit.file.clone(),
            prefix: kit.prefix.clone(),
            netlists: read_key(kit, Kind::Netlist, &kit.sources)?,
            liberty: read_key(kit, Kind::Liberty, &kit.libraries)?,
            lef: read_key(kit, Kind::Lef, std::slice::from_ref(&kit.lef))?,
        })
    };
    read().with_context(|| format!("kit {}", kit.name))
}

impl Files {
    pub fn presence(&self, cell: &str) -> Presence {
        let (found, missing): (Vec<_>, Vec<_>) = self.files.iter().partition(|(_, cells)| cells.contains(cell));
        Presence { found: found.into_iter().map(|(path, _)| path.clone()).collect(), missing: missing.into_iter().map(|(path, _)| path.clone()).collect() }
    }
}

impl KitFiles {
    pub fn row(&self, cell: &str) -> Row {
        let name = format!("{}{cell}", self.prefix);
        Row {
            kit: self.name.clone(),
            cell: cell.to_string(),
            netlists: self.netlists.presence(&name),
            liberty: self.liberty.presence(&name),
            lef: self.lef.presence(&name),
        }
    }
}

/// Every kit file of the folder, in name order.
pub fn kit_files(folder: &Path) -> Result<Vec<PathBuf>> {
    let mut files = Vec::new();
    for entry in std::fs::read_dir(folder).with_context(|| format!("cannot list the kits folder {}", folder.display()))? {
        let path = entry.with_context(|| format!("cannot list the kits folder {}", folder.display()))?.path();
        if path.extension().is_some_and(|extension| extension == "toml") {
            files.push(path);
        }
    }
    if files.is_empty() {
        bail!("the kits folder {} holds no kit file", folder.display());
    }
    files.sort();
    Ok(files)
}

pub fn survey(cells_path: &Path, folder: &Path) -> Result<Survey> {
    let cells = CellsFile::load(cells_path)?;
    if cells.cell.is_empty() {
        bail!("cells file {} names no cell", cells_path.display());
    }
    let mut survey = Survey { cells_file: cells_path.to_path_buf(), folder: folder.to_path_buf(), kits: Vec::new(), rows: Vec::new() };
    for path in kit_files(folder)? {
        let kit = Kit::load(&path)?;
        let files = read_kit(&kit)?;
        for cell in &cells.cell {
            survey.rows.push(files.row(&cell.name));
        }
        survey.kits.push(files);
    }
    Ok(survey)
}

fn file_names(paths: &[PathBuf]) -> String {
    paths.iter().map(|path| path.file_name().map_or_else(|| path.display().to_string(), |name| name.to_string_lossy().into_owned())).collect::<Vec<_>>().join(", ")
}

/// A table entry: the files that hold the cell, then those that lack it.
pub fn entry(presence: &Presence) -> String {
    match (presence.found.is_empty(), presence.missing.is_empty()) {
        (_, true) => file_names(&presence.found),
        (true, false) => format!("missing from {}", file_names(&presence.missing)),
        (false, false) => format!("{}, missing from {}", file_names(&presence.found), file_names(&presence.missing)),
    }
}

pub fn liberty_entry(presence: &Presence) -> String {
    let total = presence.found.len() + presence.missing.len();
    let mut text = format!("{} of {total}", presence.found.len());
    if !presence.missing.is_empty() {
        let _ = write!(text, ", missing from {}", file_names(&presence.missing));
    }
    text
}

impl Survey {
    pub fn presence_table(&self) -> String {
        let rows: Vec<Vec<String>> = self
            .rows
            .iter()
            .map(|row| vec![row.kit.clone(), row.cell.clone(), entry(&row.netlists), liberty_entry(&row.liberty), entry(&row.lef)])
            .collect();
        crate::reports::rst::table(&["kit", "cell", "netlists", "Liberty", "LEF"], &rows)
    }

    pub fn files_table(&self) -> String {
        let mut rows = Vec::new();
        for kit in &self.kits {
            for files in [&kit.netlists, &kit.liberty, &kit.lef] {
                for (pattern, count) in &files.patterns {
                    rows.push(vec![kit.name.clone(), files.kind.key().to_string(), format!("``{pattern}``"), count.to_string()]);
                }
            }
        }
        crate::reports::rst::table(&["kit", "key", "path", "files"], &rows)
    }

    pub fn missing(&self) -> Vec<String> {
        self.rows
            .iter()
            .filter(|row| !row.missing().is_empty())
            .map(|row| format!("{} {}: {}", row.kit, row.cell, row.missing().join(", ")))
            .collect()
    }

    /// The report page, which names the command that wrote it.
    pub fn render(&self, command: &str) -> String {
        let title = "Cells in the kits";
        let mut text = format!("{title}\n{}\n\n", "=".repeat(title.len()));
        let _ = write!(text, "This page is generated by ``{command}`` (pirb {}) from ``{}`` and the kit files in ``{}``", env!("CARGO_PKG_VERSION"), self.cells_file.display(), self.folder.display());
        match std::env::var("PDK_ROOT") {
            Ok(root) => {
                let _ = write!(text, ", with ``PDK_ROOT`` set to ``{root}``");
            }
            Err(_) => text.push_str(", with ``PDK_ROOT`` not set"),
        }
        text.push_str(". It is written again by that command and is not edited by hand.\n\n");

        text.push_str(
            "Each cell is looked up, with the kit's prefix, in the netlists of the kit's ``sources`` key, where a \
             ``.subckt`` line must name it, in every Liberty file that the ``libraries`` key matches, where a \
             ``cell`` group must open with its name, and in the LEF of the ``lef`` key, where a ``MACRO`` line must \
             name it. The files are read as text, line by line, and gzip files are decompressed as they are read. ",
        );
        let missing = self.missing();
        if missing.is_empty() {
            text.push_str("Every cell was found in every file, and the command exited zero.\n\n");
        } else {
            let _ = write!(text, "{} of {} rows lack a cell in at least one file, so the command exited non-zero.\n\n", missing.len(), self.rows.len());
        }

        text.push_str("Presence\n--------\n\n");
        text.push_str(
            "Netlist and LEF entries name the files that hold the cell. A Liberty entry gives the number of matched \
             files that hold the cell out of all that were matched. Any file that lacks the cell is named after \
             \"missing from\".\n\n",
        );
        text.push_str(&self.presence_table());
        text.push_str("\nFiles read\n----------\n\n");
        text.push_str("Paths are given as the kit files write them, and the last column is the number of files that each path matched.\n\n");
        text.push_str(&self.files_table());
        text
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    const FIXTURE: &str = "tests/cases/kit_check";

    fn fixture_kit() -> Kit {
        Kit::load(&Path::new(FIXTURE).join("kits/sky130hd.toml")).unwrap()
    }

    fn error_of<T>(result: Result<T>) -> String {
        match result {
            Ok(_) => panic!("no error"),
            Err(error) => format!("{error:#}"),
        }
    }

    #[test]
    fn cell_group_openings() {
        let name = |line: &str| opens(Kind::Liberty, line.as_bytes()).unwrap();
        assert_eq!(name("    cell (\"sky130_fd_sc_hd__inv_8\") {\n"), Some("sky130_fd_sc_hd__inv_8".to_string()));
        assert_eq!(name("cell(sky130_fd_sc_hd__inv_8){"), Some("sky130_fd_sc_hd__inv_8".to_string()));
        assert_eq!(name("\tcell ( sky130_fd_sc_hd__inv_8 ) {\r\n"), Some("sky130_fd_sc_hd__inv_8".to_string()));
        assert_eq!(name("    cell_footprint : \"inv\";"), None);
        assert_eq!(name("    cell_rise (\"del_1_7_7\") {"), None);
        assert_eq!(name("    test_cell () {"), None);
        for garbled in ["cell (\"sky130_fd_sc_hd__inv_8) {", "cell sky130_fd_sc_hd__inv_8 {", "cell () {", "cell (\"a\" b) {"] {
            assert!(opens(Kind::Liberty, garbled.as_bytes()).is_err(), "{garbled}");
        }
    }

    #[test]
    fn subckt_and_macro_openings() {
        assert_eq!(opens(Kind::Netlist, b".subckt sky130_fd_sc_hd__inv_8 A VGND VNB VPB VPWR Y\n").unwrap().as_deref(), Some("sky130_fd_sc_hd__inv_8"));
        assert_eq!(opens(Kind::Netlist, b".SUBCKT sky130_fd_sc_hd__inv_8 A VGND VNB VPB VPWR Y\n").unwrap().as_deref(), Some("sky130_fd_sc_hd__inv_8"));
        assert_eq!(opens(Kind::Netlist, b".ends sky130_fd_sc_hd__inv_8\n").unwrap(), None);
        assert_eq!(opens(Kind::Netlist, b"* .subckt in a comment\n").unwrap(), None);
        assert!(opens(Kind::Netlist, b".subckt\n").is_err());
        assert_eq!(opens(Kind::Lef, b"MACRO sky130_fd_sc_hd__inv_8\n").unwrap().as_deref(), Some("sky130_fd_sc_hd__inv_8"));
        assert_eq!(opens(Kind::Lef, b"END sky130_fd_sc_hd__inv_8\n").unwrap(), None);
        assert!(opens(Kind::Lef, b"MACRO\n").is_err());
    }

    #[test]
    fn file_name_patterns() {
        assert!(fits("cells_*.lib", "cells_tt.lib"));
        assert!(fits("cells_*.lib", "cells_.lib"));
        assert!(!fits("cells_*.lib", "cells_tt.lib.gz"));
        assert!(!fits("cells_*.lib", "other_tt.lib"));
        assert!(fits("*", "anything"));
        assert!(fits("a*b*c", "a_b_c"));
        assert!(!fits("a*b*c", "a_c_b"));
        assert!(!fits("ab*ba", "aba"));
        assert!(fits("cells.lef", "cells.lef"));
        assert!(!fits("cells.lef", "cells.lef2"));
    }

    #[test]
    fn fixture_lacks_a21oi_2_in_one_liberty_file() {
        let survey = survey(&Path::new(FIXTURE).join("cells.toml"), &Path::new(FIXTURE).join("kits")).unwrap();
        let cells: Vec<&str> = survey.rows.iter().map(|row| row.cell.as_str()).collect();
        assert_eq!(cells, ["inv_8", "a21oi_2", "dfrtp_1"]);

        let a21oi = &survey.rows[1];
        assert_eq!(a21oi.missing(), ["Liberty"]);
        assert_eq!(liberty_entry(&a21oi.liberty), "1 of 2, missing from cells_ss.lib");
        assert_eq!(entry(&a21oi.netlists), "cells.spice, cells.cdl");
        assert_eq!(entry(&a21oi.lef), "cells.lef");
        for row in [&survey.rows[0], &survey.rows[2]] {
            assert!(row.missing().is_empty(), "{}", row.cell);
            assert_eq!(liberty_entry(&row.liberty), "2 of 2");
        }
        assert_eq!(survey.missing(), ["sky130hd a21oi_2: Liberty"]);
    }

    #[test]
    fn netlist_and_lef_columns_report_a_missing_cell() {
        let mut kit = fixture_kit();
        kit.sources.push("tests/cases/subckt_ports.spice".into());
        kit.lef = "tests/cases/lef_without_inv_8.lef".into();
        let files = read_kit(&kit).unwrap();
        let inv = files.row("inv_8");
        assert_eq!(inv.missing(), ["netlists", "LEF"]);
        assert_eq!(entry(&inv.netlists), "cells.spice, cells.cdl, missing from subckt_ports.spice");
        assert_eq!(entry(&inv.lef), "missing from lef_without_inv_8.lef");
        let a21oi = files.row("a21oi_2");
        assert_eq!(a21oi.missing(), ["netlists", "Liberty"]);
        assert_eq!(entry(&a21oi.lef), "lef_without_inv_8.lef");
    }

    #[test]
    fn nokit_with_a_missing_netlist_fails() {
        let error = error_of(survey(&Path::new(FIXTURE).join("cells.toml"), &Path::new(FIXTURE).join("nokit")));
        assert!(error.contains("kit nokit") && error.contains("tests/cases/kit_check/nokit.spice"), "{error}");
    }

    #[test]
    fn gzip_liberty_is_read() {
        use std::io::Write;

        let folder = std::env::temp_dir().join(format!("pirb-kits-gzip-{}", std::process::id()));
        let _ = std::fs::remove_dir_all(&folder);
        std::fs::create_dir_all(&folder).unwrap();
        let plain = Path::new(FIXTURE).join("cells_ss.lib");
        let mut encoder = flate2::write::GzEncoder::new(Vec::new(), flate2::Compression::default());
        encoder.write_all(&std::fs::read(&plain).unwrap()).unwrap();
        let bytes = encoder.finish().unwrap();
        let packed = folder.join("cells_ss.lib.gz");
        std::fs::write(&packed, &bytes).unwrap();

        let cells = scan(Kind::Liberty, &packed).unwrap();
        assert_eq!(cells, scan(Kind::Liberty, &plain).unwrap());
        assert!(cells.contains("sky130_fd_sc_hd__inv_8") && !cells.contains("sky130_fd_sc_hd__a21oi_2"));

        let mut kit = fixture_kit();
        kit.libraries = vec![format!("{}/*.lib.gz", folder.display())];
        let files = read_kit(&kit).unwrap();
        assert_eq!(liberty_entry(&files.row("inv_8").liberty), "1 of 1");
        assert_eq!(liberty_entry(&files.row("a21oi_2").liberty), "0 of 1, missing from cells_ss.lib.gz");

        let truncated = folder.join("truncated.lib.gz");
        std::fs::write(&truncated, &bytes[..bytes.len() / 2]).unwrap();
        assert!(scan(Kind::Liberty, &truncated).is_err());
        std::fs::remove_dir_all(folder).unwrap();
    }

    #[test]
    fn hdll_reads_its_cdl_gzip_liberty_and_merged_lef() {
        let files = read_kit(&Kit::load(Path::new("kits/sky130hdll.toml")).unwrap()).unwrap();
        assert_eq!(files.liberty.patterns, [("$PDK_ROOT/sky130_fd_sc_hdll/nldm/sky130_fd_sc_hdll__*.lib.gz".to_string(), 3)]);
        for cell in ["inv_8", "a21oi_2"] {
            let row = files.row(cell);
            assert!(row.missing().is_empty(), "{cell}");
            assert_eq!(entry(&row.netlists), "sky130_fd_sc_hdll.cdl");
            assert_eq!(liberty_entry(&row.liberty), "3 of 3");
            assert_eq!(entry(&row.lef), "sky130_fd_sc_hdll_merged.lef");
        }

        // a cell of hd that hdll does not ship
        let row = files.row("a2111o_1");
        assert_eq!(row.missing(), ["netlists", "Liberty", "LEF"]);
        assert_eq!(
            liberty_entry(&row.liberty),
            "0 of 3, missing from sky130_fd_sc_hdll__ff_100C_1v95.lib.gz, sky130_fd_sc_hdll__ss_n40C_1v44.lib.gz, sky130_fd_sc_hdll__tt_025C_1v80.lib.gz"
        );
    }

    #[test]
    fn pattern_matching_nothing_fails() {
        let mut kit = fixture_kit();
        kit.libraries = vec!["tests/cases/kit_check/none_*.lib".into()];
        let error = error_of(read_kit(&kit));
        assert!(error.contains("key libraries") && error.contains("tests/cases/kit_check/none_*.lib matches no file"), "{error}");

        kit.libraries = vec!["tests/cases/*/cells_tt.lib".into()];
        assert!(error_of(read_kit(&kit)).contains("only the file name may hold *"));
    }

    #[test]
    fn missing_or_empty_keys_fail() {
        let mut kit = fixture_kit();
        kit.sources.clear();
        assert!(error_of(read_kit(&kit)).contains("key sources is missing or empty"));

        let mut kit = fixture_kit();
        kit.libraries.clear();
        assert!(error_of(read_kit(&kit)).contains("key libraries is missing or empty"));

        let mut kit = fixture_kit();
        kit.lef.clear();
        assert!(error_of(read_kit(&kit)).contains("key lef holds an empty path"));
    }

    #[test]
    fn unset_variable_names_kit_file_and_key() {
        let mut kit = fixture_kit();
        kit.libraries = vec!["$PIRB_UNSET_ROOT/cells_*.lib".into()];
        let error = error_of(read_kit(&kit));
        assert!(error.contains("kits/sky130hd.toml, key libraries") && error.contains("$PIRB_UNSET_ROOT is not set"), "{error}");
    }

    #[test]
    fn unreadable_or_wrong_files_fail() {
        let mut kit = fixture_kit();
        kit.lef = "tests/cases/kit_check/no_such.lef".into();
        let error = error_of(read_kit(&kit));
        assert!(error.contains("key lef") && error.contains("cannot open tests/cases/kit_check/no_such.lef"), "{error}");

        assert!(error_of(scan(Kind::Liberty, Path::new("tests/cases/kit_check/cells.lef"))).contains("holds no library group"));
        assert!(error_of(scan(Kind::Netlist, Path::new("tests/cases/kit_check/cells_tt.lib"))).contains("holds no .subckt line"));
        assert!(error_of(scan(Kind::Lef, Path::new("tests/cases/kit_check/cells.spice"))).contains("holds no MACRO"));
        let garbled = error_of(scan(Kind::Liberty, Path::new("tests/cases/kit_check/garbled.lib")));
        assert!(garbled.contains("garbled.lib line 4") && garbled.contains("cannot read the cell group"), "{garbled}");
    }

    #[test]
    fn report_names_its_command() {
        let survey = survey(&Path::new(FIXTURE).join("cells.toml"), &Path::new(FIXTURE).join("kits")).unwrap();
        let text = survey.render("pirb kits --report build/kits.rst");
        let first = text.split("\n\n").nth(1).unwrap();
        assert!(first.starts_with("This page is generated by ``pirb kits --report build/kits.rst``"), "{first}");
        assert!(text.contains("1 of 3 rows lack a cell in at least one file, so the command exited non-zero."));
        assert!(text.contains("sky130hd  a21oi_2  cells.spice, cells.cdl  1 of 2, missing from cells_ss.lib  cells.lef"), "{text}");
        assert!(text.contains("sky130hd  libraries  ``tests/cases/kit_check/cells_*.lib``  2"), "{text}");
    }
}
