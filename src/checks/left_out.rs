use std::path::Path;

use anyhow::{bail, Context, Result};

use crate::kits::cells::CellsFile;
use crate::kits::sweep::Plan;
use crate::simulation::store::Store;

/// One row of a pending file.
#[derive(Clone, Debug, PartialEq)]
pub struct PendingRow {
    pub key: String,
    pub reason: String,
}

/// Reads the rows of a pending file, each a key and its reason, past blank lines and
/// `#` comments.
pub fn read_pending(path: &Path) -> Result<Vec<PendingRow>> {
    let text = std::fs::read_to_string(path).with_context(|| format!("cannot read the pending file {}", crate::kits::sweep::in_working_folder(path)))?;
    let mut rows = Vec::new();
    for (index, line) in text.lines().enumerate() {
        let line = line.trim();
        if line.is_empty() || line.starts_with('#') {
            continue;
        }
        let (key, reason) = line.split_once(char::is_whitespace).unwrap_or((line, ""));
        let reason = reason.trim();
        if reason.is_empty() {
            bail!("line {} of the pending file {} gives the key {key} without a reason", index + 1, path.display());
        }
        rows.push(PendingRow { key: key.to_string(), reason: reason.to_string() });
    }
    Ok(rows)
}

/// Whether a pending key names a cell of a kit and tag whole or by one of the arcs
/// given, as the store names them. A wildcard key names no cell.
pub fn names(key: &str, kit: &str, tag: &str, cell: &str, arcs: &[String]) -> bool {
    let whole = format!("pirb:left_out:{kit}/{tag}/{cell}");
    key == whole || key.strip_prefix(&whole).and_then(|rest| rest.strip_prefix('/')).is_some_and(|arc| arcs.iter().any(|name| name == arc))
}

/// Left-out rows of the plan's pending file that name no cell of the plan's libraries,
/// or an arc that the cell does not have. Wildcard rows and rows of other kinds are left
/// alone.
pub fn stray_rows(plan: &Plan) -> Result<Vec<String>> {
    let pending = read_pending(Path::new(&plan.file.pending))?;
    let cells = CellsFile::load(Path::new(&plan.file.cells))?;
    let mut stray = Vec::new();
    for row in &pending {
        let Some(rest) = row.key.strip_prefix("pirb:left_out:") else { continue };
        if rest.contains('*') {
            continue;
        }
        let place = format!("the row {} of the pending file {}", row.key, plan.file.pending);
        let parts: Vec<&str> = rest.splitn(4, '/').collect();
        let job = match parts.as_slice() {
            [kit, tag, cell, ..] => plan.jobs.iter().find(|job| job.library && job.kit == *kit && job.tag == *tag && job.cell == *cell),
            _ => None,
        };
        let Some(job) = job else {
            stray.push(format!("{place} names no cell of the libraries of plan {}, which are named as KIT/TAG/CELL", plan.file.name));
            continue;
        };
        let Some(arc) = parts.get(3) else { continue };
        let arcs: Vec<String> = cells.get(&job.cell)?.arcs()?.iter().map(|arc| arc.name()).collect();
        if !arcs.iter().any(|name| name == arc) {
            stray.push(format!("{place} names no arc of {} {} {}, whose arcs are {}", job.kit, job.tag, job.cell, arcs.join(", ")));
        }
    }
    Ok(stray)
}

/// A cell of a plan left out of its library, with the stored reason of each table that
/// missed and the pending row that names it, if one does.
#[derive(Clone, Debug, PartialEq)]
pub struct LeftOut {
    pub kit: String,
    pub tag: String,
    pub cell: String,
    pub reasons: Vec<String>,
    pub pending: Option<PendingRow>,
}

impl LeftOut {
    pub fn is(&self, kit: &str, tag: &str, cell: &str) -> bool {
        self.kit == kit && self.tag == tag && self.cell == cell
    }

    pub fn key(&self) -> String {
        format!("pirb:left_out:{}/{}/{}", self.kit, self.tag, self.cell)
    }

    /// One line per missed table.
    pub fn describe(&self) -> Vec<String> {
        self.reasons.iter().map(|reason| format!("{} {} {} is left out: {reason}", self.kit, self.tag, self.cell)).collect()
    }
}

