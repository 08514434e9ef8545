use std::collections::{BTreeMap, BTreeSet};

use anyhow::{bail, Context, Result};

use crate::simulation::cases::{Point, Setup, LAST_SLEW};
use crate::kits::cells::Arc;
use crate::kits::sweep::Limits;
use crate::simulation::run::{Request, Runner};
use crate::simulation::store::Grid;
use crate::tables::table::{self, ArcTables, Figures};

pub const FIRST_SLEW: f64 = 10e-12;
pub const FIRST_LOAD: f64 = 0.5e-15;
pub const FIRST_POINTS: usize = 7;
/// Loads of the first round of the load search.
pub const SEARCH_LOADS: [f64; 2] = [5e-15, 50e-15];
/// The search ends once the worst output slew is within this share of the last slew.
pub const SEARCH_TOLERANCE: f64 = 0.01;
/// A midpoint misses when interpolation is off by more than the larger of a share of
/// the simulated value and an absolute floor.
pub const MISS_SHARE: f64 = 0.02;
pub const MISS_TIME: f64 = 1e-12;
pub const MISS_ENERGY: f64 = 0.5e-15;
/// The specification's bound on a table: a checked midpoint that misses it leaves the
/// table out, where one that misses only the split target above is written.
pub const SPEC_SHARE: f64 = 0.05;
pub const SPEC_TIME: f64 = 2e-12;
pub const SPEC_ENERGY: f64 = 1e-15;
/// An axis whose edge midpoint misses by more than this share of the allowed miss is split.
pub const SPLIT_SHARE: f64 = 0.5;
/// Share of the input slew below which no output slew is expected.
pub const INPUT_SLEW_SHARE: f64 = 0.05;
/// Smallest output slew assumed when choosing a case's step.
pub const SLOWEST_STEP_SLEW: f64 = 5e-12;

pub fn geometric(first: f64, last: f64, count: usize) -> Vec<f64> {
    let ratio = (last / first).powf(1.0 / (count - 1) as f64);
    (0..count).map(|index| if index == count - 1 { last } else { first * ratio.powi(index as i32) }).collect()
}

/// Output slew expected at a point: the share of the last slew that the load is of the
/// load where the search found it, but no less than a share of the input slew, since a
/// slow input sets the output's pace at light loads.
pub fn expected(grid: &Grid, arc: &Arc) -> impl Fn(f64, f64) -> Option<f64> {
    let last = grid.loads.last().copied();
    let hidden = arc.is_hidden();
    move |slew, load| match (hidden, last) {
        (false, Some(last)) => Some((LAST_SLEW * load / last).max(INPUT_SLEW_SHARE * slew).max(SLOWEST_STEP_SLEW)),
        _ => None,
    }
}

/// One characterised job: its load limit, the tables of each arc, and what was left out.
pub struct Characterised {
    pub setup: usize,
    pub load_limit: f64,
    pub tables: Vec<ArcTables>,
    pub left_out: Vec<String>,
    pub search: Vec<(f64, f64)>,
    /// The worst checked midpoint of each table as a share of the specification's bound.
    pub midpoints: Vec<(String, f64, String)>,
}

fn worst_slew(setup: &Setup, answers: &BTreeMap<String, crate::simulation::measure::Raw>, load: f64) -> Result<f64> {
    let mut worst: Option<f64> = None;
    for arc in setup.arcs.iter().filter(|arc| !arc.is_hidden()) {
        for rising in arc.edges() {
            let point = Point { arc: arc.name(), rising, slew: LAST_SLEW, load, expected: None };
            let (spec, _) = setup.case(&point)?;
            let raw = answers.get(&spec.key).context("a load-search case has no result")?;
            let figures = table::figures(setup, arc, rising, raw)?;
            let slew = figures.transition.context("a timed arc without a transition")?;
            worst = Some(worst.map_or(slew, |current: f64| current.max(slew)));
        }
    }
    worst.context("the cell has no timed arc")
}

/// The next load of the secant search towards the last slew.
pub fn next_load(history: &[(f64, f64)]) -> Result<f64> {
    let [.., (load_a, slew_a), (load_b, slew_b)] = history else {
        bail!("the search needs two points");
    };
    let slope = (slew_b - slew_a) / (load_b - load_a);
    if !(slope > 0.0) || !slope.is_finite() {
        bail!("the output slew does not grow with load ({slew_a:e} s at {load_a:e} F, {slew_b:e} s at {load_b:e} F)");
    }
    let next = load_b + (LAST_SLEW - slew_b) / slope;
    Ok(next.clamp(load_b / 8.0, load_b * 8.0))
}

