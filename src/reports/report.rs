use std::collections::BTreeMap;
use std::fmt::Write as _;
use std::path::{Path, PathBuf};

use anyhow::{bail, Context, Result};
use rusqlite::{params, OptionalExtension};

use crate::simulation::store::Store;
use serde_json::Value;

use crate::checks::figures::{file_digest, read_cell_figures, CellFigure, Csv};
use crate::kits::sweep::Plan;

/// Tables of signoff's reference CSV that its reference median is taken over.
pub const REFERENCE_TABLES: [&str; 4] = ["cell_rise", "cell_fall", "rise_transition", "fall_transition"];
/// signoff divides by the larger of the kit's magnitude and 1e-15 s.
pub const REFERENCE_FLOOR_PS: f64 = 1e-3;

fn median(mut values: Vec<f64>) -> f64 {
    values.sort_by(f64::total_cmp);
    let middle = values.len() / 2;
    if values.len() % 2 == 1 {
        values[middle]
    } else {
        (values[middle - 1] + values[middle]) / 2.0
    }
}

/// Median and count per cell of |own_ps - kit_ps| / max(|kit_ps|, 1 fs) in percent, over
/// the delay and slew rows of signoff's reference CSV.
pub fn reference_medians(path: &Path) -> Result<BTreeMap<String, (usize, f64)>> {
    let csv = Csv::read(path)?;
    let (cell, table, own, kit) = (csv.column("cell")?, csv.column("table")?, csv.column("own_ps")?, csv.column("kit_ps")?);
    let mut errors: BTreeMap<String, Vec<f64>> = BTreeMap::new();
    for (number, row) in &csv.rows {
        let own_ps = csv.number(*number, &row[own], "own_ps")?;
        let kit_ps = csv.number(*number, &row[kit], "kit_ps")?;
        if REFERENCE_TABLES.contains(&row[table].as_str()) {
            errors.entry(row[cell].clone()).or_default().push((own_ps - kit_ps).abs() / kit_ps.abs().max(REFERENCE_FLOOR_PS) * 100.0);
        }
    }
    Ok(errors.into_iter().map(|(cell, values)| (cell, (values.len(), median(values)))).collect())
}

/// One item of a signoff check.
#[derive(Clone, Debug, PartialEq)]
pub struct Item {
    pub check: String,
    pub name: String,
    pub status: String,
    pub pending: bool,
}

/// What `pirb report` takes from signoff's report.json.
#[derive(Clone, Debug)]
pub struct Signoff {
    pub folder: PathBuf,
    pub name: String,
    pub verdict: String,
    pub checks: BTreeMap<String, String>,
    pub items: Vec<Item>,
    pub figures: BTreeMap<String, f64>,
    pub inputs: BTreeMap<String, String>,
}

fn text_of<'a>(value: &'a Value, key: &str, place: &dyn Fn() -> String) -> Result<&'a str> {
    value.get(key).and_then(Value::as_str).with_context(|| format!("{} has no text {key}", place()))
}

pub fn read_signoff(folder: &Path) -> Result<Signoff> {
    let path = folder.join("report.json");
    let text = std::fs::read_to_string(&path).with_context(|| format!("cannot read {}", path.display()))?;
    let json: Value = serde_json::from_str(&text).with_context(|| format!("{} is not JSON", path.display()))?;
    let whole = || path.display().to_string();
    let name = text_of(&json, "name", &whole)?.to_string();
    let verdict = text_of(&json, "verdict", &whole)?.to_string();
    if !["PASS", "OPEN", "PARTIAL", "FAIL", "ERROR"].contains(&verdict.as_str()) {
        bail!("{}: the verdict {verdict:?} is not one that signoff gives", path.display());
    }

    let mut checks = BTreeMap::new();
    let mut items = Vec::new();
    let listed = json.get("checks").and_then(Value::as_object).with_context(|| format!("{} has no checks", path.display()))?;
    if listed.is_empty() {
        bail!("{} lists no check", path.display());
    }
    for (check, result) in listed {
        let place = || format!("check {check} of {}", path.display());
        checks.insert(check.clone(), text_of(result, "status", &place)?.to_string());
        let entries = result.get("items").and_then(Value::as_array).with_context(|| format!("{} has no items", place()))?;
        for entry in entries {
            items.push(Item {
                check: check.clone(),
                name: text_of(entry, "name", &place)?.to_string(),
                status: text_of(entry, "status", &place)?.to_string(),
                pending: entry.get("pending").is_some(),
            });
        }
    }

    let mut figures = BTreeMap::new();
    for (name, value) in json.get("figures").and_then(Value::as_object).with_context(|| format!("{} has no figures", path.display()))? {
        let value = value.as_f64().filter(|value| value.is_finite()).with_context(|| format!("{}: figure {name} is not a number", path.display()))?;
        figures.insert(name.clone(), value);
    }
    let mut inputs = BTreeMap::new();
    for (name, value) in json.get("inputs").and_then(Value::as_object).with_context(|| format!("{} has no inputs", path.display()))? {
        inputs.insert(name.clone(), value.as_str().with_context(|| format!("{}: input {name} has no digest", path.display()))?.to_string());
    }
    Ok(Signoff { folder: folder.to_path_buf(), name, verdict, checks, items, figures, inputs })
}

/// The worst state of a set of items: fail (an error counts as one), open (pending), or pass.
fn worst_state(items: &[&Item]) -> &'static str {
    if items.iter().any(|item| item.status != "pass" && !item.pending) {
        "fail"
    } else if items.iter().any(|item| item.status != "pass") {
        "open"
    } else {
        "pass"
    }
}

impl Signoff {
    /// The cell's verdict over the items that name it, as `CELL/...`, with the checks that
    /// judged it. A check that could not run gives the item `run`, and it counts against
    /// every cell, since it judged none. A cell that no item names fails.
    pub fn cell_verdict(&self, cell: &str) -> Result<(&'static str, Vec<String>)> {
        let prefix = format!("{cell}/");
        if !self.items.iter().any(|item| item.name.starts_with(&prefix)) {
            bail!("no item of {} names {cell}", self.folder.join("report.json").display());
        }
        let own: Vec<&Item> = self.items.iter().filter(|item| item.name.starts_with(&prefix) || item.name == "run").collect();
        let mut checks: Vec<String> = own.iter().map(|item| item.check.clone()).collect();
        checks.sort();
        checks.dedup();
        Ok((worst_state(&own), checks))
    }

    /// Items of the library as a whole (no cell of the list in their name) that did not pass.
    pub fn library_misses(&self, cells: &[String]) -> Vec<&Item> {
        self.items
            .iter()
            .filter(|item| item.status != "pass" && !cells.iter().any(|cell| item.name.starts_with(&format!("{cell}/"))))
            .collect()
    }
}

/// The run of a plan that the report reads: the latest in the store.
#[derive(Clone, Debug, PartialEq)]
pub struct RunInfo {
    pub id: i64,
    pub plan: String,
    pub started: String,
    pub simulator: String,
}

