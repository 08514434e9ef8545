use std::fmt::Write as _;
use std::path::{Path, PathBuf};
use std::sync::OnceLock;

use anyhow::{anyhow, bail, Context, Result};
use liberty_io::Group;
use plotters::prelude::*;
use plotters::style::{register_font, FontStyle};

use crate::tables::interp::Table;
use crate::kits::kit::{header_of, read_liberty, Header};
use crate::tables::libread::{self, PowerGroup};
use crate::checks::figures::csv_field;

pub const MEDIAN_BOUND_PCT: f64 = 35.0;
pub const FLOOR_JOULES: f64 = 1e-15;

const FONT: &str = "/usr/share/fonts/truetype/dejavu/DejaVuSans.ttf";
const BINS: usize = 41;

/// Medians of the absolute errors of one cell, in percent.
#[derive(Clone, Debug, PartialEq)]
pub struct CellMedians {
    pub cell: String,
    pub points: usize,
    pub sum_pct: f64,
    pub rise_pct: f64,
    pub fall_pct: f64,
}

/// Medians of the absolute errors over every compared point, in percent.
/// Only `median_pct`, the error of rise plus fall, is judged against the bound.
#[derive(Clone, Debug, PartialEq)]
pub struct Summary {
    pub median_pct: f64,
    pub points: usize,
    pub rise_median_pct: f64,
    pub fall_median_pct: f64,
    pub cells: Vec<CellMedians>,
    pub bands: [usize; BAND_EDGES.len() + 1],
    pub largest: String,
    pub csv: PathBuf,
    pub png: PathBuf,
    pub cells_csv: PathBuf,
}

/// Edges of the bands of signed rise-plus-fall error, in percent, that the check prints
/// beside the histogram.
pub const BAND_EDGES: [f64; 8] = [-100.0, -50.0, -25.0, -10.0, 10.0, 25.0, 50.0, 100.0];

/// Points per band: below the first edge, between each pair of edges (the upper edge
/// included), and above the last.
pub fn bands(errors: &[f64]) -> [usize; BAND_EDGES.len() + 1] {
    let mut counts = [0; BAND_EDGES.len() + 1];
    for error in errors {
        counts[BAND_EDGES.partition_point(|edge| edge < error)] += 1;
    }
    counts
}


fn band_label(index: usize) -> String {
    match index {
        0 => format!("up to {}%", BAND_EDGES[0]),
        index if index == BAND_EDGES.len() => format!("above {}%", BAND_EDGES[index - 1]),
        index => format!("{}% to {}%", BAND_EDGES[index - 1], BAND_EDGES[index]),
    }
}

#[derive(Clone, Debug)]
struct Point {
    cell: String,
    pin: String,
    related_pin: Option<String>,
    when: Option<String>,
    slew: f64,
    load: Option<f64>,
    ours_rise: f64,
    ours_fall: f64,
    kit_rise: f64,
    kit_fall: f64,
}

impl Point {
    fn sum_pct(&self) -> f64 {
        error_pct(self.ours_rise + self.ours_fall, self.kit_rise + self.kit_fall)
    }

    fn rise_pct(&self) -> f64 {
        error_pct(self.ours_rise, self.kit_rise)
    }

    fn fall_pct(&self) -> f64 {
        error_pct(self.ours_fall, self.kit_fall)
    }
}

struct Library {
    path: PathBuf,
    group: Group,
    header: Header,
}

fn error_pct(ours: f64, kit: f64) -> f64 {
    (ours - kit) / kit.abs().max(FLOOR_JOULES) * 100.0
}

fn median(mut values: Vec<f64>) -> f64 {
    if values.is_empty() {
        return f64::NAN;
    }
    values.sort_by(f64::total_cmp);
    let middle = values.len() / 2;
    if values.len() % 2 == 1 {
        values[middle]
    } else {
        (values[middle - 1] + values[middle]) / 2.0
    }
}

fn open(path: &Path) -> Result<Library> {
    let group = read_liberty(path)?;
    let header = header_of(&group).with_context(|| format!("header of {}", path.display()))?;
    Ok(Library { path: path.to_path_buf(), group, header })
}

