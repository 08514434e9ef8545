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
/// `booked` names our groups compared with the kit's energy of their related pin's
/// edge added, and `one_edge` those that hold one edge alone.
#[derive(Clone, Debug, PartialEq)]
pub struct Summary {
    pub median_pct: f64,
    pub points: usize,
    pub rise_median_pct: f64,
    pub fall_median_pct: f64,
    pub cells: Vec<CellMedians>,
    pub bands: [usize; BAND_EDGES.len() + 1],
    pub largest: String,
    pub booked: Vec<String>,
    pub one_edge: Vec<String>,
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

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
enum Edge {
    Rise,
    Fall,
}

impl Edge {
    fn power(self) -> &'static str {
        match self {
            Edge::Rise => "rise_power",
            Edge::Fall => "fall_power",
        }
    }

    fn opposite(self) -> Edge {
        match self {
            Edge::Rise => Edge::Fall,
            Edge::Fall => Edge::Rise,
        }
    }
}

fn power_table(group: &PowerGroup, edge: Edge) -> Option<&Table> {
    match edge {
        Edge::Rise => group.rise.as_ref(),
        Edge::Fall => group.fall.as_ref(),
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
    ours_rise: Option<f64>,
    ours_fall: Option<f64>,
    kit_rise: Option<f64>,
    kit_fall: Option<f64>,
    kit_booked: Option<f64>,
}

impl Point {
    // an edge that our group does not hold adds nothing to either side
    fn sum_pct(&self) -> f64 {
        error_pct(self.ours_rise.unwrap_or(0.0) + self.ours_fall.unwrap_or(0.0), self.kit_rise.unwrap_or(0.0) + self.kit_fall.unwrap_or(0.0))
    }

    fn rise_pct(&self) -> Option<f64> {
        Some(error_pct(self.ours_rise?, self.kit_rise?))
    }

    fn fall_pct(&self) -> Option<f64> {
        Some(error_pct(self.ours_fall?, self.kit_fall?))
    }

    fn edges(&self) -> &'static str {
        edges(self.ours_rise.is_some(), self.ours_fall.is_some())
    }
}

fn edges(rise: bool, fall: bool) -> &'static str {
    match (rise, fall) {
        (true, false) => "rise only",
        (false, true) => "fall only",
        _ => "rise and fall",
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
                // Liberty's own template of one value, which has no axes
                if name == "scalar" {
                    continue;
                }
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

fn range(indexes: &[&[f64]]) -> Result<(f64, f64)> {
    let mut span: Option<(f64, f64)> = None;
    for index in indexes {
        let (Some(low), Some(high)) = (index.first(), index.last()) else {
            bail!("a kit table has an empty index");
        };
        span = Some(match span {
            Some((lowest, highest)) => (lowest.max(*low), highest.min(*high)),
            None => (*low, *high),
        });
    }
    span.context("no kit table to compare with")
}

// unit conversion can move an entry that sits on the kit's edge by an ulp, so it is put back on the edge
fn inside((low, high): (f64, f64), x: f64) -> Option<f64> {
    let slack = 1e-9 * low.abs().max(high.abs());
    (x >= low - slack && x <= high + slack).then(|| x.clamp(low, high))
}

/// The kit's side of one of our groups: its group for each edge that ours holds, and,
/// where the kit books the related pin's edge on that pin alone, the pin's own group
/// and the edge whose energy is added to each of the output's edges.
struct Partner<'a> {
    rise: Option<&'a PowerGroup>,
    fall: Option<&'a PowerGroup>,
    booked: Option<(&'a PowerGroup, Edge)>,
    one_edge: bool,
}

impl<'a> Partner<'a> {
    fn both(group: &'a PowerGroup, one_edge: bool) -> Self {
        Partner { rise: Some(group), fall: Some(group), booked: None, one_edge }
    }

    fn group(&self, edge: Edge) -> Option<&'a PowerGroup> {
        match edge {
            Edge::Rise => self.rise,
            Edge::Fall => self.fall,
        }
    }
}

// a table of Liberty's scalar template has no index, so it can stand for no point of a grid
fn kit_table<'a>(cell: &str, group: &'a PowerGroup, edge: Edge) -> Result<&'a Table> {
    match power_table(group, edge) {
        Some(table) if !table.index_1.is_empty() => Ok(table),
        Some(_) => bail!("the kit's group {} holds a scalar {}, where a table is needed", describe(cell, group), edge.power()),
        None => bail!("the kit's group {} has no {} table", describe(cell, group), edge.power()),
    }
}