/// Cases of one cell in a run: those that passed, those that failed, and the seconds
/// that the workers spent on them.
#[derive(Clone, Debug, PartialEq)]
pub struct Cost {
    pub cases: usize,
    pub failed: usize,
    pub seconds: f64,
}

/// A UTC date and time from the seconds since 1970, by the civil calendar.
pub fn utc(seconds: i64) -> String {
    let (days, rest) = (seconds.div_euclid(86_400), seconds.rem_euclid(86_400));
    let shifted = days + 719_468;
    let era = shifted.div_euclid(146_097);
    let day_of_era = shifted - era * 146_097;
    let year_of_era = (day_of_era - day_of_era / 1460 + day_of_era / 36_524 - day_of_era / 146_096) / 365;
    let day_of_year = day_of_era - (365 * year_of_era + year_of_era / 4 - year_of_era / 100);
    let month_index = (5 * day_of_year + 2) / 153;
    let day = day_of_year - (153 * month_index + 2) / 5 + 1;
    let month = if month_index < 10 { month_index + 3 } else { month_index - 9 };
    let year = year_of_era + era * 400 + i64::from(month <= 2);
    format!("{year:04}-{month:02}-{day:02} {:02}:{:02} UTC", rest / 3600, rest % 3600 / 60)
}

/// The latest run of a plan, by the plan's name, which the store keeps with each run.
pub fn latest_run(store: &Store, plan_name: &str) -> Result<RunInfo> {
    let found: Option<(i64, String, String, String)> = store.read(|connection| {
        Ok(connection
            .query_row(
                "select id, plan, started, simulator from runs where tag = ?1 order by id desc limit 1",
                params![plan_name],
                |row| Ok((row.get(0)?, row.get(1)?, row.get(2)?, row.get(3)?)),
            )
            .optional()?)
    })?;
    let (id, plan, started, simulator) = found.with_context(|| format!("the store {} has no run of plan {plan_name}", store.path().display()))?;

    // started is kept as the duration since 1970, for example 1720000000.5s
    let seconds: f64 = started
        .strip_suffix('s')
        .and_then(|number| number.parse().ok())
        .with_context(|| format!("run {id} of the store {} has a start time {started:?} that is not read", store.path().display()))?;
    Ok(RunInfo { id, plan, started: utc(seconds.floor() as i64), simulator })
}

/// The latest run of a plan that simulated a case of a cell. A release that adds a cell
/// to a store takes the other cells from the store, so each cell's cost is that of the
/// run that last simulated it.
pub fn cell_run(store: &Store, plan_name: &str, kit: &str, tag: &str, cell: &str) -> Result<i64> {
    let found: Option<i64> = store.read(|connection| {
        Ok(connection.query_row(
            "select max(cases.run) from cases join runs on runs.id = cases.run where runs.tag = ?1 and cases.kit = ?2 and cases.tag = ?3 and cases.cell = ?4",
            params![plan_name, kit, tag, cell],
            |row| row.get(0),
        )?)
    })?;
    found.with_context(|| format!("no run of plan {plan_name} in the store {} simulated a case of {kit} {tag} {cell}", store.path().display()))
}

pub fn cost(store: &Store, run: i64, kit: &str, tag: &str, cell: &str) -> Result<Cost> {
    let rows: Vec<(String, i64, Option<f64>, i64)> = store.read(|connection| {
        let mut statement = connection
            .prepare("select status, count(*), sum(seconds), count(seconds) from cases where run = ?1 and kit = ?2 and tag = ?3 and cell = ?4 group by status")?;
        let rows = statement.query_map(params![run, kit, tag, cell], |row| Ok((row.get(0)?, row.get(1)?, row.get(2)?, row.get(3)?)))?;
        Ok(rows.collect::<rusqlite::Result<_>>()?)
    })?;
    let store = store.path().display();
    if rows.is_empty() {
        bail!("run {run} of the store {store} has no case of {kit} {tag} {cell}");
    }
    let mut cost = Cost { cases: 0, failed: 0, seconds: 0.0 };
    for (status, count, seconds, timed) in rows {
        if timed != count {
            bail!("{} of the {status} cases of {kit} {tag} {cell} in run {run} of the store {store} were not timed", count - timed);
        }
        match status.as_str() {
            "ok" => cost.cases = count as usize,
            "failed" => cost.failed = count as usize,
            _ => bail!("run {run} of the store {store} has cases of {kit} {tag} {cell} with the status {status:?}"),
        }
        cost.seconds += seconds.unwrap_or_default();
    }
    Ok(cost)
}

/// Seconds of model loads of the run's sessions, over every job.
pub fn load_seconds(store: &Store, run: i64) -> Result<(usize, f64)> {
    let (count, seconds): (i64, Option<f64>) = store.read(|connection| {
        Ok(connection.query_row("select count(*), sum(seconds) from sessions where run = ?1", params![run], |row| Ok((row.get(0)?, row.get(1)?)))?)
    })?;
    Ok((count as usize, seconds.unwrap_or_default()))
}

/// One row of the report: a cell of a kit at a tag.
#[derive(Clone, Debug, PartialEq)]
pub struct Row {
    pub kit: String,
    pub tag: String,
    pub cell: String,
    pub run: i64,
    pub cost: Cost,
    pub unseen_share: f64,
    pub verdict: String,
    pub reference_pct: f64,
    pub reference_entries: usize,
    pub energy_pct: f64,
}

/// A library of the plan: its configuration, verdict and what failed outside its cells.
#[derive(Clone, Debug, PartialEq)]
pub struct LibraryRow {
    pub kit: String,
    pub tag: String,
    pub path: PathBuf,
    pub signoff: String,
    pub verdict: String,
    pub figures: Vec<(String, f64)>,
    pub misses: Vec<String>,
}

pub struct Release {
    pub command: String,
    pub plan: String,
    pub plan_name: String,
    pub store: PathBuf,
    pub run: RunInfo,
    pub loads: (usize, f64),
    pub rows: Vec<Row>,
    pub libraries: Vec<LibraryRow>,
    pub left_out: Vec<crate::checks::left_out::LeftOut>,
    pub pending: String,
}