fn describe(cell: &str, group: &PowerGroup) -> String {
    group_name(cell, &group.pin, &group.related_pin, &group.when)
}

fn group_name(cell: &str, pin: &str, related_pin: &Option<String>, when: &Option<String>) -> String {
    let mut text = format!("{cell} pin {pin}");
    if let Some(related) = related_pin {
        let _ = write!(text, " related_pin {related}");
    }
    if let Some(when) = when {
        let _ = write!(text, " when \"{when}\"");
    }
    text
}

// tables are read as slew along index_1 and load along index_2, so other axes are refused
fn check_axes(library: &Library, cell: &Group, cell_name: &str) -> Result<()> {
    for pin in libread::pins(cell) {
        for power in pin.groups.iter().filter(|group| group.name == "internal_power") {
            for table in power.groups.iter().filter(|group| group.name == "rise_power" || group.name == "fall_power") {
                let Some(name) = libread::name_of(table) else {
                    bail!("{}: a {} table of {cell_name} pin {} names no template", library.path.display(), table.name, pin.name);
                };
                let Some(template) = library
                    .group
                    .groups
                    .iter()
                    .find(|group| group.name == "power_lut_template" && libread::name_of(group).as_deref() == Some(&*name))
                else {
                    bail!("{}: template {name} of {cell_name} is not defined in the library", library.path.display());
                };
                let first = libread::text(template, "variable_1");
                let second = libread::text(template, "variable_2");
                match (first.as_deref(), second.as_deref()) {
                    (Some("input_transition_time"), None | Some("total_output_net_capacitance")) => {}
                    _ => bail!(
                        "{}: template {name} of {cell_name} has axes {first:?} and {second:?}, where slew then load is needed",
                        library.path.display()
                    ),
                }
            }
        }
    }
    Ok(())
}

/// A `when` without blanks and without parentheses around the whole of it, which the
/// hdll Liberty files put on their power groups' conditions.
fn squeezed(when: &Option<String>) -> Option<String> {
    when.as_ref().map(|text| {
        let mut squeezed: String = text.chars().filter(|c| !c.is_whitespace()).collect();
        while let Some(inner) = squeezed.strip_prefix('(').and_then(|rest| rest.strip_suffix(')')) {
            // the outer pair goes only if it encloses the whole, as in (A)&(B) it does not
            let mut depth = 0i32;
            if inner.chars().any(|c| {
                depth += match c {
                    '(' => 1,
                    ')' => -1,
                    _ => 0,
                };
                depth < 0
            }) {
                break;
            }
            squeezed = inner.to_string();
        }
        squeezed
    })
}

fn partner<'a>(ours: &PowerGroup, kit: &'a [PowerGroup], input: bool) -> Result<&'a PowerGroup> {
    let on_pin: Vec<&PowerGroup> = kit.iter().filter(|group| group.pin == ours.pin).collect();
    let mut related: Vec<&PowerGroup> =
        on_pin.iter().copied().filter(|group| group.related_pin == ours.related_pin).collect();
    if related.is_empty() && input {
        related = on_pin.iter().copied().filter(|group| group.related_pin.is_none()).collect();
    }

    let same_when: Vec<&PowerGroup> = match squeezed(&ours.when) {
        Some(when) => related.iter().copied().filter(|group| squeezed(&group.when).as_deref() == Some(&*when)).collect(),
        None => Vec::new(),
    };
    let mut chosen = if same_when.is_empty() {
        related.iter().copied().filter(|group| group.when.is_none()).collect()
    } else {
        same_when
    };

    // several kit groups can differ only in their supply
    if chosen.len() > 1 && ours.related_pg_pin.is_some() {
        chosen.retain(|group| group.related_pg_pin == ours.related_pg_pin);
    }
    match chosen.as_slice() {
        [one] => Ok(one),
        [] => bail!("the kit has no internal_power group to compare with"),
        _ => bail!("the kit has {} internal_power groups that match equally", chosen.len()),
    }
}

