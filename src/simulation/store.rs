use std::os::fd::AsRawFd;
use std::path::{Path, PathBuf};

use anyhow::{bail, Context, Result};
use rusqlite::{params, Connection, OpenFlags, OptionalExtension, TransactionBehavior};

use crate::simulation::measure::Raw;
use crate::kits::sweep::{Job, Limits};

pub struct Store {
    connection: Connection,
    path: PathBuf,
    // dropped after the connection
    _shared: Option<Lock>,
}

/// A case as the store keeps it.
#[derive(Clone, Debug, PartialEq)]
pub struct CaseRow {
    pub key: String,
    pub kit: String,
    pub tag: String,
    pub corner: String,
    pub options: String,
    pub models: String,
    pub cell: String,
    pub arc: String,
    pub edge: String,
    pub slew: f64,
    pub load: f64,
}

#[derive(Clone, Debug, PartialEq)]
pub struct Grid {
    pub slews: Vec<f64>,
    pub loads: Vec<f64>,
}

/// The store's layout, kept in SQLite's user_version. Version 2 keys grids and cases by
/// the job's whole tag; the stores of earlier versions key them by corner and options.
pub const SCHEMA_VERSION: i64 = 2;

const SCHEMA: &str = "
create table if not exists runs (
    id integer primary key,
    tag text not null,
    plan text not null,
    options text not null,
    simulator text not null,
    started text not null,
    digest text
);
create table if not exists grids (
    kit text not null,
    tag text not null,
    corner text not null,
    options text not null,
    models text not null,
    cell text not null,
    arc text not null,
    slews text not null,
    loads text not null,
    left_out text,
    run integer,
    primary key (kit, tag, cell, arc)
);
create table if not exists cases (
    key text primary key,
    kit text not null,
    tag text not null,
    corner text not null,
    options text not null,
    models text not null,
    cell text not null,
    arc text not null,
    edge text not null,
    slew real not null,
    load real not null,
    status text not null,
    error text,
    run integer,
    seconds real
);
create table if not exists results (
    key text primary key references cases(key),
    raw text not null
);
create table if not exists batches (
    key text primary key,
    deck text not null,
    output text not null
);
create table if not exists sessions (
    run integer not null,
    job text not null,
    seconds real not null
);
create table if not exists run_limits (
    run integer primary key,
    axis_points integer not null,
    load_search_rounds integer,
    refine_rounds integer
);
create table if not exists store (
    id text not null
);
";

/// Columns added to layout 2 after its first stores were made, with their types. They are
/// nullable, so a store without them is brought up to date in place and an earlier pirb
/// still writes it.
const ADDED_COLUMNS: [(&str, &str, &str); 4] =
    [("grids", "run", "integer"), ("run_limits", "load_search_rounds", "integer"), ("run_limits", "refine_rounds", "integer"), ("runs", "digest", "text")];

/// A run as the store records it, with the limits of its plan where they were recorded.
#[derive(Clone, Debug, PartialEq)]
pub struct RunRecord {
    pub id: i64,
    pub plan_name: String,
    pub plan: String,
    pub axis_points: Option<usize>,
    pub load_search_rounds: Option<usize>,
    pub refine_rounds: Option<usize>,
    /// The digest of the plan's contents, which runs of an earlier pirb lack.
    pub digest: Option<String>,
}

/// A flock(2) on the store file itself, so that every name of the file (a hard link, a
/// symbolic link, or a path through a linked folder) meets the same lock. A command that
/// writes the store holds it alone, and a command that only reads holds it shared. The
/// operating system drops it when the process ends, so a crashed run never leaves the
/// store held.
///
/// Closing any file of the store drops every fcntl lock that the process holds on it,
/// SQLite's own among them, so a lock must outlive every connection to its store in the
/// process.
pub struct Lock {
    _file: std::fs::File,
}

/// Holds a store alone for a command that writes it, making the store file (an empty
/// file is a new store to SQLite) and its folder if they are not there.
pub fn lock(store: &Path) -> Result<Lock> {
    if let Some(folder) = store.parent().filter(|folder| !folder.as_os_str().is_empty()) {
        std::fs::create_dir_all(folder).with_context(|| format!("cannot create the store's folder {}", folder.display()))?;
    }
    let file = std::fs::OpenOptions::new()
        .read(true)
        .write(true)
        .create(true)
        .truncate(false)
        .open(store)
        .with_context(|| format!("opening the store {} to lock it", store.display()))?;
    hold(file, store, libc::LOCK_EX)
}

/// Whether a live command holds the store alone. A store that is not there is not held.
pub fn held(store: &Path) -> Result<bool> {
    if !store.exists() {
        return Ok(false);
    }
    match share(store) {
        Ok(_) => Ok(false),
        Err(error) if error.downcast_ref::<Held>().is_some() => Ok(true),
        Err(error) => Err(error),
    }
}

/// Holds a store shared for a command that only reads it.
fn share(store: &Path) -> Result<Lock> {
    let file = std::fs::File::open(store).with_context(|| format!("opening the store {} to read", store.display()))?;
    hold(file, store, libc::LOCK_SH)
}

#[derive(Debug)]
struct Held(PathBuf);

impl std::fmt::Display for Held {
    fn fmt(&self, formatter: &mut std::fmt::Formatter) -> std::fmt::Result {
        write!(formatter, "the store {} is held by another pirb command", self.0.display())
    }
}

