use std::collections::{BTreeMap, BTreeSet};
use std::path::{Path, PathBuf};

use anyhow::{bail, Context, Result};

use crate::checks::left_out::LeftOut;
use crate::simulation::cases::{Setup, LAST_SLEW};
use crate::kits::cells::{Cell, CellsFile};
use crate::kits::kit::Kit;
use crate::tables::grid::{self, Characterised};
use crate::tables::liberty::{self, CellModel, Identity, LibraryModel};
use crate::simulation::run::Runner;
use crate::simulation::store::Store;
use crate::kits::sweep::Plan;
use crate::tables::table::{self, ArcTables};

pub const STORE: &str = "build/pirb.sqlite";

pub fn setups(plan: &Plan, simulator: &str) -> Result<Vec<Setup>> {
    let cells = CellsFile::load(Path::new(&plan.file.cells))?;
    plan.jobs.iter().map(|job| Setup::new(plan, job, &cells, simulator)).collect()
}

/// The store of a plan's runs and checks, unless a command names another.
pub fn store_path(plan: &Plan) -> PathBuf {
    Path::new(&plan.file.output).join("pirb.sqlite")
}

/// The store of a command given no `--store`. A plan that can't be read gets the shared
/// store, and the command then fails on the plan itself.
pub fn default_store(plan_path: &Path) -> PathBuf {
    Plan::load(plan_path).map(|plan| store_path(&plan)).unwrap_or_else(|_| PathBuf::from(STORE))
}

/// The `--store` option of a command line that a report quotes, left out for the
/// default store.
pub fn store_option(store: &Path, default: &Path) -> String {
    if store == default {
        String::new()
    } else {
        format!(" --store {}", store.display())
    }
}

pub fn libraries_folder(plan: &Plan) -> PathBuf {
    Path::new(&plan.file.output).join("lib")
}

pub fn library_path(plan: &Plan, kit: &str, tag: &str) -> PathBuf {
    libraries_folder(plan).join(kit).join(format!("{tag}.lib"))
}

/// Reports of the plan's checks: the shipped-table points and histograms and the
/// per-cell figures that `pirb report` reads.
pub fn reports_folder(plan: &Plan) -> PathBuf {
    Path::new(&plan.file.output).join("reports")
}

/// The run folder of one of the plan's checks, such as `batch` or `paths`.
pub fn check_folder(plan: &Plan, check: &str) -> PathBuf {
    Path::new(&plan.file.output).join("runs").join(check)
}

/// The library of each kit and tag that the plan builds in full.
pub fn libraries(plan: &Plan) -> BTreeSet<PathBuf> {
    plan.jobs.iter().filter(|job| job.library).map(|job| library_path(plan, &job.kit, &job.tag)).collect()
}

/// The libraries and diff files that a run of the plan writes: a library for each tag
/// it builds in full, and a diff for each changed tag, by kit.
pub fn outputs(plan: &Plan) -> BTreeSet<PathBuf> {
    let mut paths = libraries(plan);
    for job in &plan.jobs {
        if plan.pair_of(&job.tag).is_some() {
            paths.insert(crate::reports::diff::csv_path(&libraries_folder(plan), &job.kit, &job.tag));
        }
    }
    paths
}

/// Fails with its name on a folder of the run's outputs that cannot be made, so that the
/// run stops before any case is simulated. The folders are not made here, because a run
/// that fails on its inputs should leave nothing in the output folder.
pub fn check_output_folders(plan: &Plan) -> Result<()> {
    for path in outputs(plan) {
        let Some(folder) = path.parent() else { continue };
        let cannot = || format!("cannot create the library folder {}", crate::kits::sweep::in_working_folder(folder));

        // the nearest part of the path that exists must be a folder that can be written
        let mut existing = folder;
        loop {
            let shown = if existing.as_os_str().is_empty() { Path::new(".") } else { existing };
            match std::fs::metadata(shown) {
                Ok(found) if !found.is_dir() => bail!("{}: {} is not a folder", cannot(), shown.display()),
                Ok(_) => {
                    let name = std::ffi::CString::new(shown.as_os_str().as_encoded_bytes()).with_context(cannot)?;
                    if unsafe { libc::access(name.as_ptr(), libc::W_OK) } != 0 {
                        return Err(std::io::Error::last_os_error()).with_context(|| format!("{}: {} cannot be written", cannot(), shown.display()));
                    }
                    break;
                }
                Err(error) if matches!(error.kind(), std::io::ErrorKind::NotFound | std::io::ErrorKind::NotADirectory) => {
                    existing = existing.parent().with_context(cannot)?;
                }
                Err(error) => return Err(error).with_context(cannot),
            }
        }
    }
    Ok(())
}