fn in_si(table: &Table, header: &Header) -> Table {
    Table {
        index_1: table.index_1.iter().map(|slew| slew * header.time_seconds).collect(),
        index_2: table.index_2.iter().map(|load| load * header.capacitance_farads).collect(),
        values: table
            .values
            .iter()
            .map(|row| row.iter().map(|value| value * header.energy_joules()).collect())
            .collect(),
    }
}

fn range(first: &[f64], second: &[f64]) -> Result<(f64, f64)> {
    match (first.first(), first.last(), second.first(), second.last()) {
        (Some(low_1), Some(high_1), Some(low_2), Some(high_2)) => Ok((low_1.max(*low_2), high_1.min(*high_2))),
        _ => bail!("a kit table has an empty index"),
    }
}

// unit conversion can move an entry that sits on the kit's edge by an ulp, so it is put back on the edge
fn inside((low, high): (f64, f64), x: f64) -> Option<f64> {
    let slack = 1e-9 * low.abs().max(high.abs());
    (x >= low - slack && x <= high + slack).then(|| x.clamp(low, high))
}

fn compare(cell: &str, ours: &PowerGroup, ours_header: &Header, kit: &PowerGroup, kit_header: &Header) -> Result<Vec<Point>> {
    let (Some(ours_rise), Some(ours_fall)) = (&ours.rise, &ours.fall) else {
        bail!("our group lacks a rise_power or fall_power table");
    };
    let (Some(kit_rise), Some(kit_fall)) = (&kit.rise, &kit.fall) else {
        bail!("the kit's group lacks a rise_power or fall_power table");
    };
    let ours_rise = in_si(ours_rise, ours_header);
    let ours_fall = in_si(ours_fall, ours_header);
    let kit_rise = in_si(kit_rise, kit_header);
    let kit_fall = in_si(kit_fall, kit_header);

    if ours_rise.index_1 != ours_fall.index_1 || ours_rise.index_2 != ours_fall.index_2 {
        bail!("our rise_power and fall_power tables have different indexes");
    }
    let flat = ours_rise.index_2.is_empty();
    if kit_rise.index_2.is_empty() != flat || kit_fall.index_2.is_empty() != flat {
        bail!("our tables and the kit's differ in dimension");
    }

    let slews = range(&kit_rise.index_1, &kit_fall.index_1)?;
    let loads = if flat { (0.0, 0.0) } else { range(&kit_rise.index_2, &kit_fall.index_2)? };
    let mut points = Vec::new();
    for (row, slew) in ours_rise.index_1.iter().enumerate() {
        let Some(x) = inside(slews, *slew) else { continue };
        let columns: Vec<Option<f64>> = if flat { vec![None] } else { ours_rise.index_2.iter().map(|load| Some(*load)).collect() };
        for (column, load) in columns.into_iter().enumerate() {
            let y = match load {
                Some(load) => match inside(loads, load) {
                    Some(y) => y,
                    None => continue,
                },
                None => 0.0,
            };
            points.push(Point {
                cell: cell.to_string(),
                pin: ours.pin.clone(),
                related_pin: ours.related_pin.clone(),
                when: ours.when.clone(),
                slew: *slew,
                load,
                ours_rise: ours_rise.values[row][column],
                ours_fall: ours_fall.values[row][column],
                kit_rise: kit_rise.at(x, y)?,
                kit_fall: kit_fall.at(x, y)?,
            });
        }
    }
    if points.is_empty() {
        bail!("no entry of our table lies inside the kit table's index range");
    }
    Ok(points)
}

fn write_csv(path: &Path, points: &[Point]) -> Result<()> {
    let mut text = String::from(
        "cell,pin,related_pin,when,slew_s,load_f,our_rise_j,our_fall_j,kit_rise_j,kit_fall_j,sum_error_pct\n",
    );
    for point in points {
        let _ = writeln!(
            text,
            "{},{},{},{},{:e},{},{:e},{:e},{:e},{:e},{:.6}",
            csv_field(&point.cell),
            csv_field(&point.pin),
            csv_field(point.related_pin.as_deref().unwrap_or("")),
            csv_field(point.when.as_deref().unwrap_or("")),
            point.slew,
            point.load.map(|load| format!("{load:e}")).unwrap_or_default(),
            point.ours_rise,
            point.ours_fall,
            point.kit_rise,
            point.kit_fall,
            point.sum_pct(),
        );
    }
    std::fs::write(path, text).with_context(|| format!("cannot write {}", path.display()))
}