fn hold(file: std::fs::File, store: &Path, mode: libc::c_int) -> Result<Lock> {
    if unsafe { libc::flock(file.as_raw_fd(), mode | libc::LOCK_NB) } != 0 {
        let error = std::io::Error::last_os_error();
        if error.raw_os_error() == Some(libc::EWOULDBLOCK) {
            return Err(anyhow::Error::msg(Held(store.to_path_buf())));
        }
        return Err(error).with_context(|| format!("locking the store {}", store.display()));
    }
    Ok(Lock { _file: file })
}

/// Refuses a store file that is not there, for the commands that only read a store.
pub fn check_exists(path: &Path) -> Result<()> {
    if !path.is_file() {
        bail!("there is no store at {}", crate::kits::sweep::in_working_folder(path));
    }
    Ok(())
}

/// The context of every error that a store's own methods return, which tells a store that
/// could not be read from one that was read and lacked what a command wanted.
#[derive(Debug)]
pub struct StoreError(PathBuf);

impl std::fmt::Display for StoreError {
    fn fmt(&self, formatter: &mut std::fmt::Formatter) -> std::fmt::Result {
        write!(formatter, "the store {}", self.0.display())
    }
}

pub fn is_store_error(error: &anyhow::Error) -> bool {
    error.downcast_ref::<StoreError>().is_some()
}

/// Refuses a store of another layout, because its rows would be read wrongly, and
/// returns whether the store has any table.
fn check_layout(connection: &Connection, path: &Path) -> Result<bool> {
    let context = || format!("reading the layout of the store {}", path.display());
    let version: i64 = connection.pragma_query_value(None, "user_version", |row| row.get(0)).with_context(context)?;
    let tables: i64 = connection.query_row("select count(*) from sqlite_master where type = 'table'", [], |row| row.get(0)).with_context(context)?;
    if tables > 0 && version != SCHEMA_VERSION {
        bail!(
            "the store {} has layout {version}, not {SCHEMA_VERSION}: it was made by an earlier pirb that keys grids and cases by corner and options, not by tag, and it must be made again (move it away and run pirb run)",
            path.display()
        );
    }
    Ok(tables > 0)
}

/// The added columns that the store's tables lack.
fn missing_columns(connection: &Connection, path: &Path) -> Result<Vec<(&'static str, &'static str, &'static str)>> {
    let mut missing = Vec::new();
    for (table, column, kind) in ADDED_COLUMNS {
        let present: i64 = connection
            .query_row(&format!("select count(*) from pragma_table_info('{table}') where name = ?1"), params![column], |row| row.get(0))
            .with_context(|| format!("reading the layout of the store {}", path.display()))?;
        if present == 0 {
            missing.push((table, column, kind));
        }
    }
    Ok(missing)
}

/// The path of a store as an SQLite URI, every byte but the unreserved ones escaped.
fn uri(path: &Path) -> Result<String> {
    let absolute = std::path::absolute(path).with_context(|| format!("resolving the store path {}", path.display()))?;
    let mut text = String::from("file://");
    for byte in absolute.as_os_str().as_encoded_bytes() {
        match byte {
            b'A'..=b'Z' | b'a'..=b'z' | b'0'..=b'9' | b'-' | b'.' | b'_' | b'~' | b'/' => text.push(*byte as char),
            _ => text.push_str(&format!("%{byte:02X}")),
        }
    }
    Ok(text)
}

impl Store {
    /// Opens a store, making it and its folder if they are not there.
    pub fn open(path: &Path) -> Result<Store> {
        if let Some(folder) = path.parent() {
            std::fs::create_dir_all(folder).with_context(|| format!("creating the folder {} of the store", folder.display()))?;
        }
        let context = || format!("opening the store {}", path.display());
        let mut connection = Connection::open(path).with_context(context)?;
        connection.pragma_update(None, "journal_mode", "wal").with_context(context)?;

        let transaction = connection.transaction_with_behavior(TransactionBehavior::Immediate).with_context(context)?;
        check_layout(&transaction, path)?;
        transaction.execute_batch(SCHEMA).with_context(context)?;
        for (table, column, kind) in missing_columns(&transaction, path)? {
            transaction.execute_batch(&format!("alter table {table} add column {column} {kind}")).with_context(context)?;
        }
        transaction.execute("insert into store (id) select lower(hex(randomblob(16))) where not exists (select 1 from store)", []).with_context(context)?;
        transaction.pragma_update(None, "user_version", SCHEMA_VERSION).with_context(context)?;
        transaction.commit().with_context(context)?;
        Ok(Store { connection, path: path.to_path_buf(), _shared: None })
    }

    /// Opens a store that must already be there to read, changing nothing on disk, and
    /// holds it shared, so that no run writes it meanwhile. Tables that lack an added
    /// column are read through temporary views that give the column as null, as a
    /// writing open would add it.
    pub fn open_read_only(path: &Path) -> Result<Store> {
        let store = Store::open_read_only_any_layout(path)?;
        if !check_layout(&store.connection, path)? {
            bail!("the store {} is empty", path.display());
        }
        let missing = missing_columns(&store.connection, path)?;
        for table in ADDED_COLUMNS.map(|(table, _, _)| table).into_iter().collect::<std::collections::BTreeSet<_>>() {
            let nulls: Vec<String> = missing.iter().filter(|(owner, _, _)| *owner == table).map(|(_, column, _)| format!("null as {column}")).collect();
            if !nulls.is_empty() {
                store
                    .connection
                    .execute_batch(&format!("create temp view {table} as select *, {} from main.{table}", nulls.join(", ")))
                    .with_context(|| format!("reading the store {} as layout {SCHEMA_VERSION} with its added columns", path.display()))?;
            }
        }
        Ok(store)
    }