/// A job's load limit and the (load, worst slew) points of its search.
pub type LoadLimit = (f64, Vec<(f64, f64)>);

/// Load limits of the jobs that build a library, by setup; other jobs get none.
pub fn search_loads(runner: &mut Runner, setups: &[Setup], rounds: usize) -> Result<Vec<Option<LoadLimit>>> {
    let mut history: Vec<Vec<(f64, f64)>> = vec![Vec::new(); setups.len()];
    let mut trying: Vec<Vec<f64>> = vec![SEARCH_LOADS.to_vec(); setups.len()];
    let mut found: Vec<Option<f64>> = setups.iter().map(|setup| (!setup.job.library).then_some(f64::NAN)).collect();
    for _ in 0..rounds {
        let mut requests = Vec::new();
        for (index, setup) in setups.iter().enumerate() {
            if found[index].is_some() {
                continue;
            }
            for load in &trying[index] {
                for arc in setup.arcs.iter().filter(|arc| !arc.is_hidden()) {
                    for rising in arc.edges() {
                        let (spec, row) = setup.case(&Point { arc: arc.name(), rising, slew: LAST_SLEW, load: *load, expected: None })?;
                        requests.push(Request { setup: index, spec, row });
                    }
                }
            }
        }
        if requests.is_empty() {
            break;
        }
        let answers = runner.execute(setups, requests)?;
        for (index, setup) in setups.iter().enumerate() {
            if found[index].is_some() {
                continue;
            }
            for load in trying[index].clone() {
                history[index].push((load, worst_slew(setup, &answers, load)?));
            }
            let (load, slew) = *history[index].last().unwrap();
            if (slew / LAST_SLEW - 1.0).abs() <= SEARCH_TOLERANCE {
                found[index] = Some(load);
                eprintln!("pirb: {} {}: output slew {:.4} ns at {:.2} fF", setup.job.kit, setup.job.cell, slew * 1e9, load * 1e15);
            } else {
                trying[index] = vec![next_load(&history[index]).with_context(|| format!("load search of {}", setup.job.cell))?];
            }
        }
    }
    let mut limits = Vec::new();
    for (index, setup) in setups.iter().enumerate() {
        if !setup.job.library {
            limits.push(None);
            continue;
        }
        let Some(load) = found[index] else {
            bail!("the load search of {} did not reach {} ns within {rounds} rounds: {:?}", setup.job.cell, LAST_SLEW * 1e9, history[index]);
        };
        limits.push(Some((load, history[index].clone())));
    }
    Ok(limits)
}

type CellKey = (u64, u64, u64, u64);

struct ArcState {
    setup: usize,
    arc: Arc,
    grid: Grid,
    checked: BTreeSet<CellKey>,
    worst: Option<(f64, String)>,
    /// The miss of each judged interval as a share of the specification's bound.
    judged: BTreeMap<CellKey, (f64, String)>,
    left_out: Option<String>,
}

fn cell_key(slews: (f64, f64), loads: (f64, f64)) -> CellKey {
    (slews.0.to_bits(), slews.1.to_bits(), loads.0.to_bits(), loads.1.to_bits())
}

fn cells(grid: &Grid) -> Vec<((usize, f64, f64), (usize, f64, f64))> {
    let mut found = Vec::new();
    let loads: Vec<(usize, f64, f64)> = if grid.loads.len() == 1 {
        vec![(0, grid.loads[0], grid.loads[0])]
    } else {
        grid.loads.windows(2).enumerate().map(|(index, pair)| (index, pair[0], pair[1])).collect()
    };
    for (i, pair) in grid.slews.windows(2).enumerate() {
        for load in &loads {
            found.push(((i, pair[0], pair[1]), *load));
        }
    }
    found
}

/// How far interpolation at a cell's centre misses the simulated centre, as a share of
/// the split target's allowed miss, with the quantity that missed most.
pub fn miss(corners: [&Figures; 4], centre: &Figures) -> (f64, String) {
    miss_against(corners, centre, MISS_SHARE, MISS_TIME, MISS_ENERGY)
}

