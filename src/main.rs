use std::collections::BTreeMap;
use std::path::{Path, PathBuf};
use std::time::Instant;

use anyhow::{bail, Context, Result};
use clap::{Parser, Subcommand};

use pirb::kits::cells::CellsFile;
use pirb::reports::diff;
use pirb::flow;
use pirb::simulation::run::Runner;
use pirb::simulation::store::Store;
use pirb::kits::sweep::Plan;

#[derive(Parser)]
#[command(name = "pirb", about = "Power regression bench for standard cells")]
struct Command {
    #[command(subcommand)]
    action: Action,
}

#[derive(Subcommand)]
enum Action {
    /// Characterise a plan's cells and write their Liberty
    Run {
        plan: PathBuf,
        /// Workers at once (default: one per core)
        #[arg(long, value_parser = worker_count)]
        jobs: Option<usize>,
        /// Store (default: pirb.sqlite in the plan's output folder)
        #[arg(long)]
        store: Option<PathBuf>,
    },
    /// Write the plan's Liberty again from the store, simulating nothing
    Liberty {
        plan: PathBuf,
        /// Store (default: pirb.sqlite in the plan's output folder)
        #[arg(long)]
        store: Option<PathBuf>,
    },
    /// Compare each changed tag of a plan with its baseline, from the store
    Diff {
        plan: PathBuf,
        /// Exit non-zero when any figure's worst change passes this many percent
        #[arg(long)]
        fail_above: Option<f64>,
        /// Store (default: pirb.sqlite in the plan's output folder)
        #[arg(long)]
        store: Option<PathBuf>,
        /// Also write the printed diff as a short reStructuredText page
        #[arg(long)]
        report: Option<PathBuf>,
    },
    /// Pirb's own checks of the written Liberty
    Check {
        #[command(subcommand)]
        check: CheckKind,
    },
    /// Cost per case and a check of the time step on a fixed sample of a plan
    Bench {
        plan: PathBuf,
        #[arg(long)]
        report: PathBuf,
        /// Store (default: pirb.sqlite in the plan's output folder)
        #[arg(long)]
        store: Option<PathBuf>,
        #[arg(long, default_value = pirb::checks::bench::FOLDER)]
        folder: PathBuf,
        /// Stores whose latest run of the plan is listed as an earlier cost step
        #[arg(long)]
        step: Vec<PathBuf>,
    },
    /// Every timed grid point of a plan's libraries again from the operating point, against the stored result after the opposite edge
    Preceding {
        plan: PathBuf,
        #[arg(long)]
        report: PathBuf,
        /// Workers at once (default: one per core)
        #[arg(long, value_parser = worker_count)]
        jobs: Option<usize>,
        /// Store (default: pirb.sqlite in the plan's output folder)
        #[arg(long)]
        store: Option<PathBuf>,
    },
    /// Write the page of a plan's latest run: cost, Pirb's checks and signoff's verdict per cell
    Report {
        plan: PathBuf,
        /// signoff's output folder of a configuration that judged one of the plan's libraries
        #[arg(long, required = true)]
        signoff: Vec<PathBuf>,
        #[arg(long)]
        report: PathBuf,
        /// Store (default: pirb.sqlite in the plan's output folder)
        #[arg(long)]
        store: Option<PathBuf>,
    },
    /// Print the arcs and hidden-power edges of cells.toml
    Cells {
        #[arg(default_value = "cells.toml")]
        file: PathBuf,
    },
    /// Look up every cell in each kit's netlists, Liberty files and LEF
    Kits {
        #[arg(long, default_value = "cells.toml")]
        cells: PathBuf,
        #[arg(long, default_value = "kits")]
        kits: PathBuf,
        /// Also write the table as a reStructuredText page
        #[arg(long)]
        report: Option<PathBuf>,
    },
    /// One ngspice session, cases on stdin (started by `pirb run`)
    #[command(hide = true)]
    Worker {
        #[arg(long)]
        folder: PathBuf,
    },
}

#[derive(Subcommand)]
enum CheckKind {
    /// Off-grid energies against separate ngspice -b batch runs
    Unseen { plan: PathBuf },
    /// Rise plus fall energy against the kit's shipped tables
    Shipped { plan: PathBuf },
    /// Chains of written cells timed by OpenSTA against ngspice
    Paths { plan: PathBuf },
    /// A small design mapped by Yosys to each written library, timed by OpenSTA, and its SDF read back
    Mapping { plan: PathBuf },
}

