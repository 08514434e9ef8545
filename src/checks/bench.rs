use std::collections::BTreeMap;
use std::fmt::Write as _;
use std::path::Path;
use std::process::Command;
use std::time::Instant;

use anyhow::{bail, Context, Result};
use rusqlite::{params, Connection, OptionalExtension};

use crate::simulation::cases::{edge_name, Point, Setup};
use crate::kits::cells::Arc;
use crate::flow;
use crate::tables::grid;
use crate::simulation::measure::Raw;
use crate::simulation::ngspice;
use crate::simulation::run::{Request, Runner};
use crate::simulation::store::{CaseRow, Grid, Store};
use crate::kits::sweep::{Job, Plan};
use crate::tables::table::{self, Figures};
use crate::simulation::worker::CaseSpec;

pub const STEP_TIME_BOUND: f64 = 0.2e-12;
pub const STEP_ENERGY_SHARE: f64 = 0.005;
pub const OVERHEAD_SHARE: f64 = 0.20;
/// Energies near zero are judged against this floor where it is larger than the share.
pub const STEP_ENERGY_FLOOR: f64 = 0.05e-15;
pub const FINE_STEP: f64 = 1e-12;
/// A 1 ps case may accept this many times as many points as its stop time holds steps.
/// The plan's own limit is sized for the chosen steps and would halt the longer cases.
pub const FINE_POINTS_FACTOR: f64 = 2.0;
pub const CI_CORES: usize = 2;
pub const CI_BUDGET: f64 = 25.0 * 60.0;
/// Transients that the flip-flops of the CI plan may run, counted from the plan's run.
pub const FLIP_FLOP_TRANSIENTS: usize = 1200;
pub const FOLDER: &str = "build/runs/bench";

/// Session and separate-run cost of one job's sample.
#[derive(Clone, Debug)]
pub struct CellCost {
    pub job: String,
    pub cases: usize,
    pub sessions: usize,
    /// Mean model load per session, seconds.
    pub load: f64,
    /// Mean seconds per case in the worker, and of that the transient alone.
    pub case: f64,
    pub transient: f64,
    pub overhead: f64,
    /// Session seconds per case with the model load shared over the session's cases.
    pub shared: f64,
    /// Mean seconds per case as a separate `ngspice -b` process.
    pub separate: Option<f64>,
}

/// The largest difference of one figure between the chosen step and the 1 ps step.
#[derive(Clone, Debug, PartialEq)]
pub struct Worst {
    pub chosen: f64,
    pub fine: f64,
    /// The difference as a share of its allowance, above 1 on a miss.
    pub share: f64,
    pub case: String,
}

/// The largest differences of delay, transition and energy between two ways of running
/// the same points, over the points compared.
#[derive(Clone, Debug, Default)]
pub struct Differences {
    pub delay: Option<Worst>,
    pub transition: Option<Worst>,
    pub energy: Option<Worst>,
    pub compared: usize,
}

/// Seconds per hidden-power case of one job's sample after the opposite edge and from
/// the operating point.
#[derive(Clone, Debug)]
pub struct PriorCost {
    pub job: String,
    pub cases: usize,
    pub with_prior: f64,
    pub without: f64,
}

/// A flip-flop job whose 1 ps comparison and separate runs took part of its sample, with
/// the mean seconds of those cases at 1 ps and at the chosen step.
#[derive(Clone, Debug)]
pub struct Partial {
    pub job: String,
    pub cases: usize,
    pub sample: usize,
    pub fine: f64,
    pub chosen: f64,
}

/// Estimated cost of one job of the plan from the cases of its latest run.
#[derive(Clone, Debug)]
pub struct Sizing {
    pub job: String,
    pub flip_flop: bool,
    pub cases: usize,
    /// Transients of the passing cases, each of which gave one case or a rise and a fall.
    pub transients: usize,
    pub case_seconds: f64,
    pub sessions: usize,
    pub load_seconds: f64,
    /// Whether the sessions are estimated from the plan's rounds, the run having
    /// recorded none.
    pub estimated: bool,
    pub hidden_cases: usize,
    pub hidden_seconds: f64,
}

/// The cost of the latest run of the plan in one store, each store made by a version of
/// the method, so that the steps that cut the cost stand side by side.
#[derive(Clone, Debug, PartialEq)]
pub struct Step {
    pub label: String,
    pub run: i64,
    pub axis_points: Option<usize>,
    pub cases: usize,
    pub hidden_cases: usize,
    pub case_seconds: f64,
    /// Accepted time points over the run's cases, which the load of the machine does not move.
    pub points: u64,
    pub sessions: Option<usize>,
    pub load_seconds: Option<f64>,
}

impl Step {
    pub fn total(&self) -> Option<f64> {
        self.load_seconds.map(|loads| loads + self.case_seconds)
    }
}

/// The latest run of a plan in a store, read without changing the store, over the cases
/// and model loads of the given jobs (kit, tag and cell) alone, so that a store made on a
/// larger sample can stand beside one made on the plan's own.
pub fn step(store_path: &Path, plan: &str, jobs: &[Job]) -> Result<Step> {
    let store = Store::open_read_only_any_layout(store_path)?;
    if jobs.is_empty() {
        bail!("no job to count in the store {}", store_path.display());
    }
    let shown = store_path.display();
    let run: i64 = store
        .read(|connection| Ok(connection.query_row("select max(id) from runs where tag = ?1", params![plan], |row| row.get::<_, Option<i64>>(0))?))?
        .with_context(|| format!("the store {shown} has no run of plan {plan}"))?;

    // stores made before the tag was recorded hold the default model set alone
    let tagged: bool = store.read(|connection| {
        Ok(connection.query_row("select count(*) from pragma_table_info('cases') where name = 'tag'", [], |row| row.get::<_, i64>(0))? > 0)
    })?;
    let rows: Vec<(String, Option<f64>, Option<i64>)> = store.read(|connection| {
        let mut statement = connection.prepare(&format!(
            "select cases.arc, cases.seconds, json_extract(results.raw, '$.points') from cases left join results using (key) \
             where cases.run = ?1 and cases.status = 'ok' and cases.kit = ?2 and cases.corner = ?3 and cases.options = ?4 and cases.cell = ?5 {}",
            if tagged { "and cases.tag = ?6" } else { "and ?6 = 'default'" }
        ))?;
        let mut rows = Vec::new();
        for job in jobs {
            let sixth = if tagged { job.tag.clone() } else { job.models.clone() };
            for row in statement.query_map(params![run, job.kit, job.corner, job.options, job.cell, sixth], |row| Ok((row.get(0)?, row.get(1)?, row.get(2)?)))? {
                rows.push(row?);
            }
        }
        Ok(rows)
    })?;
    let (mut cases, mut hidden, mut case_seconds, mut points) = (0usize, 0usize, 0.0, 0u64);
    for (arc, seconds, count) in rows {
        let seconds = seconds.with_context(|| format!("a case of run {run} in the store {shown} was not timed"))?;
        let count = count.with_context(|| format!("a passing case of run {run} in the store {shown} has no result"))?;
        cases += 1;
        hidden += usize::from(arc.contains(":hidden:"));
        case_seconds += seconds;
        points += count as u64;
    }
    if cases == 0 {
        bail!("run {run} of the store {shown} has no passing case of the plan's jobs");
    }

    let has = |table: &str| -> Result<bool> {
        store.read(|connection| {
            Ok(connection.query_row("select count(*) from sqlite_master where type = 'table' and name = ?1", params![table], |row| row.get::<_, i64>(0))? > 0)
        })
    };
    let (sessions, load_seconds) = if has("sessions")? {
        let loads: Vec<f64> = store.read(|connection| {
            let mut statement = connection.prepare("select seconds from sessions where run = ?1 and job = ?2")?;
            let mut loads = Vec::new();
            for job in jobs {
                for loaded in statement.query_map(params![run, job_label(job)], |row| row.get::<_, f64>(0))? {
                    loads.push(loaded?);
                }
            }
            Ok(loads)
        })?;
        if loads.is_empty() {
            bail!("run {run} of the store {shown} recorded no model load of the plan's jobs");
        }
        (Some(loads.len()), Some(loads.iter().sum()))
    } else {
        (None, None)
    };
    let axis_points = if has("run_limits")? {
        store
            .read(|connection| {
                Ok(connection.query_row("select axis_points from run_limits where run = ?1", params![run], |row| row.get::<_, i64>(0)).optional()?)
            })?
            .map(|points| points as usize)
    } else {
        None
    };
    let label = store_path.file_stem().map(|stem| stem.to_string_lossy().into_owned()).unwrap_or_default();
    Ok(Step { label, run, axis_points, cases, hidden_cases: hidden, case_seconds, points, sessions, load_seconds })
}

#[derive(Clone, Debug, Default)]
pub struct Summary {
    pub plan: String,
    pub command: String,
    pub cores: usize,
    pub load_average: Option<String>,
    pub simulator: Option<String>,
    pub sample: usize,
    pub cells: Vec<CellCost>,
    pub step: Differences,
    pub start: Differences,
    pub prior_costs: Vec<PriorCost>,
    /// Flip-flop jobs, which are never run from the operating point.
    pub flip_flops: Vec<String>,
    pub partial: Vec<Partial>,
    pub run: Option<i64>,
    pub rounds: usize,
    pub sizing: Vec<Sizing>,
    pub steps: Vec<Step>,
    pub misses: Vec<String>,
}

