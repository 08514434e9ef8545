use std::collections::BTreeMap;
use std::fmt::Write as _;
use std::path::{Path, PathBuf};

use anyhow::{bail, Context, Result};

use crate::simulation::cases::{edge_name, Point, Setup};
use crate::kits::cells::{Arc, CellsFile};
use crate::tables::grid;
use crate::tables::interp::Table;
use crate::simulation::run::Request;
use crate::simulation::store::{Grid, Store};
use crate::kits::sweep::{Pair, Plan};
use crate::tables::table::{self, ArcTables, Quantity};

/// A relative change divides by the larger of the baseline's magnitude and the floor of
/// its kind, because delays cross zero inside a grid and hidden energies near it.
pub const TIME_FLOOR: f64 = 2e-12;
pub const ENERGY_FLOOR: f64 = 1e-15;
/// The input pins of the committed hd sample lie between 4.7 fF and 19.2 fF, so this
/// floor only keeps a pin of no capacitance from dividing by zero.
pub const CAPACITANCE_FLOOR: f64 = 0.1e-15;

/// Unpaired points that an error lists before it counts the rest.
const LISTED: usize = 10;

#[derive(Clone, Copy, Debug, PartialEq)]
pub enum Kind {
    Energy,
    Delay,
    Transition,
    Capacitance,
}

impl Kind {
    pub fn floor(self) -> f64 {
        match self {
            Kind::Energy => ENERGY_FLOOR,
            Kind::Delay | Kind::Transition => TIME_FLOOR,
            Kind::Capacitance => CAPACITANCE_FLOOR,
        }
    }

    /// The unit that the printout and the CSV give absolute values in, and its size.
    pub fn unit(self) -> (&'static str, f64) {
        match self {
            Kind::Energy => ("fJ", 1e-15),
            Kind::Delay | Kind::Transition => ("ps", 1e-12),
            Kind::Capacitance => ("fF", 1e-15),
        }
    }
}

/// Where a figure was compared: the input edge, slew and load of a grid point.
#[derive(Clone, Debug, PartialEq)]
pub struct Place {
    pub input: String,
    pub rising: bool,
    pub slew: f64,
    pub load: f64,
}

/// One baseline value and its partner.
#[derive(Clone, Debug, PartialEq)]
pub struct Sample {
    pub place: Option<Place>,
    pub baseline: f64,
    pub changed: f64,
}

pub fn change(baseline: f64, changed: f64, floor: f64) -> f64 {
    (changed - baseline) / baseline.abs().max(floor)
}

/// The changes of one figure: median and worst, relative and absolute.
#[derive(Clone, Debug, PartialEq)]
pub struct Summary {
    pub points: usize,
    pub median: f64,
    pub median_absolute: f64,
    pub worst: f64,
    pub worst_absolute: f64,
    pub at: Sample,
}

/// The worst change is the largest in magnitude, and the first of equal ones.
pub fn summarise(samples: &[Sample], floor: f64) -> Result<Summary> {
    let mut relative = Vec::new();
    let mut absolute = Vec::new();
    let mut worst: Option<(f64, &Sample)> = None;
    for sample in samples {
        let share = change(sample.baseline, sample.changed, floor);
        if !share.is_finite() {
            bail!("a change that is not finite ({} against {})", sample.changed, sample.baseline);
        }
        if worst.is_none_or(|(most, _)| share.abs() > most.abs()) {
            worst = Some((share, sample));
        }
        relative.push(share);
        absolute.push(sample.changed - sample.baseline);
    }
    let (worst, at) = worst.context("a figure without points")?;
    Ok(Summary {
        points: samples.len(),
        median: table::median(&mut relative)?,
        median_absolute: table::median(&mut absolute)?,
        worst,
        worst_absolute: at.changed - at.baseline,
        at: at.clone(),
    })
}

/// One printed line: a figure of a cell's arc, hidden-power side state or pin.
#[derive(Clone, Debug, PartialEq)]
pub struct Row {
    pub baseline: String,
    pub changed: String,
    pub kit: String,
    pub cell: String,
    /// The arc's or side state's name, or `pin A` for a capacitance.
    pub arc: String,
    pub figure: String,
    pub kind: Kind,
    pub summary: Summary,
}

/// A changed job and the setup of its baseline: the plan's own job of the baseline tag
/// where the sweep has one, else the job that the store's grids of that tag record.
pub struct Link {
    pub pair: Pair,
    pub changed: usize,
    pub baseline: Setup,
}