/// The files that the check writes for one library: its points, its histogram and its
/// per-cell medians.
pub fn report_paths(reports: &Path, tag: &str) -> [PathBuf; 3] {
    [reports.join(format!("shipped_{tag}.csv")), reports.join(format!("shipped_{tag}.png")), reports.join(format!("shipped_{tag}_cells.csv"))]
}

pub const CELLS_HEADER: &str = "cell,points,sum_median_pct,rise_median_pct,fall_median_pct,library,library_sha256";

/// Writes the per-cell medians with the SHA-256 of the library judged, which `pirb report`
/// compares with the library it names.
fn write_cells_csv(path: &Path, ours: &Path, cells: &[CellMedians]) -> Result<()> {
    let digest = crate::checks::figures::file_digest(ours)?;
    let mut text = format!("{CELLS_HEADER}\n");
    for cell in cells {
        let _ = writeln!(
            text,
            "{},{},{:.6},{:.6},{:.6},{},{digest}",
            csv_field(&cell.cell),
            cell.points,
            cell.sum_pct,
            cell.rise_pct,
            cell.fall_pct,
            csv_field(&ours.display().to_string())
        );
    }
    std::fs::write(path, text).with_context(|| format!("cannot write {}", path.display()))
}

fn font() -> Result<()> {
    static REGISTERED: OnceLock<Result<(), String>> = OnceLock::new();
    REGISTERED
        .get_or_init(|| {
            let bytes = std::fs::read(FONT).map_err(|error| format!("the font {FONT} is missing: {error}"))?;
            let bytes: &'static [u8] = Box::leak(bytes.into_boxed_slice());
            register_font("sans-serif", FontStyle::Normal, bytes).map_err(|_| format!("{FONT} is not a usable font"))
        })
        .clone()
        .map_err(|error| anyhow!(error))
}

fn draw_histogram(path: &Path, tag: &str, errors: &[f64], median_pct: f64) -> Result<()> {
    font()?;

    // symmetric about zero and wide enough to show the bound
    let reach = errors.iter().fold(MEDIAN_BOUND_PCT * 1.1, |reach, error| reach.max(error.abs()));
    let width = 2.0 * reach / BINS as f64;
    let mut counts = [0usize; BINS];
    for error in errors {
        counts[(((error + reach) / width).floor() as usize).min(BINS - 1)] += 1;
    }
    let tallest = counts.iter().copied().max().unwrap_or(0) as f64;

    let plot = |area: DrawingArea<BitMapBackend, plotters::coord::Shift>| -> Result<(), Box<dyn std::error::Error>> {
        area.fill(&WHITE)?;
        let mut chart = ChartBuilder::on(&area)
            .caption(
                format!("{tag}: rise plus fall energy against the kit, {} points, median |error| {median_pct:.2}%", errors.len()),
                ("sans-serif", 20),
            )
            .margin(15)
            .x_label_area_size(45)
            .y_label_area_size(55)
            .build_cartesian_2d(-reach..reach, 0.0..(tallest * 1.1).max(1.0))?;
        chart
            .configure_mesh()
            .disable_x_mesh()
            .x_desc("signed error of rise plus fall (%)")
            .y_desc("points")
            .y_label_formatter(&|count| format!("{count:.0}"))
            .label_style(("sans-serif", 14))
            .draw()?;
        chart.draw_series(counts.iter().enumerate().filter(|(_, count)| **count > 0).map(|(bin, count)| {
            let low = -reach + bin as f64 * width;
            Rectangle::new([(low, 0.0), (low + width, *count as f64)], BLUE.mix(0.6).filled())
        }))?;
        for bound in [-MEDIAN_BOUND_PCT, MEDIAN_BOUND_PCT] {
            chart.draw_series(LineSeries::new([(bound, 0.0), (bound, (tallest * 1.1).max(1.0))], RED.stroke_width(2)))?;
        }
        area.present()?;
        Ok(())
    };
    plot(BitMapBackend::new(path, (900, 560)).into_drawing_area())
        .map_err(|error| anyhow!("cannot draw {}: {error}", path.display()))
}