/// The same miss as a share of the specification's bound.
pub fn spec_miss(corners: [&Figures; 4], centre: &Figures) -> (f64, String) {
    miss_against(corners, centre, SPEC_SHARE, SPEC_TIME, SPEC_ENERGY)
}

fn miss_against(corners: [&Figures; 4], centre: &Figures, share: f64, time_floor: f64, energy_floor: f64) -> (f64, String) {
    let mut worst = (0.0, String::new());
    let mut judge = |name: &str, values: [Option<f64>; 4], simulated: Option<f64>, floor: f64| {
        let (Some(simulated), [Some(a), Some(b), Some(c), Some(d)]) = (simulated, values) else { return };
        let interpolated = 0.25 * (a + b + c + d);
        let allowed = (share * simulated.abs()).max(floor);
        let share = (interpolated - simulated).abs() / allowed;
        if share > worst.0 {
            worst = (share, format!("{name} {interpolated:.4e} interpolated against {simulated:.4e} simulated"));
        }
    };
    judge("delay", corners.map(|figures| figures.delay), centre.delay, time_floor);
    judge("transition", corners.map(|figures| figures.transition), centre.transition, time_floor);
    judge("energy", corners.map(|figures| Some(figures.energy)), Some(centre.energy), energy_floor);
    worst
}

/// Midpoints of a cell's edges: along the slew axis at both loads, along the load axis at both slews.
fn edge_points(arc: &Arc, grid: &Grid, i: usize, j: usize, expected: &impl Fn(f64, f64) -> Option<f64>) -> Vec<Point> {
    let slew = 0.5 * (grid.slews[i] + grid.slews[i + 1]);
    let mut points = Vec::new();
    for rising in arc.edges() {
        if grid.loads.len() == 1 {
            continue;
        }
        let load = 0.5 * (grid.loads[j] + grid.loads[j + 1]);
        for corner_load in [grid.loads[j], grid.loads[j + 1]] {
            points.push(Point { arc: arc.name(), rising, slew, load: corner_load, expected: expected(slew, corner_load) });
        }
        for corner_slew in [grid.slews[i], grid.slews[i + 1]] {
            points.push(Point { arc: arc.name(), rising, slew: corner_slew, load, expected: expected(corner_slew, load) });
        }
    }
    points
}

/// Worst misses of straight-line interpolation along each axis of a cell, as shares of the allowed miss.
fn edge_shares(
    setup: &Setup,
    arc: &Arc,
    grid: &Grid,
    i: usize,
    j: usize,
    answers: &BTreeMap<String, crate::simulation::measure::Raw>,
    expected: &impl Fn(f64, f64) -> Option<f64>,
) -> Result<(f64, f64)> {
    if grid.loads.len() == 1 {
        return Ok((f64::INFINITY, 0.0));
    }
    let figures = |rising: bool, slew: f64, load: f64| -> Result<Figures> {
        let (spec, _) = setup.case(&Point { arc: arc.name(), rising, slew, load, expected: expected(slew, load) })?;
        let raw = answers.get(&spec.key).context("an edge midpoint has no result")?;
        table::figures(setup, arc, rising, raw)
    };
    let (s0, s1) = (grid.slews[i], grid.slews[i + 1]);
    let (l0, l1) = (grid.loads[j], grid.loads[j + 1]);
    let (slew, load) = (0.5 * (s0 + s1), 0.5 * (l0 + l1));
    let mut shares = (0.0f64, 0.0f64);
    for rising in arc.edges() {
        for corner_load in [l0, l1] {
            let (a, b) = (figures(rising, s0, corner_load)?, figures(rising, s1, corner_load)?);
            shares.0 = shares.0.max(miss([&a, &a, &b, &b], &figures(rising, slew, corner_load)?).0);
        }
        for corner_slew in [s0, s1] {
            let (a, b) = (figures(rising, corner_slew, l0)?, figures(rising, corner_slew, l1)?);
            shares.1 = shares.1.max(miss([&a, &a, &b, &b], &figures(rising, corner_slew, load)?).0);
        }
    }
    Ok(shares)
}

/// The worst judged interval of a final grid. Intervals that a split replaced are not
/// part of it.
fn worst_interval(grid: &Grid, judged: &BTreeMap<CellKey, (f64, String)>) -> Option<(f64, String)> {
    cells(grid)
        .iter()
        .filter_map(|((_, s0, s1), (_, l0, l1))| judged.get(&cell_key((*s0, *s1), (*l0, *l1))))
        .max_by(|a, b| a.0.total_cmp(&b.0))
        .cloned()
}