pub fn links(plan: &Plan, setups: &[Setup], store: &Store, simulator: &str) -> Result<Vec<Link>> {
    let cells = CellsFile::load(Path::new(&plan.file.cells))?;
    let mut links = Vec::new();
    for pair in &plan.file.pairs {
        for (index, setup) in setups.iter().enumerate().filter(|(_, setup)| setup.job.tag == pair.changed) {
            let job = &setup.job;
            let own = plan.jobs.iter().find(|other| other.kit == job.kit && other.cell == job.cell && other.tag == pair.baseline);
            let baseline = match own {
                Some(own) => own.clone(),
                None => store.grid_job(&job.kit, &pair.baseline, &job.cell)?.with_context(|| {
                    format!(
                        "the store holds no grids of {} {} {}, the baseline of {} (run the plan that builds {} first)",
                        job.kit, pair.baseline, job.cell, pair.changed, pair.baseline
                    )
                })?,
            };
            if !plan.file.options.contains_key(&baseline.options) {
                bail!("the plan does not define the option set {} of the baseline {} of {} {}", baseline.options, pair.baseline, job.kit, job.cell);
            }
            let baseline = Setup::new(plan, &baseline, &cells, simulator)
                .with_context(|| format!("the baseline {} of {} {} {}", pair.baseline, pair.changed, job.kit, job.cell))?;
            links.push(Link { pair: pair.clone(), changed: index, baseline });
        }
    }
    Ok(links)
}

fn baseline_grid(store: &Store, link: &Link, arc: &Arc) -> Result<Grid> {
    let job = &link.baseline.job;
    let (grid, _) = store
        .grid(&job.kit, &job.tag, &job.cell, &arc.name())?
        .with_context(|| format!("the store holds no grid of {} {} {} {}, the baseline of {}", job.kit, job.tag, job.cell, arc.name(), link.pair.changed))?;
    Ok(grid)
}

fn points(arc: &Arc, grid: &Grid) -> Vec<Point> {
    table::grid_points(arc, grid, grid::expected(grid, arc))
}

/// The changed tags' cases at their baselines' grid points. Each point keeps the step
/// and stop of the baseline's case, so that only the pair's own difference remains.
pub fn requests(links: &[Link], setups: &[Setup], store: &Store) -> Result<Vec<Request>> {
    let mut requests = Vec::new();
    for link in links {
        let changed = &setups[link.changed];
        for arc in &changed.arcs {
            let grid = baseline_grid(store, link, arc)?;
            for point in points(arc, &grid) {
                let (spec, row) = changed.case(&point)?;
                requests.push(Request { setup: link.changed, spec, row });
            }
        }
    }
    Ok(requests)
}

fn describe(setup: &Setup, point: &Point) -> String {
    format!(
        "{} {} {} {} {} edge, slew {:.1} ps, load {:.2} fF",
        setup.job.kit,
        setup.job.tag,
        setup.job.cell,
        point.arc,
        edge_name(point.rising),
        point.slew * 1e12,
        point.load * 1e15
    )
}

/// Samples of a table pair, by grid point, with the input edge that drives them.
fn table_samples(arc: &Arc, grid: &Grid, rising: bool, baseline: &Table, changed: &Table) -> Vec<Sample> {
    let mut samples = Vec::new();
    for (i, slew) in grid.slews.iter().enumerate() {
        for (j, load) in grid.loads.iter().enumerate() {
            samples.push(Sample {
                place: Some(Place { input: arc.input.clone(), rising: arc.input_rises(rising), slew: *slew, load: *load }),
                baseline: baseline.values[i][j],
                changed: changed.values[i][j],
            });
        }
    }
    samples
}

/// A figure of an arc as Liberty names it, with the input edge it comes from and the
/// tables of both tags.
struct ArcFigure {
    name: &'static str,
    kind: Kind,
    rising: bool,
    baseline: Table,
    changed: Table,
}