/// The cells of the plan's libraries that the store's grids leave out, each with the row
/// of the plan's pending file that names it whole or by one of its arcs. A cell of the
/// plan without a stored grid for one of its arcs fails, since whether it was left out
/// is not known.
pub fn find(plan: &Plan, store: &Store, store_path: &Path) -> Result<Vec<LeftOut>> {
    let pending_path = Path::new(&plan.file.pending);
    let pending = read_pending(pending_path)?;
    let cells = CellsFile::load(Path::new(&plan.file.cells))?;
    let mut found = Vec::new();
    for job in plan.jobs.iter().filter(|job| job.library) {
        let cell = cells
            .cell
            .iter()
            .find(|cell| cell.name == job.cell)
            .with_context(|| format!("{} has no cell {}", plan.file.cells, job.cell))?;
        let mut reasons = Vec::new();
        let arcs: Vec<String> = cell.arcs()?.iter().map(|arc| arc.name()).collect();
        for arc in &arcs {
            let (_, reason) = store.grid(&job.kit, &job.tag, &job.cell, arc)?.with_context(|| {
                format!(
                    "the store {} has no grid of {} {} {} {} of plan {}, so whether the cell was left out of its library is not known",
                    store_path.display(),
                    job.kit,
                    job.tag,
                    job.cell,
                    arc,
                    plan.file.name
                )
            })?;
            reasons.extend(reason);
        }
        if !reasons.is_empty() {
            let row = pending.iter().find(|row| names(&row.key, &job.kit, &job.tag, &job.cell, &arcs)).cloned();
            found.push(LeftOut { kit: job.kit.clone(), tag: job.tag.clone(), cell: job.cell.clone(), reasons, pending: row });
        }
    }
    Ok(found)
}

/// Prints each left-out cell with its reasons and returns a failure for each that no
/// row of the pending file names.
pub fn judge(left_out: &[LeftOut], pending: &str) -> Vec<String> {
    let mut failures = Vec::new();
    for cell in left_out {
        for line in cell.describe() {
            println!("{line}");
        }
        match &cell.pending {
            Some(row) => println!("  skipped, pending as {} ({})", row.key, row.reason),
            None => failures.push(format!(
                "{} {} {} is left out of its library, and no row of {pending} names it as {} ({})",
                cell.kit,
                cell.tag,
                cell.cell,
                cell.key(),
                cell.reasons.join("; ")
            )),
        }
    }
    failures
}

#[cfg(test)]
pub(crate) mod tests {
    use super::*;

    #[test]
    fn keys_that_name_a_cell() {
        let named = |key: &str| names(key, "sky130hd", "tt", "buf_1", &["A:X:-".to_string()]);
        assert!(named("pirb:left_out:sky130hd/tt/buf_1"));
        assert!(named("pirb:left_out:sky130hd/tt/buf_1/A:X:-"));
        assert!(!named("pirb:left_out:sky130hd/tt/buf_1/no_such_arc"));
        assert!(!named("pirb:left_out:sky130hd/tt/buf_1/A:X:-/"));
        assert!(!named("pirb:left_out:sky130hd/tt/buf_1/"));
        assert!(!named("pirb:left_out:sky130hd/tt/buf_12"));
        assert!(!named("pirb:left_out:sky130hd/tt/buf_1x/A:X:-"));
        assert!(!named("pirb:left_out:sky130hd/tt/buf_"));
        assert!(!named("pirb:left_out:sky130hd/tt-gear/buf_1"));
        assert!(!named("pirb:left_out:sky130hdll/tt/buf_1"));
        assert!(!named("pirb:left_out:*"));
        assert!(!named("pirb:left_out:sky130hd/tt/*"));
        assert!(!named("pirb:left_out:sky130hd/tt/buf_1/*"));
        assert!(!named("pirb:miss:sky130hd/tt/buf_1"));
        assert!(!named("hd:left_out:sky130hd/tt/buf_1"));
    }