/// Gathers every figure of the report, and fails on the first input that is missing,
/// garbled or lacks a cell of the plan. The grids and libraries must be those of the
/// plan and the store, as for the checks. A cell left out of its library has no row, and
/// it fails the report unless the plan's pending file names it.
pub fn gather(plan_path: &Path, plan: &Plan, store_path: &Path, signoff_folders: &[PathBuf], command: &str) -> Result<Release> {
    let store = &Store::open_read_only(store_path)?;
    let run = latest_run(store, &plan.file.name)?;
    let signoffs = signoff_folders.iter().map(|folder| read_signoff(folder)).collect::<Result<Vec<_>>>()?;
    let reports = crate::flow::reports_folder(plan);
    let setups = crate::flow::setups(plan, &crate::simulation::ngspice::library_identity()?)?;
    crate::flow::check_grid_runs(plan, plan_path, store, store_path, &setups)?;
    let left_out = crate::checks::left_out::find(plan, store, store_path)?;
    let mut refused = crate::checks::left_out::judge(&left_out, &plan.file.pending);
    refused.extend(crate::checks::left_out::stray_rows(plan)?);
    refused.extend(crate::flow::library_problems(plan, plan_path, store, store_path, &left_out)?);
    if !refused.is_empty() {
        bail!("{}", refused.join("\n"));
    }

    let mut libraries: BTreeMap<(String, String), Vec<&crate::kits::sweep::Job>> = BTreeMap::new();
    for job in plan.jobs.iter().filter(|job| job.library) {
        libraries.entry((job.kit.clone(), job.tag.clone())).or_default().push(job);
    }
    if libraries.is_empty() {
        bail!("plan {} builds no library to report", plan_path.display());
    }

    let mut rows = Vec::new();
    let mut library_rows = Vec::new();
    for ((kit, tag), all_jobs) in &libraries {
        let kit_file = crate::kits::kit::Kit::load(&Path::new(&plan.file.kits).join(format!("{kit}.toml")))?;
        let planned: Vec<String> = all_jobs.iter().map(|job| kit_file.cell_name(&job.cell)).collect();
        let jobs: Vec<&crate::kits::sweep::Job> =
            all_jobs.iter().copied().filter(|job| !left_out.iter().any(|cell| cell.is(kit, tag, &job.cell))).collect();
        if jobs.is_empty() {
            continue;
        }
        let library = crate::flow::library_path(plan, kit, tag);
        let digest = file_digest(&library)?;
        let names: Vec<String> = jobs.iter().map(|job| kit_file.cell_name(&job.cell)).collect();

        // the signoff run that judged this very library
        let key = library.display().to_string();
        let judged: Vec<&Signoff> = signoffs.iter().filter(|signoff| signoff.inputs.contains_key(&key)).collect();
        let signoff = match judged.as_slice() {
            [one] => *one,
            [] => bail!("none of the signoff reports given judged {key}"),
            _ => bail!("{} of the signoff reports given judged {key}", judged.len()),
        };
        if signoff.inputs[&key] != digest {
            bail!("{} judged another {key} than the one there now", signoff.folder.join("report.json").display());
        }

        let unseen_path = crate::checks::unseen::worst_path(&reports, kit, tag);
        let unseen = read_cell_figures(&unseen_path, "worst_share")?;
        let shipped_path = crate::checks::reference::report_paths(&reports, &format!("{kit}_{tag}"))[2].clone();
        let shipped = read_cell_figures(&shipped_path, "sum_median_pct")?;
        let corner = &jobs[0].corner;
        let reference_path = signoff.folder.join("models").join(format!("reference.{corner}.csv"));
        let reference = reference_medians(&reference_path)?;

        for (job, name) in jobs.iter().zip(&names) {
            let figure = |figures: &BTreeMap<String, CellFigure>, path: &Path| -> Result<f64> {
                let found = figures.get(name).with_context(|| format!("{} has no row for {name}", path.display()))?;
                if found.library_sha256 != digest {
                    bail!("the row for {name} in {} was written for another {key} than the one there now", path.display());
                }
                Ok(found.value)
            };
            let (reference_entries, reference_pct) =
                *reference.get(name).with_context(|| format!("{} has no delay or slew row for {name}", reference_path.display()))?;
            let (verdict, checks) = signoff.cell_verdict(name)?;
            let simulated = cell_run(store, &plan.file.name, kit, tag, &job.cell)?;
            rows.push(Row {
                kit: kit.clone(),
                tag: tag.clone(),
                cell: job.cell.clone(),
                run: simulated,
                cost: cost(store, simulated, kit, tag, &job.cell)?,
                unseen_share: figure(&unseen, &unseen_path)?,
                verdict: format!("{verdict} ({})", checks.join(", ")),
                reference_pct,
                reference_entries,
                energy_pct: figure(&shipped, &shipped_path)?,
            });
        }

        let figures = signoff
            .figures
            .iter()
            .filter(|(figure, _)| figure.starts_with(&format!("kit_median_error_{corner}_")))
            .map(|(figure, value)| (figure.clone(), *value))
            .collect();
        let misses = signoff
            .library_misses(&planned)
            .iter()
            .map(|item| format!("{} {} ({}{})", item.check, item.name, item.status, if item.pending { ", pending" } else { "" }))
            .collect();
        library_rows.push(LibraryRow {
            kit: kit.clone(),
            tag: tag.clone(),
            path: library,
            signoff: signoff.name.clone(),
            verdict: signoff.verdict.clone(),
            figures,
            misses,
        });
    }
    let mut loads = (0, 0.0);
    let runs: std::collections::BTreeSet<i64> = rows.iter().map(|row| row.run).collect();
    for simulated in runs {
        let (count, seconds) = load_seconds(store, simulated)?;
        loads = (loads.0 + count, loads.1 + seconds);
    }
    Ok(Release {
        command: command.to_string(),
        plan: plan_path.display().to_string(),
        plan_name: plan.file.name.clone(),
        store: store_path.to_path_buf(),
        loads,
        run,
        rows,
        libraries: library_rows,
        left_out,
        pending: plan.file.pending.clone(),
    })
}