fn worker_count(text: &str) -> Result<usize, String> {
    match text.parse::<usize>() {
        Ok(0) => Err("at least one worker is needed".to_string()),
        Ok(count) => Ok(count),
        Err(error) => Err(format!("a count of workers is needed ({error})")),
    }
}

fn generator(plan: &Path) -> String {
    format!("written by pirb {} from plan {}", env!("CARGO_PKG_VERSION"), plan.display())
}

fn run(plan_path: &Path, jobs: Option<usize>, store_path: Option<&Path>) -> Result<()> {
    let started = Instant::now();
    let plan = Plan::load(plan_path)?;
    let store_path = &store_path.map(Path::to_path_buf).unwrap_or_else(|| flow::store_path(&plan));
    flow::check_output_folders(&plan)?;

    // inputs, all checked before the store is made or locked
    let inputs = pirb::simulation::ngspice::library_identity().and_then(|simulator| Ok((flow::setups(&plan, &simulator)?, simulator)));
    let (setups, simulator) = match inputs {
        Ok(inputs) => inputs,
        Err(error) => {
            // the old outputs go, unless a live run may hold the store and write them
            if let Ok(false) = pirb::simulation::store::held(store_path) {
                flow::remove_outputs(&plan)?;
            }
            return Err(error);
        }
    };
    let _lock = pirb::simulation::store::lock(store_path)?;
    flow::remove_outputs(&plan)?;
    let store = Store::open(store_path)?;
    let links = diff::links(&plan, &setups, &store, &simulator)?;
    let digest = flow::plan_digest(&plan)?;

    let options = plan.jobs.iter().map(|job| job.options.clone()).collect::<Vec<_>>().join(" ");
    let run = store.begin_plan_run(&plan.file.name, &plan_path.display().to_string(), &options, &simulator, &digest)?;
    let jobs = jobs.unwrap_or_else(|| std::thread::available_parallelism().map(|count| count.get()).unwrap_or(1));
    store.record_limits(run, &plan.file.limits)?;
    let mut runner = Runner::new(store, run, jobs, flow::run_folder(store_path, run))?;
    let done = flow::characterise(&mut runner, &setups)?;
    flow::diff_points(&mut runner, &setups, &links)?;

    for entry in &done {
        let setup = &setups[entry.setup];
        println!("{} {} {}: load limit {:.2} fF", setup.job.kit, setup.job.tag, setup.job.cell, entry.load_limit * 1e15);
        for tables in &entry.tables {
            let name = tables.arc.name();
            let midpoint = entry.midpoints.iter().find(|(arc, _, _)| *arc == name);
            let worst = midpoint.map(|(_, share, _)| format!(", worst midpoint {share:.2} of the bound")).unwrap_or_default();
            println!("  {name:<24} {} slews x {} loads{worst}", tables.grid.slews.len(), tables.grid.loads.len());
        }
        if let Some((arc, share, what)) = entry.midpoints.iter().max_by(|a, b| a.1.total_cmp(&b.1)) {
            println!("  worst checked midpoint: {share:.2} of the specification's bound, {arc} {what}");
        }
    }
    let identity = flow::identity(&plan, &runner.store, store_path, run)?;
    let (written, left_out) = flow::write_libraries(&plan, &setups, done, &generator(plan_path), &identity)?;
    println!("run {run}: {} cases simulated, {} from the store, in {:.1} s", runner.simulated, runner.cached, started.elapsed().as_secs_f64());
    for (cell, (count, seconds, analysis)) in &runner.spent {
        println!(
            "  {cell}: {count} cases, {seconds:.1} s in sessions, {analysis:.1} s of it in transients, overhead {:.1}% of the transient",
            100.0 * (seconds - analysis) / analysis
        );
    }
    if !runner.loads.is_empty() {
        let mean = runner.loads.iter().sum::<f64>() / runner.loads.len() as f64;
        println!("  {} sessions, model load {mean:.1} s on average", runner.loads.len());
    }
    for path in &written {
        println!("wrote {}", path.display());
    }
    for reason in &left_out {
        println!("left out {reason}");
    }
    if !links.is_empty() {
        let rows = diff::compare(&runner.store, &links, &setups)?;
        print!("{}", diff::print(&rows));
        for path in diff::write_csv(&flow::libraries_folder(&plan), &rows)? {
            println!("wrote {}", path.display());
        }
    }
    Ok(())
}