fn arc_figures(baseline: &ArcTables, changed: &ArcTables) -> Result<Vec<ArcFigure>> {
    let arc = &baseline.arc;
    let mut figures = Vec::new();
    // the table edge behind each of Liberty's tables, of which a flip-flop's arc may lack one
    let edge = |output_rises: bool| -> Option<bool> {
        if arc.is_hidden() || arc.is_clocked() {
            arc.edges().contains(&output_rises).then_some(output_rises)
        } else {
            Some(arc.output_after(true) == output_rises)
        }
    };
    for (name, output_rises) in [("rise_power", true), ("fall_power", false)] {
        let Some(rising) = edge(output_rises) else { continue };
        figures.push(ArcFigure { name, kind: Kind::Energy, rising, baseline: baseline.power(output_rises)?, changed: changed.power(output_rises)? });
    }
    if !arc.is_hidden() {
        for (name, quantity, kind, output_rises) in [
            ("cell_rise", Quantity::Delay, Kind::Delay, true),
            ("cell_fall", Quantity::Delay, Kind::Delay, false),
            ("rise_transition", Quantity::Transition, Kind::Transition, true),
            ("fall_transition", Quantity::Transition, Kind::Transition, false),
        ] {
            let Some(rising) = edge(output_rises) else { continue };
            figures.push(ArcFigure { name, kind, rising, baseline: baseline.timing(quantity, output_rises)?, changed: changed.timing(quantity, output_rises)? });
        }
    }
    Ok(figures)
}

/// Compares every changed job with its baseline on the baseline's grid points, from the
/// stored raw results. A baseline point whose partner the store lacks fails the diff.
pub fn compare(store: &Store, links: &[Link], setups: &[Setup]) -> Result<Vec<Row>> {
    let mut rows = Vec::new();
    let mut unpaired = Vec::new();
    let mut total = 0;
    for link in links {
        let changed = &setups[link.changed];
        let baseline = &link.baseline;
        let mut tables = Vec::new();
        for arc in &changed.arcs {
            let grid = baseline_grid(store, link, arc)?;
            let expected = grid::expected(&grid, arc);
            let mut baseline_answers = BTreeMap::new();
            let mut changed_answers = BTreeMap::new();
            let mut paired = true;
            for point in points(arc, &grid) {
                total += 1;
                let (spec, _) = baseline.case(&point)?;
                let raw = store.result(&spec.key)?.with_context(|| format!("the store has no result of the baseline point {}", describe(baseline, &point)))?;
                baseline_answers.insert(spec.key, raw);
                let (spec, _) = changed.case(&point)?;
                match store.result(&spec.key)? {
                    Some(raw) => {
                        changed_answers.insert(spec.key, raw);
                    }
                    None => {
                        paired = false;
                        unpaired.push(describe(changed, &point));
                    }
                }
            }
            if paired {
                let before = table::assemble(baseline, arc, &grid, &baseline_answers, &expected)?;
                let after = table::assemble(changed, arc, &grid, &changed_answers, &expected)?;
                tables.push((before, after));
            }
        }
        if tables.len() < changed.arcs.len() {
            continue;
        }

        let row = |arc: String, figure: &str, kind: Kind, samples: &[Sample]| -> Result<Row> {
            Ok(Row {
                baseline: link.pair.baseline.clone(),
                changed: link.pair.changed.clone(),
                kit: changed.job.kit.clone(),
                cell: changed.job.cell.clone(),
                arc,
                figure: figure.to_string(),
                kind,
                summary: summarise(samples, kind.floor()).with_context(|| format!("{} {} {figure}", changed.job.cell, link.pair.changed))?,
            })
        };
        for (before, after) in &tables {
            for figure in arc_figures(before, after)? {
                let samples = table_samples(&before.arc, &before.grid, figure.rising, &figure.baseline, &figure.changed);
                rows.push(row(before.arc.name(), figure.name, figure.kind, &samples)?);
            }
        }

        // pin capacitance as the library gives it, the median of each pin's lightest-load cases
        for input in &changed.cell.inputs {
            let timed: Vec<&(ArcTables, ArcTables)> = tables.iter().filter(|(before, _)| !before.arc.is_hidden() && before.arc.input == *input).collect();
            let before: Vec<&ArcTables> = timed.iter().map(|(before, _)| before).collect();
            let after: Vec<&ArcTables> = timed.iter().map(|(_, after)| after).collect();
            let (old_rise, old_fall) = table::pin_capacitance(&before, baseline.corner.vdd)?;
            let (new_rise, new_fall) = table::pin_capacitance(&after, changed.corner.vdd)?;
            let cases = before.iter().map(|tables| tables.grid.slews.len()).sum();
            for (figure, old, new) in [("rise_capacitance", old_rise, new_rise), ("fall_capacitance", old_fall, new_fall)] {
                let mut pin = row(format!("pin {input}"), figure, Kind::Capacitance, &[Sample { place: None, baseline: old, changed: new }])?;
                pin.summary.points = cases;
                rows.push(pin);
            }
        }
    }
    if !unpaired.is_empty() {
        let listed: Vec<&String> = unpaired.iter().take(LISTED).collect();
        bail!(
            "{} of {total} baseline points have no partner in the store:\n{}{}",
            unpaired.len(),
            listed.iter().map(|line| format!("  {line}\n")).collect::<String>(),
            if unpaired.len() > LISTED { format!("  and {} more\n", unpaired.len() - LISTED) } else { String::new() }
        );
    }
    Ok(rows)
}