impl Summary {
    pub fn cpu_seconds(&self) -> Option<f64> {
        if self.sizing.is_empty() {
            return None;
        }
        Some(self.sizing.iter().map(|sizing| sizing.case_seconds + sizing.load_seconds).sum())
    }
}

/// The sample of one arc, chosen by grid position alone: the first, middle and last
/// points of the diagonal and the first slew at the last load, or for hidden power the
/// first and last slew at the one load. Each point is taken on every table edge of the arc.
pub fn sample(arc: &Arc, grid: &Grid) -> Result<Vec<Point>> {
    let slews = &grid.slews;
    let loads = &grid.loads;
    if slews.is_empty() || loads.is_empty() {
        bail!("the grid of {} has an empty axis", arc.name());
    }
    let positions: Vec<(usize, usize)> = if arc.is_hidden() {
        if loads.len() != 1 {
            bail!("the hidden-power grid of {} has {} loads where it should have one", arc.name(), loads.len());
        }
        vec![(0, 0), (slews.len() - 1, 0)]
    } else {
        let (last_slew, last_load) = (slews.len() - 1, loads.len() - 1);
        vec![(0, 0), (slews.len() / 2, loads.len() / 2), (last_slew, last_load), (0, last_load)]
    };
    let mut unique: Vec<(usize, usize)> = Vec::new();
    for position in positions {
        if !unique.contains(&position) {
            unique.push(position);
        }
    }

    let expected = grid::expected(grid, arc);
    let mut points = Vec::new();
    for rising in arc.edges() {
        for (slew, load) in &unique {
            let (slew, load) = (slews[*slew], loads[*load]);
            points.push(Point { arc: arc.name(), rising, slew, load, expected: expected(slew, load) });
        }
    }
    Ok(points)
}

/// Whether a job's cell is a flip-flop, whose cases set its state by a sequence.
pub fn is_flip_flop(arcs: &[Arc]) -> bool {
    arcs.iter().any(Arc::is_clocked)
}

/// The points of a job's sample that also run at a 1 ps step and as separate runs: all of
/// a combinational cell's. A flip-flop's case at 1 ps takes about 40 times as long as at
/// the chosen step, so for each input it keeps the first slew at the last load of the
/// input's first timed arc and the first slew of its first hidden-power arc.
pub fn fine_sample(arcs: &[Arc], points: &[Point]) -> Vec<Point> {
    if !is_flip_flop(arcs) {
        return points.to_vec();
    }
    let mut inputs: Vec<&str> = Vec::new();
    for arc in arcs {
        if !inputs.contains(&arc.input.as_str()) {
            inputs.push(&arc.input);
        }
    }
    let mut kept = Vec::new();
    for input in inputs {
        for hidden in [false, true] {
            let Some(arc) = arcs.iter().find(|arc| arc.input == input && arc.is_hidden() == hidden) else { continue };
            let own: Vec<&Point> = points.iter().filter(|point| point.arc == arc.name()).collect();
            let Some(slew) = own.iter().map(|point| point.slew).min_by(f64::total_cmp) else { continue };
            let Some(load) = own.iter().filter(|point| point.slew == slew).map(|point| point.load).max_by(f64::total_cmp) else { continue };
            kept.extend(own.into_iter().filter(|point| point.slew == slew && point.load == load).cloned());
        }
    }
    kept
}

pub fn sample_job(store: &Store, job: &Job, arcs: &[Arc]) -> Result<Vec<Point>> {
    let mut points = Vec::new();
    for arc in arcs {
        let (grid, _) = store
            .grid(&job.kit, &job.tag, &job.cell, &arc.name())?
            .with_context(|| format!("the store has no grid for {} {} {} (run pirb run first)", job.kit, job.cell, arc.name()))?;
        points.extend(sample(arc, &grid)?);
    }
    Ok(points)
}

/// Overhead of the session over the transient, as a share of the transient.
pub fn overhead(seconds: f64, analysis: f64) -> Result<f64> {
    if !(analysis > 0.0 && analysis.is_finite() && seconds.is_finite()) {
        bail!("no usable transient time ({analysis} s of {seconds} s)");
    }
    if seconds < analysis {
        bail!("the cases took {seconds} s, less than their transients ({analysis} s)");
    }
    Ok((seconds - analysis) / analysis)
}

pub fn overhead_within(share: f64) -> bool {
    share < OVERHEAD_SHARE
}

/// Delay or transition difference as a share of its bound.
pub fn time_share(chosen: f64, fine: f64) -> f64 {
    (chosen - fine).abs() / STEP_TIME_BOUND
}

pub fn energy_allowance(fine: f64) -> f64 {
    (STEP_ENERGY_SHARE * fine.abs()).max(STEP_ENERGY_FLOOR)
}

pub fn energy_share(chosen: f64, fine: f64) -> f64 {
    (chosen - fine).abs() / energy_allowance(fine)
}

/// Keeps the candidate where it is further from its figure than the worst so far.
pub fn keep_worse(worst: &mut Option<Worst>, candidate: Worst) {
    if worst.as_ref().is_none_or(|current| candidate.share > current.share) {
        *worst = Some(candidate);
    }
}

/// The same tran line with a 1 ps step and maximum step, and its stop time.
pub fn fine_tran(tran: &str) -> Result<(String, f64)> {
    let words: Vec<&str> = tran.split_whitespace().collect();
    let ["tran", _, stop, "0", _] = words.as_slice() else {
        bail!("unexpected tran line '{tran}'");
    };
    let stop: f64 = stop.parse().with_context(|| format!("stop time of '{tran}'"))?;
    if !(stop > 0.0 && stop.is_finite()) {
        bail!("stop time of '{tran}' is not positive");
    }
    Ok((format!("tran {FINE_STEP:e} {stop:e} 0 {FINE_STEP:e}"), stop))
}

fn fine_case(setup: &Setup, mut spec: CaseSpec, mut row: CaseRow) -> Result<(CaseSpec, CaseRow)> {
    let (tran, stop) = fine_tran(&spec.tran)?;
    spec.tran = tran;

    // the reference steps on the 1 ps maximum alone, without the edges' breakpoints
    let breaks = crate::simulation::cases::BREAK_SOURCES.map(|source| format!("alter @{source}[pulse]"));
    spec.alter.retain(|line| !breaks.iter().any(|prefix| line.starts_with(prefix)));
    spec.alter.extend(crate::simulation::cases::BREAK_SOURCES.map(crate::simulation::cases::no_breaks));
    spec.watch.max_points = spec.watch.max_points.max((FINE_POINTS_FACTOR * stop / FINE_STEP).ceil() as usize);
    let (key, edge) = (std::mem::take(&mut spec.key), spec.edge);
    let suffix = key.rsplit('-').next().context("a case key without its edge")?.to_string();
    spec.transient = String::new();
    spec.edge = 0;
    spec.transient = setup.session.case(&[serde_json::to_string(&spec)?]);
    spec.edge = edge;
    spec.key = format!("{}-{suffix}", spec.transient);
    row.key = spec.key.clone();
    Ok((spec, row))
}

/// A session deck made standalone: a control block before `.end` that sets up the case
/// and runs its transient.
pub fn standalone(deck_text: &str, lines: &[String], tran: &str) -> Result<String> {
    let body = deck_text.trim_end();
    let (head, last) = match body.rfind('\n') {
        Some(cut) => body.split_at(cut + 1),
        None => bail!("the session deck has a single line"),
    };
    if !last.trim().eq_ignore_ascii_case(".end") {
        bail!("the session deck ends with '{}' where .end was expected", last.trim());
    }
    let mut text = head.to_string();
    text.push_str(".control\n");
    for line in lines {
        text.push_str(line);
        text.push('\n');
    }
    text.push_str(tran);
    text.push_str("\nquit\n.endc\n.end\n");
    Ok(text)
}

/// Data rows of the one transient of a separate run. Anything else fails the run.
pub fn separate_rows(success: bool, output: &str) -> Result<usize> {
    let lines: Vec<String> = output.lines().map(str::to_string).collect();
    let errors = ngspice::error_lines(&lines);
    if !errors.is_empty() {
        bail!("ngspice reported {}", errors.join(" | "));
    }
    if !success {
        bail!("ngspice -b failed");
    }
    let counts: Vec<&str> = lines.iter().filter_map(|line| line.trim().strip_prefix("No. of Data Rows :")).collect();
    let [count] = counts.as_slice() else {
        bail!("ngspice -b printed {} data row counts where one transient was run", counts.len());
    };
    let rows: usize = count.trim().parse().with_context(|| format!("unparsed data row count '{}'", count.trim()))?;
    if rows == 0 {
        bail!("the transient has no data rows");
    }
    Ok(rows)
}

fn run_separate(folder: &Path, deck: &str, init: &[String]) -> Result<f64> {
    if folder.exists() {
        std::fs::remove_dir_all(folder)?;
    }
    std::fs::create_dir_all(folder)?;
    std::fs::write(folder.join(".spiceinit"), init.join("\n") + "\n")?;
    std::fs::write(folder.join("case.sp"), deck)?;
    let started = Instant::now();
    let result = Command::new("ngspice").arg("-b").arg("case.sp").current_dir(folder).output().context("cannot run ngspice -b")?;
    let seconds = started.elapsed().as_secs_f64();
    let output = format!("{}{}", String::from_utf8_lossy(&result.stdout), String::from_utf8_lossy(&result.stderr));
    std::fs::write(folder.join("case.log"), &output)?;
    separate_rows(result.status.success(), &output).with_context(|| format!("the separate run in {}", folder.display()))?;
    Ok(seconds)
}