pub fn render(release: &Release) -> String {
    let mut text = crate::reports::rst::heading(&format!("Release run of plan {}", release.plan_name), '=');
    let _ = writeln!(
        text,
        "This page is generated by ``{}`` (pirb {}). It reads run {} of plan ``{}`` in the store ``{}``, started {} with libngspice ``{}``, each cell's cases from the run of the plan that last simulated them, the files that Pirb's checks wrote for the libraries, and signoff's reports of them. It is written again by that command and is not edited by hand.\n",
        release.command,
        env!("CARGO_PKG_VERSION"),
        release.run.id,
        release.run.plan,
        release.store.display(),
        release.run.started,
        release.run.simulator,
    );

    text.push_str(&crate::reports::rst::heading("Cells", '-'));
    let head = ["kit", "cell", "run", "cases", "failed", "CPU (min)", "worst unseen share", "signoff", "reference median", "energy median"];
    let rows: Vec<Vec<String>> = release
        .rows
        .iter()
        .map(|row| {
            vec![
                row.kit.clone(),
                row.cell.clone(),
                row.run.to_string(),
                row.cost.cases.to_string(),
                row.cost.failed.to_string(),
                format!("{:.1}", row.cost.seconds / 60.0),
                format!("{:.2}", row.unseen_share),
                row.verdict.clone(),
                format!("{:.1}% ({})", row.reference_pct, row.reference_entries),
                format!("{:.1}%", row.energy_pct),
            ]
        })
        .collect();
    text.push_str(&crate::reports::rst::table(&head, &rows));
    let cases: usize = release.rows.iter().map(|row| row.cost.cases + row.cost.failed).sum();
    let seconds: f64 = release.rows.iter().map(|row| row.cost.seconds).sum();
    let _ = writeln!(
        text,
        "\nCases are those that passed in the run of the row, the latest run of the plan that simulated a case of the cell, and failed are those that did not. CPU is the time that the workers spent on all of them, {cases} cases and {:.1} CPU hours in all. The {} model loads of those runs took another {:.1} CPU minutes, which are not in the table. A case that a run took from the store is not counted, so the figures are those of a run from scratch only where the run of the row started on a store that held no result of the cell.\n",
        seconds / 3600.0,
        release.loads.0,
        release.loads.1 / 60.0,
    );
    let _ = writeln!(
        text,
        "The worst unseen share is the cell's worst off-grid energy error as a share of the unseen-point bound (the larger of 5% of the batch figure and 1 fJ), as ``pirb check unseen`` wrote it, so a share above 1 is a miss. The signoff column is the worst state of the items of signoff's report that name the cell, followed by the checks they belong to. The reference median is the median over the cell's rows of signoff's ``models/reference.CORNER.csv`` whose table is cell_rise, cell_fall, rise_transition or fall_transition, of \\|own_ps − kit_ps\\| divided by \\|kit_ps\\|, with the number of rows in parentheses. It is the per-cell part of signoff's reference figure, whose bound of 10% (25% for a plain netlist) applies to the median over the library. The energy median is the median \\|error\\| of rise plus fall energy against the kit's tables over the cell's points, as ``pirb check shipped`` wrote it, whose bound of 35% applies to the median over the library.\n"
    );

    if !release.left_out.is_empty() {
        let _ = writeln!(text, "Cells left out of their library have no row. Each stands in ``{}`` under the key given:\n", release.pending);
        for cell in &release.left_out {
            let key = cell.pending.as_ref().map(|row| row.key.as_str()).unwrap_or("none");
            let _ = writeln!(text, "- {} {} {} (``{key}``): {}", cell.kit, cell.tag, cell.cell, cell.reasons.join("; "));
        }
        text.push('\n');
    }

    text.push_str(&crate::reports::rst::heading("Libraries", '-'));
    let head = ["kit", "tag", "library", "signoff", "verdict", "reference figures"];
    let rows: Vec<Vec<String>> = release
        .libraries
        .iter()
        .map(|library| {
            let figures: Vec<String> = library.figures.iter().map(|(name, value)| format!("{name} {value:.2}")).collect();
            vec![
                library.kit.clone(),
                library.tag.clone(),
                format!("``{}``", library.path.display()),
                library.signoff.clone(),
                library.verdict.clone(),
                if figures.is_empty() { "none".to_string() } else { figures.join(", ") },
            ]
        })
        .collect();
    text.push_str(&crate::reports::rst::table(&head, &rows));
    text.push('\n');
    let misses: Vec<String> = release
        .libraries
        .iter()
        .flat_map(|library| library.misses.iter().map(move |miss| format!("- {} {}: {miss}", library.kit, library.tag)))
        .collect();
    if misses.is_empty() {
        text.push_str("Every item of signoff's reports that names no cell passed.\n");
    } else {
        text.push_str("Items of signoff's reports that name no cell and did not pass:\n\n");
        for miss in misses {
            let _ = writeln!(text, "{miss}");
        }
    }
    text
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::checks::left_out::tests::job;
    use crate::simulation::store::{CaseRow, Store};

    fn scratch(tag: &str) -> PathBuf {
        let folder = std::env::temp_dir().join(format!("pirb-report-{tag}-{}", std::process::id()));
        let _ = std::fs::remove_dir_all(&folder);
        std::fs::create_dir_all(&folder).unwrap();
        folder
    }

    #[test]
    fn utc_by_hand() {
        assert_eq!(utc(0), "1970-01-01 00:00 UTC");
        // 30 years with 7 leap days are 10957 days, and 31 + 28 more reach the leap day of 2000
        assert_eq!(utc(11_016 * 86_400 + 3_723), "2000-02-29 01:02 UTC");
        assert_eq!(utc(11_016 * 86_400 - 60), "2000-02-28 23:59 UTC");
        assert_eq!(utc(11_017 * 86_400), "2000-03-01 00:00 UTC");
    }

    fn case(key: &str, cell: &str) -> CaseRow {
        CaseRow {
            key: key.into(),
            kit: "sky130hd".into(),
            tag: "tt".into(),
            corner: "tt".into(),
            options: "default".into(),
            models: "default".into(),
            cell: cell.into(),
            arc: "A:Y:-".into(),
            edge: "rise".into(),
            slew: 1e-11,
            load: 5e-16,
        }
    }

    #[test]
    fn the_latest_run_of_the_plan_is_read_whichever_plan_ran_last() {
        let folder = scratch("runs");
        let path = folder.join("pirb.sqlite");
        let store = Store::open(&path).unwrap();
        let first = store.begin_run("release", "plans/release.toml", "default", "none").unwrap();
        let other = store.begin_run("ci", "plans/ci.toml", "default", "none").unwrap();
        let second = store.begin_run("release", "plans/release.toml", "default", "none").unwrap();
        let last = store.begin_run("ci", "plans/ci.toml", "default", "none").unwrap();
        assert!(first < other && other < second && second < last);
        drop(store);
        let store = Store::open_read_only(&path).unwrap();
        assert_eq!(latest_run(&store, "release").unwrap().id, second);
        assert_eq!(latest_run(&store, "ci").unwrap().id, last);
        let error = latest_run(&store, "diff").unwrap_err().to_string();
        assert!(error.contains(&format!("the store {} has no run of plan diff", path.display())), "{error}");
        drop(store);
        std::fs::remove_dir_all(&folder).unwrap();
    }

    #[test]
    fn each_cell_is_counted_in_the_run_that_last_simulated_it() {
        let folder = scratch("cell-run");
        let path = folder.join("pirb.sqlite");
        let mut store = Store::open(&path).unwrap();
        let raw = crate::simulation::measure::Raw { window: 1e-9, ..Default::default() };
        let first = store.begin_run("release", "plans/release.toml", "default", "none").unwrap();
        store.record(&case("a", "inv_8"), first, &Ok(raw.clone()), 1.0).unwrap();
        store.record(&case("b", "nand2_1"), first, &Ok(raw.clone()), 2.0).unwrap();

        // a later release that took inv_8 from the store and simulated nand2_1 again, and
        // a run of another plan that simulated inv_8 last of all
        let second = store.begin_run("release", "plans/release.toml", "default", "none").unwrap();
        store.record(&case("c", "nand2_1"), second, &Ok(raw.clone()), 3.0).unwrap();
        let other = store.begin_run("ci", "plans/ci.toml", "default", "none").unwrap();
        store.record(&case("d", "inv_8"), other, &Ok(raw), 4.0).unwrap();

        assert_eq!(cell_run(&store, "release", "sky130hd", "tt", "inv_8").unwrap(), first);
        assert_eq!(cell_run(&store, "release", "sky130hd", "tt", "nand2_1").unwrap(), second);
        assert_eq!(cell_run(&store, "ci", "sky130hd", "tt", "inv_8").unwrap(), other);
        let error = cell_run(&store, "release", "sky130hd", "tt", "buf_1").unwrap_err().to_string();
        assert!(error.contains("no run of plan release") && error.contains("simulated a case of sky130hd tt buf_1"), "{error}");
        std::fs::remove_dir_all(&folder).unwrap();
    }

    #[test]
    fn cost_counts_the_run_cases_of_one_cell() {
        let folder = scratch("cost");
        let path = folder.join("pirb.sqlite");
        let mut store = Store::open(&path).unwrap();
        let raw = crate::simulation::measure::Raw { window: 1e-9, ..Default::default() };
        let earlier = store.begin_run("release", "plans/release.toml", "default", "none").unwrap();
        let run = store.begin_run("release", "plans/release.toml", "default", "none").unwrap();
        store.record(&case("a", "inv_8"), earlier, &Ok(raw.clone()), 100.0).unwrap();
        store.record(&case("b", "inv_8"), run, &Ok(raw.clone()), 1.5).unwrap();
        store.record(&case("c", "inv_8"), run, &Ok(raw.clone()), 2.5).unwrap();
        store.record(&case("d", "inv_8"), run, &Err("timestep too small".into()), 0.25).unwrap();
        store.record(&case("e", "nand2_1"), run, &Ok(raw), 7.0).unwrap();
        drop(store);
        let store = Store::open_read_only(&path).unwrap();
        assert_eq!(cost(&store, run, "sky130hd", "tt", "inv_8").unwrap(), Cost { cases: 2, failed: 1, seconds: 4.25 });
        assert_eq!(cost(&store, run, "sky130hd", "tt", "nand2_1").unwrap(), Cost { cases: 1, failed: 0, seconds: 7.0 });

        // a cell with no case in the run, and a case without its time, fail
        let error = cost(&store, run, "sky130hd", "tt", "buf_1").unwrap_err().to_string();
        assert!(error.contains(&format!("run {run} of the store {} has no case of sky130hd tt buf_1", path.display())), "{error}");
        drop(store);
        let connection = rusqlite::Connection::open(&path).unwrap();
        connection.execute("update cases set seconds = null where key = 'c'", []).unwrap();
        drop(connection);
        let store = Store::open_read_only(&path).unwrap();
        let error = cost(&store, run, "sky130hd", "tt", "inv_8").unwrap_err().to_string();
        assert!(error.contains("1 of the ok cases of sky130hd tt inv_8") && error.contains(&format!("of the store {} were not timed", path.display())), "{error}");
        drop(store);
        std::fs::remove_dir_all(&folder).unwrap();
    }

    fn item(name: &str, status: &str, pending: bool) -> Item {
        Item { check: "arcs".into(), name: name.into(), status: status.into(), pending }
    }

    #[test]
    fn the_worst_item_decides_in_either_order() {
        let pass = item("x/tt/a", "pass", false);
        let fail = item("x/tt/b", "fail", false);
        let error = item("x/tt/b", "error", false);
        let open = item("x/tt/c", "fail", true);
        for (items, expected) in [
            (vec![&pass, &fail], "fail"),
            (vec![&fail, &pass], "fail"),
            (vec![&pass, &error], "fail"),
            (vec![&open, &fail], "fail"),
            (vec![&fail, &open], "fail"),
            (vec![&pass, &open], "open"),
            (vec![&open, &pass], "open"),
            (vec![&pass], "pass"),
        ] {
            assert_eq!(worst_state(&items), expected, "{items:?}");
        }
    }

    #[test]
    fn a_check_that_could_not_run_fails_every_cell() {
        let signoff = Signoff {
            folder: PathBuf::from("build/signoff/case"),
            name: "case".into(),
            verdict: "FAIL".into(),
            checks: BTreeMap::new(),
            items: vec![
                Item { check: "logic".into(), name: "sky130_fd_sc_hd__inv_8/tt/liberty/Y".into(), status: "pass".into(), pending: false },
                Item { check: "arcs".into(), name: "run".into(), status: "error".into(), pending: false },
                Item { check: "reference".into(), name: "tt/extracted".into(), status: "fail".into(), pending: false },
            ],
            figures: BTreeMap::new(),
            inputs: BTreeMap::new(),
        };
        assert_eq!(signoff.cell_verdict("sky130_fd_sc_hd__inv_8").unwrap(), ("fail", vec!["arcs".to_string(), "logic".to_string()]));
        // inv_8 is a prefix of inv_8x's name, but not of its items
        let error = signoff.cell_verdict("sky130_fd_sc_hd__inv_8x").unwrap_err().to_string();
        assert!(error.contains("no item of build/signoff/case/report.json names sky130_fd_sc_hd__inv_8x"), "{error}");
        let misses: Vec<&str> = signoff.library_misses(&["sky130_fd_sc_hd__inv_8".to_string()]).iter().map(|item| item.name.as_str()).collect();
        assert_eq!(misses, ["run", "tt/extracted"]);
    }

    #[test]
    fn a_report_json_without_its_parts_fails() {
        let folder = scratch("json");
        let whole = std::fs::read_to_string("tests/cases/report/signoff/report.json").unwrap();
        let read = |text: String| {
            std::fs::write(folder.join("report.json"), text).unwrap();
            read_signoff(&folder).map(|signoff| signoff.verdict).map_err(|error| error.to_string())
        };
        assert_eq!(read(whole.clone()).unwrap(), "FAIL");
        assert!(read(whole.replace("\"verdict\": \"FAIL\"", "\"verdict\": \"MAYBE\"")).unwrap_err().contains("the verdict \"MAYBE\""));
        assert!(read(whole.replace("\"inputs\"", "\"given\"")).unwrap_err().contains("has no inputs"));
        assert!(read(whole.replace("\"status\": \"n/a\"", "\"state\": \"n/a\"")).unwrap_err().contains("check spec of"));
        assert!(read(whole.replace(": 12.5\n", ": \"12.5\"\n")).unwrap_err().contains("figure kit_median_error_tt_extracted_pct is not a number"));
        std::fs::remove_dir_all(&folder).unwrap();
    }

    const CASE: &str = "tests/cases/report";
    const CASE_PLAN: &str = "tests/cases/report/plan.toml";


    fn case_store(folder: &Path) -> PathBuf {
        case_store_leaving_out(folder, None)
    }

    /// The case's store, with nand2_1's A:Y:B.1 table left out for the reason given. Its
    /// one run is of the case's plan as it stands.
    fn case_store_leaving_out(folder: &Path, reason: Option<&str>) -> PathBuf {
        let path = folder.join("pirb.sqlite");
        let mut store = Store::open(&path).unwrap();
        let grid = crate::simulation::store::Grid { slews: vec![1e-11, 1.5e-9], loads: vec![5e-16, 1e-13] };
        store.save_grid(1, &job("inv_8"), "A:Y:-", &grid, None).unwrap();
        for arc in ["A:hidden:B.0", "B:Y:A.1", "B:hidden:A.0"] {
            store.save_grid(1, &job("nand2_1"), arc, &grid, None).unwrap();
        }
        store.save_grid(1, &job("nand2_1"), "A:Y:B.1", &grid, reason).unwrap();
        let raw = crate::simulation::measure::Raw { window: 1e-9, ..Default::default() };
        let plan = Plan::load(Path::new(CASE_PLAN)).unwrap();
        let digest = crate::flow::plan_digest(&plan).unwrap();
        let run = store.begin_plan_run("report_case", CASE_PLAN, "default", "libngspice.so.0:case", &digest).unwrap();
        store.record_limits(run, &plan.file.limits).unwrap();
        store.record(&case("a", "inv_8"), run, &Ok(raw.clone()), 30.0).unwrap();
        store.record(&case("b", "inv_8"), run, &Ok(raw.clone()), 60.0).unwrap();
        store.record(&case("c", "nand2_1"), run, &Ok(raw), 90.0).unwrap();
        store.record(&case("d", "nand2_1"), run, &Err("timestep too small".into()), 30.0).unwrap();
        store.record_load(run, "sky130hd tt inv_8", 10.0).unwrap();
        store.record_load(run, "sky130hd tt nand2_1", 14.0).unwrap();
        path
    }

    /// A copy of the case in `folder`, whose plan writes there and whose library, changed
    /// by `edit`, names run 1 of the store. The digests that signoff and the checks
    /// recorded of the committed library are those of the copy's.
    fn case_copy(folder: &Path, store: &Path, edit: impl Fn(String) -> String) -> PathBuf {
        let copy = folder.join("case");
        copy_folder(Path::new(CASE), &copy);
        let plan_text = std::fs::read_to_string(CASE_PLAN).unwrap().replace(&format!("output = \"{CASE}\""), &format!("output = \"{}\"", copy.display()));
        std::fs::write(copy.join("plan.toml"), plan_text).unwrap();

        let library = copy.join("lib/sky130hd/tt.lib");
        let identity = crate::tables::liberty::Identity {
            plan: "report_case".into(),
            digest: crate::flow::plan_digest(&Plan::load(Path::new(CASE_PLAN)).unwrap()).unwrap(),
            store: Store::open_read_only(store).unwrap().id().unwrap().unwrap(),
            store_path: store.canonicalize().unwrap(),
            run: 1,
        };
        let text = std::fs::read_to_string(&library).unwrap();
        let (first, rest) = text.split_once('\n').unwrap();
        std::fs::write(&library, edit(format!("{first}\n{}\n{rest}", identity.lines().unwrap().join("\n")))).unwrap();
        let (old, new) = (file_digest(Path::new(&format!("{CASE}/lib/sky130hd/tt.lib"))).unwrap(), file_digest(&library).unwrap());
        for name in ["signoff/report.json", "reports/unseen_sky130hd_tt.csv", "reports/shipped_sky130hd_tt_cells.csv"] {
            let text = std::fs::read_to_string(copy.join(name)).unwrap().replace(&old, &new).replace(&format!("{CASE}/"), &format!("{}/", copy.display()));
            std::fs::write(copy.join(name), text).unwrap();
        }
        copy.join("plan.toml")
    }

    fn copy_folder(from: &Path, to: &Path) {
        std::fs::create_dir_all(to).unwrap();
        for entry in std::fs::read_dir(from).unwrap() {
            let entry = entry.unwrap();
            if entry.file_type().unwrap().is_dir() {
                copy_folder(&entry.path(), &to.join(entry.file_name()));
            } else {
                std::fs::copy(entry.path(), to.join(entry.file_name())).unwrap();
            }
        }
    }

    /// Gathers the report of a copy of the case whose file `target` is replaced by
    /// `source`, or removed without one, so that no test spoils the committed case.
    fn spoiled(tag: &str, target: &str, source: Option<&str>) -> String {
        let folder = scratch(tag);
        let store = case_store(&folder);
        let plan_path = case_copy(&folder, &store, |text| text);
        let copy = plan_path.parent().unwrap();
        let (old, new) = (file_digest(Path::new(&format!("{CASE}/lib/sky130hd/tt.lib"))).unwrap(), file_digest(&copy.join("lib/sky130hd/tt.lib")).unwrap());
        match source {
            Some(source) => std::fs::write(copy.join(target), std::fs::read_to_string(source).unwrap().replace(&old, &new)).unwrap(),
            None => std::fs::remove_file(copy.join(target)).unwrap(),
        }
        let plan = Plan::load(&plan_path).unwrap();
        let result = gather(&plan_path, &plan, &store, &[copy.join("signoff")], "pirb report");
        std::fs::remove_dir_all(&folder).unwrap();
        format!("{:#}", result.err().expect("a spoiled case gave a report"))
    }

    #[test]
    fn the_report_of_the_case_by_hand() {
        let folder = scratch("gather");
        let store = case_store(&folder);
        let plan_path = case_copy(&folder, &store, |text| text);
        let plan = Plan::load(&plan_path).unwrap();
        let command = "pirb report tests/cases/report/plan.toml --signoff tests/cases/report/signoff --report case.rst";
        let release = gather(&plan_path, &plan, &store, &[folder.join("case/signoff")], command).unwrap();
        let expected = [
            Row {
                kit: "sky130hd".into(),
                tag: "tt".into(),
                cell: "inv_8".into(),
                run: release.run.id,
                cost: Cost { cases: 2, failed: 0, seconds: 90.0 },
                unseen_share: 0.41,
                verdict: "pass (arcs, liberty, logic)".into(),
                // errors of 10, 20, 30 and 5 %, without the constraint row's 400 %
                reference_pct: 15.0,
                reference_entries: 4,
                energy_pct: 6.01,
            },
            Row {
                kit: "sky130hd".into(),
                tag: "tt".into(),
                cell: "nand2_1".into(),
                run: release.run.id,
                cost: Cost { cases: 1, failed: 1, seconds: 120.0 },
                unseen_share: 1.25,
                verdict: "open (arcs, liberty, logic)".into(),
                // errors of 10 (against the magnitude of -2.0 ps), 5 and 20 %
                reference_pct: 10.0,
                reference_entries: 3,
                energy_pct: 12.5,
            },
        ];
        assert_eq!(release.rows.len(), expected.len());
        for (row, want) in release.rows.iter().zip(&expected) {
            assert!((row.reference_pct - want.reference_pct).abs() < 1e-9, "{row:?}");
            assert_eq!(Row { reference_pct: want.reference_pct, ..row.clone() }, *want);
        }
        assert_eq!(release.libraries.len(), 1);
        let library = &release.libraries[0];
        assert_eq!((library.signoff.as_str(), library.verdict.as_str()), ("hd-release", "FAIL"));
        assert_eq!(library.figures, [("kit_median_error_tt_extracted_pct".to_string(), 12.5)]);
        assert_eq!(library.misses, ["reference tt/extracted (fail)"]);
        assert_eq!(release.loads, (2, 24.0));

        let page = render(&release);
        assert!(page.starts_with("Release run of plan report_case\n===="), "{page}");
        let first = page.lines().nth(3).unwrap();
        assert!(first.starts_with(&format!("This page is generated by ``{command}``")), "{first}");
        assert!(first.contains(&format!("run {} of plan ``{CASE_PLAN}`` in the store ``{}``", release.run.id, store.display())), "{first}");
        assert!(page.contains("sky130hd  nand2_1  1    1      1       2.0        1.25                open (arcs, liberty, logic)  10.0% (3)"), "{page}");
        assert!(page.contains("- sky130hd tt: reference tt/extracted (fail)"), "{page}");
        std::fs::remove_dir_all(&folder).unwrap();
    }

    #[test]
    fn a_left_out_cell_stands_in_the_pending_file() {
        let folder = scratch("left-out");
        let reason = "nand2_1 A:Y:B.1: interpolation misses a midpoint by 1.51 times the specification's bound with 7 points per axis";
        let store = case_store_leaving_out(&folder, Some(reason));
        let plan_path = case_copy(&folder, &store, |text| text);
        let plan_text = std::fs::read_to_string(&plan_path).unwrap();
        let signoff = folder.join("case/signoff");
        let gather_with = |pending: &str| {
            std::fs::write(folder.join("pending"), pending).unwrap();
            std::fs::write(&plan_path, format!("pending = \"{}\"\n{plan_text}", folder.join("pending").display())).unwrap();
            let plan = Plan::load(&plan_path).unwrap();
            gather(&plan_path, &plan, &store, &[signoff.clone()], "pirb report")
        };

        // named by an arc row, nand2_1 has no row and its signoff items are not the library's misses
        let release = gather_with("# rows
pirb:left_out:* any table
pirb:left_out:sky130hd/tt/nand2_1/A:Y:B.1 delay misses
").unwrap();
        let cells: Vec<&str> = release.rows.iter().map(|row| row.cell.as_str()).collect();
        assert_eq!(cells, ["inv_8"]);
        assert_eq!(release.libraries[0].misses, ["reference tt/extracted (fail)"]);
        let page = render(&release);
        assert!(page.contains(&format!("- sky130hd tt nand2_1 (``pirb:left_out:sky130hd/tt/nand2_1/A:Y:B.1``): {reason}")), "{page}");

        // a wildcard row, a row of another cell, and no pending file at all fail
        for pending in ["pirb:left_out:* any table\n", "pirb:left_out:sky130hd/tt/nand2_12 another cell\npirb:left_out:sky130hd/tt/inv_8 another cell\n"] {
            let error = format!("{:#}", gather_with(pending).err().expect("an unnamed left-out cell gave a report"));
            assert!(error.contains("sky130hd tt nand2_1 is left out of its library") && error.contains("pirb:left_out:sky130hd/tt/nand2_1 (") && error.contains(reason), "{error}");
        }

        // a row of an arc that nand2_1 does not have names it not, and fails by itself
        let error = format!("{:#}", gather_with("pirb:left_out:sky130hd/tt/nand2_1/no_such_arc delay misses\n").err().unwrap());
        let row = format!("the row pirb:left_out:sky130hd/tt/nand2_1/no_such_arc of the pending file {}", folder.join("pending").display());
        assert!(error.contains(&format!("{row} names no arc of sky130hd tt nand2_1, whose arcs are A:hidden:B.0, A:Y:B.1, B:hidden:A.0, B:Y:A.1")), "{error}");
        assert!(error.contains("sky130hd tt nand2_1 is left out of its library"), "{error}");
        std::fs::write(&plan_path, format!("pending = \"{}\"\n{plan_text}", folder.join("none").display())).unwrap();
        let plan = Plan::load(&plan_path).unwrap();
        let error = format!("{:#}", gather(&plan_path, &plan, &store, &[signoff.clone()], "pirb report").err().unwrap());
        assert!(error.contains("cannot read the pending file"), "{error}");
        std::fs::remove_dir_all(&folder).unwrap();
    }

    #[test]
    fn a_cell_without_a_row_fails_the_report() {
        let error = spoiled("lacks", "reports/shipped_sky130hd_tt_cells.csv", Some("tests/cases/report_shipped_without_nand2_1.csv"));
        assert!(error.contains("shipped_sky130hd_tt_cells.csv has no row for sky130_fd_sc_hd__nand2_1"), "{error}");
    }

    #[test]
    fn garbled_inputs_fail_the_report() {
        let error = spoiled("unseen", "reports/unseen_sky130hd_tt.csv", Some("tests/cases/report_unseen_garbled.csv"));
        assert!(error.contains("line 3 of") && error.contains("worst_share is \"n/a\", not a finite number"), "{error}");
        let error = spoiled("reference", "signoff/models/reference.tt.csv", Some("tests/cases/report_reference_garbled.csv"));
        assert!(error.contains("line 3 of") && error.contains("own_ps is \"-1.8x\""), "{error}");
        let error = spoiled("json", "signoff/report.json", Some("tests/cases/report/plan.toml"));
        assert!(error.contains("report.json is not JSON"), "{error}");
    }

    #[test]
    fn missing_inputs_fail_the_report() {
        for (target, says) in [
            ("reports/unseen_sky130hd_tt.csv", "cannot read"),
            ("reports/shipped_sky130hd_tt_cells.csv", "cannot read"),
            ("signoff/models/reference.tt.csv", "cannot read"),
            ("signoff/report.json", "cannot read"),
            ("lib/sky130hd/tt.lib", "cannot read"),
        ] {
            let error = spoiled("missing", target, None);
            assert!(error.contains(says) && error.contains(target), "{target}: {error}");
        }
    }

    /// The error of the report of a case copy whose library `edit` changes.
    fn edited(folder: &Path, store: &Path, pending: Option<&str>, edit: impl Fn(String) -> String) -> String {
        let plan_path = case_copy(folder, store, edit);
        if let Some(pending) = pending {
            std::fs::write(folder.join("pending"), pending).unwrap();
            let text = std::fs::read_to_string(&plan_path).unwrap();
            std::fs::write(&plan_path, format!("pending = \"{}\"\n{text}", folder.join("pending").display())).unwrap();
        }
        let plan = Plan::load(&plan_path).unwrap();
        format!("{:#}", gather(&plan_path, &plan, store, &[folder.join("case/signoff")], "pirb report").err().expect("an edited case gave a report"))
    }

    #[test]
    fn another_library_fails_the_report() {
        // the library names the plan, store and run, but signoff and the checks judged another
        let folder = scratch("library");
        let store = case_store(&folder);
        let plan_path = case_copy(&folder, &store, |text| text);
        let library = folder.join("case/lib/sky130hd/tt.lib");
        std::fs::write(&library, format!("{}\n", std::fs::read_to_string(&library).unwrap())).unwrap();
        let plan = Plan::load(&plan_path).unwrap();
        let error = format!("{:#}", gather(&plan_path, &plan, &store, &[folder.join("case/signoff")], "pirb report").err().unwrap());
        assert!(error.contains("judged another") && error.contains("lib/sky130hd/tt.lib than the one there now"), "{error}");
        std::fs::remove_dir_all(&folder).unwrap();
    }

    #[test]
    fn a_library_of_another_plan_store_or_run_fails_the_report() {
        let folder = scratch("identity");
        let store = case_store(&folder);
        let resolved = format!("{} ({})", Store::open_read_only(&store).unwrap().id().unwrap().unwrap(), store.canonicalize().unwrap().display());
        let library = folder.join("case/lib/sky130hd/tt.lib");
        let reading = format!("and the plan read is report_case ({}, contents sha256 ", folder.join("case/plan.toml").display());

        // written by an earlier pirb, from another store, from other plan contents, garbled
        let committed = std::fs::read_to_string(format!("{CASE}/lib/sky130hd/tt.lib")).unwrap();
        let error = edited(&folder, &store, None, |_| committed.clone());
        assert!(error.contains(&format!("the library {} names no plan, store or run, as the libraries of an earlier pirb do", library.display())), "{error}");
        assert!(error.contains(&reading) && error.contains(&format!("with the store {resolved}, whose latest run of it is 1")), "{error}");
        let other = "0f".repeat(16);
        let error = edited(&folder, &store, None, |text| text.replace(&format!("/* store: {} */", &resolved[..32]), &format!("/* store: {other} */")));
        assert!(error.contains("was written from run 1 of plan report_case (contents sha256 ") && error.contains(&format!("in the store {other} (")), "{error}");
        assert!(error.contains(&reading) && error.contains(&format!("with the store {resolved}, whose")) && error.ends_with("so they differ in the store"), "{error}");
        let error = edited(&folder, &store, None, |text| text.replace("/* plan contents: sha256 ", "/* plan contents: sha256 0"));
        assert!(error.contains("not a SHA-256 digest"), "{error}");
        let digest = crate::flow::plan_digest(&Plan::load(Path::new(CASE_PLAN)).unwrap()).unwrap();
        let error = edited(&folder, &store, None, |text| text.replace(&digest, &"0".repeat(64)).replace("/* plan: report_case */", "/* plan: ci */"));
        assert!(error.contains("run 1 of plan ci (contents sha256 000000000000)") && error.ends_with("so they differ in the plan and plan contents"), "{error}");
        let error = edited(&folder, &store, None, |text| text.replace("/* run: 1 */", "/* run: one */"));
        assert!(error.contains("gives the run \"one\", not a run number"), "{error}");

        // a later run of the plan in the store
        let later = Store::open(&store).unwrap();
        let run = later.begin_plan_run("report_case", CASE_PLAN, "default", "libngspice.so.0:case", &digest).unwrap();
        let error = edited(&folder, &store, None, |text| text);
        assert!(error.contains(&format!("whose latest run of it is {run}")) && error.ends_with("so they differ in the run"), "{error}");
        drop(later);
        std::fs::remove_dir_all(&folder).unwrap();
    }

    #[test]
    fn a_left_out_cell_in_the_library_fails_the_report() {
        let folder = scratch("held");
        let store = case_store_leaving_out(&folder, Some("nand2_1 A:Y:B.1: misses by 1.51"));
        let pending = "pirb:left_out:sky130hd/tt/nand2_1/A:Y:B.1 delay misses\n";
        let error = edited(&folder, &store, Some(pending), |text| text.replace("library (pirb_sky130hd_tt) {\n", "library (pirb_sky130hd_tt) {\n    cell (sky130_fd_sc_hd__nand2_1) {\n    }\n"));
        let library = folder.join("case/lib/sky130hd/tt.lib");
        let wanted = format!("sky130hd tt nand2_1 is left out of its library by the store {}, but the library {} holds sky130_fd_sc_hd__nand2_1", store.display(), library.display());
        assert!(error.contains(&wanted), "{error}");
        std::fs::remove_dir_all(&folder).unwrap();
    }

    #[test]
    fn grids_of_other_plan_contents_fail_the_report() {
        let folder = scratch("contents");
        let store = case_store(&folder);
        let plan_path = case_copy(&folder, &store, |text| text);
        let text = std::fs::read_to_string(&plan_path).unwrap();
        std::fs::write(&plan_path, text.replace("axis_points = 16", "axis_points = 7")).unwrap();
        let plan = Plan::load(&plan_path).unwrap();
        let error = format!("{:#}", gather(&plan_path, &plan, &store, &[folder.join("case/signoff")], "pirb report").err().unwrap());
        assert!(error.contains(&format!("the store {} does not hold the grids of plan report_case ({}) with 7 points per axis", store.display(), plan_path.display())), "{error}");
        assert!(error.contains("with 16 points per axis from plan contents sha256 "), "{error}");
        std::fs::remove_dir_all(&folder).unwrap();
    }

    #[test]
    fn rows_that_cannot_be_trusted_fail() {
        let folder = scratch("rows");
        let digest = "d7d2653e10de5c59446e1f8359d9a083cfed46311654998d5595841c78cc8a07";
        let read = |name: &str, text: String| {
            let path = folder.join(name);
            std::fs::write(&path, text).unwrap();
            read_cell_figures(&path, "worst_share").map_err(|error| error.to_string())
        };
        let header = "cell,worst_share,library,library_sha256,point\n";
        let good = read("good.csv", format!("{header}x,0.5,lib,{digest},\"a, b\"\n")).unwrap();
        assert_eq!(good["x"], CellFigure { value: 0.5, library_sha256: digest.into() });
        assert!(read("negative.csv", format!("{header}x,-0.5,lib,{digest},p\n")).unwrap_err().contains("below zero"));
        assert!(read("twice.csv", format!("{header}x,0.5,lib,{digest},p\nx,0.6,lib,{digest},p\n")).unwrap_err().contains("given twice"));
        assert!(read("digest.csv", format!("{header}x,0.5,lib,d7d2,p\n")).unwrap_err().contains("not a SHA-256 digest"));
        assert!(read("narrow.csv", format!("{header}x,0.5,lib,{digest}\n")).unwrap_err().contains("has 4 fields where the header has 5"));
        assert!(read("column.csv", format!("cell,share,library,library_sha256\nx,0.5,lib,{digest}\n")).unwrap_err().contains("has no column worst_share"));
        assert!(read("empty.csv", String::new()).unwrap_err().contains("is empty"));
        assert!(read("infinite.csv", format!("{header}x,inf,lib,{digest},p\n")).unwrap_err().contains("not a finite number"));
        std::fs::remove_dir_all(&folder).unwrap();
    }
}