fn signed(value: f64) -> String {
    format!("{value:+.3}")
}

fn change_text(row: &Row, relative: f64, absolute: f64) -> String {
    let (unit, size) = row.kind.unit();
    format!("{:+.2}% ({} {unit})", 100.0 * relative, signed(absolute / size))
}

fn place_text(row: &Row) -> String {
    match &row.summary.at.place {
        Some(place) => format!("{} {}, slew {:.1} ps, load {:.2} fF", place.input, edge_name(place.rising), place.slew * 1e12, place.load * 1e15),
        None => "median of the pin's lightest-load cases".to_string(),
    }
}

/// The printed diff, one block per pair.
pub fn print(rows: &[Row]) -> String {
    let mut out = String::new();
    for ((baseline, changed), mine) in by_pair(rows) {
        let _ = writeln!(out, "diff of {changed} against {baseline}");
        let _ = writeln!(
            out,
            "  relative change = (changed - baseline) / max(|baseline|, floor), floors {:.1} ps for delay and slew, {:.1} fJ for energy, {:.1} fF for capacitance",
            TIME_FLOOR * 1e12,
            ENERGY_FLOOR * 1e15,
            CAPACITANCE_FLOOR * 1e15
        );
        let _ = writeln!(
            out,
            "  the absolute change (changed - baseline) stands in brackets beside each relative change; medians of each are taken over the baseline's grid points"
        );
        let widths = [
            mine.iter().map(|row| row.kit.len()).max().unwrap_or(0).max(3),
            mine.iter().map(|row| row.cell.len()).max().unwrap_or(0).max(4),
            mine.iter().map(|row| row.arc.len()).max().unwrap_or(0).max(3),
            16,
            6,
            22,
            22,
        ];
        let line = |cells: [&str; 8]| -> String {
            let mut text = String::from(" ");
            for (cell, width) in cells.iter().zip(widths.iter().chain([&0])) {
                let _ = write!(text, " {cell:<width$}");
            }
            text.trim_end().to_string()
        };
        let _ = writeln!(out, "{}", line(["kit", "cell", "arc", "figure", "points", "median", "worst", "at the worst"]));
        for row in &mine {
            let summary = &row.summary;
            let points = summary.points.to_string();
            let median = change_text(row, summary.median, summary.median_absolute);
            let worst = change_text(row, summary.worst, summary.worst_absolute);
            let _ = writeln!(out, "{}", line([&row.kit, &row.cell, &row.arc, &row.figure, &points, &median, &worst, &place_text(row)]));
        }
        if let Some(row) = worst_row(&mine) {
            let _ = writeln!(
                out,
                "  worst change of {changed}: {} in {} of {} {} {}, at {}",
                change_text(row, row.summary.worst, row.summary.worst_absolute),
                row.figure,
                row.kit,
                row.cell,
                row.arc,
                place_text(row)
            );
        }
    }
    out
}

/// Rows grouped by a key in their own order, the groups in the order of their first rows.
fn grouped<'a, K: PartialEq>(rows: impl IntoIterator<Item = &'a Row>, key: impl Fn(&'a Row) -> K) -> Vec<(K, Vec<&'a Row>)> {
    let mut groups: Vec<(K, Vec<&Row>)> = Vec::new();
    for row in rows {
        let name = key(row);
        match groups.iter_mut().find(|(group, _)| *group == name) {
            Some((_, members)) => members.push(row),
            None => groups.push((name, vec![row])),
        }
    }
    groups
}

fn by_pair(rows: &[Row]) -> Vec<((&str, &str), Vec<&Row>)> {
    grouped(rows, |row| (row.baseline.as_str(), row.changed.as_str()))
}

fn worst_row<'a>(rows: &[&'a Row]) -> Option<&'a Row> {
    let mut worst: Option<&Row> = None;
    for row in rows {
        if worst.is_none_or(|most| row.summary.worst.abs() > most.summary.worst.abs()) {
            worst = Some(row);
        }
    }
    worst
}