fn job_label(job: &Job) -> String {
    format!("{} {} {}", job.kit, job.tag, job.cell)
}

pub fn describe(setup: &Setup, point: &Point) -> String {
    format!(
        "{} {} {} edge, slew {:.1} ps, load {:.2} fF",
        setup.job.cell,
        point.arc,
        edge_name(point.rising),
        point.slew * 1e12,
        point.load * 1e15
    )
}

fn requests(setup: &Setup, index: usize, points: &[Point]) -> Result<Vec<Request>> {
    points
        .iter()
        .map(|point| {
            let (spec, row) = setup.case(point)?;
            Ok(Request { setup: index, spec, row })
        })
        .collect()
}

/// Keeps the worst difference of each figure of one point, and returns a line for each
/// figure whose difference is past its bound, worded by the two ways compared.
pub fn compare(differences: &mut Differences, case: &str, chosen: &Figures, other: &Figures, ways: (&str, &str)) -> Result<Vec<String>> {
    let mut misses = Vec::new();
    let times = [("delay", chosen.delay, other.delay), ("transition", chosen.transition, other.transition)];
    for (name, chosen_time, other_time) in times {
        match (chosen_time, other_time) {
            (Some(chosen_time), Some(other_time)) => {
                let share = time_share(chosen_time, other_time);
                if share > 1.0 {
                    misses.push(format!(
                        "{name} of {case} is {:.3} ps {} against {:.3} ps {}",
                        chosen_time * 1e12,
                        ways.0,
                        other_time * 1e12,
                        ways.1
                    ));
                }
                let slot = if name == "delay" { &mut differences.delay } else { &mut differences.transition };
                keep_worse(slot, Worst { chosen: chosen_time, fine: other_time, share, case: case.to_string() });
            }
            (None, None) => {}
            _ => bail!("{case} has a {name} in one run only"),
        }
    }
    let share = energy_share(chosen.energy, other.energy);
    if share > 1.0 {
        misses.push(format!("energy of {case} is {:.4} fJ {} against {:.4} fJ {}", chosen.energy * 1e15, ways.0, other.energy * 1e15, ways.1));
    }
    keep_worse(&mut differences.energy, Worst { chosen: chosen.energy, fine: other.energy, share, case: case.to_string() });
    differences.compared += 1;
    Ok(misses)
}

fn figures_of(setup: &Setup, point: &Point, answers: &BTreeMap<String, Raw>, key: &str) -> Result<Figures> {
    let case = describe(setup, point);
    let arc = setup.arc(&point.arc)?;
    let raw = answers.get(key).with_context(|| format!("{case} has no result"))?;
    table::figures(setup, arc, point.rising, raw).with_context(|| case.clone())
}

fn remove_store(path: &Path) -> Result<()> {
    for suffix in ["", "-wal", "-shm"] {
        let file = path.with_file_name(format!("{}{suffix}", path.file_name().context("a store path without a file name")?.to_string_lossy()));
        if file.exists() {
            std::fs::remove_file(&file).with_context(|| format!("removing {}", file.display()))?;
        }
    }
    Ok(())
}

fn measure(plan_path: &Path, store_path: &Path, folder: &Path, summary: &mut Summary) -> Result<()> {
    let plan = Plan::load(plan_path)?;
    summary.plan = plan.file.name.clone();
    let simulator = ngspice::library_identity()?;
    summary.simulator = Some(simulator.clone());
    let setups = flow::setups(&plan, &simulator)?;
    if !store_path.is_file() {
        bail!("there is no store at {} (run pirb run first)", crate::kits::sweep::in_working_folder(store_path));
    }
    let store = Store::open_read_only(store_path)?;
    let mut samples = Vec::new();
    for setup in &setups {
        samples.push(sample_job(&store, &setup.job, &setup.arcs)?);
    }
    summary.sample = samples.iter().map(Vec::len).sum();

    // fresh store, so that every case is simulated
    std::fs::create_dir_all(folder)?;
    let fresh_path = folder.join("bench.sqlite");
    remove_store(&fresh_path)?;
    let fresh = Store::open(&fresh_path)?;
    let options = plan.jobs.iter().map(|job| job.options.clone()).collect::<Vec<_>>().join(" ");
    let run = fresh.begin_run("bench", &plan_path.display().to_string(), &options, &simulator)?;
    let mut runner = Runner::new(fresh, run, 1, folder.join("sessions"))?;

    // sessions at the chosen step, one job at a time
    let mut chosen = Vec::new();
    for (index, setup) in setups.iter().enumerate() {
        let label = job_label(&setup.job);
        runner.spent.remove(&setup.job.cell);
        runner.loads.clear();
        let answers = runner.execute(&setups, requests(setup, index, &samples[index])?).with_context(|| format!("sessions of {label}"))?;
        let (cases, seconds, analysis) = runner.spent.remove(&setup.job.cell).with_context(|| format!("the sessions of {label} timed no case"))?;
        if runner.loads.is_empty() {
            bail!("no session of {label} reported its model load");
        }
        let share = overhead(seconds, analysis).with_context(|| format!("overhead of {label}"))?;
        if !overhead_within(share) {
            summary.misses.push(format!(
                "the session overhead of {label} is {:.1}% of the transient, at or above {:.0}%",
                100.0 * share,
                100.0 * OVERHEAD_SHARE
            ));
        }
        let loads: f64 = runner.loads.iter().sum();
        summary.cells.push(CellCost {
            job: label,
            cases,
            sessions: runner.loads.len(),
            load: loads / runner.loads.len() as f64,
            case: seconds / cases as f64,
            transient: analysis / cases as f64,
            overhead: share,
            shared: (loads + seconds) / cases as f64,
            separate: None,
        });
        chosen.push(answers);
    }

    // each point again from the operating point, which a flip-flop never starts from
    for (index, setup) in setups.iter().enumerate() {
        if is_flip_flop(&setup.arcs) {
            summary.flip_flops.push(job_label(&setup.job));
            continue;
        }
        let mut other_requests = Vec::new();
        let mut pairs = Vec::new();
        for point in &samples[index] {
            let (spec, _) = setup.case(point)?;
            let (other, row) = setup.case_with(point, false)?;
            pairs.push((point, spec.key, other.key.clone()));
            other_requests.push(Request { setup: index, spec: other, row });
        }
        let label = job_label(&setup.job);
        let other = runner.execute(&setups, other_requests).with_context(|| format!("sessions of {label} from the operating point"))?;
        let mut cost = PriorCost { job: label, cases: 0, with_prior: 0.0, without: 0.0 };
        for (point, key, other_key) in pairs {
            let seconds = |key: &str| runner.case_seconds.get(key).copied().with_context(|| format!("{} was not timed", describe(setup, point)));
            cost.cases += 1;
            cost.with_prior += seconds(&key)?;
            cost.without += seconds(&other_key)?;
            if setup.arc(&point.arc)?.is_hidden() {
                continue;
            }
            let case = describe(setup, point);
            let (after, operating) = (figures_of(setup, point, &chosen[index], &key)?, figures_of(setup, point, &other, &other_key)?);
            compare(&mut summary.start, &case, &after, &operating, ("after the opposite edge", "from the operating point"))?;
        }
        cost.with_prior /= cost.cases as f64;
        cost.without /= cost.cases as f64;
        summary.prior_costs.push(cost);
    }

    // separate ngspice -b runs, one at a time
    let fine_samples: Vec<Vec<Point>> = setups.iter().zip(&samples).map(|(setup, points)| fine_sample(&setup.arcs, points)).collect();
    if let Some(setup) = setups.iter().zip(&fine_samples).find_map(|(setup, points)| points.is_empty().then_some(setup)) {
        bail!("the sample of {} has no point to run at 1 ps", job_label(&setup.job));
    }
    for (index, setup) in setups.iter().enumerate() {
        let label = job_label(&setup.job);
        let mut seconds = 0.0;
        for (number, point) in fine_samples[index].iter().enumerate() {
            let (spec, _) = setup.case(point)?;
            let lines: Vec<String> = setup.options.commands.iter().chain(&spec.alter).cloned().collect();
            let deck = standalone(&setup.deck_text, &lines, &spec.tran)?;
            let place = folder.join("separate").join(label.replace(' ', "-")).join(format!("{number:03}"));
            seconds += run_separate(&place, &deck, &setup.options.init).with_context(|| describe(setup, point))?;
        }
        summary.cells[index].separate = Some(seconds / fine_samples[index].len() as f64);
    }

    // the same sample at a 1 ps step
    for (index, setup) in setups.iter().enumerate() {
        let mut fine_requests = Vec::new();
        let mut pairs = Vec::new();
        for point in &fine_samples[index] {
            let (spec, row) = setup.case(point)?;
            let chosen_key = spec.key.clone();
            let (spec, row) = fine_case(setup, spec, row)?;
            pairs.push((point, chosen_key, spec.key.clone()));
            fine_requests.push(Request { setup: index, spec, row });
        }
        let fine = runner.execute(&setups, fine_requests).with_context(|| format!("1 ps sessions of {}", job_label(&setup.job)))?;
        if fine_samples[index].len() < samples[index].len() {
            let mean = |keys: Vec<&String>| -> Result<f64> {
                let count = keys.len() as f64;
                let mut total = 0.0;
                for key in keys {
                    total += runner.case_seconds.get(key).copied().with_context(|| format!("a case of {} was not timed", job_label(&setup.job)))?;
                }
                Ok(total / count)
            };
            summary.partial.push(Partial {
                job: job_label(&setup.job),
                cases: fine_samples[index].len(),
                sample: samples[index].len(),
                fine: mean(pairs.iter().map(|(_, _, key)| key).collect())?,
                chosen: mean(pairs.iter().map(|(_, key, _)| key).collect())?,
            });
        }
        for (point, chosen_key, fine_key) in pairs {
            let case = describe(setup, point);
            let (chosen_figures, fine_figures) = (figures_of(setup, point, &chosen[index], &chosen_key)?, figures_of(setup, point, &fine, &fine_key)?);
            let misses = compare(&mut summary.step, &case, &chosen_figures, &fine_figures, ("at the chosen step", "at 1 ps"))?;
            summary.misses.extend(misses);
        }
    }

    size(summary, &plan, &setups, &store)
}