/// Removes each file that the run would write, so that a run that fails leaves none
/// behind for the checks to read.
pub fn remove_outputs(plan: &Plan) -> Result<()> {
    for path in outputs(plan) {
        remove_file(&path)?;
    }
    Ok(())
}

/// Removes the plan's libraries, so that `pirb liberty` leaves none behind when it fails.
pub fn remove_libraries(plan: &Plan) -> Result<()> {
    for path in libraries(plan) {
        remove_file(&path)?;
    }
    Ok(())
}

/// Removes a file that a command is about to write again, if it is there.
pub fn remove_file(path: &Path) -> Result<()> {
    match std::fs::remove_file(path) {
        Err(error) if error.kind() != std::io::ErrorKind::NotFound => Err(error).with_context(|| format!("removing the old {}", path.display())),
        _ => Ok(()),
    }
}

/// The folder of a run's workers, in `runs` beside the store. A store named other than
/// the default puts its file name before the run number, so that two stores in one folder
/// never share a run folder.
pub fn run_folder(store: &Path, run: i64) -> PathBuf {
    let runs = store.parent().unwrap_or(Path::new("")).join("runs");
    match store.file_name() {
        Some(name) if Some(name) != Path::new(STORE).file_name() => runs.join(format!("{}-{run}", name.to_string_lossy())),
        _ => runs.join(run.to_string()),
    }
}

fn model(setup: &Setup, tables: Vec<ArcTables>) -> Result<CellModel> {
    cell_model(&setup.cell, setup.kit.cell_name(&setup.cell.name), setup.area, setup.corner.vdd, tables)
}

/// What the Liberty writer needs of a cell, from its tables. A combinational input takes
/// its capacitance from its timed arcs. A flip-flop's D has no timed arc, so each input
/// of a sequential cell takes it from all of its groups, timed and hidden.
pub fn cell_model(cell: &Cell, name: String, area: f64, vdd: f64, tables: Vec<ArcTables>) -> Result<CellModel> {
    let sequential = cell.ff.is_some();
    let mut capacitance = BTreeMap::new();
    for input in &cell.inputs {
        let arcs: Vec<&ArcTables> = tables.iter().filter(|tables| tables.arc.input == *input && (sequential || !tables.arc.is_hidden())).collect();
        if arcs.is_empty() {
            let source = if sequential { "group" } else { "timed arc" };
            bail!("{} input {input} has no {source} to take its capacitance from", cell.name);
        }
        capacitance.insert(input.clone(), table::pin_capacitance(&arcs, vdd)?);
    }
    let max_capacitance = tables
        .iter()
        .filter(|tables| !tables.arc.is_hidden())
        .map(|tables| *tables.grid.loads.last().unwrap())
        .reduce(f64::min)
        .context("no timed arc")?;

    // a flip-flop's output is its state, which Yosys's dfflibmap matches by name
    let function = if sequential { cell.function.clone() } else { format!("({})", cell.function) };
    Ok(CellModel {
        name,
        area,
        function,
        inputs: cell.inputs.clone(),
        output: cell.output.clone(),
        capacitance,
        max_capacitance,
        max_transition: LAST_SLEW,
        tables,
        ff: cell.ff.clone(),
    })
}