fn print_table(tag: &str, ours: &Path, kit: &Path, summary: &Summary) {
    println!("shipped tables {tag}: {} against {}", ours.display(), kit.display());
    println!("{:<36} {:>7} {:>10} {:>10} {:>10}", "cell", "points", "rise+fall", "rise", "fall");
    for cell in &summary.cells {
        println!(
            "{:<36} {:>7} {:>9.2}% {:>9.2}% {:>9.2}%",
            cell.cell, cell.points, cell.sum_pct, cell.rise_pct, cell.fall_pct
        );
    }
    println!(
        "{:<36} {:>7} {:>9.2}% {:>9.2}% {:>9.2}%",
        "all", summary.points, summary.median_pct, summary.rise_median_pct, summary.fall_median_pct
    );
    let bands: Vec<String> = summary.bands.iter().enumerate().map(|(index, count)| format!("{}: {count}", band_label(index))).collect();
    println!("points by signed error of rise plus fall: {}", bands.join(", "));
    println!("largest error: {}", summary.largest);
    println!("median |error| of rise plus fall {:.2}%, bound {MEDIAN_BOUND_PCT}%", summary.median_pct);
}

/// Compares our internal power with the kit's shipped tables on rise plus fall energy.
/// Reports are written before the median is judged, so a failing run leaves them behind.
pub fn check(ours: &Path, kit_lib: &Path, cells: &[String], reports: &Path, tag: &str) -> Result<Summary> {
    let ours_library = open(ours)?;
    let kit_library = open(kit_lib)?;

    let mut points = Vec::new();
    let mut cell_medians = Vec::new();
    let mut unjudged = Vec::new();
    for cell in cells {
        let ours_cell = libread::cell(&ours_library.group, cell).with_context(|| format!("in {}", ours.display()))?;
        let kit_cell = libread::cell(&kit_library.group, cell).with_context(|| format!("in {}", kit_lib.display()))?;
        check_axes(&ours_library, ours_cell, cell)?;
        check_axes(&kit_library, kit_cell, cell)?;
        let ours_groups = libread::power_groups(ours_cell).with_context(|| format!("{cell} in {}", ours.display()))?;
        let kit_groups = libread::power_groups(kit_cell).with_context(|| format!("{cell} in {}", kit_lib.display()))?;

        let first = points.len();
        for group in &ours_groups {
            let input = libread::pin(kit_cell, &group.pin)
                .ok()
                .and_then(|pin| libread::text(pin, "direction"))
                .is_some_and(|direction| direction == "input");
            let place = || describe(cell, group);
            let kit_group = partner(group, &kit_groups, input).with_context(place)?;
            points.extend(compare(cell, group, &ours_library.header, kit_group, &kit_library.header).with_context(place)?);
        }
        let own = &points[first..];
        if own.is_empty() {
            unjudged.push(cell.clone());
            continue;
        }
        cell_medians.push(CellMedians {
            cell: cell.clone(),
            points: own.len(),
            sum_pct: median(own.iter().map(|point| point.sum_pct().abs()).collect()),
            rise_pct: median(own.iter().map(|point| point.rise_pct().abs()).collect()),
            fall_pct: median(own.iter().map(|point| point.fall_pct().abs()).collect()),
        });
    }
    if points.is_empty() {
        bail!("no point of {} could be compared with {}", ours.display(), kit_lib.display());
    }

    std::fs::create_dir_all(reports).with_context(|| format!("cannot create {}", reports.display()))?;
    let signed: Vec<f64> = points.iter().map(Point::sum_pct).collect();
    let largest = points
        .iter()
        .max_by(|a, b| a.sum_pct().abs().total_cmp(&b.sum_pct().abs()))
        .map(|point| {
            format!(
                "{:+.1}% at {} slew {:.4e} s{}: {:.3} fJ against {:.3} fJ",
                point.sum_pct(),
                group_name(&point.cell, &point.pin, &point.related_pin, &point.when),
                point.slew,
                point.load.map(|load| format!(" load {load:.4e} F")).unwrap_or_default(),
                (point.ours_rise + point.ours_fall) * 1e15,
                (point.kit_rise + point.kit_fall) * 1e15
            )
        })
        .context("no point to judge")?;
    let paths = report_paths(reports, tag);
    let summary = Summary {
        median_pct: median(points.iter().map(|point| point.sum_pct().abs()).collect()),
        points: points.len(),
        rise_median_pct: median(points.iter().map(|point| point.rise_pct().abs()).collect()),
        fall_median_pct: median(points.iter().map(|point| point.fall_pct().abs()).collect()),
        cells: cell_medians,
        bands: bands(&signed),
        largest,
        csv: paths[0].clone(),
        png: paths[1].clone(),
        cells_csv: paths[2].clone(),
    };
    write_csv(&summary.csv, &points)?;
    write_cells_csv(&summary.cells_csv, ours, &summary.cells)?;
    draw_histogram(&summary.png, tag, &signed, summary.median_pct)?;
    print_table(tag, ours, kit_lib, &summary);

    if !unjudged.is_empty() {
        bail!("no point of {} in {} was compared with the kit, since it has no internal_power group", unjudged.join(", "), ours.display());
    }
    if summary.median_pct > MEDIAN_BOUND_PCT {
        bail!(
            "the median error of rise plus fall energy against {} is {:.2}%, past the {MEDIAN_BOUND_PCT}% bound",
            kit_lib.display(),
            summary.median_pct
        );
    }
    Ok(summary)
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn conditions_match_with_or_without_outer_parentheses() {
        let squeeze = |text: &str| squeezed(&Some(text.to_string())).unwrap();
        assert_eq!(squeeze("(A2&!B1)"), "A2&!B1");
        assert_eq!(squeeze(" ( (A2 & !B1) ) "), "A2&!B1");
        assert_eq!(squeeze("A2&!B1"), "A2&!B1");
        assert_eq!(squeeze("(A1)&(B1)"), "(A1)&(B1)");
        assert_eq!(squeezed(&None), None);
    }

    #[test]
    fn bands_hold_their_upper_edge() {
        let counts = bands(&[-150.0, -100.0, -99.9, -10.0, -9.99, 0.0, 10.0, 10.01, 100.0, 100.01, 456.0]);
        assert_eq!(counts, [2, 1, 0, 1, 3, 1, 0, 1, 2]);
        assert_eq!(bands(&[10.01, -150.0]), [1, 0, 0, 0, 0, 1, 0, 0, 0]);
        assert_eq!(band_label(0), "up to -100%");
        assert_eq!(band_label(4), "-10% to 10%");
        assert_eq!(band_label(8), "above 100%");
    }

    fn case(name: &str) -> PathBuf {
        Path::new("tests/cases").join(name)
    }

    // removed when the test ends, so that runs leave nothing behind
    struct Scratch {
        folder: PathBuf,
        tag: String,
    }

    impl Drop for Scratch {
        fn drop(&mut self) {
            let _ = std::fs::remove_dir_all(&self.folder);
        }
    }

    fn scratch(tag: &str) -> Scratch {
        let folder = std::env::temp_dir().join(format!("pirb_reference_{}_{tag}", std::process::id()));
        Scratch { folder, tag: tag.to_string() }
    }

    fn run(ours: &str, kit: &str, cell: &str, reports: &Scratch) -> Result<Summary> {
        check(&case(ours), &case(kit), &[cell.to_string()], &reports.folder, &reports.tag)
    }

    fn near(value: f64, expected: f64) -> bool {
        (value - expected).abs() < 1e-6
    }

    #[test]
    fn median_just_inside_the_bound() {
        let reports = scratch("inside");
        let summary = run("reference_ours_inside.lib", "reference_kit.lib", "cell_x", &reports).unwrap();

        // 3 hidden slews, and 2 slews by 3 loads per arc once the 80 fF column is dropped
        assert_eq!(summary.points, 15);
        assert!(near(summary.median_pct, 34.9), "{}", summary.median_pct);
        assert!(summary.png.is_file());
        let csv = std::fs::read_to_string(&summary.csv).unwrap();
        assert_eq!(csv.lines().count(), 16);
        assert!(csv.lines().skip(1).all(|line| line.ends_with(",34.900000")), "{csv}");

        // the per-cell medians, as the release report reads them
        let cells = crate::checks::figures::read_cell_figures(&summary.cells_csv, "sum_median_pct").unwrap();
        let digest = crate::checks::figures::file_digest(&case("reference_ours_inside.lib")).unwrap();
        assert_eq!(cells.len(), 1);
        assert!(near(cells["cell_x"].value, 34.9) && cells["cell_x"].library_sha256 == digest, "{cells:?}");
    }

    #[test]
    fn median_just_past_the_bound() {
        let reports = scratch("past");
        let error = run("reference_ours_past.lib", "reference_kit.lib", "cell_x", &reports).unwrap_err();
        assert!(format!("{error:#}").contains("35.10%"), "{error:#}");
        assert!(reports.folder.join("shipped_past.csv").is_file());
        let cells = crate::checks::figures::read_cell_figures(&reports.folder.join("shipped_past_cells.csv"), "sum_median_pct").unwrap();
        assert!(near(cells["cell_x"].value, 35.1), "{cells:?}");
    }

    #[test]
    fn small_sums_are_judged_against_the_floor() {
        // 0.8 fJ against 0.5 fJ is 60% of the sum but 30% of the 1 fJ floor
        let reports = scratch("floor");
        let summary = run("reference_floor_ours.lib", "reference_floor_kit.lib", "cell_f", &reports).unwrap();
        assert_eq!(summary.points, 2);
        assert!(near(summary.median_pct, 30.0), "{}", summary.median_pct);
        assert!(near(summary.rise_median_pct, 20.0), "{}", summary.rise_median_pct);
        assert!(near(summary.fall_median_pct, 50.0), "{}", summary.fall_median_pct);
    }

    #[test]
    fn ours_and_kit_are_not_swapped() {
        // only (0.3 ns, 30 fF) of the wide grid lies in the narrow one, 5 pJ against 4 pJ
        let reports = scratch("swap");
        let wide = run("reference_wide.lib", "reference_narrow.lib", "cell_u", &reports).unwrap();
        assert_eq!(wide.points, 1);
        assert!(near(wide.median_pct, 25.0), "{}", wide.median_pct);
        assert!(near(wide.rise_median_pct, 20.0));
        assert!(near(wide.fall_median_pct, 0.0));

        // 4 pJ against the wide grid interpolated to 3, 4, 4 and 5 pJ
        let narrow = run("reference_narrow.lib", "reference_wide.lib", "cell_u", &reports).unwrap();
        assert_eq!(narrow.points, 4);
        assert!(near(narrow.median_pct, 10.0), "{}", narrow.median_pct);
        let csv = std::fs::read_to_string(&narrow.csv).unwrap();
        assert!(csv.contains(",33.333333\n") && csv.contains(",-20.000000\n"), "{csv}");
    }

    #[test]
    fn unreadable_or_unmatched_inputs_fail() {
        let failing = [
            ("reference_garbled.lib", "reference_kit.lib", "cell_x"),
            ("reference_kit.lib", "reference_garbled.lib", "cell_x"),
            ("reference_no_such.lib", "reference_kit.lib", "cell_x"),
            ("reference_kit.lib", "reference_no_such.lib", "cell_x"),
            ("reference_unmatched.lib", "reference_kit.lib", "cell_x"),
            ("reference_outside.lib", "reference_kit.lib", "cell_x"),
            ("reference_no_fall.lib", "reference_kit.lib", "cell_x"),
            ("reference_ours_inside.lib", "reference_kit.lib", "cell_none"),
            ("reference_floor_ours.lib", "reference_kit.lib", "cell_f"),
        ];
        let reports = scratch("failing");
        for (ours, kit, cell) in failing {
            assert!(run(ours, kit, cell, &reports).is_err(), "{ours} against {kit} on {cell}");
        }
        let nothing = check(&case("reference_kit.lib"), &case("reference_kit.lib"), &[], &reports.folder, "empty");
        assert!(nothing.is_err());
    }

    #[test]
    fn a_cell_without_power_tables_fails() {
        // cell_z, with pins but no internal_power, added to both libraries
        let reports = scratch("unpowered");
        let folder = std::env::temp_dir().join(format!("pirb-reference-unpowered-{}", std::process::id()));
        std::fs::create_dir_all(&folder).unwrap();
        let cell_z = "    cell (\"cell_z\") {\n        area : 1.0;\n        pin (\"A\") {\n            direction : \"input\";\n            capacitance : 0.002;\n        }\n        pin (\"Y\") {\n            direction : \"output\";\n            function : \"!A\";\n        }\n    }\n}\n";
        let with_z = |name: &str| {
            let text = std::fs::read_to_string(case(name)).unwrap();
            let path = folder.join(name);
            std::fs::write(&path, format!("{}{cell_z}", text.trim_end().strip_suffix('}').unwrap())).unwrap();
            path
        };
        let (ours, kit) = (with_z("reference_ours_inside.lib"), with_z("reference_kit.lib"));
        for cells in [["cell_x", "cell_z"], ["cell_z", "cell_x"]] {
            let cells: Vec<String> = cells.iter().map(|cell| cell.to_string()).collect();
            let error = format!("{:#}", check(&ours, &kit, &cells, &reports.folder, &reports.tag).unwrap_err());
            assert!(error.contains("no point of cell_z in") && error.contains("no internal_power group"), "{cells:?}: {error}");
            let medians = crate::checks::figures::read_cell_figures(&reports.folder.join("shipped_unpowered_cells.csv"), "sum_median_pct").unwrap();
            assert_eq!(medians.keys().collect::<Vec<_>>(), ["cell_x"]);
        }
        assert!(check(&ours, &kit, &["cell_x".to_string()], &reports.folder, &reports.tag).is_ok());
        std::fs::remove_dir_all(&folder).unwrap();
    }

    #[test]
    fn error_messages_name_the_group() {
        let reports = scratch("named");
        let error = run("reference_unmatched.lib", "reference_kit.lib", "cell_x", &reports).unwrap_err();
        let text = format!("{error:#}");
        assert!(text.contains("cell_x pin Y related_pin B") && text.contains("no internal_power group"), "{text}");
        let error = run("reference_outside.lib", "reference_kit.lib", "cell_x", &reports).unwrap_err();
        assert!(format!("{error:#}").contains("index range"), "{error:#}");
    }

    #[test]
    fn undefined_templates_are_refused() {
        let reports = scratch("undefined");
        let folder = std::env::temp_dir().join(format!("pirb-reference-undefined-{}", std::process::id()));
        std::fs::create_dir_all(&folder).unwrap();
        let text = std::fs::read_to_string("tests/cases/reference_kit.lib").unwrap();
        let undefined = folder.join("undefined.lib");
        std::fs::write(&undefined, text.replacen("rise_power (\"power_outputs_1\")", "rise_power (\"nokit_template\")", 1)).unwrap();
        let error = format!("{:#}", check(&undefined, Path::new("tests/cases/reference_kit.lib"), &["cell_x".to_string()], &reports.folder, &reports.tag).unwrap_err());
        assert!(error.contains("template nokit_template of cell_x is not defined"), "{error}");
        std::fs::remove_dir_all(&folder).unwrap();
    }

    #[test]
    fn load_then_slew_templates_are_refused() {
        // reference_kit's cell_x with its output tables transposed, which matches itself when the axes go unchecked
        let reports = scratch("axes");
        let pairs = [
            ("reference_load_slew.lib", "reference_kit.lib"),
            ("reference_kit.lib", "reference_load_slew.lib"),
            ("reference_load_slew.lib", "reference_load_slew.lib"),
        ];
        for (ours, kit) in pairs {
            let text = format!("{:#}", run(ours, kit, "cell_x", &reports).unwrap_err());
            assert!(
                text.contains("reference_load_slew.lib: template power_load_slew of cell_x")
                    && text.contains("\"total_output_net_capacitance\""),
                "{ours} against {kit}: {text}"
            );
        }
    }
}