/// Transients of a run's cases, from their keys. The rise and fall of one transient share
/// its key before the edge.
pub fn transients(keys: &[String]) -> Result<usize> {
    let mut found = std::collections::BTreeSet::new();
    for key in keys {
        match key.rsplit_once('-') {
            Some((transient, "rise" | "fall")) if !transient.is_empty() => found.insert(transient),
            _ => bail!("the case key '{key}' does not end in its edge"),
        };
    }
    Ok(found.len())
}

/// The transients that the plan's flip-flops ran, and a miss where they pass the budget.
pub fn flip_flop_budget(sizing: &[Sizing], run: i64) -> (usize, Option<String>) {
    let total: usize = sizing.iter().filter(|sizing| sizing.flip_flop).map(|sizing| sizing.transients).sum();
    let miss = (total > FLIP_FLOP_TRANSIENTS)
        .then(|| format!("the plan's flip-flops ran {total} transients in run {run}, past the budget of {FLIP_FLOP_TRANSIENTS}"));
    (total, miss)
}

/// Rounds of simulation that `pirb run` may start for a plan: the load search, the grid
/// and centre rounds, and the midpoint rounds between them.
pub fn most_rounds(limits: &crate::kits::sweep::Limits) -> usize {
    limits.load_search_rounds + 2 * limits.refine_rounds + 1
}

/// Grid points of a job that a run simulated itself, that came from earlier runs, and
/// that have no result at all. Points are matched by arc, edge, slew and load, since the
/// keys also hold the paths of the deck's files.
pub fn coverage(connection: &Connection, run: i64, job: &Job, grids: &[(Arc, Grid)]) -> Result<(usize, usize, usize)> {
    let mut statement = connection.prepare(
        "select arc, edge, slew, load, coalesce(max(run = ?1), 0) from cases \
         where kit = ?2 and tag = ?3 and cell = ?4 and status = 'ok' group by arc, edge, slew, load",
    )?;
    let found: BTreeMap<(String, String, u64, u64), bool> = statement
        .query_map(params![run, job.kit, job.tag, job.cell], |row| {
            Ok(((row.get(0)?, row.get(1)?, row.get::<_, f64>(2)?.to_bits(), row.get::<_, f64>(3)?.to_bits()), row.get(4)?))
        })?
        .collect::<rusqlite::Result<_>>()?;
    let (mut simulated, mut earlier, mut absent) = (0, 0, 0);
    for (arc, grid) in grids {
        for point in table::grid_points(arc, grid, grid::expected(grid, arc)) {
            match found.get(&(point.arc.clone(), edge_name(point.rising).to_string(), point.slew.to_bits(), point.load.to_bits())) {
                Some(true) => simulated += 1,
                Some(false) => earlier += 1,
                None => absent += 1,
            }
        }
    }
    Ok((simulated, earlier, absent))
}

fn size(summary: &mut Summary, plan: &Plan, setups: &[Setup], store: &Store) -> Result<()> {
    let run: i64 = store
        .latest_run(&plan.file.name)?
        .with_context(|| format!("the store {} has no run of plan {} (run pirb run first)", store.path().display(), plan.file.name))?;
    summary.run = Some(run);
    summary.rounds = most_rounds(&plan.file.limits);

    for (index, setup) in setups.iter().enumerate() {
        let job = &setup.job;
        let label = job_label(job);
        let mut spent = BTreeMap::new();
        let counts: BTreeMap<String, i64> = store.read(|connection| {
            let mut statement = connection.prepare(
                "select status, count(*), sum(seconds) from cases where run = ?1 and kit = ?2 and tag = ?3 and cell = ?4 group by status",
            )?;
            let counts = statement
                .query_map(params![run, job.kit, job.tag, job.cell], |row| Ok((row.get::<_, String>(0)?, row.get::<_, i64>(1)?, row.get::<_, f64>(2)?)))?
                .map(|row| row.map(|(status, count, seconds)| {
                    spent.insert(status.clone(), seconds);
                    (status, count)
                }))
                .collect::<rusqlite::Result<_>>()?;
            Ok(counts)
        })?;
        if let Some(failed) = counts.get("failed") {
            summary.misses.push(format!("run {run} has {failed} failed cases of {label}"));
        }
        let Some(cases) = counts.get("ok").map(|count| *count as usize) else {
            bail!("run {run} simulated no case of {label}");
        };
        let keys: Vec<String> = store.read(|connection| {
            let mut statement = connection.prepare("select key from cases where run = ?1 and kit = ?2 and tag = ?3 and cell = ?4 and status = 'ok'")?;
            let keys = statement.query_map(params![run, job.kit, job.tag, job.cell], |row| row.get(0))?.collect::<rusqlite::Result<_>>()?;
            Ok(keys)
        })?;
        let transients = transients(&keys).with_context(|| format!("run {run} of {label}"))?;

        // a run that took cases from the store counts fewer than a run from scratch
        let mut grids = Vec::new();
        for arc in &setup.arcs {
            let (grid, _) = store
                .grid(&job.kit, &job.tag, &job.cell, &arc.name())?
                .with_context(|| format!("the store {} has no grid for {} {} (run pirb run first)", store.path().display(), job.cell, arc.name()))?;
            grids.push((arc.clone(), grid));
        }
        let (simulated, earlier, absent) = store.read(|connection| coverage(connection, run, job, &grids))?;
        if earlier + absent > 0 {
            summary.misses.push(format!(
                "run {run} simulated {simulated} of the {} grid points of {label} ({earlier} came from earlier runs, {absent} have no result), \
                 so its {cases} cases understate a run from scratch (run pirb run on a fresh store)",
                simulated + earlier + absent
            ));
        }

        let cost = &summary.cells[index];
        let case_seconds = *spent.get("ok").context("the run's cases have no recorded seconds")?;
        let recorded: (i64, Option<f64>) = store.read(|connection| {
            Ok(connection.query_row("select count(*), sum(seconds) from sessions where run = ?1 and job = ?2", params![run, label], |row| Ok((row.get(0)?, row.get(1)?)))?)
        })?;
        let (sessions, load_seconds, estimated) = match recorded {
            (count, Some(seconds)) if count > 0 => (count as usize, seconds, false),
            _ => {
                let chunks = (case_seconds / setup.limits.chunk_seconds).ceil().max(1.0) as usize;
                let sessions = summary.rounds + chunks - 1;
                (sessions, sessions as f64 * cost.load, true)
            }
        };
        let (hidden_cases, hidden_seconds): (i64, Option<f64>) = store.read(|connection| {
            Ok(connection.query_row(
                "select count(*), sum(seconds) from cases where run = ?1 and kit = ?2 and tag = ?3 and cell = ?4 \
                 and status = 'ok' and arc like '%:hidden:%'",
                params![run, job.kit, job.tag, job.cell],
                |row| Ok((row.get(0)?, row.get(1)?)),
            )?)
        })?;
        summary.sizing.push(Sizing {
            job: label,
            flip_flop: is_flip_flop(&setup.arcs),
            cases,
            transients,
            case_seconds,
            sessions,
            load_seconds,
            estimated,
            hidden_cases: hidden_cases as usize,
            hidden_seconds: hidden_seconds.unwrap_or_default(),
        });
    }
    summary.misses.extend(flip_flop_budget(&summary.sizing, run).1);
    Ok(())
}

fn differences_table(differences: &Differences, verdicts: (&str, &str)) -> String {
    let verdict = |share: f64| if share <= 1.0 { verdicts.0 } else { verdicts.1 }.to_string();
    let mut rows = Vec::new();
    for (name, worst) in [("delay", &differences.delay), ("transition", &differences.transition)] {
        rows.push(match worst {
            Some(worst) => vec![
                name.to_string(),
                format!("{:.3} ps", (worst.chosen - worst.fine) * 1e12),
                format!("{:.1} ps", STEP_TIME_BOUND * 1e12),
                worst.case.clone(),
                verdict(worst.share),
            ],
            None => vec![name.to_string(), "not compared".into(), format!("{:.1} ps", STEP_TIME_BOUND * 1e12), "-".into(), "-".into()],
        });
    }
    rows.push(match &differences.energy {
        Some(worst) => vec![
            "energy".to_string(),
            format!("{:.3}% ({:.4} fJ)", 100.0 * (worst.chosen - worst.fine) / worst.fine.abs(), (worst.chosen - worst.fine) * 1e15),
            format!("{:.1}% or {:.2} fJ", 100.0 * STEP_ENERGY_SHARE, STEP_ENERGY_FLOOR * 1e15),
            worst.case.clone(),
            verdict(worst.share),
        ],
        None => vec!["energy".into(), "not compared".into(), "-".into(), "-".into(), "-".into()],
    });
    crate::reports::rst::table(&["figure", "worst difference", "bound", "case", "result"], &rows)
}