    /// Opens a store of any layout to read, as open_read_only does, for the figures that
    /// stores of earlier pirbs still hold.
    ///
    /// A store without a write-ahead log, or with an empty one, has every change in its
    /// own file, and it is opened as immutable. SQLite then reads the file alone, which
    /// it otherwise does only once it can find or make the -shm and -wal files, and a
    /// store in a folder that can't be written has neither after a clean close. The
    /// shared lock keeps every pirb writer out, so the file can't change while it is read.
    pub fn open_read_only_any_layout(path: &Path) -> Result<Store> {
        check_exists(path)?;
        let shared = share(path)?;
        let log = path.with_file_name(format!("{}-wal", path.file_name().context("a store path without a file name")?.to_string_lossy()));
        let logged = std::fs::metadata(&log).map(|found| found.len() > 0).unwrap_or(false);
        let context = || {
            let mut text = format!("opening the store {} to read", path.display());
            if logged {
                text.push_str(&format!(" with the write-ahead log {} that a writer left", log.display()));
            }
            text
        };
        let address = format!("{}?mode=ro{}", uri(path)?, if logged { "" } else { "&immutable=1" });
        let connection = Connection::open_with_flags(&address, OpenFlags::SQLITE_OPEN_READ_ONLY | OpenFlags::SQLITE_OPEN_URI | OpenFlags::SQLITE_OPEN_NO_MUTEX)
            .with_context(context)?;
        connection.query_row("select count(*) from sqlite_master", [], |row| row.get::<_, i64>(0)).with_context(context)?;
        Ok(Store { connection, path: path.to_path_buf(), _shared: Some(shared) })
    }

    pub fn path(&self) -> &Path {
        &self.path
    }

    /// Runs a query of the caller's own on the store, naming the store in its error.
    pub fn read<T>(&self, step: impl FnOnce(&Connection) -> Result<T>) -> Result<T> {
        self.named(step)
    }

    /// Records a run without the digest of a plan's contents, as the bench and the
    /// preceding-edge check do.
    pub fn begin_run(&self, tag: &str, plan: &str, options: &str, simulator: &str) -> Result<i64> {
        self.insert_run(tag, plan, options, simulator, None)
    }

    /// Records a run of a plan with the digest of its contents, which the commands that
    /// read its grids compare with the plan they are given.
    pub fn begin_plan_run(&self, tag: &str, plan: &str, options: &str, simulator: &str, digest: &str) -> Result<i64> {
        self.insert_run(tag, plan, options, simulator, Some(digest))
    }

    fn insert_run(&self, tag: &str, plan: &str, options: &str, simulator: &str, digest: Option<&str>) -> Result<i64> {
        self.named(|connection| {
            let started = format!("{:?}", std::time::SystemTime::now().duration_since(std::time::UNIX_EPOCH)?);
            connection.execute(
                "insert into runs (tag, plan, options, simulator, started, digest) values (?1, ?2, ?3, ?4, ?5, ?6)",
                params![tag, plan, options, simulator, started, digest],
            )?;
            Ok(connection.last_insert_rowid())
        })
    }

    /// The identifier that the store was given when it was made, which a copy of its file
    /// keeps. A store that only an earlier pirb wrote has none.
    pub fn id(&self) -> Result<Option<String>> {
        self.named(|connection| {
            let kept: i64 = connection.query_row("select count(*) from sqlite_master where type = 'table' and name = 'store'", [], |row| row.get(0))?;
            if kept == 0 {
                return Ok(None);
            }
            let mut statement = connection.prepare("select id from store")?;
            let ids: Vec<String> = statement.query_map([], |row| row.get(0))?.collect::<rusqlite::Result<_>>()?;
            match ids.as_slice() {
                [] => Ok(None),
                [id] => Ok(Some(id.clone())),
                _ => bail!("the store holds {} identifiers, where it must hold one", ids.len()),
            }
        })
    }

    /// The newest run of a plan by its name.
    pub fn latest_run(&self, plan: &str) -> Result<Option<i64>> {
        self.named(|connection| {
            Ok(connection.query_row("select max(id) from runs where tag = ?1", params![plan], |row| row.get::<_, Option<i64>>(0))?)
        })
    }

    /// Records one model load of a run's worker sessions.
    pub fn record_load(&self, run: i64, job: &str, seconds: f64) -> Result<()> {
        self.named(|connection| {
            connection.execute("insert into sessions (run, job, seconds) values (?1, ?2, ?3)", params![run, job, seconds])?;
            Ok(())
        })
    }

    pub fn record_axis_points(&self, run: i64, axis_points: usize) -> Result<()> {
        self.named(|connection| {
            connection.execute("insert or replace into run_limits (run, axis_points) values (?1, ?2)", params![run, axis_points as i64])?;
            Ok(())
        })
    }

    /// Records the plan's limits that shape its grids.
    pub fn record_limits(&self, run: i64, limits: &Limits) -> Result<()> {
        self.named(|connection| {
            connection.execute(
                "insert or replace into run_limits (run, axis_points, load_search_rounds, refine_rounds) values (?1, ?2, ?3, ?4)",
                params![run, limits.axis_points as i64, limits.load_search_rounds as i64, limits.refine_rounds as i64],
            )?;
            Ok(())
        })
    }