    fn scratch(name: &str) -> std::path::PathBuf {
        let folder = std::env::temp_dir().join(format!("pirb-left-out-{name}-{}", std::process::id()));
        let _ = std::fs::remove_dir_all(&folder);
        std::fs::create_dir_all(&folder).unwrap();
        folder
    }

    #[test]
    fn pending_rows_are_read_past_comments() {
        let folder = scratch("rows");
        let path = folder.join("pending");
        std::fs::write(&path, "# heading\n\n  pirb:left_out:*   an arc left out\npirb:left_out:sky130hd/tt/buf_1\tdelay misses by 1.12\n   # indented\n").unwrap();
        let rows = read_pending(&path).unwrap();
        assert_eq!(
            rows,
            [
                PendingRow { key: "pirb:left_out:*".into(), reason: "an arc left out".into() },
                PendingRow { key: "pirb:left_out:sky130hd/tt/buf_1".into(), reason: "delay misses by 1.12".into() },
            ]
        );

        // a key without its reason, and a missing file, fail
        std::fs::write(&path, "pirb:left_out:sky130hd/tt/buf_1 reason\npirb:left_out:sky130hd/tt/inv_8\n").unwrap();
        let error = read_pending(&path).unwrap_err().to_string();
        assert!(error.contains("line 2 of the pending file") && error.contains("pirb:left_out:sky130hd/tt/inv_8 without a reason"), "{error}");
        let error = format!("{:#}", read_pending(&folder.join("none")).unwrap_err());
        assert!(error.contains("cannot read the pending file") && error.contains("none"), "{error}");
        std::fs::remove_dir_all(&folder).unwrap();
    }

    fn plan_with(folder: &Path, pending: &Path) -> Plan {
        let text = std::fs::read_to_string("tests/cases/report/plan.toml").unwrap();
        let path = folder.join("plan.toml");
        std::fs::write(&path, format!("pending = \"{}\"\n{text}", pending.display())).unwrap();
        Plan::load(&path).unwrap()
    }

    pub(crate) fn job(cell: &str) -> crate::kits::sweep::Job {
        crate::kits::sweep::Job {
            kit: "sky130hd".into(),
            corner: "tt".into(),
            options: "default".into(),
            models: "default".into(),
            cell: cell.into(),
            tag: "tt".into(),
            library: true,
        }
    }

    #[test]
    fn stored_reasons_leave_a_cell_out() {
        let folder = scratch("find");
        let pending = folder.join("pending");
        std::fs::write(&pending, "pirb:left_out:* any\npirb:left_out:sky130hd/tt/nand2_1/A:Y:B.1 delay misses\n").unwrap();
        let plan = plan_with(&folder, &pending);
        let store_path = folder.join("pirb.sqlite");
        let store = Store::open(&store_path).unwrap();
        let grid = crate::simulation::store::Grid { slews: vec![1e-11, 1.5e-9], loads: vec![5e-16, 1e-13] };
        store.save_grid(1, &job("inv_8"), "A:Y:-", &grid, None).unwrap();

        // nand2_1's grids are not all there
        let error = find(&plan, &store, &store_path).unwrap_err().to_string();
        assert!(error.contains("has no grid of sky130hd tt nand2_1") && error.contains(&store_path.display().to_string()), "{error}");

        for arc in ["A:Y:B.1", "A:hidden:B.0", "B:Y:A.1", "B:hidden:A.0"] {
            store.save_grid(1, &job("nand2_1"), arc, &grid, None).unwrap();
        }
        assert_eq!(find(&plan, &store, &store_path).unwrap(), []);

        store.save_grid(1, &job("nand2_1"), "B:Y:A.1", &grid, Some("nand2_1 B:Y:A.1: misses by 1.31")).unwrap();
        store.save_grid(1, &job("nand2_1"), "A:Y:B.1", &grid, Some("nand2_1 A:Y:B.1: misses by 1.51")).unwrap();
        store.save_grid(1, &job("inv_8"), "A:Y:-", &grid, Some("inv_8 A:Y:-: misses by 1.12")).unwrap();
        let found = find(&plan, &store, &store_path).unwrap();
        assert_eq!(found.len(), 2);
        assert_eq!((found[0].cell.as_str(), found[0].pending.is_none()), ("inv_8", true));
        assert_eq!(found[1].cell, "nand2_1");
        assert_eq!(found[1].reasons, ["nand2_1 A:Y:B.1: misses by 1.51", "nand2_1 B:Y:A.1: misses by 1.31"]);
        assert_eq!(found[1].pending.as_ref().map(|row| row.key.as_str()), Some("pirb:left_out:sky130hd/tt/nand2_1/A:Y:B.1"));

        // only the cell that no row names fails
        let failures = judge(&found, "PENDING");
        assert_eq!(failures.len(), 1);
        assert!(failures[0].contains("sky130hd tt inv_8 is left out") && failures[0].contains("PENDING") && failures[0].contains("misses by 1.12"), "{failures:?}");

        // a missing pending file fails
        let gone = plan_with(&folder, &folder.join("none"));
        assert!(find(&gone, &store, &store_path).is_err());
        drop(store);
        std::fs::remove_dir_all(&folder).unwrap();
    }