/// Writes one library per kit and tag from characterised cells, leaving out any cell
/// with a table that missed, and returns the paths and the left-out reasons. When a
/// library would hold no cell, no library is written and the reasons of its cells are
/// the error.
pub fn write_libraries(plan: &Plan, setups: &[Setup], done: Vec<Characterised>, generator: &str, identity: &Identity) -> Result<(Vec<PathBuf>, Vec<String>)> {
    let mut libraries: BTreeMap<(String, String), Vec<(usize, Characterised)>> = BTreeMap::new();
    for entry in done {
        let setup = &setups[entry.setup];
        libraries.entry((setup.job.kit.clone(), setup.job.tag.clone())).or_default().push((entry.setup, entry));
    }
    let mut models = Vec::new();
    let mut left_out = Vec::new();
    let mut empty = Vec::new();
    for ((kit, tag), entries) in libraries {
        let first = entries[0].0;
        let mut cells = Vec::new();
        let mut reasons = Vec::new();
        for (index, entry) in entries {
            let setup = &setups[index];
            if !entry.left_out.is_empty() {
                for reason in &entry.left_out {
                    reasons.push(format!("{kit}/{tag} {}: {reason}", setup.cell.name));
                }
                continue;
            }
            cells.push(model(setup, entry.tables)?);
        }
        if cells.is_empty() {
            empty.push(format!("no library of {kit} {tag} is written, since every cell of it is left out:\n{}", reasons.join("\n")));
        }
        left_out.extend(reasons);
        models.push((kit, tag, first, cells));
    }
    if !empty.is_empty() {
        bail!("{}", empty.join("\n"));
    }

    let mut written = Vec::new();
    for (kit, tag, first, cells) in models {
        let first = &setups[first];
        let library = LibraryModel {
            name: format!("pirb_{kit}_{tag}"),
            header: first.header.clone(),
            vdd: first.corner.vdd,
            temp: first.corner.temp,
            corner: first.job.corner.clone(),
            pg_pins: first.kit.pg_types.iter().map(|(pin, kind)| (pin.clone(), kind.clone())).collect(),
            primary_power: first
                .kit
                .pg_types
                .iter()
                .find(|(_, kind)| *kind == "primary_power")
                .map(|(pin, _)| pin.clone())
                .context("the kit names no primary_power pin")?,
            cells,
            generator: generator.to_string(),
            identity: Some(identity.clone()),
        };
        let path = library_path(plan, &kit, &tag);
        for clear in liberty::write(&path, &library)? {
            println!("{kit}/{tag} {clear}");
        }
        written.push(path);
    }
    Ok((written, left_out))
}

/// The SHA-256 of a canonical form of what the plan's grids and libraries follow from:
/// its jobs, its limits and its cells' own limits, the option sets that its jobs use and
/// the model file of each model set they use, as the kit file gives it. Each run records it.
pub fn plan_digest(plan: &Plan) -> Result<String> {
    let mut jobs = plan.jobs.clone();
    jobs.sort();
    let mut kits: BTreeMap<String, Kit> = BTreeMap::new();
    let mut options = BTreeMap::new();
    let mut models = BTreeMap::new();
    for job in &jobs {
        let set = plan.file.options.get(&job.options).with_context(|| format!("plan {}: option set {} is not defined", plan.file.name, job.options))?;
        options.insert(job.options.clone(), set);
        if !kits.contains_key(&job.kit) {
            kits.insert(job.kit.clone(), Kit::load(&Path::new(&plan.file.kits).join(format!("{}.toml", job.kit)))?);
        }
        models.insert(format!("{}/{}", job.kit, job.models), kits[&job.kit].with_models(&job.models)?.models);
    }
    let jobs: Vec<serde_json::Value> = jobs
        .iter()
        .map(|job| {
            serde_json::json!({
                "kit": job.kit,
                "corner": job.corner,
                "options": job.options,
                "models": job.models,
                "cell": job.cell,
                "tag": job.tag,
                "library": job.library,
            })
        })
        .collect();
    let mut canonical = serde_json::json!({ "jobs": jobs, "limits": plan.file.limits, "options": options, "models": models });

    // a plan without cells' own limits keeps the digest it had before they existed
    if !plan.file.cell_limits.is_empty() {
        canonical["cell_limits"] = serde_json::to_value(&plan.file.cell_limits)?;
    }
    Ok(crate::simulation::key::sha256(canonical.to_string().as_bytes()))
}

/// The first hex digits of a digest, enough to tell two apart in a message.
fn short(digest: &str) -> &str {
    &digest[..digest.len().min(12)]
}

/// The store's path with every link resolved, as a written library names it.
pub fn resolved_store(store_path: &Path) -> Result<PathBuf> {
    store_path.canonicalize().with_context(|| format!("resolving the store path {}", store_path.display()))
}

/// The identity of a library written from the store at the plan's run.
pub fn identity(plan: &Plan, store: &Store, store_path: &Path, run: i64) -> Result<Identity> {
    let id = store.id()?.with_context(|| format!("the store {} has no identifier, as stores that only an earlier pirb wrote, and pirb run gives it one", store_path.display()))?;
    Ok(Identity { plan: plan.file.name.clone(), digest: plan_digest(plan)?, store: id, store_path: resolved_store(store_path)?, run })
}