    pub fn run_record(&self, run: i64) -> Result<Option<RunRecord>> {
        type Row = (String, String, Option<i64>, Option<i64>, Option<i64>, Option<String>);
        let row: Option<Row> = self.named(|connection| {
            Ok(connection
                .query_row(
                    "select runs.tag, runs.plan, run_limits.axis_points, run_limits.load_search_rounds, run_limits.refine_rounds, runs.digest
                     from runs left join run_limits on run_limits.run = runs.id where runs.id = ?1",
                    params![run],
                    |row| Ok((row.get(0)?, row.get(1)?, row.get(2)?, row.get(3)?, row.get(4)?, row.get(5)?)),
                )
                .optional()?)
        })?;
        let count = |value: Option<i64>| value.map(|value| value as usize);
        Ok(row.map(|(plan_name, plan, axis_points, load_search_rounds, refine_rounds, digest)| RunRecord {
            id: run,
            plan_name,
            plan,
            axis_points: count(axis_points),
            load_search_rounds: count(load_search_rounds),
            refine_rounds: count(refine_rounds),
            digest,
        }))
    }

    /// The run recorded with each stored case of the keys, for the cases the store has.
    pub fn case_runs(&self, keys: &[String]) -> Result<Vec<Option<i64>>> {
        self.named(|connection| {
            let mut statement = connection.prepare("select run from cases where key = ?1")?;
            let mut runs = Vec::new();
            for key in keys {
                if let Some(run) = statement.query_row(params![key], |row| row.get::<_, Option<i64>>(0)).optional()? {
                    runs.push(run);
                }
            }
            Ok(runs)
        })
    }

    /// The raw result of a case that passed, if the store has one.
    pub fn result(&self, key: &str) -> Result<Option<Raw>> {
        self.named(|connection| {
            let text: Option<String> = connection
                .query_row(
                    "select results.raw from results join cases using (key) where key = ?1 and cases.status = 'ok'",
                    params![key],
                    |row| row.get(0),
                )
                .optional()?;
            match text {
                Some(text) => Ok(Some(serde_json::from_str(&text).with_context(|| format!("garbled result of case {key}"))?)),
                None => Ok(None),
            }
        })
    }

    pub fn record(&mut self, case: &CaseRow, run: i64, outcome: &std::result::Result<Raw, String>, seconds: f64) -> Result<()> {
        self.named_mut(|connection| {
            let transaction = connection.transaction()?;
            let (status, error) = match outcome {
                Ok(_) => ("ok", None),
                Err(message) => ("failed", Some(message.clone())),
            };
            transaction.execute(
                "insert or replace into cases (key, kit, tag, corner, options, models, cell, arc, edge, slew, load, status, error, run, seconds)
                 values (?1, ?2, ?3, ?4, ?5, ?6, ?7, ?8, ?9, ?10, ?11, ?12, ?13, ?14, ?15)",
                params![
                    case.key,
                    case.kit,
                    case.tag,
                    case.corner,
                    case.options,
                    case.models,
                    case.cell,
                    case.arc,
                    case.edge,
                    case.slew,
                    case.load,
                    status,
                    error,
                    run,
                    seconds
                ],
            )?;
            match outcome {
                Ok(raw) => {
                    transaction.execute("insert or replace into results (key, raw) values (?1, ?2)", params![case.key, serde_json::to_string(raw)?])?;
                }
                Err(_) => {
                    transaction.execute("delete from results where key = ?1", params![case.key])?;
                }
            }
            transaction.commit()?;
            Ok(())
        })
    }

    pub fn save_grid(&self, run: i64, job: &Job, arc: &str, grid: &Grid, left_out: Option<&str>) -> Result<()> {
        self.named(|connection| {
            connection.execute(
                "insert or replace into grids (kit, tag, corner, options, models, cell, arc, slews, loads, left_out, run)
                 values (?1, ?2, ?3, ?4, ?5, ?6, ?7, ?8, ?9, ?10, ?11)",
                params![
                    job.kit,
                    job.tag,
                    job.corner,
                    job.options,
                    job.models,
                    job.cell,
                    arc,
                    serde_json::to_string(&grid.slews)?,
                    serde_json::to_string(&grid.loads)?,
                    left_out,
                    run
                ],
            )?;
            Ok(())
        })
    }

    /// A stored grid of a tag and, where its table missed, the reason it was left out.
    pub fn grid(&self, kit: &str, tag: &str, cell: &str, arc: &str) -> Result<Option<(Grid, Option<String>)>> {
        self.named(|connection| {
            let row: Option<(String, String, Option<String>)> = connection
                .query_row(
                    "select slews, loads, left_out from grids where kit = ?1 and tag = ?2 and cell = ?3 and arc = ?4",
                    params![kit, tag, cell, arc],
                    |row| Ok((row.get(0)?, row.get(1)?, row.get(2)?)),
                )
                .optional()
                .with_context(|| format!("reading the stored grid of {kit} {tag} {cell} {arc}"))?;
            match row {
                Some((slews, loads, left_out)) => {
                    let garbled = || format!("the stored grid of {kit} {tag} {cell} {arc} is garbled");
                    let grid = Grid { slews: serde_json::from_str(&slews).with_context(garbled)?, loads: serde_json::from_str(&loads).with_context(garbled)? };
                    if grid.slews.len() < 2 || grid.loads.is_empty() {
                        bail!("the stored grid of {kit} {tag} {cell} {arc} is incomplete");
                    }
                    Ok(Some((grid, left_out)))
                }
                None => Ok(None),
            }
        })
    }