    #[test]
    fn rows_that_name_no_cell_or_arc_of_the_plan_fail() {
        let folder = scratch("stray");
        let pending = folder.join("pending");
        let rows = [
            ("pirb:left_out:*", false),
            ("pirb:left_out:sky130hd/tt/*", false),
            ("pirb:left_out:sky130hd/tt/nand2_1/*", false),
            ("pirb:miss:sky130hd/tt/buf_1", false),
            ("pirb:left_out:sky130hd/tt/nand2_1", false),
            ("pirb:left_out:sky130hd/tt/nand2_1/B:hidden:A.0", false),
            ("pirb:left_out:sky130hd/tt/nand2_1/no_such_arc", true),
            ("pirb:left_out:sky130hd/tt/inv_8/A:Y:B.1", true),
            ("pirb:left_out:sky130hd/tt/inv_8/A:Y:-/", true),
            ("pirb:left_out:sky130hd/tt/buf_1", true),
            ("pirb:left_out:sky130hdll/tt/inv_8", true),
            ("pirb:left_out:sky130hd/tt-gear/inv_8", true),
            ("pirb:left_out:sky130hd/tt", true),
        ];
        let text: String = rows.iter().map(|(key, _)| format!("{key} a reason\n")).collect();
        std::fs::write(&pending, text).unwrap();
        let plan = plan_with(&folder, &pending);
        let stray = stray_rows(&plan).unwrap();
        let wanted: Vec<&str> = rows.iter().filter(|(_, stray)| *stray).map(|(key, _)| *key).collect();
        assert_eq!(stray.len(), wanted.len(), "{stray:#?}");
        for (line, key) in stray.iter().zip(wanted) {
            assert!(line.starts_with(&format!("the row {key} of the pending file {}", pending.display())), "{line}");
        }
        assert!(stray[0].ends_with("names no arc of sky130hd tt nand2_1, whose arcs are A:hidden:B.0, A:Y:B.1, B:hidden:A.0, B:Y:A.1"), "{}", stray[0]);
        assert!(stray[3].ends_with("names no cell of the libraries of plan report_case, which are named as KIT/TAG/CELL"), "{}", stray[3]);

        // a row of an arc the cell lacks does not name it
        let store_path = folder.join("pirb.sqlite");
        let store = Store::open(&store_path).unwrap();
        let grid = crate::simulation::store::Grid { slews: vec![1e-11, 1.5e-9], loads: vec![5e-16, 1e-13] };
        store.save_grid(1, &job("inv_8"), "A:Y:-", &grid, None).unwrap();
        for arc in ["A:Y:B.1", "A:hidden:B.0", "B:Y:A.1", "B:hidden:A.0"] {
            store.save_grid(1, &job("nand2_1"), arc, &grid, Some("misses")).unwrap();
        }
        std::fs::write(&pending, "pirb:left_out:sky130hd/tt/nand2_1/no_such_arc a reason\n").unwrap();
        assert_eq!(find(&plan, &store, &store_path).unwrap()[0].pending, None);

        // a missing pending file fails
        assert!(stray_rows(&plan_with(&folder, &folder.join("none"))).is_err());
        drop(store);
        std::fs::remove_dir_all(&folder).unwrap();
    }
}