fn diff(plan_path: &Path, fail_above: Option<f64>, store_path: Option<&Path>, report: Option<&Path>) -> Result<()> {
    if let Some(percent) = fail_above {
        if !percent.is_finite() || percent < 0.0 {
            bail!("--fail-above takes a percentage of zero or more, not {percent}");
        }
    }
    let plan = Plan::load(plan_path)?;
    if plan.file.pairs.is_empty() {
        bail!("plan {} names no pair to diff", plan_path.display());
    }
    let store_path = &store_path.map(Path::to_path_buf).unwrap_or_else(|| flow::store_path(&plan));
    let store = Store::open_read_only(store_path)?;
    let simulator = pirb::simulation::ngspice::library_identity()?;
    let setups = flow::setups(&plan, &simulator)?;
    let links = diff::links(&plan, &setups, &store, &simulator)?;
    let rows = diff::compare(&store, &links, &setups)?;
    let printed = diff::print(&rows);
    print!("{printed}");
    if let Some(report) = report {
        let mut command = format!("pirb diff {}", plan_path.display());
        command.push_str(&flow::store_option(store_path, &flow::store_path(&plan)));
        command.push_str(&format!(" --report {}", report.display()));
        let run = store.latest_run(&plan.file.name)?.with_context(|| format!("the store holds no run of plan {}", plan.file.name))?;
        std::fs::write(report, diff::report(&plan.file.name, &command, run, &rows)).with_context(|| format!("writing {}", report.display()))?;
        println!("wrote {}", report.display());
    }
    for path in diff::write_csv(&flow::libraries_folder(&plan), &rows)? {
        println!("wrote {}", path.display());
    }
    if let Some(percent) = fail_above {
        let failures = diff::failures(&rows, percent);
        if !failures.is_empty() {
            bail!("{} figures changed by more than {percent}%:\n{}", failures.len(), failures.join("\n"));
        }
        println!("every figure's worst change is within {percent}%");
    }
    Ok(())
}

fn liberty(plan_path: &Path, store_path: Option<&Path>) -> Result<()> {
    let plan = Plan::load(plan_path)?;
    let store_path = &store_path.map(Path::to_path_buf).unwrap_or_else(|| flow::store_path(&plan));
    let store = Store::open_read_only(store_path)?;
    let simulator = pirb::simulation::ngspice::library_identity()?;
    let setups = flow::setups(&plan, &simulator)?;

    // The old libraries stay while the store can't be read, and go once it has been read
    // and lacks the plan's grids, results or run, or once they are about to be replaced.
    let judged = flow::check_grid_runs(&plan, plan_path, &store, store_path, &setups)
        .and_then(|_| flow::from_store(&plan, plan_path, &store, store_path, &setups))
        .and_then(|done| if done.is_empty() { Ok(None) } else { Ok(Some((flow::latest_plan_run(&plan, plan_path, &store, store_path)?, done))) });
    let written = match judged {
        Err(error) if pirb::simulation::store::is_store_error(&error) => return Err(error),
        Err(error) => Err(error),
        Ok(None) => {
            println!("plan {} builds no library", plan_path.display());
            return Ok(());
        }
        Ok(Some((run, done))) => {
            flow::identity(&plan, &store, store_path, run).and_then(|identity| flow::write_libraries(&plan, &setups, done, &generator(plan_path), &identity))
        }
    };
    let (written, left_out) = match written {
        Ok(written) => written,
        Err(error) => match flow::remove_libraries(&plan) {
            Ok(()) => return Err(error),
            Err(removal) => bail!("{error:#}\n{removal:#}"),
        },
    };
    for path in &written {
        println!("wrote {}", path.display());
    }
    for reason in &left_out {
        println!("left out {reason}");
    }
    Ok(())
}

fn report(plan_path: &Path, signoff: &[PathBuf], report: &Path, store: Option<&Path>) -> Result<()> {
    let plan = Plan::load(plan_path)?;
    let store = store.map(Path::to_path_buf).unwrap_or_else(|| flow::store_path(&plan));
    let command = std::iter::once("pirb".to_string()).chain(std::env::args().skip(1)).collect::<Vec<_>>().join(" ");
    let release = pirb::reports::report::gather(plan_path, &plan, &store, signoff, &command)?;
    std::fs::write(report, pirb::reports::report::render(&release)).with_context(|| format!("cannot write {}", report.display()))?;
    println!("wrote {} from run {} of plan {}", report.display(), release.run.id, plan.file.name);
    Ok(())
}