    /// The run that saved a grid, unless an earlier pirb saved it without one.
    pub fn grid_run(&self, kit: &str, tag: &str, cell: &str, arc: &str) -> Result<Option<i64>> {
        self.named(|connection| {
            let run = connection
                .query_row("select run from grids where kit = ?1 and tag = ?2 and cell = ?3 and arc = ?4", params![kit, tag, cell, arc], |row| row.get(0))
                .optional()
                .with_context(|| format!("reading the run of the stored grid of {kit} {tag} {cell} {arc}"))?;
            Ok(run.flatten())
        })
    }

    /// The corner, option set and model set of the job whose grids a tag of a cell has,
    /// if the store holds any.
    pub fn grid_job(&self, kit: &str, tag: &str, cell: &str) -> Result<Option<Job>> {
        self.named(|connection| {
            let mut statement = connection.prepare("select distinct corner, options, models from grids where kit = ?1 and tag = ?2 and cell = ?3")?;
            let found: Vec<(String, String, String)> =
                statement.query_map(params![kit, tag, cell], |row| Ok((row.get(0)?, row.get(1)?, row.get(2)?)))?.collect::<rusqlite::Result<_>>()?;
            match found.as_slice() {
                [] => Ok(None),
                [(corner, options, models)] => Ok(Some(Job {
                    kit: kit.to_string(),
                    corner: corner.clone(),
                    options: options.clone(),
                    models: models.clone(),
                    cell: cell.to_string(),
                    tag: tag.to_string(),
                    library: true,
                })),
                _ => bail!("the grids of {kit} {tag} {cell} record {} different jobs", found.len()),
            }
        })
    }

    pub fn batch(&self, key: &str) -> Result<Option<String>> {
        self.named(|connection| {
            Ok(connection.query_row("select output from batches where key = ?1", params![key], |row| row.get(0)).optional()?)
        })
    }

    pub fn save_batch(&self, key: &str, deck: &str, output: &str) -> Result<()> {
        self.named(|connection| {
            connection.execute("insert or replace into batches (key, deck, output) values (?1, ?2, ?3)", params![key, deck, output])?;
            Ok(())
        })
    }

    /// Seconds spent per cell in the cases of a run, with the count of cases.
    pub fn run_costs(&self, run: i64) -> Result<Vec<(String, i64, f64)>> {
        self.named(|connection| {
            let mut statement =
                connection.prepare("select cell, count(*), sum(seconds) from cases where run = ?1 group by cell order by cell")?;
            let rows = statement.query_map(params![run], |row| Ok((row.get(0)?, row.get(1)?, row.get(2)?)))?;
            Ok(rows.collect::<rusqlite::Result<_>>()?)
        })
    }

    /// Runs a step on the connection and names the store in its error, such as a full disk.
    fn named<T>(&self, step: impl FnOnce(&Connection) -> Result<T>) -> Result<T> {
        step(&self.connection).with_context(|| StoreError(self.path.clone()))
    }

    fn named_mut<T>(&mut self, step: impl FnOnce(&mut Connection) -> Result<T>) -> Result<T> {
        step(&mut self.connection).with_context(|| StoreError(self.path.clone()))
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn row(key: &str) -> CaseRow {
        CaseRow {
            key: key.into(),
            kit: "sky130hd".into(),
            tag: "tt".into(),
            corner: "tt".into(),
            options: "default".into(),
            models: "default".into(),
            cell: "inv_8".into(),
            arc: "A:Y:-".into(),
            edge: "rise".into(),
            slew: 1e-11,
            load: 5e-16,
        }
    }

    #[test]
    fn failed_case_has_no_result() {
        let folder = std::env::temp_dir().join(format!("pirb-store-{}", std::process::id()));
        let _ = std::fs::remove_dir_all(&folder);
        let mut store = Store::open(&folder.join("pirb.sqlite")).unwrap();
        let run = store.begin_run("tt", "case", "default", "none").unwrap();
        let raw = Raw { window: 1e-9, ..Raw::default() };
        store.record(&row("a"), run, &Ok(raw.clone()), 0.1).unwrap();
        store.record(&row("b"), run, &Err("timestep too small".into()), 0.1).unwrap();
        assert_eq!(store.result("a").unwrap(), Some(raw));
        assert_eq!(store.result("b").unwrap(), None);
        store.record(&row("a"), run, &Err("halted".into()), 0.1).unwrap();
        assert_eq!(store.result("a").unwrap(), None);
        std::fs::remove_dir_all(&folder).unwrap();
    }

    fn job(tag: &str, models: &str) -> Job {
        Job {
            kit: "sky130hd".into(),
            corner: "tt".into(),
            options: "default".into(),
            models: models.into(),
            cell: "inv_8".into(),
            tag: tag.into(),
            library: true,
        }
    }

    #[test]
    fn two_tags_of_one_cell_keep_their_grids() {
        let folder = std::env::temp_dir().join(format!("pirb-store-tags-{}", std::process::id()));
        let _ = std::fs::remove_dir_all(&folder);
        let store = Store::open(&folder.join("pirb.sqlite")).unwrap();
        let baseline = Grid { slews: vec![1e-11, 1.5e-9], loads: vec![5e-16, 1.1e-12] };
        let changed = Grid { slews: vec![1e-11, 3e-10, 1.5e-9], loads: vec![5e-16, 9e-13] };
        store.save_grid(1, &job("tt", "default"), "A:Y:-", &baseline, None).unwrap();
        store.save_grid(1, &job("tt-older-models", "older-models"), "A:Y:-", &changed, Some("missed")).unwrap();
        assert_eq!(store.grid("sky130hd", "tt", "inv_8", "A:Y:-").unwrap(), Some((baseline, None)));
        assert_eq!(store.grid("sky130hd", "tt-older-models", "inv_8", "A:Y:-").unwrap(), Some((changed, Some("missed".into()))));
        assert_eq!(store.grid("sky130hd", "tt-gear", "inv_8", "A:Y:-").unwrap(), None);
        assert_eq!(store.grid_job("sky130hd", "tt-older-models", "inv_8").unwrap(), Some(job("tt-older-models", "older-models")));
        assert_eq!(store.grid_job("sky130hd", "tt-gear", "inv_8").unwrap(), None);
        drop(store);
        std::fs::remove_dir_all(&folder).unwrap();
    }

    #[test]
    fn a_store_of_the_earlier_layout_must_be_made_again() {
        let folder = std::env::temp_dir().join(format!("pirb-store-layout-{}", std::process::id()));
        let _ = std::fs::remove_dir_all(&folder);
        std::fs::create_dir_all(&folder).unwrap();
        let path = folder.join("pirb.sqlite");
        let earlier = Connection::open(&path).unwrap();
        earlier
            .execute_batch(
                "create table grids (kit text not null, corner text not null, options text not null, cell text not null, arc text not null,
                 slews text not null, loads text not null, left_out text, primary key (kit, corner, options, cell, arc));
                 insert into grids values ('sky130hd', 'tt', 'default', 'inv_8', 'A:Y:-', '[1e-11,1.5e-9]', '[5e-16]', null);",
            )
            .unwrap();
        drop(earlier);
        for open in [Store::open, Store::open_read_only] {
            let error = format!("{:#}", open(&path).err().expect("a store of the earlier layout opened"));
            assert!(error.contains(&format!("the store {} has layout 0, not 2", path.display())) && error.contains("must be made again"), "{error}");
        }

        // an empty file is a new store
        let fresh = folder.join("fresh.sqlite");
        std::fs::write(&fresh, "").unwrap();
        drop(Store::open(&fresh).unwrap());
        drop(Store::open(&fresh).unwrap());
        std::fs::remove_dir_all(&folder).unwrap();
    }