/// Refuses grids that the plan's own runs did not make. The run that saved a grid must
/// carry the plan's name, the digest of its contents and its limits. A grid saved by an
/// earlier pirb has no run, and then every stored case that its table reads is judged
/// by the run that simulated it. A run of an earlier pirb recorded no digest, so its
/// grids are refused.
pub fn check_grid_runs(plan: &Plan, plan_path: &Path, store: &Store, store_path: &Path, setups: &[Setup]) -> Result<()> {
    let mut runs: BTreeMap<i64, Vec<String>> = BTreeMap::new();
    let mut unknown = Vec::new();
    for setup in setups.iter().filter(|setup| setup.job.library) {
        for arc in &setup.arcs {
            let name = format!("{} {} {} {}", setup.job.kit, setup.job.tag, setup.job.cell, arc.name());
            let Some((grid, _)) = store.grid(&setup.job.kit, &setup.job.tag, &setup.job.cell, &arc.name())? else { continue };
            if let Some(run) = store.grid_run(&setup.job.kit, &setup.job.tag, &setup.job.cell, &arc.name())? {
                runs.entry(run).or_default().push(name);
                continue;
            }
            let expected = grid::expected(&grid, arc);
            let keys = table::grid_points(arc, &grid, &expected).iter().map(|point| Ok(setup.case(point)?.0.key)).collect::<Result<Vec<_>>>()?;
            let case_runs = store.case_runs(&keys)?;
            if case_runs.is_empty() || case_runs.contains(&None) {
                unknown.push(name);
                continue;
            }
            for run in case_runs.into_iter().flatten().collect::<BTreeSet<_>>() {
                runs.entry(run).or_default().push(name.clone());
            }
        }
    }

    let limits = &plan.file.limits;
    let digest = plan_digest(plan)?;
    let wanted = format!(
        "plan {} ({}) with {} points per axis and contents sha256 {}",
        plan.file.name,
        plan_path.display(),
        limits.axis_points,
        short(&digest)
    );
    let mut problems = Vec::new();
    let mut hints = BTreeSet::new();
    if !unknown.is_empty() {
        problems.push(format!("the store records no run for {}, nor for each of the cases read from it", grids_text(&unknown)));
    }
    for (run, grids) in &runs {
        let Some(record) = store.run_record(*run)? else {
            problems.push(format!("run {run}, which made {}, is not among the store's runs", grids_text(grids)));
            continue;
        };
        let points = record.axis_points.map_or("no recorded".to_string(), |points| points.to_string());
        let mut made = format!("run {run} of plan {} ({}) made {} with {points} points per axis", record.plan_name, record.plan, grids_text(grids));
        let mut foreign = record.plan_name != plan.file.name || record.axis_points != Some(limits.axis_points);

        // rounds are recorded since layout 2 gained their columns, and compared where they are
        for (label, recorded, planned) in
            [("load search rounds", record.load_search_rounds, limits.load_search_rounds), ("refine rounds", record.refine_rounds, limits.refine_rounds)]
        {
            if let Some(count) = recorded.filter(|count| *count != planned) {
                made.push_str(&format!(" and {count} {label} where the plan has {planned}"));
                foreign = true;
            }
        }
        match &record.digest {
            Some(recorded) if *recorded == digest => {}
            Some(recorded) => {
                made.push_str(&format!(" from plan contents sha256 {}", short(recorded)));
                hints.insert("The contents of a run's plan (its jobs, limits, option sets and model sets) differ from those of the plan given.".to_string());
                foreign = true;
            }
            None => {
                made.push_str(" and recorded no digest of its plan's contents");
                hints.insert("A run without a digest was made by an earlier pirb, so whether it ran the plan as it stands is not known.".to_string());
                foreign = true;
            }
        }
        if foreign {
            problems.push(made);
        }
    }
    if !problems.is_empty() {
        let mut text = format!("the store {} does not hold the grids of {wanted}:\n{}", store_path.display(), problems.join("\n"));
        for hint in hints {
            text.push_str(&format!("\n{hint} pirb run {} characterises the plan as it stands, taking every case it can from the store.", plan_path.display()));
        }
        bail!("{text}");
    }
    Ok(())
}

fn grids_text(grids: &[String]) -> String {
    match grids {
        [one] => format!("the grid of {one}"),
        [first, rest @ ..] => format!("the grids of {first} and {} more", rest.len()),
        [] => "no grid".to_string(),
    }
}