/// Edges of each output's related pins whose energy the kit books on the related pin's
/// own group and leaves out of the output's groups: the pins of its clocked, clear and
/// preset arcs. A combinational arc books nothing apart.
fn bookings(cell: &str, kit_cell: &Group) -> Result<Vec<(String, String, Edge)>> {
    let mut found: Vec<(String, String, Edge)> = Vec::new();
    for pin in libread::pins(kit_cell).filter(|pin| libread::text(pin, "direction").as_deref() == Some("output")) {
        let output = libread::name_of(pin).context("a pin without a name")?;
        for timing in pin.groups.iter().filter(|group| group.name == "timing") {
            let related = libread::text(timing, "related_pin")
                .with_context(|| format!("a timing group of {cell} pin {output} has no related_pin"))?;
            let kind = libread::text(timing, "timing_type").unwrap_or_default();
            let edge = match kind.as_str() {
                "rising_edge" => Edge::Rise,
                "falling_edge" => Edge::Fall,
                "clear" | "preset" => {
                    let moved = if kind == "clear" { Edge::Fall } else { Edge::Rise };
                    match libread::text(timing, "timing_sense").as_deref() {
                        Some("positive_unate") => moved,
                        Some("negative_unate") => moved.opposite(),
                        sense => bail!(
                            "the {kind} arc of {cell} pin {output} related_pin {related} has timing_sense {sense:?}, so the edge of {related} that moves {output} is not known"
                        ),
                    }
                }
                _ => continue,
            };
            for related in related.split_whitespace() {
                match found.iter().find(|(pin, other, _)| *pin == output && other == related) {
                    Some((_, _, earlier)) if *earlier != edge => {
                        bail!("the kit's arcs of {cell} pin {output} related_pin {related} are moved by both edges of {related}")
                    }
                    Some(_) => {}
                    None => found.push((output.clone(), related.to_string(), edge)),
                }
            }
        }
    }
    Ok(found)
}

/// The related pin's own group, which holds the energy of the booked edge and must
/// have no `when`, since it counts on every such edge.
fn own_group<'a>(cell: &str, kit: &'a [PowerGroup], output: &str, related: &str, booked: Edge) -> Result<&'a PowerGroup> {
    let own: Vec<&PowerGroup> = kit.iter().filter(|group| group.pin == related && group.related_pin.is_none()).collect();
    if own.iter().any(|group| group.when.is_some()) {
        bail!("the kit's groups of {cell} pin {related} have a when, so the energy that it books on {related} is not known");
    }
    let own = match own.as_slice() {
        [one] => *one,
        [] => bail!(
            "the kit has no internal_power group of {cell} pin {related}, which holds the {} that its groups of pin {output} related_pin {related} leave out",
            booked.power()
        ),
        _ => bail!("the kit has {} internal_power groups of {cell} pin {related} without a when", own.len()),
    };
    kit_table(cell, own, booked)?;
    Ok(own)
}

/// Our group of an output related to a pin whose edge the kit books apart: for each
/// edge that ours holds, the kit's group of the output with the same `when`, else the
/// one without, else (as the hdll kit splits its clocked groups by state) the only
/// conditional one that holds a table for that edge; and the related pin's own group.
fn booked_partner<'a>(cell: &str, ours: &PowerGroup, kit: &'a [PowerGroup], related: &str, booked: Edge) -> Result<Partner<'a>> {
    let own = own_group(cell, kit, &ours.pin, related, booked)?;

    let related_groups: Vec<&PowerGroup> =
        kit.iter().filter(|group| group.pin == ours.pin && group.related_pin == ours.related_pin).collect();
    let choose = |edge: Edge| -> Result<&'a PowerGroup> {
        let same_when: Vec<&PowerGroup> = match squeezed(&ours.when) {
            Some(when) => related_groups.iter().copied().filter(|group| squeezed(&group.when).as_deref() == Some(&*when)).collect(),
            None => Vec::new(),
        };
        let plain: Vec<&PowerGroup> = related_groups.iter().copied().filter(|group| group.when.is_none()).collect();
        let mut chosen = if !same_when.is_empty() {
            same_when
        } else if !plain.is_empty() || ours.when.is_some() {
            plain
        } else {
            related_groups
                .iter()
                .copied()
                .filter(|group| power_table(group, edge).is_some_and(|table| !table.index_1.is_empty()))
                .collect()
        };
        if chosen.len() > 1 && chosen.iter().any(|group| group.related_pg_pin == ours.related_pg_pin) {
            chosen.retain(|group| group.related_pg_pin == ours.related_pg_pin);
        }
        match chosen.as_slice() {
            [one] => {
                kit_table(cell, one, edge)?;
                Ok(*one)
            }
            [] => bail!("the kit has no internal_power group with a {} table to compare with", edge.power()),
            _ => bail!("the kit has {} internal_power groups with a {} table that match equally", chosen.len(), edge.power()),
        }
    };
    Ok(Partner {
        rise: ours.rise.as_ref().map(|_| choose(Edge::Rise)).transpose()?,
        fall: ours.fall.as_ref().map(|_| choose(Edge::Fall)).transpose()?,
        booked: Some((own, booked)),
        one_edge: true,
    })
}

/// The supply of a kit library that splits the load's CV2 between an output's rise_power
/// and fall_power (`switching_power_split_model`), in volts, or None for one that does
/// not.
fn split_supply(library: &Library) -> Result<Option<f64>> {
    match libread::text(&library.group, "switching_power_split_model").as_deref() {
        None | Some("false") => Ok(None),
        Some("true") => {
            let text = libread::text(&library.group, "nom_voltage")
                .with_context(|| format!("{} splits CV2 between rise and fall but gives no nom_voltage", library.path.display()))?;
            let volts: f64 = text.parse().with_context(|| format!("{}: nom_voltage {text:?} is not a number", library.path.display()))?;
            Ok(Some(volts * library.header.voltage_volts))
        }
        Some(other) => bail!("{}: switching_power_split_model {other:?} is neither true nor false", library.path.display()),
    }
}