    #[test]
    fn a_store_without_the_added_columns_gains_them() {
        let folder = std::env::temp_dir().join(format!("pirb-store-columns-{}", std::process::id()));
        let _ = std::fs::remove_dir_all(&folder);
        std::fs::create_dir_all(&folder).unwrap();
        let path = folder.join("pirb.sqlite");

        // layout 2 as the first pirb of that layout made it, with one run and one grid
        let mut earlier = SCHEMA.replace("    run integer,\n    primary key", "    primary key");
        earlier = earlier.replace("    axis_points integer not null,\n    load_search_rounds integer,\n    refine_rounds integer\n", "    axis_points integer not null\n");
        earlier = earlier.replace("    started text not null,\n    digest text\n", "    started text not null\n");
        assert!(!earlier.contains("refine_rounds") && !earlier.contains("run integer,\n    primary") && !earlier.contains("digest"));
        let connection = Connection::open(&path).unwrap();
        connection.execute_batch(&earlier).unwrap();
        connection.pragma_update(None, "user_version", SCHEMA_VERSION).unwrap();
        connection
            .execute_batch(
                "insert into runs (tag, plan, options, simulator, started) values ('release', 'plans/release.toml', 'default', 'none', '1s');
                 insert into run_limits (run, axis_points) values (1, 16);
                 insert into grids (kit, tag, corner, options, models, cell, arc, slews, loads, left_out)
                 values ('sky130hd', 'tt', 'tt', 'default', 'default', 'inv_8', 'A:Y:-', '[1e-11,1.5e-9]', '[5e-16]', null);",
            )
            .unwrap();

        // read only, it is read as a writing open would bring it up to date, and stays as it is
        let reading = Store::open_read_only(&path).unwrap();
        assert_eq!(reading.grid_run("sky130hd", "tt", "inv_8", "A:Y:-").unwrap(), None);
        assert_eq!(reading.grid("sky130hd", "tt", "inv_8", "A:Y:-").unwrap().unwrap().0.slews, [1e-11, 1.5e-9]);
        let record = reading.run_record(1).unwrap().unwrap();
        assert_eq!((record.axis_points, record.load_search_rounds, record.refine_rounds), (Some(16), None, None));
        drop(reading);
        let columns: i64 = connection.query_row("select count(*) from pragma_table_info('grids') where name = 'run'", [], |row| row.get(0)).unwrap();
        assert_eq!(columns, 0);

        let store = Store::open(&path).unwrap();
        assert_eq!(store.grid_run("sky130hd", "tt", "inv_8", "A:Y:-").unwrap(), None);
        let record = store.run_record(1).unwrap().unwrap();
        assert_eq!((record.plan_name.as_str(), record.axis_points, record.refine_rounds, record.digest), ("release", Some(16), None, None));
        assert_eq!(store.run_record(2).unwrap(), None);
        let run = store.begin_plan_run("release", "plans/release.toml", "default", "none", "0123456789abcdef").unwrap();
        assert_eq!(store.run_record(run).unwrap().unwrap().digest.as_deref(), Some("0123456789abcdef"));

        // the earlier pirb's own statements still run on the store
        connection.execute("insert or replace into run_limits (run, axis_points) values (1, 16)", []).unwrap();
        connection.execute("insert into runs (tag, plan, options, simulator, started) values ('release', 'plans/release.toml', 'default', 'none', '2s')", []).unwrap();
        connection
            .execute(
                "insert or replace into grids (kit, tag, corner, options, models, cell, arc, slews, loads, left_out)
                 values ('sky130hd', 'tt', 'tt', 'default', 'default', 'inv_8', 'A:Y:-', '[1e-11,1.5e-9]', '[5e-16]', null)",
                [],
            )
            .unwrap();
        store.save_grid(1, &job("tt", "default"), "A:Y:-", &Grid { slews: vec![1e-11, 1.5e-9], loads: vec![5e-16] }, None).unwrap();
        assert_eq!(store.grid_run("sky130hd", "tt", "inv_8", "A:Y:-").unwrap(), Some(1));
        drop(store);
        drop(Store::open(&path).unwrap());
        drop(connection);
        std::fs::remove_dir_all(&folder).unwrap();
    }