/// Rows whose worst change passes a bound given in percent.
pub fn above(rows: &[Row], percent: f64) -> Vec<&Row> {
    rows.iter().filter(|row| 100.0 * row.summary.worst.abs() > percent).collect()
}

pub fn failures(rows: &[Row], percent: f64) -> Vec<String> {
    above(rows, percent)
        .iter()
        .map(|row| {
            format!(
                "{} against {}: {} {} {} {} changed by {}, past {percent}%, at {}",
                row.changed,
                row.baseline,
                row.kit,
                row.cell,
                row.arc,
                row.figure,
                change_text(row, row.summary.worst, row.summary.worst_absolute),
                place_text(row)
            )
        })
        .collect()
}

/// The diff as a short reStructuredText page that names the command and run that made
/// it: per pair, one row for each cell and figure over the cell's arcs or pins, with the
/// least and greatest of their median changes and the worst change. The printout and
/// the CSV keep every arc.
pub fn report(plan: &str, command: &str, run: i64, rows: &[Row]) -> String {
    let mut text = crate::reports::rst::heading(&format!("Diff of plan {plan}"), '=');
    text.push_str(&format!(
        "This page is generated by ``{command}`` from the results of run {run} of plan {plan} and the baseline runs its \
         pairs read. A change is (changed − baseline) / max(\\|baseline\\|, floor), with floors of {:.1} ps for delay and \
         slew, {:.1} fJ for energy and {:.1} fF for capacitance, and the absolute change stands in brackets. Each row takes \
         the cell's arcs, hidden-power side states or pins that have the figure. The least and greatest medians are those \
         of single arcs, each over the baseline's grid points, and the worst is the largest change at any point, with \
         its arc and point. The diff's CSV beside each library gives every arc.\n\n",
        TIME_FLOOR * 1e12,
        ENERGY_FLOOR * 1e15,
        CAPACITANCE_FLOOR * 1e15
    ));
    for ((baseline, changed), mine) in by_pair(rows) {
        text.push_str(&crate::reports::rst::heading(&format!("{changed} against {baseline}"), '-'));
        let groups = grouped(mine, |row| (row.kit.as_str(), row.cell.as_str(), row.figure.as_str()));
        let lines: Vec<Vec<String>> = groups
            .iter()
            .map(|((kit, cell, figure), members)| {
                let (least, greatest) = median_range(members);
                let worst = worst_row(members).expect("a group holds a row");
                vec![
                    kit.to_string(),
                    cell.to_string(),
                    figure.to_string(),
                    members.len().to_string(),
                    change_text(least, least.summary.median, least.summary.median_absolute),
                    change_text(greatest, greatest.summary.median, greatest.summary.median_absolute),
                    change_text(worst, worst.summary.worst, worst.summary.worst_absolute),
                    format!("{}, {}", worst.arc, place_text(worst)),
                ]
            })
            .collect();
        text.push_str(&crate::reports::rst::table(&["kit", "cell", "figure", "arcs", "least median", "greatest median", "worst", "at the worst"], &lines));
        text.push('\n');
    }
    text
}

/// The rows with the least and the greatest median change, each the first of equal ones.
fn median_range<'a>(rows: &[&'a Row]) -> (&'a Row, &'a Row) {
    let mut least = rows[0];
    let mut greatest = rows[0];
    for row in &rows[1..] {
        if row.summary.median < least.summary.median {
            least = row;
        }
        if row.summary.median > greatest.summary.median {
            greatest = row;
        }
    }
    (least, greatest)
}

/// The CSV of a changed tag in one kit, beside that kit's libraries.
pub fn csv_path(libraries: &Path, kit: &str, changed: &str) -> PathBuf {
    libraries.join(kit).join(format!("{changed}.diff.csv"))
}