fn compare(cell: &str, ours: &PowerGroup, ours_header: &Header, kit: &Partner, kit_header: &Header, split: Option<f64>) -> Result<Vec<Point>> {
    let held: Vec<(Edge, &Table)> =
        [Edge::Rise, Edge::Fall].into_iter().filter_map(|edge| power_table(ours, edge).map(|table| (edge, table))).collect();
    if held.is_empty() || (held.len() < 2 && !kit.one_edge) {
        bail!("our group lacks a rise_power or fall_power table");
    }
    let mut tables = Vec::new();
    for (edge, ours_table) in held {
        let group = kit.group(edge).with_context(|| format!("the kit has no group for our {}", edge.power()))?;
        tables.push((edge, in_si(ours_table, ours_header), in_si(kit_table(cell, group, edge)?, kit_header)));
    }
    let booked = match kit.booked {
        Some((group, edge)) => Some(in_si(kit_table(cell, group, edge)?, kit_header)),
        None => None,
    };

    let (index_1, index_2) = (tables[0].1.index_1.clone(), tables[0].1.index_2.clone());
    if tables.iter().any(|(_, ours, _)| ours.index_1 != index_1 || ours.index_2 != index_2) {
        bail!("our rise_power and fall_power tables have different indexes");
    }
    let flat = index_2.is_empty();
    if tables.iter().any(|(_, _, kit)| kit.index_2.is_empty() != flat) {
        bail!("our tables and the kit's differ in dimension");
    }
    if booked.as_ref().is_some_and(|table| !table.index_2.is_empty()) {
        bail!("the kit's group of the related pin has a table of two dimensions, where one over slew is needed");
    }

    let mut slew_indexes: Vec<&[f64]> = tables.iter().map(|(_, _, kit)| kit.index_1.as_slice()).collect();
    slew_indexes.extend(booked.iter().map(|table| table.index_1.as_slice()));
    let slews = range(&slew_indexes)?;
    let loads = if flat { (0.0, 0.0) } else { range(&tables.iter().map(|(_, _, kit)| kit.index_2.as_slice()).collect::<Vec<_>>())? };
    let mut points = Vec::new();
    for (row, slew) in index_1.iter().enumerate() {
        let Some(x) = inside(slews, *slew) else { continue };
        let columns: Vec<Option<f64>> = if flat { vec![None] } else { index_2.iter().map(|load| Some(*load)).collect() };
        for (column, load) in columns.into_iter().enumerate() {
            let y = match load {
                Some(load) => match inside(loads, load) {
                    Some(y) => y,
                    None => continue,
                },
                None => 0.0,
            };
            let kit_booked = booked.as_ref().map(|table| table.at(x, 0.0)).transpose()?;
            let mut point = Point {
                cell: cell.to_string(),
                pin: ours.pin.clone(),
                related_pin: ours.related_pin.clone(),
                when: ours.when.clone(),
                slew: *slew,
                load,
                ours_rise: None,
                ours_fall: None,
                kit_rise: None,
                kit_fall: None,
                kit_booked,
            };
            // A kit that splits CV2 moves half of it from an output's fall to its rise, which
            // rise plus fall undoes. A group of one edge has no partner edge, so the half
            // is put back on it.
            let unsplit = match (split, load, tables.len()) {
                (Some(volts), Some(load), 1) => 0.5 * load * volts * volts,
                _ => 0.0,
            };
            for (edge, ours_table, kit_table) in &tables {
                let kit_value = match kit_booked {
                    Some(booked) => kit_table.at(x, y)? + booked,
                    None => kit_table.at(x, y)?,
                } + match edge {
                    Edge::Rise => -unsplit,
                    Edge::Fall => unsplit,
                };
                let (ours_slot, kit_slot) = match edge {
                    Edge::Rise => (&mut point.ours_rise, &mut point.kit_rise),
                    Edge::Fall => (&mut point.ours_fall, &mut point.kit_fall),
                };
                *ours_slot = Some(ours_table.values[row][column]);
                *kit_slot = Some(kit_value);
            }
            points.push(point);
        }
    }
    if points.is_empty() {
        bail!("no entry of our table lies inside the kit table's index range");
    }
    Ok(points)
}