    #[test]
    fn a_store_folder_that_cannot_be_made_is_named() {
        let folder = std::env::temp_dir().join(format!("pirb-store-blocked-{}", std::process::id()));
        let _ = std::fs::remove_dir_all(&folder);
        std::fs::create_dir_all(&folder).unwrap();
        std::fs::write(folder.join("file"), "").unwrap();
        let store = folder.join("file").join("runs").join("pirb.sqlite");
        let error = format!("{:#}", Store::open(&store).err().unwrap());
        assert!(error.contains(&format!("creating the folder {} of the store", folder.join("file").join("runs").display())), "{error}");
        std::fs::remove_dir_all(folder).unwrap();
    }

    #[test]
    fn a_store_keeps_the_identifier_it_was_made_with() {
        let folder = std::env::temp_dir().join(format!("pirb-store-id-{}", std::process::id()));
        let _ = std::fs::remove_dir_all(&folder);
        let (first, second) = (folder.join("first.sqlite"), folder.join("second.sqlite"));
        let id = Store::open(&first).unwrap().id().unwrap().unwrap();
        assert!(id.len() == 32 && id.chars().all(|c| c.is_ascii_hexdigit()), "{id}");
        assert_eq!(Store::open(&first).unwrap().id().unwrap(), Some(id.clone()));
        assert_ne!(Store::open(&second).unwrap().id().unwrap(), Some(id.clone()));

        // a copy keeps it, and a store that only an earlier pirb wrote has none
        let copy = folder.join("copy.sqlite");
        std::fs::copy(&first, &copy).unwrap();
        assert_eq!(Store::open_read_only(&copy).unwrap().id().unwrap(), Some(id.clone()));
        Connection::open(&copy).unwrap().execute_batch("drop table store").unwrap();
        assert_eq!(Store::open_read_only(&copy).unwrap().id().unwrap(), None);

        // two identifiers can't both stand
        Connection::open(&first).unwrap().execute("insert into store (id) values ('0f')", []).unwrap();
        let error = format!("{:#}", Store::open_read_only(&first).unwrap().id().unwrap_err());
        assert!(error.contains(&format!("the store {}", first.display())) && error.contains("holds 2 identifiers"), "{error}");
        std::fs::remove_dir_all(&folder).unwrap();
    }

    #[test]
    fn a_missing_store_is_not_made() {
        let folder = std::env::temp_dir().join(format!("pirb-store-missing-{}", std::process::id()));
        let _ = std::fs::remove_dir_all(&folder);
        let path = folder.join("pirb.sqlite");
        let error = format!("{:#}", Store::open_read_only(&path).err().expect("a missing store opened"));
        assert_eq!(error, format!("there is no store at {}", path.display()));
        assert!(!folder.exists());
        std::fs::create_dir_all(&path).unwrap();
        assert!(Store::open_read_only(&path).is_err());
        std::fs::remove_dir_all(&folder).unwrap();
    }

    #[test]
    fn garbage_store_names_its_file() {
        let folder = std::env::temp_dir().join(format!("pirb-store-garbage-{}", std::process::id()));
        let _ = std::fs::remove_dir_all(&folder);
        std::fs::create_dir_all(&folder).unwrap();
        let path = folder.join("pirb.sqlite");
        std::fs::write(&path, "not a store\n".repeat(100)).unwrap();
        for open in [Store::open, Store::open_read_only] {
            let error = format!("{:#}", open(&path).err().expect("a garbage store opened"));
            assert!(error.contains(&format!("the store {}", path.display())) && error.contains("not a database"), "{error}");
        }
        std::fs::remove_dir_all(&folder).unwrap();
    }

    #[test]
    fn a_held_store_is_refused() {
        let folder = std::env::temp_dir().join(format!("pirb-store-lock-{}", std::process::id()));
        let _ = std::fs::remove_dir_all(&folder);
        let path = folder.join("pirb.sqlite");
        let held = lock(&path).unwrap();
        let error = format!("{:#}", lock(&path).err().expect("a second lock was granted"));
        assert!(error.contains(&format!("the store {} is held by", path.display())), "{error}");
        drop(held);
        lock(&path).unwrap();
        std::fs::remove_dir_all(&folder).unwrap();
    }