/// The plan's latest run in the store, which a library written from the store names. It
/// must carry the digest of the plan's contents.
pub fn latest_plan_run(plan: &Plan, plan_path: &Path, store: &Store, store_path: &Path) -> Result<i64> {
    let digest = plan_digest(plan)?;
    let place = || format!("plan {} in the store {}", plan.file.name, store_path.display());
    let run = store.latest_run(&plan.file.name)?.with_context(|| format!("there is no run of {}", place()))?;
    let record = store.run_record(run)?.with_context(|| format!("run {run} of {} is not among the store's runs", place()))?;
    match record.digest {
        Some(recorded) if recorded == digest => Ok(run),
        Some(recorded) => bail!(
            "the latest run {run} of {} ran plan contents sha256 {}, where {} has {}; pirb run {} characterises the plan as it stands, taking every case it can from the store",
            place(),
            short(&recorded),
            plan_path.display(),
            short(&digest),
            plan_path.display()
        ),
        None => bail!(
            "the latest run {run} of {} recorded no digest of its plan's contents, as runs of an earlier pirb do, so whether it ran {} as it stands is not known; pirb run {} records one, taking every case it can from the store",
            place(),
            plan_path.display(),
            plan_path.display()
        ),
    }
}

/// A note for a message on a grid or result that the store lacks, when the plan's
/// contents are not those of its latest run there.
fn contents_note(plan: &Plan, store: &Store) -> Result<String> {
    let Some(run) = store.latest_run(&plan.file.name)? else { return Ok(", and the store holds no run of the plan".to_string()) };
    let digest = store.run_record(run)?.and_then(|record| record.digest);
    Ok(match digest {
        Some(recorded) if recorded == plan_digest(plan)? => String::new(),
        Some(_) => format!(", and the plan's latest run {run} there ran other contents of it (jobs, limits, option sets or model sets)"),
        None => format!(", and the plan's latest run {run} there was made by an earlier pirb, which recorded no digest of its contents"),
    })
}

/// Tables of every job that builds a library, from the stored grids and results, with no
/// simulation.
pub fn from_store(plan: &Plan, plan_path: &Path, store: &Store, store_path: &Path, setups: &[Setup]) -> Result<Vec<Characterised>> {
    let note = contents_note(plan, store)?;
    let lacks = |what: String| format!("the store {} has no {what} of plan {} ({}){note}, so run pirb run first", store_path.display(), plan.file.name, plan_path.display());
    let mut done = Vec::new();
    for (index, setup) in setups.iter().enumerate().filter(|(_, setup)| setup.job.library) {
        let mut tables = Vec::new();
        let mut left_out = Vec::new();
        for arc in &setup.arcs {
            let (grid, reason) = store
                .grid(&setup.job.kit, &setup.job.tag, &setup.job.cell, &arc.name())?
                .with_context(|| lacks(format!("grid for {} {} {} {}", setup.job.kit, setup.job.tag, setup.job.cell, arc.name())))?;
            left_out.extend(reason);
            let expected = grid::expected(&grid, arc);
            let mut answers = BTreeMap::new();
            for point in table::grid_points(arc, &grid, &expected) {
                let (spec, row) = setup.case(&point)?;
                let raw = store
                    .result(&spec.key)?
                    .with_context(|| lacks(format!("result for {} {} {} slew {:e} load {:e}", row.cell, row.arc, row.edge, row.slew, row.load)))?;
                answers.insert(spec.key, raw);
            }
            tables.push(table::assemble(setup, arc, &grid, &answers, &expected)?);
        }
        let load_limit = tables.iter().filter(|tables| !tables.arc.is_hidden()).filter_map(|tables| tables.grid.loads.last().copied()).fold(0.0, f64::max);
        done.push(Characterised { setup: index, load_limit, tables, left_out, search: Vec::new(), midpoints: Vec::new() });
    }
    Ok(done)
}