fn preceding(plan_path: &Path, report: &Path, jobs: Option<usize>, store: Option<&Path>) -> Result<()> {
    pirb::checks::preceding::check_report(report)?;
    let plan = Plan::load(plan_path)?;
    let store = store.map(Path::to_path_buf).unwrap_or_else(|| flow::store_path(&plan));
    let command = std::iter::once("pirb".to_string()).chain(std::env::args().skip(1)).collect::<Vec<_>>().join(" ");
    let jobs = jobs.unwrap_or_else(|| std::thread::available_parallelism().map(|count| count.get()).unwrap_or(1));
    let comparison = pirb::checks::preceding::compare(plan_path, &store, jobs, &command)?;
    let text = pirb::checks::preceding::render(&comparison);
    print!("{text}");
    std::fs::write(report, &text).with_context(|| format!("cannot write {}", report.display()))?;
    println!("wrote {}", report.display());
    let failed: usize = comparison.jobs.iter().map(|job| job.failed.len()).sum();
    let compared: usize = comparison.jobs.iter().map(|job| job.points).sum();
    if failed > 0 {
        bail!("{failed} of {} points failed from the operating point, listed in {}", failed + compared, report.display());
    }
    Ok(())
}

fn cells(file: &Path) -> Result<()> {
    let cells = CellsFile::load(file)?;
    for cell in &cells.cell {
        println!("{} ({}): {} = {}", cell.name, cell.class, cell.output, cell.function);
        if let Some(ff) = &cell.ff {
            println!("  ff {}: clocked_on {}, next_state {}, clear {}", ff.state, ff.clocked_on, ff.next_state, ff.clear);
        }
        for arc in cell.arcs()? {
            let when = arc.side.when();
            let when = if when.is_empty() { "always".to_string() } else { when };
            let edges: Vec<&str> = arc.edges().iter().map(|rising| pirb::simulation::cases::edge_name(*rising)).collect();
            let edges = if arc.is_clocked() { format!(", {}", edges.join(" and ")) } else { String::new() };
            match &arc.sense {
                Some(sense) if arc.is_clocked() => println!("  arc    {} -> {} {} when {when} ({sense:?}{edges})", arc.input, arc.output, arc.timing_type.liberty()),
                Some(sense) => println!("  arc    {} -> {} when {when} ({sense:?})", arc.input, arc.output),
                None => println!("  hidden {} when {when} (output held {}{edges})", arc.input, u8::from(arc.output_when_still == Some(true))),
            }
        }
    }
    Ok(())
}

fn kits(cells: &Path, folder: &Path, report: Option<&Path>) -> Result<()> {
    let survey = pirb::kits::survey::survey(cells, folder)?;
    print!("{}", survey.presence_table());
    if let Some(report) = report {
        let command = std::iter::once("pirb".to_string()).chain(std::env::args().skip(1)).collect::<Vec<_>>().join(" ");
        std::fs::write(report, survey.render(&command)).with_context(|| format!("cannot write {}", report.display()))?;
        println!("wrote {}", report.display());
    }
    let missing = survey.missing();
    if !missing.is_empty() {
        bail!("a cell is missing from a kit's files in {} of {} rows:\n{}", missing.len(), survey.rows.len(), missing.join("\n"));
    }
    Ok(())
}