pub fn csv(rows: &[&Row]) -> String {
    let mut out = String::from(
        "baseline,changed,kit,cell,arc,figure,unit,points,median_pct,median_abs,worst_pct,worst_abs,input,edge,slew_ps,load_ff,baseline_at_worst,changed_at_worst\n",
    );
    for row in rows {
        let summary = &row.summary;
        let (unit, size) = row.kind.unit();
        let (input, edge, slew, load) = match &summary.at.place {
            Some(place) => (place.input.clone(), edge_name(place.rising).to_string(), format!("{:.4}", place.slew * 1e12), format!("{:.4}", place.load * 1e15)),
            None => (row.arc.trim_start_matches("pin ").to_string(), String::new(), String::new(), String::new()),
        };
        let _ = writeln!(
            out,
            "{},{},{},{},{},{},{unit},{},{:.4},{:.6},{:.4},{:.6},{input},{edge},{slew},{load},{:.6},{:.6}",
            row.baseline,
            row.changed,
            row.kit,
            row.cell,
            row.arc,
            row.figure,
            summary.points,
            100.0 * summary.median,
            summary.median_absolute / size,
            100.0 * summary.worst,
            summary.worst_absolute / size,
            summary.at.baseline / size,
            summary.at.changed / size
        );
    }
    out
}

/// Writes one CSV per changed tag and kit in the plan's libraries folder, and returns the paths.
pub fn write_csv(libraries: &Path, rows: &[Row]) -> Result<Vec<PathBuf>> {
    let mut files: BTreeMap<PathBuf, Vec<&Row>> = BTreeMap::new();
    for row in rows {
        files.entry(csv_path(libraries, &row.kit, &row.changed)).or_default().push(row);
    }
    let mut written = Vec::new();
    for (path, rows) in files {
        if let Some(folder) = path.parent() {
            std::fs::create_dir_all(folder).with_context(|| format!("creating {}", folder.display()))?;
        }
        std::fs::write(&path, csv(&rows)).with_context(|| format!("writing {}", path.display()))?;
        written.push(path);
    }
    Ok(written)
}

#[cfg(test)]
mod tests {
    use super::*;

    fn sample(slew: f64, baseline: f64, changed: f64) -> Sample {
        Sample { place: Some(Place { input: "A".into(), rising: true, slew, load: 0.5e-15 }), baseline, changed }
    }

    fn energy_row(arc: &str, median: f64, worst: f64) -> Row {
        Row {
            baseline: "tt".into(),
            changed: "tt-older-models".into(),
            kit: "sky130hd".into(),
            cell: "a21oi_2".into(),
            arc: arc.into(),
            figure: "rise_power".into(),
            kind: Kind::Energy,
            summary: Summary { points: 4, median, median_absolute: median * 1e-15, worst, worst_absolute: worst * 1e-15, at: sample(10e-12, 1e-15, 2e-15) },
        }
    }

    #[test]
    fn the_report_names_its_command_and_run() {
        let rows = [energy_row("A1:Y:A2.1-B1.0", 0.02, 0.05)];
        let text = report("diff", "pirb diff plans/diff.toml --report doc/x.rst", 7, &rows);
        assert!(text.starts_with("Diff of plan diff\n=================\n\n"), "{text}");
        assert!(text.contains("``pirb diff plans/diff.toml --report doc/x.rst``") && text.contains("run 7 of plan diff"), "{text}");
        assert!(text.contains("tt-older-models against tt\n--------------------------\n"), "{text}");
        assert!(text.contains("sky130hd  a21oi_2  rise_power  1     +2.00% (+0.020 fJ)"), "{text}");
    }

    #[test]
    fn the_report_takes_the_least_and_greatest_median_and_the_worst_of_a_cell_in_either_order() {
        // medians of -3% and +4%, worsts of +6% and -9%
        let first = energy_row("A1:Y:A2.1-B1.0", -0.03, 0.06);
        let second = energy_row("B1:Y:A1.0-A2.0", 0.04, -0.09);
        for rows in [[first.clone(), second.clone()], [second.clone(), first.clone()]] {
            let text = report("release-older", "pirb diff plans/release-older.toml", 2, &rows);
            let line = text.lines().find(|line| line.starts_with("sky130hd")).unwrap();
            let fields: Vec<&str> = line.split("  ").map(str::trim).filter(|field| !field.is_empty()).collect();
            assert_eq!(
                fields,
                ["sky130hd", "a21oi_2", "rise_power", "2", "-3.00% (-0.030 fJ)", "+4.00% (+0.040 fJ)", "-9.00% (-0.090 fJ)", "B1:Y:A1.0-A2.0, A rise, slew 10.0 ps, load 0.50 fF"],
                "{text}"
            );
            assert_eq!(text.lines().filter(|line| line.starts_with("sky130hd")).count(), 1, "{text}");
        }
    }