pub fn render(summary: &Summary) -> String {
    let mut text = crate::reports::rst::heading(&format!("Cost and time step of plan {}", summary.plan), '=');

    let simulator = summary.simulator.as_deref().unwrap_or("(not identified)");
    let _ = write!(
        text,
        "This report was written by ``{}`` on a machine with {} cores, with libngspice ``{simulator}``. ",
        summary.command, summary.cores
    );
    if let Some(load) = &summary.load_average {
        let _ = write!(text, "The load average was {load} when the bench started. ");
    }
    let _ = writeln!(
        text,
        "The sample holds {} cases of the plan: on every timed arc the first, middle and last points of its stored grid's \
         diagonal and the first slew at the last load, and on every hidden-power arc the first and last slew, each on every \
         table edge of the arc. It was run in worker sessions one job at a time, as separate ``ngspice -b`` processes one at \
         a time, and in sessions again with a 1 ps maximum step, the flip-flops' separate and 1 ps runs on part of their \
         sample (see Time step).\n",
        summary.sample
    );

    // cost
    text.push_str(&crate::reports::rst::heading("Cost per cell", '-'));
    let rows: Vec<Vec<String>> = summary
        .cells
        .iter()
        .map(|cost| {
            vec![
                cost.job.clone(),
                cost.cases.to_string(),
                format!("{:.2}", cost.load),
                format!("{:.3}", cost.case),
                format!("{:.3}", cost.transient),
                format!("{:.1}{}", 100.0 * cost.overhead, if overhead_within(cost.overhead) { "" } else { " MISS" }),
                format!("{:.3}", cost.shared),
                cost.separate.map_or("not run".to_string(), |seconds| format!("{seconds:.2}")),
            ]
        })
        .collect();
    text.push_str(&crate::reports::rst::table(
        &["cell", "cases", "model load (s)", "session (s/case)", "transient (s/case)", "overhead (%)", "with load (s/case)", "ngspice -b (s/case)"],
        &rows,
    ));
    let _ = writeln!(
        text,
        "\nSession and transient times are means over the cases as the worker timed them. Overhead is the session time \
         beyond the transient as a share of the transient, and must stay below {:.0}%. The column with load adds the \
         model load shared over the session's cases. Each separate run loads the models itself and runs to the stop time \
         of its tran line, where a session halts the transient once the integration window closes.\n",
        100.0 * OVERHEAD_SHARE
    );

    // time step
    text.push_str(&crate::reports::rst::heading("Time step", '-'));
    text.push_str(&differences_table(&summary.step, ("within", "MISS")));
    let _ = writeln!(
        text,
        "\nEach difference is the figure at the chosen step less the figure at a 1 ps step, over {} cases. The worst is \
         the one furthest from its bound. An energy is judged against {:.1}% of its 1 ps figure or {:.2} fJ, whichever is \
         larger, so that energies near zero are not held to a share of almost nothing.\n",
        summary.step.compared,
        100.0 * STEP_ENERGY_SHARE,
        STEP_ENERGY_FLOOR * 1e15
    );
    for partial in &summary.partial {
        let _ = writeln!(
            text,
            "For {}, the 1 ps runs and the separate runs took {} of its {} sample cases: for each input, the first slew at the \
             last load of the input's first timed arc and the first slew of its first hidden-power arc, on each table edge. \
             These cases took {:.1} s each at 1 ps against {:.2} s at the chosen step, so the whole sample would have taken \
             about {:.0} minutes more.\n",
            partial.job,
            partial.cases,
            partial.sample,
            partial.fine,
            partial.chosen,
            (partial.sample - partial.cases) as f64 * partial.fine / 60.0
        );
    }

    // start of the measured edge
    text.push_str(&crate::reports::rst::heading("Preceding edge", '-'));
    let _ = writeln!(
        text,
        "Every edge follows the opposite edge of its input, which must settle before the measured edge starts. Each \
         sample point of a combinational cell was also run from the operating point. On the timed arcs, the table gives \
         each figure after the opposite edge less the same figure from the operating point, over {} cases, against the \
         time step's bounds, so that a difference past them is one that the start makes and not the step.\n",
        summary.start.compared
    );
    if !summary.flip_flops.is_empty() {
        let _ = writeln!(
            text,
            "The flip-flop jobs ({}) were not run from the operating point, because a flip-flop's edges are never measured \
             from it. The operating point of a flip-flop can settle in either state, so each of its cases sets the state by a \
             sequence from the clear.\n",
            summary.flip_flops.join(", ")
        );
    }
    text.push_str(&differences_table(&summary.start, ("within", "moved")));
    text.push('\n');
    if summary.prior_costs.is_empty() && !summary.flip_flops.is_empty() {
        text.push_str("The cost of the preceding edge was not measured, because the plan has no combinational cell.\n\n");
    } else if summary.prior_costs.is_empty() {
        text.push_str("The cost of the preceding edge was not measured, because the bench stopped before it.\n\n");
    } else {
        let rows: Vec<Vec<String>> = summary
            .prior_costs
            .iter()
            .map(|cost| {
                vec![
                    cost.job.clone(),
                    cost.cases.to_string(),
                    format!("{:.3}", cost.with_prior),
                    format!("{:.3}", cost.without),
                    format!("{:.0}", 100.0 * (cost.with_prior / cost.without - 1.0)),
                ]
            })
            .collect();
        text.push_str(&crate::reports::rst::table(&["cell", "cases", "after the opposite edge (s/case)", "from the operating point (s/case)", "added (%)"], &rows));
        text.push_str("\nTimes are the worker's session seconds per case of the sample.");
        let added: f64 = summary
            .sizing
            .iter()
            .filter_map(|sizing| {
                let cost = summary.prior_costs.iter().find(|cost| cost.job == sizing.job)?;
                Some(sizing.case_seconds * (1.0 - cost.without / cost.with_prior))
            })
            .sum();
        if let (Some(run), Some(cpu)) = (summary.run, summary.cpu_seconds()) {
            let _ = write!(
                text,
                " At these shares the preceding edge accounts for about {added:.0} CPU s of the cases of run {run}, \
                 {:.1}% of the plan's {:.1} CPU minutes.",
                100.0 * added / cpu,
                cpu / 60.0
            );
        }
        text.push_str("\n\n");
    }

    // sizing
    text.push_str(&crate::reports::rst::heading("CI sizing", '-'));
    if let Some(run) = summary.run {
        let rows: Vec<Vec<String>> = summary
            .sizing
            .iter()
            .map(|sizing| {
                vec![
                    sizing.job.clone(),
                    sizing.cases.to_string(),
                    format!("{:.0}", sizing.case_seconds),
                    sizing.hidden_cases.to_string(),
                    format!("{:.0}", sizing.hidden_seconds),
                    sizing.sessions.to_string(),
                    format!("{:.0}", sizing.load_seconds),
                    format!("{:.0}", sizing.case_seconds + sizing.load_seconds),
                ]
            })
            .collect();
        text.push_str(&crate::reports::rst::table(&["cell", &format!("cases in run {run}"), "cases (CPU s)", "hidden cases", "hidden (CPU s)", "sessions", "model loads (CPU s)", "total (CPU s)"], &rows));
        let _ = write!(text, "\nCases are those that run {run} of the plan simulated, at the seconds each took in that run. ");
        if summary.sizing.iter().any(|sizing| sizing.estimated) {
            let _ = writeln!(
                text,
                "The run recorded no model load, so sessions are counted as one for each of the {} rounds that the plan's \
                 limits allow and one more for every further chunk of case time, and the model loads are an upper bound.",
                summary.rounds
            );
        } else {
            let _ = writeln!(text, "Sessions and model loads are those the run recorded.");
        }
        if let Some(cpu) = summary.cpu_seconds() {
            let wall = cpu / CI_CORES as f64;
            let _ = writeln!(
                text,
                "The plan needs about {:.1} CPU minutes, which is {:.1} minutes on {CI_CORES} cores if the chunks share out \
                 evenly, against a budget of {:.0} minutes.",
                cpu / 60.0,
                wall / 60.0,
                CI_BUDGET / 60.0
            );
        }
        text.push('\n');
    } else {
        text.push_str("Not estimated, because the bench stopped before it.\n\n");
    }

    // flip-flop
    text.push_str(&crate::reports::rst::heading("Flip-flop", '-'));
    match summary.run {
        Some(run) => {
            let flip_flops: Vec<&Sizing> = summary.sizing.iter().filter(|sizing| sizing.flip_flop).collect();
            if !flip_flops.is_empty() {
                let rows: Vec<Vec<String>> = flip_flops
                    .iter()
                    .map(|sizing| {
                        vec![
                            sizing.job.clone(),
                            sizing.transients.to_string(),
                            sizing.cases.to_string(),
                            format!("{:.3}", sizing.case_seconds / sizing.transients as f64),
                            format!("{:.3}", sizing.case_seconds / sizing.cases as f64),
                            format!("{:.0}", sizing.load_seconds),
                            format!("{:.0}", sizing.case_seconds + sizing.load_seconds),
                        ]
                    })
                    .collect();
                text.push_str(&crate::reports::rst::table(
                    &["cell", &format!("transients in run {run}"), "cases", "s/transient", "s/case", "model loads (CPU s)", "total (CPU s)"],
                    &rows,
                ));
                text.push_str(
                    "\nA transient gives one case, or both edges of a hidden-power point where they share it. Seconds are those \
                     the cases took in the run, and the total adds the model loads of the job's sessions.\n\n",
                );
            }
            let (total, miss) = flip_flop_budget(&summary.sizing, run);
            let _ = writeln!(
                text,
                "The plan's flip-flops ran {total} transients in run {run}, {} the CI plan's budget of {FLIP_FLOP_TRANSIENTS}.\n",
                if miss.is_some() { "past" } else { "within" }
            );
        }
        None => text.push_str("Not counted, because the bench stopped before it.\n\n"),
    }

    if !summary.steps.is_empty() {
        text.push_str(&crate::reports::rst::heading("Cost steps", '-'));
        let rows: Vec<Vec<String>> = summary
            .steps
            .iter()
            .map(|step| {
                vec![
                    step.label.clone(),
                    step.run.to_string(),
                    step.axis_points.map_or("not recorded".into(), |points| points.to_string()),
                    step.cases.to_string(),
                    step.hidden_cases.to_string(),
                    format!("{:.2}", step.points as f64 / 1e6),
                    format!("{:.0}", step.case_seconds),
                    step.sessions.map_or("not recorded".into(), |count| count.to_string()),
                    step.load_seconds.map_or("not recorded".into(), |seconds| format!("{seconds:.0}")),
                    step.total().map_or("not recorded".into(), |total| format!("{:.1}", total / 60.0 / CI_CORES as f64)),
                ]
            })
            .collect();
        text.push_str(&crate::reports::rst::table(
            &["store", "run", "axis points", "cases", "hidden cases", "time points (M)", "cases (CPU s)", "sessions", "model loads (CPU s)", &format!("on {CI_CORES} cores (min)")],
            &rows,
        ));
        text.push_str(
            "\nEach row is the latest run of the plan in a store of its own, made from scratch by one version of the method, \
             so that each step that cuts the cost shows beside the one before it. Sessions and model loads are those the run \
             recorded. The CPU seconds were taken on a machine shared with other runs, so the accepted time points of the \
             cases, which no load moves, compare the steps more fairly. The time on 2 cores assumes the chunks share out \
             evenly.\n\n",
        );
    }

    if !summary.misses.is_empty() {
        text.push_str(&crate::reports::rst::heading("Misses", '-'));
        for miss in &summary.misses {
            let _ = writeln!(text, "- {miss}");
        }
        text.push('\n');
    }
    text
}