/// Whether a checked midpoint's miss, as a share of the specification's bound, leaves
/// its table out once no axis can be split.
pub fn leaves_out(spec_share: f64) -> bool {
    spec_share > 1.0
}

fn insert_sorted(axis: &mut Vec<f64>, value: f64) {
    if !axis.iter().any(|existing| *existing == value) {
        axis.push(value);
        axis.sort_by(f64::total_cmp);
    }
}

/// An arc's first grid: the job's first points per axis, slews from 10 ps to 1.5 ns and
/// loads from 0.5 fF to the load limit, or the one load of hidden power.
pub fn first_grid(arc: &Arc, limits: &Limits, load_limit: f64) -> Grid {
    let slews = first_slews(limits.first_points);
    let loads = if arc.is_hidden() { vec![FIRST_LOAD] } else { geometric(FIRST_LOAD, load_limit, limits.first_points) };
    Grid { slews, loads }
}

/// The slews of a first grid. Each power of the ratio is taken with powf, because the
/// seven slews of earlier runs came out that way while their count was a constant, and
/// the last bit of a slew is part of its case key.
pub fn first_slews(count: usize) -> Vec<f64> {
    let ratio = (LAST_SLEW / FIRST_SLEW).powf(1.0 / (count - 1) as f64);
    (0..count).map(|index| if index == count - 1 { LAST_SLEW } else { FIRST_SLEW * ratio.powf(index as f64) }).collect()
}

/// What a job does in a round of refinement.
#[derive(Clone, Copy, Debug, PartialEq)]
pub enum Work {
    /// simulate, judge the centres and split where they miss
    Split,
    /// simulate and judge, with a miss kept as it is
    Judge,
    /// simulate the points that the last split added, and judge nothing
    Simulate,
    Done,
}

/// A job splits in its first `refine_rounds` rounds and simulates what the last split
/// added in the next. Under its cell's own limits, that last grid is judged as well, so
/// that a cell with no rounds of splitting is still judged on its first grid.
pub fn work(limits: &Limits, round: usize) -> Work {
    match round.cmp(&limits.refine_rounds) {
        std::cmp::Ordering::Less => Work::Split,
        std::cmp::Ordering::Equal if limits.capped => Work::Judge,
        std::cmp::Ordering::Equal => Work::Simulate,
        std::cmp::Ordering::Greater => Work::Done,
    }
}