    #[test]
    fn the_worst_change_in_either_order() {
        // 20 fJ to 21 fJ is +5%, 10 fJ to 9.2 fJ is -8%
        let small = sample(10e-12, 20e-15, 21e-15);
        let large = sample(20e-12, 10e-15, 9.2e-15);
        for samples in [vec![small.clone(), large.clone()], vec![large.clone(), small.clone()]] {
            let summary = summarise(&samples, ENERGY_FLOOR).unwrap();
            assert!((summary.worst + 0.08).abs() < 1e-12, "{summary:?}");
            assert!((summary.worst_absolute + 0.8e-15).abs() < 1e-27, "{summary:?}");
            assert_eq!(summary.at, large);
            assert!((summary.median + 0.015).abs() < 1e-12, "{summary:?}");
        }

        // the worst row of a pair, in either order
        let row = |worst: f64| Row {
            baseline: "tt".into(),
            changed: "tt-gear".into(),
            kit: "sky130hd".into(),
            cell: "inv_8".into(),
            arc: "A:Y:-".into(),
            figure: format!("figure {worst}"),
            kind: Kind::Delay,
            summary: Summary { points: 1, median: worst, median_absolute: 0.0, worst, worst_absolute: 0.0, at: small.clone() },
        };
        let (low, high) = (row(0.03), row(-0.04));
        assert_eq!(worst_row(&[&low, &high]).unwrap().figure, high.figure);
        assert_eq!(worst_row(&[&high, &low]).unwrap().figure, high.figure);
    }

    #[test]
    fn fail_above_just_inside_and_just_past() {
        let row = |changed: f64| {
            let summary = summarise(&[sample(10e-12, 100e-12, changed)], TIME_FLOOR).unwrap();
            Row {
                baseline: "tt".into(),
                changed: "tt-gear".into(),
                kit: "sky130hd".into(),
                cell: "inv_8".into(),
                arc: "A:Y:-".into(),
                figure: "cell_rise".into(),
                kind: Kind::Delay,
                summary,
            }
        };
        // 100 ps moved by 9.99 ps and by 10.01 ps, up and down, against 10%
        for moved in [9.99e-12, -9.99e-12] {
            assert!(above(&[row(100e-12 + moved)], 10.0).is_empty());
        }
        for moved in [10.01e-12, -10.01e-12] {
            let rows = [row(100e-12 + moved)];
            assert_eq!(above(&rows, 10.0).len(), 1);
            let text = failures(&rows, 10.0).join("\n");
            assert!(text.contains("inv_8 A:Y:- cell_rise changed by") && text.contains("past 10%"), "{text}");
        }
    }

    #[test]
    fn the_floor_keeps_a_delay_near_zero_from_dominating() {
        // a cell_fall of 0.5 ps moved by 0.3 ps is 60% of itself, but 15% of the 2 ps floor
        assert!((change(0.5e-12, 0.8e-12, TIME_FLOOR) - 0.15).abs() < 1e-9);
        assert!((change(0.5e-12, 0.8e-12, 0.0) - 0.6).abs() < 1e-9);

        // against a 10% bound, a move of 0.19 ps stays under and one of 0.21 ps passes
        let row = |moved: f64| Row {
            baseline: "tt".into(),
            changed: "tt-gear".into(),
            kit: "sky130hd".into(),
            cell: "inv_8".into(),
            arc: "A:Y:-".into(),
            figure: "cell_fall".into(),
            kind: Kind::Delay,
            summary: summarise(&[sample(1.5e-9, 0.5e-12, 0.5e-12 + moved)], TIME_FLOOR).unwrap(),
        };
        assert!(above(&[row(0.19e-12)], 10.0).is_empty());
        assert!(above(&[row(-0.19e-12)], 10.0).is_empty());
        assert_eq!(above(&[row(0.21e-12)], 10.0).len(), 1);
        assert!(above(&[row(0.3e-12)], 20.0).is_empty());

        // a delay that crosses zero: -1 ps to +1 ps is 2 ps over the floor, 100%
        assert!((change(-1e-12, 1e-12, TIME_FLOOR) - 1.0).abs() < 1e-9);
        // and the energy floor: 0.2 fJ moved by 0.05 fJ is 5%
        assert!((change(0.2e-15, 0.25e-15, ENERGY_FLOOR) - 0.05).abs() < 1e-9);
    }