fn check(kind: CheckKind) -> Result<()> {
    let (CheckKind::Unseen { plan: path } | CheckKind::Shipped { plan: path } | CheckKind::Paths { plan: path } | CheckKind::Mapping { plan: path }) = &kind;
    let plan = Plan::load(path)?;
    let simulator = pirb::simulation::ngspice::library_identity()?;
    let setups: Vec<_> = flow::setups(&plan, &simulator)?.into_iter().filter(|setup| setup.job.library).collect();
    if setups.is_empty() {
        bail!("plan {} builds no library to check", path.display());
    }

    // cells left out of their libraries
    let store_path = flow::store_path(&plan);
    pirb::simulation::store::check_exists(&store_path)?;
    let _lock = match kind {
        CheckKind::Unseen { .. } => Some(pirb::simulation::store::lock(&store_path)?),
        _ => None,
    };
    let store = match kind {
        CheckKind::Unseen { .. } => Store::open(&store_path)?,
        _ => Store::open_read_only(&store_path)?,
    };
    flow::check_grid_runs(&plan, path, &store, &store_path, &setups)?;
    let left_out = pirb::checks::left_out::find(&plan, &store, &store_path)?;
    let mut failures = pirb::checks::left_out::judge(&left_out, &plan.file.pending);
    failures.extend(pirb::checks::left_out::stray_rows(&plan)?);

    let mut libraries: BTreeMap<(String, String), Vec<&pirb::simulation::cases::Setup>> = BTreeMap::new();
    for setup in &setups {
        let members = libraries.entry((setup.job.kit.clone(), setup.job.tag.clone())).or_default();
        if !left_out.iter().any(|cell| cell.is(&setup.job.kit, &setup.job.tag, &setup.job.cell)) {
            members.push(setup);
        }
    }
    let reports = flow::reports_folder(&plan);
    if let CheckKind::Unseen { .. } = kind {
        for (kit, tag) in libraries.keys() {
            flow::remove_file(&pirb::checks::unseen::worst_path(&reports, kit, tag))?;
        }
    }
    if let CheckKind::Shipped { .. } = kind {
        for (kit, tag) in libraries.keys() {
            for path in pirb::checks::reference::report_paths(&reports, &format!("{kit}_{tag}")) {
                flow::remove_file(&path)?;
            }
        }
    }

    // libraries that another plan, store or run wrote, or that hold a left-out cell
    let refused = flow::library_problems(&plan, path, &store, &store_path, &left_out)?;
    if !refused.is_empty() {
        failures.extend(refused);
        bail!("the check failed:\n{}", failures.join("\n"));
    }
    libraries.retain(|(kit, tag), members| {
        if members.is_empty() {
            println!("{kit} {tag}: every cell is left out, so there is no library to check");
        }
        !members.is_empty()
    });
    if libraries.is_empty() {
        failures.push(format!("every cell of plan {} is left out, so nothing was checked", path.display()));
        bail!("the check failed:\n{}", failures.join("\n"));
    }

    match kind {
        CheckKind::Unseen { .. } => {
            let batches = flow::check_folder(&plan, "batch");

            // The batches that the store lacks run side by side, one ngspice -b per core,
            // and go into the store. A cell whose deck or run fails is left to the loop
            // below, which runs it again and reports the error.
            let mut missing = Vec::new();
            for ((kit, tag), members) in &libraries {
                for setup in members {
                    let Ok(deck) = pirb::checks::unseen::batch_deck(setup, &flow::library_path(&plan, kit, tag)) else { continue };
                    let key = pirb::checks::unseen::batch_key(&deck, &setup.options.init)?;
                    if store.batch(&key)?.is_none() {
                        missing.push((key, deck, setup.options.init.clone(), pirb::checks::unseen::folder(&batches, kit, tag, &setup.cell.name)));
                    }
                }
            }
            let cores = std::thread::available_parallelism().map(|count| count.get()).unwrap_or(1);
            let queue = std::sync::Mutex::new(missing.iter().collect::<Vec<_>>());
            let outputs = std::sync::Mutex::new(Vec::new());
            std::thread::scope(|scope| {
                for _ in 0..cores.min(missing.len()) {
                    scope.spawn(|| loop {
                        let Some((key, deck, init, folder)) = queue.lock().unwrap().pop() else { break };
                        if let Ok(output) = pirb::checks::unseen::simulate(deck, init, folder) {
                            outputs.lock().unwrap().push((key.clone(), deck.clone(), output));
                        }
                    });
                }
            });
            let mut simulated = std::collections::BTreeSet::new();
            for (key, deck, output) in outputs.into_inner().unwrap() {
                store.save_batch(&key, &deck, &output)?;
                simulated.insert(key);
            }

            let mut worst: Option<(f64, String)> = None;
            for ((kit, tag), members) in &libraries {
                let library = flow::library_path(&plan, kit, tag);
                let mut cells = Vec::new();
                for setup in members {
                    let folder = pirb::checks::unseen::folder(&batches, kit, tag, &setup.cell.name);
                    let report = match pirb::checks::unseen::check(setup, &library, &store, &folder) {
                        Ok(report) => report,
                        Err(error) => {
                            failures.push(format!("{kit} {tag} {}: {error:#}", setup.cell.name));
                            continue;
                        }
                    };
                    let fresh = report.simulated || simulated.contains(&report.key);
                    println!("unseen points of {kit} {tag} {} ({})", setup.cell.name, if fresh { "simulated" } else { "batch results from the store" });
                    print!("{}", pirb::checks::unseen::print(&report));
                    for line in report.lines.iter().filter(|line| !line.passed) {
                        failures.push(format!("{} at slew {:.4e} load {:.4e}: table {:.4e}, batch {:.4e}", line.what, line.slew, line.load, line.table, line.batch));
                    }
                    match report.worst_unseen {
                        Some((share, what)) => {
                            cells.push(pirb::checks::unseen::CellWorst { cell: setup.kit.cell_name(&setup.cell.name), share, point: what.clone() });
                            pirb::checks::unseen::keep_worst(&mut worst, share, || what);
                        }
                        None => failures.push(format!("{kit} {tag} {}: no unseen point was judged", setup.cell.name)),
                    }
                }
                if !cells.is_empty() {
                    let path = pirb::checks::unseen::worst_path(&reports, kit, tag);
                    pirb::checks::unseen::write_worst(&path, &library, &cells)?;
                    println!("wrote {}", path.display());
                }
            }
            if let Some((share, what)) = worst {
                println!("worst unseen point: {share:.2} of the bound, {what}");
            }
        }
        CheckKind::Shipped { .. } => {
            for ((kit, tag), members) in &libraries {
                let setup = members[0];
                let cells: Vec<String> = members.iter().map(|member| member.kit.cell_name(&member.cell.name)).collect();
                let kit_lib = setup.kit.header_path(&setup.job.corner)?;
                if let Err(error) = pirb::checks::reference::check(&flow::library_path(&plan, kit, tag), &kit_lib, &cells, &reports, &format!("{kit}_{tag}")) {
                    failures.push(format!("{kit} {tag}: {error:#}"));
                }
            }
        }
        CheckKind::Paths { .. } => {
            for ((kit, tag), members) in &libraries {
                let setup = members[0];
                let folder = flow::check_folder(&plan, "paths").join(format!("{kit}-{tag}"));
                let cells: Vec<pirb::kits::cells::Cell> = members.iter().map(|member| member.cell.clone()).collect();
                if let Err(error) = pirb::checks::paths::check(&flow::library_path(&plan, kit, tag), &setup.kit, &cells, &setup.job.corner, &folder) {
                    failures.push(format!("{kit} {tag}: {error:#}"));
                }
            }
        }
        CheckKind::Mapping { .. } => {
            for (kit, tag) in libraries.keys() {
                let library = flow::library_path(&plan, kit, tag);
                let folder = flow::check_folder(&plan, "mapping").join(format!("{kit}-{tag}"));
                println!("mapping of {} with {kit} {tag} ({})", pirb::checks::mapping::DESIGN, library.display());
                if let Err(error) = pirb::checks::mapping::check(&library, &folder) {
                    failures.push(format!("{kit} {tag}: {error:#}"));
                }
            }
        }
    }
    if !failures.is_empty() {
        bail!("the check failed:\n{}", failures.join("\n"));
    }
    Ok(())
}

fn main() -> Result<()> {
    match Command::parse().action {
        Action::Check { check: kind } => check(kind),
        Action::Run { plan, jobs, store } => run(&plan, jobs, store.as_deref()),
        Action::Liberty { plan, store } => liberty(&plan, store.as_deref()),
        Action::Diff { plan, fail_above, store, report } => diff(&plan, fail_above, store.as_deref(), report.as_deref()),
        Action::Bench { plan, report, store, folder, step } => {
            let store = store.unwrap_or_else(|| flow::default_store(&plan));
            pirb::simulation::store::check_exists(&store)?;
            pirb::checks::bench::bench(&plan, &store, &folder, &report, &step).map(|_| ())
        }
        Action::Report { plan, signoff, report: page, store } => report(&plan, &signoff, &page, store.as_deref()),
        Action::Preceding { plan, report: page, jobs, store } => preceding(&plan, &page, jobs, store.as_deref()),
        Action::Cells { file } => cells(&file),
        Action::Kits { cells, kits: folder, report } => kits(&cells, &folder, report.as_deref()),
        Action::Worker { folder } => pirb::simulation::worker::serve(&folder),
    }
}