/// Refusals of the plan's libraries on disk: one whose identity is not the plan's name
/// and contents, the store read and the plan's latest run in it, one without an
/// identity, and one that holds a cell that the store leaves out. A kit and tag whose
/// every cell is left out may have no library.
pub fn library_problems(plan: &Plan, plan_path: &Path, store: &Store, store_path: &Path, left_out: &[LeftOut]) -> Result<Vec<String>> {
    let digest = plan_digest(plan)?;
    let resolved = resolved_store(store_path)?;
    let id = store.id()?;
    let latest = store.latest_run(&plan.file.name)?;
    let reading = format!(
        "the plan read is {} ({}, contents sha256 {}) with the store {} ({}), whose latest run of it is {}",
        plan.file.name,
        plan_path.display(),
        short(&digest),
        id.as_deref().unwrap_or("without an identifier"),
        resolved.display(),
        latest.map_or("none".to_string(), |run| run.to_string())
    );
    let mut libraries: BTreeMap<(&str, &str), Vec<&str>> = BTreeMap::new();
    for job in plan.jobs.iter().filter(|job| job.library) {
        libraries.entry((&job.kit, &job.tag)).or_default().push(&job.cell);
    }

    let mut problems = Vec::new();
    for ((kit, tag), cells) in libraries {
        let path = library_path(plan, kit, tag);
        let omitted: Vec<&LeftOut> = left_out.iter().filter(|cell| cell.kit == kit && cell.tag == tag).collect();
        if omitted.len() == cells.len() && !path.exists() {
            continue;
        }
        match liberty::read_identity(&path)? {
            None => problems.push(format!(
                "the library {} names no plan, store or run, as the libraries of an earlier pirb do, and {reading}; pirb liberty {} writes it again",
                path.display(),
                plan_path.display()
            )),
            Some(identity) => {
                let mut differ = Vec::new();
                for (part, same) in [
                    ("plan", identity.plan == plan.file.name),
                    ("plan contents", identity.digest == digest),
                    ("store", Some(&identity.store) == id.as_ref()),
                    ("run", Some(identity.run) == latest),
                ] {
                    if !same {
                        differ.push(part);
                    }
                }
                if !differ.is_empty() {
                    problems.push(format!(
                        "the library {} was written from run {} of plan {} (contents sha256 {}) in the store {} ({}), and {reading}, so they differ in the {}",
                        path.display(),
                        identity.run,
                        identity.plan,
                        short(&identity.digest),
                        identity.store,
                        identity.store_path.display(),
                        differ.join(" and ")
                    ));
                }
            }
        }

        // cells that the store leaves out must be absent
        if omitted.is_empty() {
            continue;
        }
        let library = crate::kits::kit::read_liberty(&path)?;
        let held: BTreeSet<String> = library.groups.iter().filter(|group| group.name == "cell").filter_map(crate::tables::libread::name_of).collect();
        let kit_file = Kit::load(&Path::new(&plan.file.kits).join(format!("{kit}.toml")))?;
        for cell in omitted {
            let name = kit_file.cell_name(&cell.cell);
            if held.contains(&name) {
                problems.push(format!(
                    "{kit} {tag} {} is left out of its library by the store {}, but the library {} holds {name}",
                    cell.cell,
                    store_path.display(),
                    path.display()
                ));
            }
        }
    }
    Ok(problems)
}

pub fn characterise(runner: &mut Runner, setups: &[Setup]) -> Result<Vec<Characterised>> {
    grid::characterise(runner, setups)
}