/// The command line that the report quotes, with the options that differ from their defaults.
pub fn command_line(plan_path: &Path, store_path: &Path, folder: &Path, report: &Path, steps: &[std::path::PathBuf]) -> String {
    let mut command = format!("pirb bench {} --report {}", plan_path.display(), report.display());
    command.push_str(&flow::store_option(store_path, &flow::default_store(plan_path)));
    if folder != Path::new(FOLDER) {
        let _ = write!(command, " --folder {}", folder.display());
    }
    for step in steps {
        let _ = write!(command, " --step {}", step.display());
    }
    command
}

pub fn bench(plan_path: &Path, store_path: &Path, folder: &Path, report: &Path, steps: &[std::path::PathBuf]) -> Result<Summary> {
    let mut summary = Summary {
        plan: plan_path.display().to_string(),
        command: command_line(plan_path, store_path, folder, report, steps),
        cores: std::thread::available_parallelism().context("the number of cores")?.get(),
        load_average: std::fs::read_to_string("/proc/loadavg").ok().and_then(|text| text.split_whitespace().next().map(str::to_string)),
        ..Summary::default()
    };

    if let Err(error) = measure(plan_path, store_path, folder, &mut summary) {
        summary.misses.push(format!("{error:#}"));
    }
    let (name, jobs) = match Plan::load(plan_path) {
        Ok(plan) => (plan.file.name.clone(), plan.jobs.clone()),
        Err(_) => (String::new(), Vec::new()),
    };
    for step_path in steps.iter().map(|path| path.as_path()).chain([store_path]) {
        match step(step_path, &name, &jobs) {
            Ok(found) => summary.steps.push(found),
            Err(error) => summary.misses.push(format!("cost step {}: {error:#}", step_path.display())),
        }
    }
    let text = render(&summary);
    print!("{text}");
    if let Some(parent) = report.parent() {
        std::fs::create_dir_all(parent)?;
    }
    std::fs::write(report, &text).with_context(|| format!("writing {}", report.display()))?;
    if !summary.misses.is_empty() {
        bail!("the bench missed {} times, listed under Misses in {}", summary.misses.len(), report.display());
    }
    Ok(summary)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::kits::cells::CellsFile;

    fn arcs(cell: &str) -> Vec<Arc> {
        CellsFile::load(Path::new("cells.toml")).unwrap().get(cell).unwrap().arcs().unwrap()
    }

    fn pairs(points: &[Point], rising: bool) -> Vec<(f64, f64)> {
        points.iter().filter(|point| point.rising == rising).map(|point| (point.slew, point.load)).collect()
    }

    #[test]
    fn sample_by_position() {
        let arc = arcs("inv_8").into_iter().find(|arc| !arc.is_hidden()).unwrap();
        let grid = Grid { slews: vec![10e-12, 20e-12, 40e-12, 80e-12, 160e-12], loads: vec![1e-15, 2e-15, 4e-15, 8e-15] };
        let points = sample(&arc, &grid).unwrap();
        let wanted = vec![(10e-12, 1e-15), (40e-12, 4e-15), (160e-12, 8e-15), (10e-12, 8e-15)];
        assert_eq!(pairs(&points, true), wanted);
        assert_eq!(pairs(&points, false), wanted);
        assert_eq!(points.len(), 8);
        assert!(points.iter().all(|point| point.expected.is_some()));
        assert_eq!(sample(&arc, &grid).unwrap(), points);

        let hidden = arcs("a21oi_2").into_iter().find(|arc| arc.is_hidden()).unwrap();
        let grid = Grid { slews: vec![10e-12, 20e-12, 40e-12], loads: vec![0.5e-15] };
        let points = sample(&hidden, &grid).unwrap();
        assert_eq!(pairs(&points, true), vec![(10e-12, 0.5e-15), (40e-12, 0.5e-15)]);
        assert_eq!(pairs(&points, false), vec![(10e-12, 0.5e-15), (40e-12, 0.5e-15)]);
        assert!(points.iter().all(|point| point.expected.is_none()));
        let wide = Grid { slews: vec![10e-12, 20e-12], loads: vec![0.5e-15, 1e-15] };
        assert!(sample(&hidden, &wide).is_err());
    }

    #[test]
    fn a_flip_flop_sample_takes_the_table_edges_its_arcs_have() {
        let arcs = arcs("dfrtp_1");
        let grid = Grid { slews: vec![10e-12, 100e-12, 1e-9], loads: vec![1e-15, 10e-15, 100e-15] };
        let hidden = Grid { slews: vec![10e-12, 100e-12, 1e-9], loads: vec![0.5e-15] };
        let edges = |name: &str| -> Vec<bool> {
            let arc = arcs.iter().find(|arc| arc.name() == name).unwrap_or_else(|| panic!("{name}"));
            let points = sample(arc, if arc.is_hidden() { &hidden } else { &grid }).unwrap();
            let mut edges: Vec<bool> = points.iter().map(|point| point.rising).collect();
            edges.dedup();
            edges
        };
        assert_eq!(edges("CLK:Q:-"), [true, false]);
        assert_eq!(edges("RESET_B:Q:CLK.0-D.0"), [false]);
        assert_eq!(edges("CLK:hidden:D.0-RESET_B.1-Q.1"), [false]);
        assert_eq!(edges("D:hidden:CLK.0-RESET_B.0"), [true, false]);
    }

    /// A flip-flop's sample on a grid of 3 by 3, with the hidden arcs at one load.
    fn flip_flop_sample() -> (Vec<Arc>, Vec<Point>) {
        let arcs = arcs("dfrtp_1");
        let grid = Grid { slews: vec![10e-12, 100e-12, 1e-9], loads: vec![1e-15, 10e-15, 100e-15] };
        let hidden = Grid { slews: vec![10e-12, 100e-12, 1e-9], loads: vec![0.5e-15] };
        let points = arcs.iter().flat_map(|arc| sample(arc, if arc.is_hidden() { &hidden } else { &grid }).unwrap()).collect();
        (arcs, points)
    }

    #[test]
    fn a_flip_flop_runs_part_of_its_sample_at_1_ps() {
        let (arcs, points) = flip_flop_sample();
        assert_eq!(points.len(), 4 * 2 + 4 * 4 + 12 * 4 + 2 * 2);

        // per input, the fastest slew at the heaviest load of its first timed arc and the
        // fastest slew of its first hidden arc, whichever order the sample lists them in
        let wanted = [
            ("CLK:Q:-", true, 10e-12, 100e-15),
            ("CLK:Q:-", false, 10e-12, 100e-15),
            ("CLK:hidden:D.0-RESET_B.0", true, 10e-12, 0.5e-15),
            ("CLK:hidden:D.0-RESET_B.0", false, 10e-12, 0.5e-15),
            ("D:hidden:CLK.0-RESET_B.0", true, 10e-12, 0.5e-15),
            ("D:hidden:CLK.0-RESET_B.0", false, 10e-12, 0.5e-15),
            ("RESET_B:Q:CLK.0-D.0", false, 10e-12, 100e-15),
            ("RESET_B:hidden:CLK.0-D.0-Q.0", true, 10e-12, 0.5e-15),
            ("RESET_B:hidden:CLK.0-D.0-Q.0", false, 10e-12, 0.5e-15),
        ];
        let mut reversed = points.clone();
        reversed.reverse();
        for order in [points, reversed] {
            let mut kept: Vec<(String, bool, f64, f64)> = fine_sample(&arcs, &order).into_iter().map(|point| (point.arc, point.rising, point.slew, point.load)).collect();
            kept.sort_by(|a, b| a.0.cmp(&b.0).then(b.1.cmp(&a.1)));
            let wanted: Vec<(String, bool, f64, f64)> = wanted.iter().map(|(arc, rising, slew, load)| (arc.to_string(), *rising, *slew, *load)).collect();
            assert_eq!(kept, wanted);
        }

        // a combinational cell runs its whole sample
        let inverter = self::arcs("inv_8");
        let grid = Grid { slews: vec![10e-12, 100e-12, 1e-9], loads: vec![1e-15, 10e-15, 100e-15] };
        let points = sample(&inverter[0], &grid).unwrap();
        assert_eq!(fine_sample(&inverter, &points), points);
        assert!(!is_flip_flop(&inverter) && is_flip_flop(&arcs));
    }

    #[test]
    fn transients_are_counted_from_the_case_keys() {
        let keys = |list: &[&str]| -> Vec<String> { list.iter().map(|key| key.to_string()).collect() };
        assert_eq!(transients(&keys(&["a1-rise", "a1-fall", "b2-fall", "c3-rise"])).unwrap(), 3);
        assert_eq!(transients(&keys(&["a1-fall", "a1-rise"])).unwrap(), 1);
        assert_eq!(transients(&[]).unwrap(), 0);
        for garbled in ["a1", "a1-up", "-rise", "a1-rise-"] {
            let error = transients(&keys(&["b2-rise", garbled])).unwrap_err().to_string();
            assert!(error.contains(&format!("the case key '{garbled}' does not end in its edge")), "{error}");
        }
    }

    fn sizing(job: &str, flip_flop: bool, transients: usize) -> Sizing {
        Sizing {
            job: job.into(),
            flip_flop,
            cases: transients + 90,
            transients,
            case_seconds: 738.0,
            sessions: 3,
            load_seconds: 27.0,
            estimated: false,
            hidden_cases: 0,
            hidden_seconds: 0.0,
        }
    }

    #[test]
    fn the_flip_flop_budget_counts_transients() {
        assert_eq!(flip_flop_budget(&[sizing("sky130hd tt dfrtp_1", true, 1200)], 4), (1200, None));
        let (total, miss) = flip_flop_budget(&[sizing("sky130hd tt dfrtp_1", true, 1201)], 4);
        assert_eq!((total, miss.as_deref()), (1201, Some("the plan's flip-flops ran 1201 transients in run 4, past the budget of 1200")));

        // the flip-flops of a plan add up, and a combinational cell's transients are not theirs
        let both = [sizing("sky130hd tt dfrtp_1", true, 600), sizing("sky130hd tt inv_8", false, 5000), sizing("sky130hdll tt dfrtp_1", true, 601)];
        assert_eq!(flip_flop_budget(&both, 4).0, 1201);
        assert!(flip_flop_budget(&both, 4).1.is_some());
        assert_eq!(flip_flop_budget(&both[1..2], 4), (0, None));
    }

    #[test]
    fn the_report_gives_the_flip_flop_its_own_figures() {
        let mut summary = Summary {
            plan: "ci".into(),
            run: Some(4),
            sizing: vec![sizing("sky130hdll tt inv_8", false, 600), sizing("sky130hd tt dfrtp_1", true, 410)],
            flip_flops: vec!["sky130hd tt dfrtp_1".into()],
            partial: vec![Partial { job: "sky130hd tt dfrtp_1".into(), cases: 9, sample: 76, fine: 33.2, chosen: 0.81 }],
            ..Summary::default()
        };
        let text = render(&summary);

        // 738 CPU s over 410 transients and 500 cases, and 27 s of model loads
        let table = "===================  ===================  =====  ===========  ======  ===================  =============\n\
                     cell                 transients in run 4  cases  s/transient  s/case  model loads (CPU s)  total (CPU s)\n\
                     ===================  ===================  =====  ===========  ======  ===================  =============\n\
                     sky130hd tt dfrtp_1  410                  500    1.800        1.476   27                   765\n";
        assert!(text.contains(table), "{text}");
        assert!(text.contains("The plan's flip-flops ran 410 transients in run 4, within the CI plan's budget of 1200."), "{text}");
        assert!(!text.contains("sky130hdll tt inv_8  600"), "{text}");

        // the 67 cases left at 33.2 s each are 37 minutes
        assert!(text.contains("For sky130hd tt dfrtp_1, the 1 ps runs and the separate runs took 9 of its 76 sample cases"), "{text}");
        assert!(text.contains("These cases took 33.2 s each at 1 ps against 0.81 s at the chosen step, so the whole sample would have taken about 37 minutes more."), "{text}");
        assert!(text.contains("The flip-flop jobs (sky130hd tt dfrtp_1) were not run from the operating point, because a flip-flop's edges are never measured from it."), "{text}");

        summary.sizing[1].transients = 1201;
        assert!(render(&summary).contains("The plan's flip-flops ran 1201 transients in run 4, past the CI plan's budget of 1200."));
        assert!(render(&summary).contains("The cost of the preceding edge was not measured, because the plan has no combinational cell."));
        summary.run = None;
        summary.flip_flops.clear();
        let text = render(&summary);
        assert!(text.contains("Flip-flop\n---------\n\nNot counted, because the bench stopped before it."), "{text}");
        assert!(text.contains("The cost of the preceding edge was not measured, because the bench stopped before it.") && !text.contains("were not run from"), "{text}");
    }

    #[test]
    fn sample_needs_every_grid() {
        let folder = std::env::temp_dir().join(format!("pirb-bench-{}", std::process::id()));
        let _ = std::fs::remove_dir_all(&folder);
        let store = Store::open(&folder.join("pirb.sqlite")).unwrap();
        let job = Job {
            kit: "sky130hd".into(),
            corner: "tt".into(),
            options: "default".into(),
            models: "default".into(),
            cell: "inv_8".into(),
            tag: "tt".into(),
            library: true,
        };
        let inverter = arcs("inv_8");
        assert!(sample_job(&store, &job, &inverter).is_err());
        let grid = Grid { slews: vec![10e-12, 20e-12, 40e-12], loads: vec![1e-15, 2e-15, 4e-15] };
        store.save_grid(1, &job, &inverter[0].name(), &grid, None).unwrap();
        assert_eq!(sample_job(&store, &job, &inverter).unwrap().len(), 8);
        let other = Job { kit: "nokit".into(), ..job };
        assert!(sample_job(&store, &other, &inverter).is_err());
        std::fs::remove_dir_all(&folder).unwrap();
    }

    fn case_row(key: &str, arc: &str) -> CaseRow {
        CaseRow {
            key: key.into(),
            kit: "sky130hd".into(),
            tag: "tt".into(),
            corner: "tt".into(),
            options: "default".into(),
            models: "default".into(),
            cell: "a21oi_2".into(),
            arc: arc.into(),
            edge: "rise".into(),
            slew: 1e-11,
            load: 5e-16,
        }
    }

    #[test]
    fn a_cost_step_reads_the_latest_run() {
        let folder = std::env::temp_dir().join(format!("pirb-bench-step-{}", std::process::id()));
        let _ = std::fs::remove_dir_all(&folder);
        let path = folder.join("sessions-kept.sqlite");
        let mut store = Store::open(&path).unwrap();
        let raw = Raw { window: 1e-9, points: 100, ..Raw::default() };
        let first = store.begin_run("ci", "plans/ci.toml", "default", "none").unwrap();
        store.record(&case_row("a", "A1:Y:A2.1-B1.0"), first, &Ok(raw.clone()), 5.0).unwrap();
        store.record_load(first, "sky130hd tt a21oi_2", 9.0).unwrap();
        let second = store.begin_run("ci", "plans/ci.toml", "default", "none").unwrap();
        store.record_axis_points(second, 12).unwrap();
        store.record(&case_row("b", "A1:Y:A2.1-B1.0"), second, &Ok(raw.clone()), 0.5).unwrap();
        store.record(&case_row("c", "B1:hidden:A1.1-A2.1"), second, &Ok(raw.clone()), 0.25).unwrap();
        store.record(&case_row("d", "B1:hidden:A1.1-A2.1"), second, &Err("timestep too small".into()), 7.0).unwrap();
        let other_cell = CaseRow { cell: "inv_8".into(), ..case_row("f", "A:Y:-") };
        store.record(&other_cell, second, &Ok(raw.clone()), 3.0).unwrap();
        store.record_load(second, "sky130hd tt a21oi_2", 10.0).unwrap();
        store.record_load(second, "sky130hd tt a21oi_2", 12.0).unwrap();
        store.record_load(second, "sky130hd tt inv_8", 14.0).unwrap();

        // the failed case, the first run and the cell outside the jobs are not counted
        let jobs = [Job {
            kit: "sky130hd".into(),
            corner: "tt".into(),
            options: "default".into(),
            models: "default".into(),
            cell: "a21oi_2".into(),
            tag: "tt".into(),
            library: true,
        }];
        let found = step(&path, "ci", &jobs).unwrap();
        let expected = Step {
            label: "sessions-kept".into(),
            run: second,
            axis_points: Some(12),
            cases: 2,
            hidden_cases: 1,
            case_seconds: 0.75,
            points: 200,
            sessions: Some(2),
            load_seconds: Some(22.0),
        };
        assert_eq!(found, expected);
        assert_eq!(found.total(), Some(22.75));

        // a run with no recorded load, a plan with no run and a missing store fail
        store.begin_run("ci", "plans/ci.toml", "default", "none").unwrap();
        let third = store.begin_run("ci", "plans/ci.toml", "default", "none").unwrap();
        store.record(&case_row("e", "A1:Y:A2.1-B1.0"), third, &Ok(raw), 0.5).unwrap();
        assert!(step(&path, "ci", &jobs).is_err());
        assert!(step(&path, "release", &jobs).is_err());
        assert!(step(&folder.join("nokit.sqlite"), "ci", &jobs).is_err());
        assert!(step(&path, "ci", &[]).is_err());
        std::fs::remove_dir_all(&folder).unwrap();
    }

    #[test]
    fn coverage_counts_the_run_itself() {
        let folder = std::env::temp_dir().join(format!("pirb-bench-coverage-{}", std::process::id()));
        let _ = std::fs::remove_dir_all(&folder);
        let path = folder.join("pirb.sqlite");
        let mut store = Store::open(&path).unwrap();
        let job = Job {
            kit: "sky130hd".into(),
            corner: "tt".into(),
            options: "default".into(),
            models: "default".into(),
            cell: "inv_8".into(),
            tag: "tt".into(),
            library: true,
        };
        let arc = arcs("inv_8").into_iter().find(|arc| !arc.is_hidden()).unwrap();
        let grid = Grid { slews: vec![10e-12, 20e-12], loads: vec![1e-15, 2e-15] };
        let first = store.begin_run("ci", "plans/ci.toml", "default", "none").unwrap();
        let second = store.begin_run("ci", "plans/ci.toml", "default", "none").unwrap();
        let points = table::grid_points(&arc, &grid, |_, _| None);
        let raw = Raw { window: 1e-9, ..Raw::default() };
        for (index, point) in points.iter().enumerate() {
            let row = |key: String| CaseRow {
                key,
                kit: job.kit.clone(),
                tag: job.tag.clone(),
                corner: job.corner.clone(),
                options: job.options.clone(),
                models: job.models.clone(),
                cell: job.cell.clone(),
                arc: point.arc.clone(),
                edge: edge_name(point.rising).to_string(),
                slew: point.slew,
                load: point.load,
            };
            // the first point never passed, the next two passed only in the first run
            match index {
                0 => store.record(&row("failed".into()), second, &Err("timestep too small".into()), 0.1).unwrap(),
                1 | 2 => store.record(&row(format!("old{index}")), first, &Ok(raw.clone()), 0.1).unwrap(),
                _ => {
                    store.record(&row(format!("old{index}")), first, &Ok(raw.clone()), 0.1).unwrap();
                    store.record(&row(format!("new{index}")), second, &Ok(raw.clone()), 0.1).unwrap();
                }
            }
        }
        let connection = Connection::open_with_flags(&path, rusqlite::OpenFlags::SQLITE_OPEN_READ_ONLY).unwrap();
        let grids = [(arc.clone(), grid.clone())];
        assert_eq!(coverage(&connection, second, &job, &grids).unwrap(), (5, 2, 1));
        assert_eq!(coverage(&connection, first, &job, &grids).unwrap(), (7, 0, 1));
        let other = Job { kit: "nokit".into(), ..job };
        assert_eq!(coverage(&connection, second, &other, &grids).unwrap(), (0, 0, 8));
        drop(connection);
        drop(store);
        std::fs::remove_dir_all(&folder).unwrap();
    }

    #[test]
    fn step_bounds_both_ways() {
        let fine = 50e-12;
        assert!(time_share(fine + 0.19e-12, fine) <= 1.0);
        assert!(time_share(fine - 0.19e-12, fine) <= 1.0);
        assert!(time_share(fine + 0.21e-12, fine) > 1.0);
        assert!(time_share(fine - 0.21e-12, fine) > 1.0);

        // 0.5% of 20 fJ is 0.1 fJ
        let fine = 20e-15;
        assert!(energy_share(fine + 0.099e-15, fine) <= 1.0);
        assert!(energy_share(fine - 0.099e-15, fine) <= 1.0);
        assert!(energy_share(fine + 0.101e-15, fine) > 1.0);
        assert!(energy_share(fine - 0.101e-15, fine) > 1.0);

        // near zero the 0.05 fJ floor governs, on either sign
        let fine = -2e-15;
        assert!(energy_share(fine + 0.049e-15, fine) <= 1.0);
        assert!(energy_share(fine - 0.049e-15, fine) <= 1.0);
        assert!(energy_share(fine + 0.051e-15, fine) > 1.0);
        assert!(energy_share(fine - 0.051e-15, fine) > 1.0);
    }

    #[test]
    fn overhead_bound_both_ways() {
        assert!(overhead_within(overhead(1.199, 1.0).unwrap()));
        assert!(!overhead_within(overhead(1.201, 1.0).unwrap()));
        assert!(overhead_within(overhead(0.0119, 0.01).unwrap()));
        assert!(!overhead_within(overhead(0.0121, 0.01).unwrap()));
        assert!(overhead(0.9, 1.0).is_err());
        assert!(overhead(1.0, 0.0).is_err());
        assert!(overhead(f64::NAN, 1.0).is_err());
    }

    #[test]
    fn worst_in_either_order() {
        let small = Worst { chosen: 1.0, fine: 1.0, share: 0.3, case: "small".into() };
        let large = Worst { chosen: 2.0, fine: 1.0, share: 0.7, case: "large".into() };
        for order in [[small.clone(), large.clone()], [large.clone(), small.clone()]] {
            let mut worst = None;
            for candidate in order {
                keep_worse(&mut worst, candidate);
            }
            assert_eq!(worst.unwrap().case, "large");
        }
    }

    #[test]
    fn fine_tran_keeps_the_stop() {
        let (line, stop) = fine_tran("tran 2e-12 6.5e-8 0 2e-12").unwrap();
        assert_eq!(line, "tran 1e-12 6.5e-8 0 1e-12");
        assert_eq!(stop, 6.5e-8);
        assert!(fine_tran("tran 2e-12 6.5e-8").is_err());
        assert!(fine_tran("tran 2e-12 six 0 2e-12").is_err());
        assert!(fine_tran("op").is_err());
    }

    #[test]
    fn standalone_deck() {
        let deck = "* title\nV1 a 0 1\n.end\n";
        let lines = vec!["alter c_load = 1e-15".to_string()];
        let text = standalone(deck, &lines, "tran 1e-12 1e-9 0 1e-12").unwrap();
        assert_eq!(text, "* title\nV1 a 0 1\n.control\nalter c_load = 1e-15\ntran 1e-12 1e-9 0 1e-12\nquit\n.endc\n.end\n");
        assert!(standalone("* title\nV1 a 0 1\n", &lines, "tran 1e-12 1e-9 0 1e-12").is_err());
    }

    #[test]
    fn separate_output_must_show_one_transient() {
        let good = "Circuit: * pirb session deck\n\nNo. of Data Rows : 5321\nngspice-45 done\n";
        assert_eq!(separate_rows(true, good).unwrap(), 5321);
        assert!(separate_rows(false, good).is_err());
        assert!(separate_rows(true, "Circuit: * pirb session deck\nngspice-45 done\n").is_err());
        assert!(separate_rows(true, "No. of Data Rows : many\n").is_err());
        assert!(separate_rows(true, "No. of Data Rows : 0\n").is_err());
        assert!(separate_rows(true, "No. of Data Rows : 10\nNo. of Data Rows : 12\n").is_err());
        assert!(separate_rows(true, "doAnalyses: TRAN:  Timestep too small\nNo. of Data Rows : 10\n").is_err());
        assert!(separate_rows(true, "Error: unknown subckt: x_dut\nNo. of Data Rows : 10\n").is_err());
    }

    #[test]
    fn the_command_line_names_a_store_other_than_the_default() {
        let line = |plan: &str, store: &str| command_line(Path::new(plan), Path::new(store), Path::new(FOLDER), Path::new("doc/bench.rst"), &[]);
        assert_eq!(line("plans/ci.toml", "build/pirb.sqlite"), "pirb bench plans/ci.toml --report doc/bench.rst");
        assert_eq!(line("plans/ci.toml", "/tmp/other.sqlite"), "pirb bench plans/ci.toml --report doc/bench.rst --store /tmp/other.sqlite");

        // the release plan's default store lies in its own output folder
        assert_eq!(line("plans/release.toml", "build/release/pirb.sqlite"), "pirb bench plans/release.toml --report doc/bench.rst");
        assert_eq!(line("plans/release.toml", "build/pirb.sqlite"), "pirb bench plans/release.toml --report doc/bench.rst --store build/pirb.sqlite");

        // a plan that can't be read falls back on the shared store
        assert_eq!(line("tests/cases/missing.toml", "build/pirb.sqlite"), "pirb bench tests/cases/missing.toml --report doc/bench.rst");

        let steps = [std::path::PathBuf::from("build/old.sqlite")];
        let text = command_line(Path::new("plans/ci.toml"), Path::new("build/pirb.sqlite"), Path::new("/tmp/bench"), Path::new("doc/bench.rst"), &steps);
        assert_eq!(text, "pirb bench plans/ci.toml --report doc/bench.rst --folder /tmp/bench --step build/old.sqlite");
    }

    #[test]
    fn tables_line_up() {
        let text = crate::reports::rst::table(&["cell", "cases"], &[vec!["inv_8".into(), "8".into()], vec!["a21oi_2".into(), "68".into()]]);
        assert_eq!(text, "=======  =====\ncell     cases\n=======  =====\ninv_8    8\na21oi_2  68\n=======  =====\n");
    }
}