fn write_csv(path: &Path, points: &[Point]) -> Result<()> {
    let energy = |value: Option<f64>| value.map(|value| format!("{value:e}")).unwrap_or_default();
    let mut text = String::from(
        "cell,pin,related_pin,when,slew_s,load_f,our_rise_j,our_fall_j,kit_rise_j,kit_fall_j,kit_booked_j,edges,sum_error_pct\n",
    );
    for point in points {
        let _ = writeln!(
            text,
            "{},{},{},{},{:e},{},{},{},{},{},{},{},{:.6}",
            csv_field(&point.cell),
            csv_field(&point.pin),
            csv_field(point.related_pin.as_deref().unwrap_or("")),
            csv_field(point.when.as_deref().unwrap_or("")),
            point.slew,
            point.load.map(|load| format!("{load:e}")).unwrap_or_default(),
            energy(point.ours_rise),
            energy(point.ours_fall),
            energy(point.kit_rise),
            energy(point.kit_fall),
            energy(point.kit_booked),
            point.edges(),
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
    for group in &summary.booked {
        println!("booked on the related pin: {group}");
    }
    for group in &summary.one_edge {
        println!("one edge only: {group}");
    }
    println!("largest error: {}", summary.largest);
    println!("median |error| of rise plus fall {:.2}%, bound {MEDIAN_BOUND_PCT}%", summary.median_pct);
}

/// Compares our internal power with the kit's shipped tables on rise plus fall energy.
/// Reports are written before the median is judged, so a failing run leaves them behind.
pub fn check(ours: &Path, kit_lib: &Path, cells: &[String], reports: &Path, tag: &str) -> Result<Summary> {
    let ours_library = open(ours)?;
    let kit_library = open(kit_lib)?;
    let split = split_supply(&kit_library)?;

    let mut points = Vec::new();
    let mut cell_medians = Vec::new();
    let mut unjudged = Vec::new();
    let mut booked_groups = std::collections::BTreeSet::new();
    let mut one_edge_groups = Vec::new();
    for cell in cells {
        let ours_cell = libread::cell(&ours_library.group, cell).with_context(|| format!("in {}", ours.display()))?;
        let kit_cell = libread::cell(&kit_library.group, cell).with_context(|| format!("in {}", kit_lib.display()))?;
        check_axes(&ours_library, ours_cell, cell)?;
        check_axes(&kit_library, kit_cell, cell)?;
        let ours_groups = libread::power_groups(ours_cell).with_context(|| format!("{cell} in {}", ours.display()))?;
        let kit_groups = libread::power_groups(kit_cell).with_context(|| format!("{cell} in {}", kit_lib.display()))?;
        let booked_edges = bookings(cell, kit_cell).with_context(|| format!("in {}", kit_lib.display()))?;
        for (output, related, edge) in &booked_edges {
            own_group(cell, &kit_groups, output, related, *edge).with_context(|| format!("in {}", kit_lib.display()))?;
        }

        let first = points.len();
        for group in &ours_groups {
            let input = libread::pin(kit_cell, &group.pin)
                .ok()
                .and_then(|pin| libread::text(pin, "direction"))
                .is_some_and(|direction| direction == "input");
            let place = || describe(cell, group);
            let booked = booked_edges
                .iter()
                .find(|(output, related, _)| *output == group.pin && group.related_pin.as_deref() == Some(related.as_str()));
            let kit = match booked {
                Some((_, related, edge)) => {
                    let kit = booked_partner(cell, group, &kit_groups, related, *edge).with_context(place)?;
                    let arc = group_name(cell, &group.pin, &group.related_pin, &None);
                    booked_groups.insert(format!("{arc} against the kit's {} tables plus its {related} {}", group.pin, edge.power()));
                    kit
                }
                None => {
                    // the hidden groups of a pin whose edge can move an output hold no table for that edge in the states where it does
                    let one_edge = input && booked_edges.iter().any(|(_, related, _)| *related == group.pin);
                    Partner::both(partner(group, &kit_groups, input).with_context(place)?, one_edge)
                }
            };
            points.extend(compare(cell, group, &ours_library.header, &kit, &kit_library.header, split).with_context(place)?);
            if group.rise.is_none() != group.fall.is_none() {
                one_edge_groups.push(format!("{} ({})", place(), edges(group.rise.is_some(), group.fall.is_some())));
            }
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
            rise_pct: median(own.iter().filter_map(Point::rise_pct).map(f64::abs).collect()),
            fall_pct: median(own.iter().filter_map(Point::fall_pct).map(f64::abs).collect()),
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
                "{:+.1}% at {}{} slew {:.4e} s{}: {:.3} fJ against {:.3} fJ",
                point.sum_pct(),
                group_name(&point.cell, &point.pin, &point.related_pin, &point.when),
                if point.edges() == "rise and fall" { String::new() } else { format!(" ({})", point.edges()) },
                point.slew,
                point.load.map(|load| format!(" load {load:.4e} F")).unwrap_or_default(),
                (point.ours_rise.unwrap_or(0.0) + point.ours_fall.unwrap_or(0.0)) * 1e15,
                (point.kit_rise.unwrap_or(0.0) + point.kit_fall.unwrap_or(0.0)) * 1e15
            )
        })
        .context("no point to judge")?;
    let paths = report_paths(reports, tag);
    let summary = Summary {
        median_pct: median(points.iter().map(|point| point.sum_pct().abs()).collect()),
        points: points.len(),
        rise_median_pct: median(points.iter().filter_map(Point::rise_pct).map(f64::abs).collect()),
        fall_median_pct: median(points.iter().filter_map(Point::fall_pct).map(f64::abs).collect()),
        cells: cell_medians,
        bands: bands(&signed),
        largest,
        booked: booked_groups.into_iter().collect(),
        one_edge: one_edge_groups,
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

    // the rows of the points CSV, each by its own column names
    fn csv_rows(csv: &Path) -> Vec<std::collections::BTreeMap<String, String>> {
        let text = std::fs::read_to_string(csv).unwrap();
        let mut lines = text.lines();
        let head: Vec<String> = lines.next().unwrap().split(',').map(str::to_string).collect();
        lines.map(|line| head.iter().cloned().zip(line.split(',').map(str::to_string)).collect()).collect()
    }

    // the point of one group at one slew and load, in seconds and farads
    fn row<'a>(
        rows: &'a [std::collections::BTreeMap<String, String>],
        pin: &str,
        related: &str,
        when: &str,
        slew: f64,
        load: Option<f64>,
    ) -> &'a std::collections::BTreeMap<String, String> {
        let same = |text: &str, value: f64| text.parse::<f64>().is_ok_and(|read| (read - value).abs() <= 1e-9 * value.abs());
        let found: Vec<_> = rows
            .iter()
            .filter(|row| row["pin"] == pin && row["related_pin"] == related && row["when"] == when && same(&row["slew_s"], slew))
            .filter(|row| match load {
                Some(load) => same(&row["load_f"], load),
                None => row["load_f"].is_empty(),
            })
            .collect();
        assert_eq!(found.len(), 1, "{pin} {related} {when} {slew} {load:?}");
        found[0]
    }

    fn figure(row: &std::collections::BTreeMap<String, String>, column: &str) -> f64 {
        row[column].parse().unwrap_or_else(|_| panic!("{column} of {row:?}"))
    }

    #[test]
    fn clock_and_clear_booked_on_their_own_pins_agree() {
        // the same edge energies, booked by the kit on CK and RN and by us on Q
        let reports = scratch("booked");
        let summary = run("flop_ours.lib", "flop_kit.lib", "cell_ff", &reports).unwrap();
        assert_eq!(summary.points, 28);
        let rows = csv_rows(&summary.csv);
        assert_eq!(rows.len(), 28);
        for row in &rows {
            assert!(figure(row, "sum_error_pct").abs() < 1e-9, "{row:?}");
        }
        assert!(summary.median_pct.abs() < 1e-9 && summary.rise_median_pct.abs() < 1e-9 && summary.fall_median_pct.abs() < 1e-9);
        assert_eq!(
            summary.booked,
            [
                "cell_ff pin Q related_pin CK against the kit's Q tables plus its CK rise_power",
                "cell_ff pin Q related_pin RN against the kit's Q tables plus its RN fall_power"
            ]
        );
        assert_eq!(
            summary.one_edge,
            [
                "cell_ff pin CK when \"!D&RN&Q\" (fall only)",
                "cell_ff pin CK when \"D&RN&!Q\" (fall only)",
                "cell_ff pin Q related_pin RN when \"!CK&!D\" (fall only)",
                "cell_ff pin Q related_pin RN when \"CK&D\" (fall only)"
            ]
        );
        let fall_only = row(&rows, "CK", "", "!D&RN&Q", 1e-10, None);
        assert!(fall_only["edges"] == "fall only" && fall_only["our_rise_j"].is_empty() && fall_only["kit_rise_j"].is_empty(), "{fall_only:?}");
        let hidden = row(&rows, "D", "", "CK", 1e-10, None);
        assert!(hidden["edges"] == "rise and fall" && hidden["kit_booked_j"].is_empty(), "{hidden:?}");

        // the kit that splits its clocked groups by state, whose clear in CK&D holds 1 fJ more
        let summary = run("flop_ours.lib", "flop_kit_states.lib", "cell_ff", &reports).unwrap();
        let rows = csv_rows(&summary.csv);
        assert_eq!(rows.len(), 28);
        for row in &rows {
            let error = figure(row, "sum_error_pct");
            if row["related_pin"] == "RN" && row["when"] == "CK&D" {
                assert!(error < -4.0, "{row:?}");
            } else {
                assert!(error.abs() < 1e-9, "{row:?}");
            }
        }
        // 20.8 fJ against 17 fJ and 4.8 fJ
        let clear = row(&rows, "Q", "RN", "CK&D", 1e-10, Some(1e-14));
        assert!(near(figure(clear, "sum_error_pct"), (20.8 - 21.8) / 21.8 * 100.0), "{clear:?}");
    }

    #[test]
    fn booked_errors_match_a_hand_calculation() {
        let reports = scratch("hand");
        let summary = run("flop_ours_moved.lib", "flop_kit.lib", "cell_ff", &reports).unwrap();
        let rows = csv_rows(&summary.csv);
        let joules = |row: &std::collections::BTreeMap<String, String>, column: &str| figure(row, column) * 1e15;

        // Q related to CK at 0.1 ns and 0.01 pF: 40 and 30 fJ against 18 + 16 and 17 + 16 fJ
        let clocked = row(&rows, "Q", "CK", "", 1e-10, Some(1e-14));
        assert!((joules(clocked, "kit_rise_j") - 34.0).abs() < 1e-9 && (joules(clocked, "kit_fall_j") - 33.0).abs() < 1e-9, "{clocked:?}");
        assert!((joules(clocked, "kit_booked_j") - 16.0).abs() < 1e-9, "{clocked:?}");
        assert!(near(figure(clocked, "sum_error_pct"), 300.0 / 67.0), "{clocked:?}");

        // CK falling in !D&RN&Q at 0.5 ns: 24.3 fJ against 27 fJ
        let hidden = row(&rows, "CK", "", "!D&RN&Q", 5e-10, None);
        assert!((joules(hidden, "kit_fall_j") - 27.0).abs() < 1e-9 && hidden["edges"] == "fall only", "{hidden:?}");
        assert!(near(figure(hidden, "sum_error_pct"), -10.0), "{hidden:?}");

        // Q cleared by RN in CK&D at 0.5 ns and 0.05 pF: 18 fJ against 10 + 5 fJ
        let clear = row(&rows, "Q", "RN", "CK&D", 5e-10, Some(5e-14));
        assert!((joules(clear, "kit_fall_j") - 15.0).abs() < 1e-9 && (joules(clear, "kit_booked_j") - 5.0).abs() < 1e-9, "{clear:?}");
        assert!(near(figure(clear, "sum_error_pct"), 20.0), "{clear:?}");

        let moved: Vec<_> = rows.iter().filter(|row| figure(row, "sum_error_pct").abs() > 1e-9).collect();
        assert_eq!(moved.len(), 3, "{moved:?}");
        assert!(summary.largest.starts_with("+20.0% at cell_ff pin Q related_pin RN when \"CK&D\" (fall only) slew 5.0000e-10 s"), "{}", summary.largest);
    }

    #[test]
    fn a_kit_that_splits_cv2_gets_half_of_it_back_on_a_group_of_one_edge() {
        let folder = std::env::temp_dir().join(format!("pirb-reference-split-{}", std::process::id()));
        std::fs::create_dir_all(&folder).unwrap();
        let split = variant(&folder, "split.lib", "library (\"flop_kit\") {\n", "library (\"flop_kit\") {\n    switching_power_split_model : \"true\";\n    nom_voltage : 1.8;\n");
        let reports = scratch("split");
        let summary = check(&case("flop_ours_moved.lib"), &split, &["cell_ff".to_string()], &reports.folder, "split").unwrap();
        let rows = csv_rows(&summary.csv);
        let joules = |row: &std::collections::BTreeMap<String, String>, column: &str| figure(row, column) * 1e15;

        // the clear at 0.05 pF gets 0.5 * 50 fF * (1.8 V)^2 = 81 fJ back on its fall:
        // 18 fJ against 10 + 5 + 81 fJ
        let clear = row(&rows, "Q", "RN", "CK&D", 5e-10, Some(5e-14));
        assert!((joules(clear, "kit_fall_j") - 96.0).abs() < 1e-9, "{clear:?}");
        assert!(near(figure(clear, "sum_error_pct"), 100.0 * (18.0 - 96.0) / 96.0), "{clear:?}");

        // the clocked group has both edges, whose sum the split leaves alone
        let clocked = row(&rows, "Q", "CK", "", 1e-10, Some(1e-14));
        assert!((joules(clocked, "kit_rise_j") - 34.0).abs() < 1e-9 && (joules(clocked, "kit_fall_j") - 33.0).abs() < 1e-9, "{clocked:?}");

        // a split the check can't read fails
        for (name, header, wanted) in [
            ("no_voltage.lib", "    switching_power_split_model : \"true\";\n", "gives no nom_voltage"),
            ("garbled.lib", "    switching_power_split_model : \"half\";\n    nom_voltage : 1.8;\n", "neither true nor false"),
        ] {
            let path = variant(&folder, name, "library (\"flop_kit\") {\n", &format!("library (\"flop_kit\") {{\n{header}"));
            let error = format!("{:#}", check(&case("flop_ours_moved.lib"), &path, &["cell_ff".to_string()], &reports.folder, name).unwrap_err());
            assert!(error.contains(wanted), "{error}");
        }
        std::fs::remove_dir_all(&folder).unwrap();
    }

    // flop_kit.lib with one replacement, written to a folder of the test's own
    fn variant(folder: &Path, name: &str, old: &str, new: &str) -> PathBuf {
        let text = std::fs::read_to_string(case("flop_kit.lib")).unwrap();
        assert_eq!(text.matches(old).count(), 1, "{old}");
        let path = folder.join(name);
        std::fs::write(&path, text.replace(old, new)).unwrap();
        path
    }

    const CK_GROUP: &str = "            internal_power () {
                fall_power (\"power_inputs_1\") {
                    index_1(\"0.1, 0.5\");
                    values(\"0.025, 0.027\");
                }
                rise_power (\"power_inputs_1\") {
                    index_1(\"0.1, 0.5\");
                    values(\"0.016, 0.018\");
                }
            }
";

    #[test]
    fn a_kit_without_its_clock_energy_fails_by_name() {
        let reports = scratch("unbooked");
        let folder = std::env::temp_dir().join(format!("pirb-reference-unbooked-{}", std::process::id()));
        std::fs::create_dir_all(&folder).unwrap();
        let cases = [
            ("no_group.lib", "", "the kit has no internal_power group of cell_ff pin CK, which holds the rise_power"),
            ("no_tables.lib", "            internal_power () {\n            }\n", "the kit's group cell_ff pin CK has no rise_power table"),
            (
                "fall_only.lib",
                "            internal_power () {\n                fall_power (\"power_inputs_1\") {\n                    index_1(\"0.1, 0.5\");\n                    values(\"0.025, 0.027\");\n                }\n            }\n",
                "the kit's group cell_ff pin CK has no rise_power table",
            ),
            (
                "conditional.lib",
                &CK_GROUP.replace("internal_power () {\n", "internal_power () {\n                when : \"D\";\n"),
                "the kit's groups of cell_ff pin CK have a when",
            ),
        ];
        for (name, group, expected) in cases {
            let kit = variant(&folder, name, CK_GROUP, group);
            let error = format!("{:#}", check(&case("flop_ours.lib"), &kit, &["cell_ff".to_string()], &reports.folder, &reports.tag).unwrap_err());
            assert!(error.contains(expected), "{name}: {error}");
        }
        std::fs::remove_dir_all(&folder).unwrap();
    }

    #[test]
    fn undecided_bookings_fail() {
        let reports = scratch("undecided");
        let folder = std::env::temp_dir().join(format!("pirb-reference-undecided-{}", std::process::id()));
        std::fs::create_dir_all(&folder).unwrap();
        let clear = "timing_sense : \"positive_unate\";\n                timing_type : \"clear\";";
        let cases = [
            (
                "non_unate_clear.lib",
                clear.to_string(),
                clear.replace("positive_unate", "non_unate"),
                "has timing_sense Some(\"non_unate\"), so the edge of RN that moves Q is not known",
            ),
            (
                "both_edges.lib",
                "                timing_type : \"rising_edge\";\n            }\n".to_string(),
                "                timing_type : \"rising_edge\";\n            }\n            timing () {\n                related_pin : \"CK\";\n                timing_type : \"falling_edge\";\n            }\n".to_string(),
                "are moved by both edges of CK",
            ),
        ];
        for (name, old, new, expected) in &cases {
            let kit = variant(&folder, name, old, new);
            let error = format!("{:#}", check(&case("flop_ours.lib"), &kit, &["cell_ff".to_string()], &reports.folder, &reports.tag).unwrap_err());
            assert!(error.contains(expected), "{name}: {error}");
        }

        // two states of the split kit that both hold a fall table for our one group
        let text = std::fs::read_to_string(case("flop_kit_states.lib")).unwrap();
        let split = "when : \"(D&RN)\";\n                fall_power (\"scalar\") {\n                    values(\"0.0000000000\");\n                }";
        assert_eq!(text.matches(split).count(), 1);
        let tabled = "when : \"(D&RN)\";\n                fall_power (\"power_outputs_1\") {\n                    index_1(\"0.1, 0.5\");\n                    index_2(\"0.01, 0.05\");\n                    values(\"0.017, 0.011\", \"0.015, 0.009\");\n                }";
        let kit = folder.join("two_falls.lib");
        std::fs::write(&kit, text.replace(split, tabled)).unwrap();
        let error = format!("{:#}", check(&case("flop_ours.lib"), &kit, &["cell_ff".to_string()], &reports.folder, &reports.tag).unwrap_err());
        assert!(error.contains("cell_ff pin Q related_pin CK: the kit has 2 internal_power groups with a fall_power table"), "{error}");
        std::fs::remove_dir_all(&folder).unwrap();
    }

    #[test]
    fn one_edge_is_taken_only_where_the_kit_books_an_edge_apart() {
        // D moves no output, so its hidden groups must hold both edges
        let reports = scratch("one_edge");
        let folder = std::env::temp_dir().join(format!("pirb-reference-one-edge-{}", std::process::id()));
        std::fs::create_dir_all(&folder).unwrap();
        let text = std::fs::read_to_string(case("flop_ours.lib")).unwrap();
        let rise = "when : \"CK\";\n                related_pg_pin : \"VPWR\";\n                rise_power (\"power_inputs_1\") {\n                    index_1(\"0.1, 0.5\");\n                    values(\"-0.0008, -0.0006\");\n                }\n";
        assert_eq!(text.matches(rise).count(), 1);
        let ours = folder.join("d_fall_only.lib");
        std::fs::write(&ours, text.replace(rise, "when : \"CK\";\n                related_pg_pin : \"VPWR\";\n")).unwrap();
        let error = format!("{:#}", check(&ours, &case("flop_kit.lib"), &["cell_ff".to_string()], &reports.folder, &reports.tag).unwrap_err());
        assert!(error.contains("cell_ff pin D when \"CK\": our group lacks a rise_power or fall_power table"), "{error}");
        std::fs::remove_dir_all(&folder).unwrap();
    }

    #[test]
    fn both_kits_dfrtp_1_are_read_with_their_booking() {
        // hand-made tables of our own against each kit's tt Liberty, at 10 ps and 0.5 fF
        let reports = scratch("dfrtp");
        let folder = std::env::temp_dir().join(format!("pirb-reference-dfrtp-{}", std::process::id()));
        std::fs::create_dir_all(&folder).unwrap();
        let text = std::fs::read_to_string(case("flop_dfrtp_1.lib")).unwrap();
        // kit's Q rise and fall, CLK rise, Q fall related to RESET_B in !CLK&!D and RESET_B fall, in fJ
        let kits = [("sky130hd", "hd", [18.1001, 17.1284, 16.2692, 15.7396, 4.8033]), ("sky130hdll", "hdll", [18.4815, 17.4245, 16.6372, 14.1767, 5.6021])];
        for (kit, library, [rise, fall, clock, clear, reset]) in kits {
            let cell = format!("sky130_fd_sc_{library}__dfrtp_1");
            let ours = folder.join(format!("{kit}.lib"));
            std::fs::write(&ours, text.replace("sky130_fd_sc_hd__dfrtp_1", &cell)).unwrap();
            let header = crate::kits::kit::Kit::load(Path::new(&format!("kits/{kit}.toml"))).unwrap().header_path("tt").unwrap();
            let summary = check(&ours, &header, &[cell.clone()], &reports.folder, kit).unwrap();
            let rows = csv_rows(&summary.csv);
            let joules = |row: &std::collections::BTreeMap<String, String>, column: &str| figure(row, column) * 1e15;

            // ours holds 70 fJ for the two clocked edges and 20 fJ for the clear
            let clocked = row(&rows, "Q", "CLK", "", 1e-11, Some(5e-16));
            assert!((joules(clocked, "kit_rise_j") - (rise + clock)).abs() < 1e-6, "{kit}: {clocked:?}");
            assert!((joules(clocked, "kit_fall_j") - (fall + clock)).abs() < 1e-6, "{kit}: {clocked:?}");
            let expected = (70.0 - (rise + fall + 2.0 * clock)) / (rise + fall + 2.0 * clock) * 100.0;
            assert!((figure(clocked, "sum_error_pct") - expected).abs() < 1e-5, "{kit}: {clocked:?} against {expected}");
            // both kits split CV2, so the clear's fall gets 0.5 * 0.5 fF * (1.8 V)^2 = 0.81 fJ back
            let cleared = row(&rows, "Q", "RESET_B", "!CLK&!D", 1e-11, Some(5e-16));
            let kit_clear = clear + reset + 0.81;
            let expected = (20.0 - kit_clear) / kit_clear * 100.0;
            assert!((figure(cleared, "sum_error_pct") - expected).abs() < 1e-5, "{kit}: {cleared:?} against {expected}");
            assert_eq!(summary.booked.len(), 2, "{kit}: {:?}", summary.booked);

            // a group of one edge has no part in the other edge's median
            let errors = |edge: &str| -> Vec<f64> {
                let (ours, theirs) = (format!("our_{edge}_j"), format!("kit_{edge}_j"));
                rows.iter()
                    .filter(|row| !row[&ours].is_empty())
                    .map(|row| error_pct(figure(row, &ours), figure(row, &theirs)).abs())
                    .collect()
            };
            let (rises, falls) = (errors("rise"), errors("fall"));
            assert_eq!((summary.points, rises.len(), falls.len()), (48, 28, 48), "{kit}");
            assert!(near(median(rises), summary.rise_median_pct) && near(median(falls), summary.fall_median_pct), "{kit}: {summary:?}");
        }
        std::fs::remove_dir_all(&folder).unwrap();
    }

    #[test]
    fn booked_edges_follow_the_timing_type() {
        let arc = |related: &str, kind: &str, sense: &str| {
            format!("timing () {{ related_pin : \"{related}\"; timing_type : \"{kind}\"; timing_sense : \"{sense}\"; }}")
        };
        let arcs = [
            arc("A", "rising_edge", "non_unate"),
            arc("B", "falling_edge", "non_unate"),
            arc("C", "clear", "positive_unate"),
            arc("D", "clear", "negative_unate"),
            arc("E", "preset", "positive_unate"),
            arc("F", "preset", "negative_unate"),
            arc("G", "combinational", "negative_unate"),
            arc("H", "three_state_enable", "positive_unate"),
        ];
        let text = format!("library (l) {{ cell (c) {{ pin (Z) {{ direction : input; {} }} pin (Y) {{ direction : output; {} }} }} }}", arc("J", "rising_edge", "non_unate"), arcs.join(" "));
        let library = liberty_io::read_liberty_chars(text.chars()).unwrap();
        let found = bookings("c", &library.groups[0]).unwrap();
        let expected = [("A", Edge::Rise), ("B", Edge::Fall), ("C", Edge::Fall), ("D", Edge::Rise), ("E", Edge::Rise), ("F", Edge::Fall)];
        let expected: Vec<(String, String, Edge)> = expected.iter().map(|(pin, edge)| ("Y".to_string(), pin.to_string(), *edge)).collect();
        assert_eq!(found, expected);
    }

    #[test]
    fn a_scalar_where_a_table_is_needed_fails() {
        // our clear with a rise as well, where the kit holds a scalar rise
        let reports = scratch("scalar");
        let folder = std::env::temp_dir().join(format!("pirb-reference-scalar-{}", std::process::id()));
        std::fs::create_dir_all(&folder).unwrap();
        let text = std::fs::read_to_string(case("flop_ours.lib")).unwrap();
        let clear = "when : \"CK&D\";\n                related_pg_pin : \"VPWR\";\n";
        assert_eq!(text.matches(clear).count(), 1);
        let rise = "                rise_power (\"power_outputs_1\") {\n                    index_1(\"0.1, 0.5\");\n                    index_2(\"0.01, 0.05\");\n                    values(\"0.001, 0.001\", \"0.001, 0.001\");\n                }\n";
        let ours = folder.join("clear_rise.lib");
        std::fs::write(&ours, text.replace(clear, &format!("{clear}{rise}"))).unwrap();
        let error = format!("{:#}", check(&ours, &case("flop_kit.lib"), &["cell_ff".to_string()], &reports.folder, &reports.tag).unwrap_err());
        assert!(error.contains("the kit's group cell_ff pin Q related_pin RN holds a scalar rise_power"), "{error}");
        std::fs::remove_dir_all(&folder).unwrap();
    }
}