/// First pass on each job's first points per axis, then midpoints and splits until every
/// centre is met, an axis is full or the job's rounds are spent. Only the jobs that build
/// a library are characterised.
pub fn characterise(runner: &mut Runner, setups: &[Setup]) -> Result<Vec<Characterised>> {
    let rounds = setups.iter().map(|setup| setup.limits.load_search_rounds).max().unwrap_or(0);
    let limits = search_loads(runner, setups, rounds)?;

    let mut states = Vec::new();
    for (index, setup) in setups.iter().enumerate() {
        let Some((load_limit, _)) = &limits[index] else { continue };
        for arc in &setup.arcs {
            states.push(ArcState {
                setup: index,
                arc: arc.clone(),
                grid: first_grid(arc, &setup.limits, *load_limit),
                checked: BTreeSet::new(),
                worst: None,
                judged: BTreeMap::new(),
                left_out: None,
            });
        }
    }

    let refine_rounds = setups.iter().map(|setup| setup.limits.refine_rounds).max().unwrap_or(0);
    let mut answers = BTreeMap::new();
    let mut settled = false;
    for round in 0..=refine_rounds {
        // grid points and unchecked centres
        let mut requests = Vec::new();
        for state in &states {
            let setup = &setups[state.setup];
            if work(&setup.limits, round) == Work::Done {
                continue;
            }
            let expected = expected(&state.grid, &state.arc);
            for point in table::grid_points(&state.arc, &state.grid, &expected) {
                let (spec, row) = setup.case(&point)?;
                requests.push(Request { setup: state.setup, spec, row });
            }
            for ((_, s0, s1), (_, l0, l1)) in cells(&state.grid) {
                if state.checked.contains(&cell_key((s0, s1), (l0, l1))) {
                    continue;
                }
                for rising in state.arc.edges() {
                    let load = 0.5 * (l0 + l1);
                    let slew = 0.5 * (s0 + s1);
                    let point = Point { arc: state.arc.name(), rising, slew, load, expected: expected(slew, load) };
                    let (spec, row) = setup.case(&point)?;
                    requests.push(Request { setup: state.setup, spec, row });
                }
            }
        }
        answers.extend(runner.execute(setups, requests)?);

        // judge centres
        let mut missed: Vec<Vec<(usize, usize, f64, String)>> = vec![Vec::new(); states.len()];
        for (index, state) in states.iter_mut().enumerate() {
            let setup = &setups[state.setup];
            let step = work(&setup.limits, round);
            if !matches!(step, Work::Split | Work::Judge) {
                continue;
            }
            let expected = expected(&state.grid, &state.arc);
            let tables = table::assemble(setup, &state.arc, &state.grid, &answers, &expected)?;
            for ((i, s0, s1), (j, l0, l1)) in cells(&state.grid) {
                if !state.checked.insert(cell_key((s0, s1), (l0, l1))) {
                    continue;
                }
                let mut worst = (0.0, String::new());
                let mut worst_spec = (0.0, String::new());
                for rising in state.arc.edges() {
                    let load = 0.5 * (l0 + l1);
                    let slew = 0.5 * (s0 + s1);
                    let point = Point { arc: state.arc.name(), rising, slew, load, expected: expected(slew, load) };
                    let (spec, _) = setup.case(&point)?;
                    let raw = answers.get(&spec.key).context("a centre has no result")?;
                    let centre = table::figures(setup, &state.arc, rising, raw)?;
                    let rows = if rising { &tables.rise } else { &tables.fall };
                    let j1 = if state.grid.loads.len() == 1 { j } else { j + 1 };
                    let corners = [&rows[i][j], &rows[i][j1], &rows[i + 1][j], &rows[i + 1][j1]];
                    let place = format!("{} edge at slew {:.4e} load {:.4e}", crate::simulation::cases::edge_name(rising), point.slew, load);
                    let (share, what) = miss(corners, &centre);
                    if share > worst.0 {
                        worst = (share, format!("{place}: {what}"));
                    }
                    let (share, what) = spec_miss(corners, &centre);
                    if share > worst_spec.0 {
                        worst_spec = (share, format!("{place}: {what}"));
                    }
                }
                if state.worst.as_ref().is_none_or(|(share, _)| worst.0 > *share) {
                    state.worst = Some(worst.clone());
                }
                state.judged.insert(cell_key((s0, s1), (l0, l1)), worst_spec.clone());
                if worst.0 > 1.0 && step == Work::Split {
                    missed[index].push((i, j, worst_spec.0, worst_spec.1));
                } else if step == Work::Judge && leaves_out(worst_spec.0) && state.left_out.is_none() {
                    state.left_out = Some(format!(
                        "{} {}: interpolation misses a midpoint by {:.2} times the specification's bound after the cell's {} rounds of splitting ({})",
                        setup.job.cell,
                        state.arc.name(),
                        worst_spec.0,
                        setup.limits.refine_rounds,
                        worst_spec.1,
                    ));
                }
            }
        }
        if round == refine_rounds {
            break;
        }
        if missed.iter().all(Vec::is_empty) {
            settled = true;
            break;
        }

        // edge midpoints of each missed cell tell which axis bends
        let mut requests = Vec::new();
        for (index, state) in states.iter().enumerate() {
            let setup = &setups[state.setup];
            let expected = expected(&state.grid, &state.arc);
            for (i, j, _, _) in &missed[index] {
                for point in edge_points(&state.arc, &state.grid, *i, *j, &expected) {
                    let (spec, row) = setup.case(&point)?;
                    requests.push(Request { setup: state.setup, spec, row });
                }
            }
        }
        answers.extend(runner.execute(setups, requests)?);

        // split the bending axes
        for (index, state) in states.iter_mut().enumerate() {
            let setup = &setups[state.setup];
            let expected = expected(&state.grid, &state.arc);
            let axis_points = setup.limits.axis_points;
            let mut new_slews: Vec<f64> = Vec::new();
            let mut new_loads: Vec<f64> = Vec::new();
            for (i, j, share, what) in &missed[index] {
                let (slew_share, load_share) = edge_shares(setup, &state.arc, &state.grid, *i, *j, &answers, &expected)?;
                // a split goes at the geometric midpoint, which halves the interval's ratio
                let slew = (state.grid.slews[*i] * state.grid.slews[*i + 1]).sqrt();
                let load = if state.grid.loads.len() > 1 { (state.grid.loads[*j] * state.grid.loads[*j + 1]).sqrt() } else { f64::NAN };
                let can_slew = new_slews.contains(&slew) || state.grid.slews.len() + new_slews.len() < axis_points;
                let can_load = load.is_finite() && (new_loads.contains(&load) || state.grid.loads.len() + new_loads.len() < axis_points);
                let mut want_slew = slew_share > SPLIT_SHARE || !(load_share > SPLIT_SHARE) && slew_share >= load_share;
                let mut want_load = load.is_finite() && (load_share > SPLIT_SHARE || !(slew_share > SPLIT_SHARE) && load_share > slew_share);
                if want_slew && !can_slew && can_load && load_share > 0.0 {
                    want_load = true;
                }
                if want_load && !can_load && can_slew && slew_share > 0.0 {
                    want_slew = true;
                }
                let mut placed = false;
                if want_slew && can_slew {
                    if !new_slews.contains(&slew) {
                        new_slews.push(slew);
                    }
                    placed = true;
                }
                if want_load && can_load {
                    if !new_loads.contains(&load) {
                        new_loads.push(load);
                    }
                    placed = true;
                }
                if !placed && leaves_out(*share) && state.left_out.is_none() {
                    state.left_out = Some(format!(
                        "{} {}: interpolation misses a midpoint by {share:.2} times the specification's bound with {axis_points} points per axis ({what})",
                        setup.job.cell,
                        state.arc.name(),
                    ));
                }
            }
            for slew in new_slews {
                insert_sorted(&mut state.grid.slews, slew);
            }
            for load in new_loads {
                insert_sorted(&mut state.grid.loads, load);
            }
        }
    }

    // tables from the final grids
    let mut done: Vec<Characterised> = limits
        .iter()
        .enumerate()
        .filter_map(|(index, limit)| limit.as_ref().map(|(load_limit, search)| (index, *load_limit, search.clone())))
        .map(|(index, load_limit, search)| Characterised { setup: index, load_limit, tables: Vec::new(), left_out: Vec::new(), search, midpoints: Vec::new() })
        .collect();
    for state in states {
        let setup = &setups[state.setup];
        let expected = expected(&state.grid, &state.arc);
        let tables = table::assemble(setup, &state.arc, &state.grid, &answers, &expected)?;
        let mut reason = state.left_out.clone();
        if reason.is_none() && !settled {
            let unchecked = cells(&state.grid).iter().any(|((_, s0, s1), (_, l0, l1))| !state.checked.contains(&cell_key((*s0, *s1), (*l0, *l1))));
            if unchecked {
                reason = Some(format!("{} {}: refinement stopped after {} rounds with centres unjudged", setup.job.cell, state.arc.name(), setup.limits.refine_rounds));
            }
        }
        runner.store.save_grid(runner.run, &setup.job, &state.arc.name(), &state.grid, reason.as_deref())?;
        let entry = done.iter_mut().find(|entry| entry.setup == state.setup).context("a characterised job without its entry")?;
        entry.left_out.extend(reason);
        entry.tables.push(tables);
        if let Some((share, what)) = worst_interval(&state.grid, &state.judged) {
            entry.midpoints.push((state.arc.name(), share, what));
        }
    }
    Ok(done)
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn geometric_axis_ends_exactly() {
        let axis = geometric(10e-12, 1.5e-9, 7);
        assert_eq!(axis.len(), 7);
        assert_eq!(axis[0], 10e-12);
        assert_eq!(axis[6], 1.5e-9);
        assert!((axis[1] / axis[0] - axis[5] / axis[4]).abs() < 1e-9);
    }

    #[test]
    fn secant_steps_towards_the_last_slew() {
        // slew = 10 ps + 1 ps per fF: 1.5 ns at 1490 fF, clamped to eight times the last load
        let history = [(5e-15, 15e-12), (50e-15, 60e-12)];
        assert!((next_load(&history).unwrap() - 400e-15).abs() < 1e-21);
        let history = [(100e-15, 110e-12), (1000e-15, 1010e-12)];
        assert!((next_load(&history).unwrap() - 1490e-15).abs() < 1e-20);
        assert!(next_load(&[(1e-15, 2e-12), (2e-15, 1e-12)]).is_err());
        assert!(next_load(&[(1e-15, 2e-12)]).is_err());
    }

    fn limits(refine_rounds: usize, first_points: usize, capped: bool) -> Limits {
        Limits { max_points: 50000, load_search_rounds: 8, refine_rounds, axis_points: 16, chunk_seconds: 60.0, first_points, capped }
    }

    fn close(axis: &[f64], wanted: &[f64]) -> bool {
        axis.len() == wanted.len() && axis.iter().zip(wanted).all(|(value, want)| (value / want - 1.0).abs() < 1e-9)
    }

    #[test]
    fn a_capped_job_starts_on_its_own_points() {
        let cells = crate::kits::cells::CellsFile::load(std::path::Path::new("cells.toml")).unwrap();
        let arcs = cells.get("dfrtp_1").unwrap().arcs().unwrap();
        let timed = arcs.iter().find(|arc| !arc.is_hidden()).unwrap();
        let hidden = arcs.iter().find(|arc| arc.is_hidden()).unwrap();

        // 5 points from 10 ps to 1.5 ns step by 150^(1/4), and from 0.5 fF to 50 fF by 100^(1/4)
        let grid = first_grid(timed, &limits(0, 5, true), 50e-15);
        let step = 150f64.powf(0.25);
        assert!(close(&grid.slews, &[10e-12, 10e-12 * step, 10e-12 * step * step, 10e-12 * step.powi(3), 1.5e-9]), "{:?}", grid.slews);
        assert!(close(&grid.loads, &[0.5e-15, 0.5e-15 * 100f64.sqrt().sqrt(), 5e-15, 5e-15 * 10f64.sqrt(), 50e-15]), "{:?}", grid.loads);
        assert_eq!((grid.slews[4], grid.loads[4]), (1.5e-9, 50e-15));
        let grid = first_grid(hidden, &limits(0, 5, true), 50e-15);
        assert_eq!((grid.slews.len(), grid.loads.clone()), (5, vec![0.5e-15]));

        // a job without its own limits keeps the seven points of earlier runs to the last
        // bit, here those of the release store's hd nand2_1 at its load limit
        let grid = first_grid(timed, &limits(6, FIRST_POINTS, false), 1.3905224189748515e-13);
        let slews = [1e-11, 2.3050581003334937e-11, 5.3132928459130546e-11, 1.224744871391589e-10, 2.8231080866430847e-10, 6.507428163233635e-10, 1.5e-9];
        let loads = [5e-16, 1.2774326226231434e-15, 3.263668210683685e-15, 8.338232483490883e-15, 2.130306037885449e-14, 5.442644857931854e-14, 1.3905224189748515e-13];
        assert_eq!((grid.slews.as_slice(), grid.loads.as_slice()), (slews.as_slice(), loads.as_slice()));
    }

    #[test]
    fn a_capped_job_is_judged_after_its_last_split() {
        // the plan's own rounds leave the points of the last split unjudged, as ever
        let plain: Vec<Work> = (0..9).map(|round| work(&limits(6, 7, false), round)).collect();
        let mut wanted = vec![Work::Split; 6];
        wanted.extend([Work::Simulate, Work::Done, Work::Done]);
        assert_eq!(plain, wanted);

        // a cell's own rounds end with a judged grid, its first one when it has none
        assert_eq!((0..3).map(|round| work(&limits(0, 5, true), round)).collect::<Vec<_>>(), [Work::Judge, Work::Done, Work::Done]);
        assert_eq!((0..4).map(|round| work(&limits(2, 5, true), round)).collect::<Vec<_>>(), [Work::Split, Work::Split, Work::Judge, Work::Done]);
    }

    fn figures(delay: f64, energy: f64) -> Figures {
        Figures { delay: Some(delay), transition: Some(delay), energy, input_charge: 0.0 }
    }

    #[test]
    fn miss_is_judged_against_the_larger_allowance() {
        let corners = [figures(100e-12, 10e-15), figures(100e-12, 10e-15), figures(100e-12, 10e-15), figures(100e-12, 10e-15)];
        let refs = [&corners[0], &corners[1], &corners[2], &corners[3]];
        // 2% of 100 ps is 2 ps: 1.9 ps passes, 2.1 ps misses
        assert!(miss(refs, &figures(101.9e-12, 10e-15)).0 <= 1.0);
        assert!(miss(refs, &figures(102.1e-12, 10e-15)).0 > 1.0);
        assert!(miss(refs, &figures(97.9e-12, 10e-15)).0 > 1.0);
        // the energy floor of 0.5 fJ is larger than 2% of 10 fJ
        assert!(miss(refs, &figures(100e-12, 10.45e-15)).0 <= 1.0);
        assert!(miss(refs, &figures(100e-12, 10.55e-15)).0 > 1.0);
    }

    #[test]
    fn a_table_is_left_out_past_the_specification_alone() {
        let corners = [figures(100e-12, 10e-15), figures(100e-12, 10e-15), figures(100e-12, 10e-15), figures(100e-12, 10e-15)];
        let refs = [&corners[0], &corners[1], &corners[2], &corners[3]];

        // interpolation gives 100 ps: a centre of 104.9 ps misses the 2% split target but lies
        // inside 5% of itself, and one of 105.3 ps lies 1.007 times past it
        let (split, _) = miss(refs, &figures(104.9e-12, 10e-15));
        let (spec, what) = spec_miss(refs, &figures(104.9e-12, 10e-15));
        assert!(split > 1.0 && !leaves_out(spec), "{split} {spec} {what}");
        let (spec, what) = spec_miss(refs, &figures(105.3e-12, 10e-15));
        assert!(leaves_out(spec) && what.starts_with("delay"), "{spec} {what}");

        // the floors: 2 ps on a 20 ps delay and 1 fJ on a 10 fJ energy
        let small = [figures(20e-12, 10e-15), figures(20e-12, 10e-15), figures(20e-12, 10e-15), figures(20e-12, 10e-15)];
        let refs = [&small[0], &small[1], &small[2], &small[3]];
        assert!(!leaves_out(spec_miss(refs, &figures(21.9e-12, 10e-15)).0));
        assert!(leaves_out(spec_miss(refs, &figures(22.1e-12, 10e-15)).0));
        assert!(!leaves_out(spec_miss(refs, &figures(20e-12, 10.95e-15)).0));
        assert!(leaves_out(spec_miss(refs, &figures(20e-12, 11.05e-15)).0));
        assert!(leaves_out(spec_miss(refs, &figures(20e-12, 8.95e-15)).0));
    }

    #[test]
    fn the_worst_interval_is_one_of_the_final_grid() {
        let grid = Grid { slews: vec![1.0, 2.0, 4.0], loads: vec![10.0, 20.0] };
        let mut judged = BTreeMap::new();
        judged.insert(cell_key((1.0, 2.0), (10.0, 20.0)), (0.4, "first".to_string()));
        judged.insert(cell_key((2.0, 4.0), (10.0, 20.0)), (0.7, "second".to_string()));
        // an interval that a split replaced no longer counts
        judged.insert(cell_key((1.0, 4.0), (10.0, 20.0)), (3.0, "replaced".to_string()));
        assert_eq!(worst_interval(&grid, &judged), Some((0.7, "second".to_string())));
        judged.insert(cell_key((2.0, 4.0), (10.0, 20.0)), (0.2, "second".to_string()));
        assert_eq!(worst_interval(&grid, &judged), Some((0.4, "first".to_string())));
        assert_eq!(worst_interval(&grid, &BTreeMap::new()), None);
    }

    #[test]
    fn miss_names_the_worst_quantity_in_either_order() {
        let corners = [figures(100e-12, 10e-15), figures(100e-12, 10e-15), figures(100e-12, 10e-15), figures(100e-12, 10e-15)];
        let refs = [&corners[0], &corners[1], &corners[2], &corners[3]];
        // delay 3 ps off against 2.06 ps allowed with energy 0.5 shares off, then the reverse
        let (share, what) = miss(refs, &figures(103.0e-12, 10.25e-15));
        assert!(what.starts_with("delay") && (share - 3.0 / 2.06).abs() < 1e-6, "{share} {what}");
        let (share, what) = miss(refs, &figures(101.0e-12, 10.75e-15));
        assert!(what.starts_with("energy") && (share - 1.5).abs() < 1e-6, "{share} {what}");
    }
}