/// Simulates each changed job at its baseline's grid points, once the jobs that build a
/// library have their grids.
pub fn diff_points(runner: &mut Runner, setups: &[Setup], links: &[crate::reports::diff::Link]) -> Result<()> {
    let requests = crate::reports::diff::requests(links, setups, &runner.store)?;
    runner.execute(setups, requests)?;
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn a_diff_only_tag_writes_no_library() {
        let outputs = |plan: &str| -> Vec<String> {
            outputs(&Plan::load(Path::new(plan)).unwrap()).iter().map(|path| path.display().to_string()).collect()
        };
        assert_eq!(outputs("plans/diff.toml"), ["build/lib/sky130hd/tt-gear.diff.csv", "build/lib/sky130hd/tt-older-models.diff.csv"]);
        assert_eq!(outputs("plans/ci.toml"), ["build/lib/sky130hd/tt.lib", "build/lib/sky130hdll/tt.lib"]);
    }

    #[test]
    fn the_release_plan_writes_apart_from_the_ci_plan() {
        let ci = Plan::load(Path::new("plans/ci.toml")).unwrap();
        let release = Plan::load(Path::new("plans/release.toml")).unwrap();
        assert_eq!(store_path(&ci), Path::new("build/pirb.sqlite"));
        assert_eq!(store_path(&release), Path::new("build/release/pirb.sqlite"));
        assert_eq!(reports_folder(&ci), Path::new("build/reports"));
        assert_eq!(reports_folder(&release), Path::new("build/release/reports"));
        assert_eq!(check_folder(&ci, "batch"), Path::new("build/runs/batch"));
        assert_eq!(check_folder(&release, "paths"), Path::new("build/release/runs/paths"));
        assert_eq!(run_folder(&store_path(&release), 2), Path::new("build/release/runs/2"));
        let written: Vec<String> = outputs(&release).iter().map(|path| path.display().to_string()).collect();
        assert_eq!(written, ["build/release/lib/sky130hd/tt.lib", "build/release/lib/sky130hdll/tt.lib"]);
        assert!(outputs(&ci).is_disjoint(&outputs(&release)));
    }

    #[test]
    fn run_folders_follow_the_store() {
        assert_eq!(run_folder(Path::new(STORE), 4), Path::new("build/runs/4"));
        assert_eq!(run_folder(Path::new("/tmp/pirb-a/pirb.sqlite"), 1), Path::new("/tmp/pirb-a/runs/1"));
        assert_eq!(run_folder(Path::new("/tmp/pirb-b/pirb.sqlite"), 1), Path::new("/tmp/pirb-b/runs/1"));
        assert_eq!(run_folder(Path::new("build/other.sqlite"), 1), Path::new("build/runs/other.sqlite-1"));
    }

    #[test]
    fn the_plan_digest_follows_its_contents_alone() {
        let folder = std::env::temp_dir().join(format!("pirb-flow-digest-{}", std::process::id()));
        let _ = std::fs::remove_dir_all(&folder);
        std::fs::create_dir_all(&folder).unwrap();
        let text = std::fs::read_to_string("plans/diff.toml").unwrap();
        let digest = |name: &str, text: String| {
            let path = folder.join(format!("{name}.toml"));
            std::fs::write(&path, text).unwrap();
            plan_digest(&Plan::load(&path).unwrap()).unwrap()
        };
        let first = digest("first", text.clone());
        assert_eq!(first.len(), 64);

        // the name, output folder, pending file and an option set no job uses are not contents
        let same = text.replace("name = \"diff\"", "name = \"other\"\noutput = \"build/other\"\npending = \"none\"")
            + "\n[options.unused]\ninit = [\"set num_threads=2\"]\n";
        assert_eq!(digest("same", same), first);

        // each part of the contents
        for (name, from, to) in [
            ("limit", "axis_points = 16", "axis_points = 17"),
            ("chunk", "chunk_seconds = 600", "chunk_seconds = 60"),
            ("init", "\"set num_threads=1\"]\n\n[options.gear]", "\"set num_threads=1\", \"set rndseed=1\"]\n\n[options.gear]"),
            ("commands", "option method=gear", "option method=gear maxord=2"),
            ("cell", "models = [\"older-models\"], cell = [\"inv_8\"]", "models = [\"older-models\"], cell = [\"buf_1\"]"),
            ("library", "changed = \"tt-gear\"\nlibrary = false", "changed = \"tt-gear\"\nlibrary = true"),
        ] {
            assert!(text.contains(from), "{name}");
            assert_ne!(digest(name, text.replace(from, to)), first, "{name}");
        }

        // a cell's own limits, each value of them, and no digest of their own while the plan has none
        let capped = |table: &str| text.replace("[options.default]", &format!("{table}\n\n[options.default]"));
        assert_eq!(digest("empty_caps", capped("[cell_limits]")), first);
        let caps = digest("caps", capped("[cell_limits.inv_8]\nfirst_points = 5\naxis_points = 5\nrefine_rounds = 0"));
        assert_ne!(caps, first);
        for (name, table) in [
            ("caps_first", "[cell_limits.inv_8]\nfirst_points = 4\naxis_points = 5\nrefine_rounds = 0"),
            ("caps_axis", "[cell_limits.inv_8]\nfirst_points = 5\naxis_points = 6\nrefine_rounds = 0"),
            ("caps_rounds", "[cell_limits.inv_8]\nfirst_points = 5\naxis_points = 5\nrefine_rounds = 1"),
        ] {
            let changed = digest(name, capped(table));
            assert!(changed != caps && changed != first, "{name}");
        }

        // the model file that a kit file gives a model set
        std::fs::create_dir_all(folder.join("kits")).unwrap();
        let kit = std::fs::read_to_string("kits/sky130hd.toml").unwrap();
        let older = kit.lines().find(|line| line.starts_with("older-models = ")).unwrap();
        std::fs::write(folder.join("kits/sky130hd.toml"), kit.replace(older, "older-models = \"/elsewhere/sky130.lib.spice\"")).unwrap();
        let moved = text.replace("cells = ", &format!("kits = \"{}\"\ncells = ", folder.join("kits").display()));
        assert_ne!(digest("models", moved), first);
        std::fs::remove_dir_all(&folder).unwrap();
    }

    /// Tables of every arc of a cell of cells.toml on two slews, at two loads (one for
    /// hidden power), in which arc k's input charge over 1.8 V is k + 1 fF on its rising
    /// table edge and k + 1.5 fF on its falling one.
    fn charged(name: &str) -> (Cell, Vec<ArcTables>) {
        let cells = CellsFile::load(Path::new("cells.toml")).unwrap();
        let cell = cells.get(name).unwrap().clone();
        let mut tables = Vec::new();
        for (k, arc) in cell.arcs().unwrap().into_iter().enumerate() {
            let loads = if arc.is_hidden() { vec![0.5e-15] } else { vec![0.5e-15, 20e-15] };
            let grid = crate::simulation::store::Grid { slews: vec![10e-12, 1.5e-9], loads };
            let rows = |rising: bool| {
                if !arc.edges().contains(&rising) {
                    return Vec::new();
                }
                let capacitance = k as f64 + if rising { 1.0 } else { 1.5 };
                let figures = table::Figures { delay: Some(1e-10), transition: Some(1e-10), energy: 1e-15, input_charge: capacitance * 1e-15 * 1.8 };
                vec![vec![figures; grid.loads.len()]; grid.slews.len()]
            };
            tables.push(ArcTables { arc: arc.clone(), grid: grid.clone(), rise: rows(true), fall: rows(false) });
        }
        (cell, tables)
    }

    fn refused(cell: &Cell, name: &str, tables: Vec<ArcTables>) -> String {
        match cell_model(cell, name.into(), 1.0, 1.8, tables) {
            Ok(_) => panic!("{name} was modelled"),
            Err(error) => error.to_string(),
        }
    }

    fn capacitance(model: &CellModel, pin: &str) -> (f64, f64) {
        let (rise, fall) = model.capacitance[pin];
        (rise * 1e15, fall * 1e15)
    }

    #[test]
    fn a_flip_flop_takes_its_pin_capacitance_from_every_group() {
        // CLK rises in its hidden arcs 0, 2, 3 and 4 (1, 3, 4 and 5 fF) and on both table
        // edges of its clock arc 6 (7 and 7.5 fF), so the median of the twelve is 4.5 fF.
        // It falls in the hidden arcs 0 to 5, 1.5 to 6.5 fF, median 4 fF.
        let (cell, tables) = charged("dfrtp_1");
        let model = cell_model(&cell, "sky130_fd_sc_hd__dfrtp_1".into(), 25.024, 1.8, tables.clone()).unwrap();
        let (rise, fall) = capacitance(&model, "CLK");
        assert!((rise - 4.5).abs() < 1e-9 && (fall - 4.0).abs() < 1e-9, "{rise} {fall}");

        // D has hidden arcs 7 to 10 alone, 8 to 11 fF rising and 8.5 to 11.5 fF falling
        let (rise, fall) = capacitance(&model, "D");
        assert!((rise - 9.5).abs() < 1e-9 && (fall - 10.0).abs() < 1e-9, "{rise} {fall}");
        assert_eq!(model.function, "IQ");
        assert_eq!(model.ff, cell.ff);
        assert!((model.max_capacitance - 20e-15).abs() < 1e-27);

        // an input with no group at all
        let without: Vec<ArcTables> = tables.into_iter().filter(|tables| tables.arc.input != "D").collect();
        let error = refused(&cell, "sky130_fd_sc_hd__dfrtp_1", without);
        assert!(error.contains("dfrtp_1 input D has no group to take its capacitance from"), "{error}");
    }

    #[test]
    fn a_combinational_cell_takes_its_pin_capacitance_from_timed_arcs() {
        // A1 is timed in arc 2 alone, 3 fF rising and 3.5 fF falling; with its hidden arcs
        // 0, 1 and 3 the medians would be 2.5 and 3 fF
        let (cell, tables) = charged("a21oi_2");
        let model = cell_model(&cell, "sky130_fd_sc_hd__a21oi_2".into(), 7.5, 1.8, tables.clone()).unwrap();
        let (rise, fall) = capacitance(&model, "A1");
        assert!((rise - 3.0).abs() < 1e-9 && (fall - 3.5).abs() < 1e-9, "{rise} {fall}");
        assert_eq!((model.function.as_str(), model.ff.is_none()), ("(!((A1&A2)|B1))", true));

        let hidden: Vec<ArcTables> = tables.into_iter().filter(|tables| tables.arc.input != "A1" || tables.arc.is_hidden()).collect();
        let error = refused(&cell, "sky130_fd_sc_hd__a21oi_2", hidden);
        assert!(error.contains("a21oi_2 input A1 has no timed arc to take its capacitance from"), "{error}");
    }
}