    #[test]
    fn a_held_store_is_refused_through_links() {
        let folder = std::env::temp_dir().join(format!("pirb-store-links-{}", std::process::id()));
        let _ = std::fs::remove_dir_all(&folder);
        std::fs::create_dir_all(folder.join("real")).unwrap();
        let path = folder.join("real").join("pirb.sqlite");
        std::os::unix::fs::symlink(folder.join("real"), folder.join("linked")).unwrap();
        std::os::unix::fs::symlink(&path, folder.join("alias.sqlite")).unwrap();

        // the lock makes the file that the link to it names, and a hard link can then be made
        let holder = lock(&path).unwrap();
        std::fs::hard_link(&path, folder.join("hard.sqlite")).unwrap();
        let others = [
            folder.join("linked").join("pirb.sqlite"),
            folder.join("alias.sqlite"),
            folder.join("linked").join("..").join("real").join("pirb.sqlite"),
            folder.join("hard.sqlite"),
        ];
        for round in ["an empty store", "a store"] {
            for other in &others {
                let held_by = format!("the store {} is held by another pirb command", other.display());
                match lock(other) {
                    Ok(_) => panic!("{} was locked beside {} with {round}", other.display(), path.display()),
                    Err(error) => assert_eq!(format!("{error:#}"), held_by),
                }
                match Store::open_read_only(other) {
                    Ok(_) => panic!("{} was read beside {} held with {round}", other.display(), path.display()),
                    Err(error) => assert_eq!(format!("{error:#}"), held_by),
                }
            }
            drop(Store::open(&path).unwrap());
        }
        drop(holder);
        for other in &others {
            drop(lock(other).unwrap());
        }

        // a store being read can't be written, and can be read beside
        let reading = Store::open_read_only(&folder.join("hard.sqlite")).unwrap();
        drop(Store::open_read_only(&path).unwrap());
        assert!(lock(&path).is_err() && !held(&path).unwrap());
        drop(reading);
        let writing = lock(&path).unwrap();
        assert!(held(&folder.join("alias.sqlite")).unwrap());
        drop(writing);
        assert!(!held(&folder.join("none.sqlite")).unwrap());
        std::fs::remove_dir_all(&folder).unwrap();
    }

    #[test]
    fn a_read_only_open_changes_nothing() {
        let folder = std::env::temp_dir().join(format!("pirb-store-read-only-{}", std::process::id()));
        let _ = std::fs::remove_dir_all(&folder);
        let path = folder.join("pirb.sqlite");
        let store = Store::open(&path).unwrap();
        let run = store.begin_run("tt", "case", "default", "none").unwrap();
        store.record_axis_points(run, 7).unwrap();
        let grid = Grid { slews: vec![1e-11, 1.5e-9], loads: vec![5e-16, 1.1e-12] };
        store.save_grid(run, &job("tt", "default"), "A:Y:-", &grid, None).unwrap();
        drop(store);

        let before = crate::checks::figures::file_digest(&path).unwrap();
        let store = Store::open_read_only(&path).unwrap();
        assert_eq!(store.grid("sky130hd", "tt", "inv_8", "A:Y:-").unwrap(), Some((grid, None)));
        assert_eq!(store.run_record(run).unwrap().unwrap().axis_points, Some(7));
        let error = format!("{:#}", store.begin_run("tt", "case", "default", "none").unwrap_err());
        assert!(error.starts_with(&format!("the store {}: ", path.display())) && error.contains("readonly"), "{error}");
        drop(store);
        assert_eq!(crate::checks::figures::file_digest(&path).unwrap(), before);
        let files: Vec<String> = std::fs::read_dir(&folder).unwrap().map(|entry| entry.unwrap().file_name().to_string_lossy().into_owned()).collect();
        assert_eq!(files, ["pirb.sqlite"]);

        // a write-ahead log that a writer keeps open is read with the store
        let writer = Connection::open(&path).unwrap();
        writer.execute("insert into runs (tag, plan, options, simulator, started) values ('later', 'case', 'default', 'none', '1s')", []).unwrap();
        let store = Store::open_read_only(&path).unwrap();
        assert_eq!(store.latest_run("later").unwrap(), Some(run + 1));
        drop(store);
        drop(writer);

        let empty = folder.join("empty.sqlite");
        std::fs::write(&empty, "").unwrap();
        let error = format!("{:#}", Store::open_read_only(&empty).err().expect("an empty store was read"));
        assert_eq!(error, format!("the store {} is empty", empty.display()));
        std::fs::remove_dir_all(&folder).unwrap();
    }

    #[test]
    fn a_full_store_names_its_file() {
        let folder = std::env::temp_dir().join(format!("pirb-store-full-{}", std::process::id()));
        let _ = std::fs::remove_dir_all(&folder);
        let path = folder.join("pirb.sqlite");
        let mut store = Store::open(&path).unwrap();
        let run = store.begin_run("tt", "case", "default", "none").unwrap();

        // the store may grow no further than it is, as on a full disk
        let pages: i64 = store.connection.pragma_query_value(None, "page_count", |row| row.get(0)).unwrap();
        store.connection.pragma_update(None, "max_page_count", pages).unwrap();
        let raw = Raw { window: 1e-9, ..Raw::default() };
        let mut failed = None;
        for index in 0..100 {
            if let Err(error) = store.record(&row(&format!("{index}{}", "k".repeat(2000))), run, &Ok(raw.clone()), 0.1) {
                failed = Some(format!("{error:#}"));
                break;
            }
        }
        let error = failed.expect("100 cases went into a store that cannot grow");
        assert!(error.contains(&format!("the store {}", path.display())) && error.contains("database or disk is full"), "{error}");
        drop(store);
        std::fs::remove_dir_all(&folder).unwrap();
    }
}