    fn tables(arc: &Arc, loads: usize, rise: [f64; 2], fall: [f64; 2]) -> ArcTables {
        let figures = |energy: f64| table::Figures { delay: Some(energy * 1e3), transition: Some(energy * 2e3), energy, input_charge: 0.0 };
        let rows = |values: [f64; 2]| values.iter().map(|value| vec![figures(*value); loads]).collect();
        let grid = Grid { slews: vec![10e-12, 100e-12], loads: (0..loads).map(|index| 0.5e-15 * (index + 1) as f64).collect() };
        ArcTables { arc: arc.clone(), grid, rise: rows(rise), fall: rows(fall) }
    }

    #[test]
    fn each_figure_takes_its_own_edge() {
        let cells = CellsFile::load(Path::new("cells.toml")).unwrap();
        let arcs = cells.get("a21oi_2").unwrap().arcs().unwrap();

        // hidden power by the input's edge, and no timing
        let hidden = arcs.iter().find(|arc| arc.is_hidden()).unwrap();
        let before = tables(hidden, 1, [1e-15, 2e-15], [3e-15, 4e-15]);
        let after = tables(hidden, 1, [5e-15, 6e-15], [7e-15, 8e-15]);
        let figures = arc_figures(&before, &after).unwrap();
        let names: Vec<(&str, bool)> = figures.iter().map(|figure| (figure.name, figure.rising)).collect();
        assert_eq!(names, [("rise_power", true), ("fall_power", false)]);
        assert_eq!((figures[0].baseline.values[1][0], figures[0].changed.values[1][0]), (2e-15, 6e-15));
        assert_eq!((figures[1].baseline.values[0][0], figures[1].changed.values[0][0]), (3e-15, 7e-15));

        // a negative unate arc: the output rises on the falling input
        let timed = arcs.iter().find(|arc| !arc.is_hidden()).unwrap();
        let before = tables(timed, 2, [1e-15, 2e-15], [3e-15, 4e-15]);
        let after = tables(timed, 2, [5e-15, 6e-15], [7e-15, 8e-15]);
        let figures = arc_figures(&before, &after).unwrap();
        let names: Vec<(&str, bool)> = figures.iter().map(|figure| (figure.name, figure.rising)).collect();
        assert_eq!(
            names,
            [
                ("rise_power", false),
                ("fall_power", true),
                ("cell_rise", false),
                ("cell_fall", true),
                ("rise_transition", false),
                ("fall_transition", true)
            ]
        );
        assert_eq!(figures[0].changed.values[0][1], 7e-15);
        assert_eq!(figures[3].baseline.values[1][0], 2e-12);
        let samples = table_samples(timed, &before.grid, figures[0].rising, &figures[0].baseline, &figures[0].changed);
        assert_eq!(samples.len(), 4);
        assert_eq!(samples[3].place, Some(Place { input: timed.input.clone(), rising: false, slew: 100e-12, load: 1e-15 }));
        assert_eq!((samples[3].baseline, samples[3].changed), (4e-15, 8e-15));
    }

    #[test]
    fn a_figure_without_points_or_with_a_value_that_is_not_finite_fails() {
        assert!(summarise(&[], TIME_FLOOR).is_err());
        assert!(summarise(&[sample(10e-12, 1e-12, f64::NAN)], TIME_FLOOR).is_err());
        assert!(summarise(&[sample(10e-12, 0.0, 1e-15)], 0.0).is_err());
    }

    #[test]
    fn csv_gives_every_row_in_the_printed_units() {
        let summary = summarise(&[sample(10e-12, 20e-15, 21e-15), sample(20e-12, 10e-15, 9.2e-15)], ENERGY_FLOOR).unwrap();
        let row = Row {
            baseline: "tt".into(),
            changed: "tt-older-models".into(),
            kit: "sky130hd".into(),
            cell: "inv_8".into(),
            arc: "A:Y:-".into(),
            figure: "rise_power".into(),
            kind: Kind::Energy,
            summary,
        };
        let text = csv(&[&row]);
        let lines: Vec<&str> = text.lines().collect();
        assert_eq!(lines.len(), 2);
        assert_eq!(lines[1], "tt,tt-older-models,sky130hd,inv_8,A:Y:-,rise_power,fJ,2,-1.5000,0.100000,-8.0000,-0.800000,A,rise,20.0000,0.5000,10.000000,9.200000");
        let printed = print(&[row]);
        assert!(printed.contains("absolute change (changed - baseline) stands in brackets"), "{printed}");
        assert!(printed.contains("-8.00% (-0.800 fJ)") && printed.contains("A rise, slew 20.0 ps, load 0.50 fF"), "{printed}");
    }
}
