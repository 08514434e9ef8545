use std::collections::BTreeMap;
use std::fmt::Write as _;
use std::io::BufRead;
use std::path::{Path, PathBuf};

use anyhow::{bail, Context, Result};

use crate::kits::cells::{Arc, FlipFlop, Sense, TimingType};
use crate::tables::grid::{SPEC_SHARE, SPEC_TIME};
use crate::tables::interp::Table;
use crate::kits::kit::Header;
use crate::tables::table::{ArcTables, Quantity};

/// What the writer needs of one characterised cell.
pub struct CellModel {
    pub name: String,
    pub area: f64,
    pub function: String,
    pub inputs: Vec<String>,
    pub output: String,
    pub capacitance: BTreeMap<String, (f64, f64)>,
    pub max_capacitance: f64,
    pub max_transition: f64,
    pub tables: Vec<ArcTables>,
    /// The ff group of a sequential cell, whose output's function is its state.
    pub ff: Option<FlipFlop>,
}

pub struct LibraryModel {
    pub name: String,
    pub header: Header,
    pub vdd: f64,
    pub temp: f64,
    pub corner: String,
    pub pg_pins: Vec<(String, String)>,
    pub primary_power: String,
    pub cells: Vec<CellModel>,
    pub generator: String,
    pub identity: Option<Identity>,
}

/// What a written library was made from: the plan by name and by the digest of its
/// contents, the store by the identifier that it keeps, and the plan's run in it. The
/// store's path with every link resolved is given for the reader alone, because a copy
/// of the project and its store in another folder holds the same results.
#[derive(Clone, Debug, PartialEq)]
pub struct Identity {
    pub plan: String,
    pub digest: String,
    pub store: String,
    pub store_path: PathBuf,
    pub run: i64,
}

const IDENTITY_KEYS: [&str; 5] = ["plan", "plan contents", "store", "store path", "run"];

impl Identity {
    pub fn lines(&self) -> Result<Vec<String>> {
        let store_path = self.store_path.display().to_string();
        for (key, value) in [("plan", &self.plan), ("store", &self.store), ("store path", &store_path)] {
            if value.contains("*/") || value.contains('\n') {
                bail!("the {key} {value:?} cannot be named in a Liberty comment");
            }
        }
        Ok(vec![
            format!("/* plan: {} */", self.plan),
            format!("/* plan contents: sha256 {} */", self.digest),
            format!("/* store: {} */", self.store),
            format!("/* store path: {store_path} */"),
            format!("/* run: {} */", self.run),
        ])
    }
}

/// The identity in the comments at the head of a written library, or None for a library
/// without one, such as those of an earlier pirb. Part of an identity fails.
pub fn read_identity(path: &Path) -> Result<Option<Identity>> {
    let file = std::fs::File::open(path).with_context(|| format!("cannot read the library {}", path.display()))?;
    let mut fields: BTreeMap<&str, String> = BTreeMap::new();
    for line in std::io::BufReader::new(file).lines() {
        let line = line.with_context(|| format!("cannot read the library {}", path.display()))?;
        let Some(inner) = line.trim().strip_prefix("/*").and_then(|rest| rest.strip_suffix("*/")) else { break };
        let Some((key, value)) = inner.trim().split_once(": ") else { continue };
        if let Some(key) = IDENTITY_KEYS.iter().find(|known| **known == key) {
            if fields.insert(key, value.to_string()).is_some() {
                bail!("the library {} gives its {key} twice", path.display());
            }
        }
    }
    if fields.is_empty() {
        return Ok(None);
    }
    if let Some(key) = IDENTITY_KEYS.iter().find(|key| !fields.contains_key(*key)) {
        bail!("the identity at the head of the library {} has no {key}", path.display());
    }
    let digest = fields["plan contents"].strip_prefix("sha256 ").filter(|hex| hex.len() == 64 && hex.chars().all(|c| c.is_ascii_hexdigit()));
    let digest = digest.with_context(|| format!("the library {} gives the plan contents {:?}, not a SHA-256 digest", path.display(), fields["plan contents"]))?;
    let store = Some(fields["store"].as_str()).filter(|hex| hex.len() == 32 && hex.chars().all(|c| c.is_ascii_hexdigit()));
    let store = store.with_context(|| format!("the library {} gives the store {:?}, not a store's identifier", path.display(), fields["store"]))?;
    let run = fields["run"].parse().with_context(|| format!("the library {} gives the run {:?}, not a run number", path.display(), fields["run"]))?;
    Ok(Some(Identity {
        plan: fields["plan"].clone(),
        digest: digest.to_string(),
        store: store.to_string(),
        store_path: PathBuf::from(&fields["store path"]),
        run,
    }))
}

pub fn number(value: f64) -> String {
    if value == 0.0 {
        return "0".to_string();
    }
    let text = format!("{value:.9e}");
    let (mantissa, exponent) = text.split_once('e').expect("exponent");
    let mantissa = mantissa.trim_end_matches('0').trim_end_matches('.');
    let exponent: i32 = exponent.parse().expect("exponent");
    if (-4..6).contains(&exponent) {
        let plain = format!("{:.*}", (9 - exponent).max(0) as usize, value);
        let plain = if plain.contains('.') { plain.trim_end_matches('0').trim_end_matches('.').to_string() } else { plain };
        return plain;
    }
    format!("{mantissa}e{exponent}")
}

fn list(values: &[f64], scale: f64) -> String {
    values.iter().map(|value| number(value / scale)).collect::<Vec<_>>().join(", ")
}

struct Scales {
    time: f64,
    capacitance: f64,
    energy: f64,
}

fn table_group(out: &mut String, indent: &str, name: &str, template: &str, table: &Table, scales: &Scales, value_scale: f64) {
    let _ = writeln!(out, "{indent}{name} ({template}) {{");
    let _ = writeln!(out, "{indent}    index_1 (\"{}\");", list(&table.index_1, scales.time));
    if !table.index_2.is_empty() {
        let _ = writeln!(out, "{indent}    index_2 (\"{}\");", list(&table.index_2, scales.capacitance));
    }
    let rows: Vec<String> = if table.index_2.is_empty() {
        vec![format!("\"{}\"", list(&table.values.iter().map(|row| row[0]).collect::<Vec<_>>(), value_scale))]
    } else {
        table.values.iter().map(|row| format!("\"{}\"", list(row, value_scale))).collect()
    };
    let separator = format!(", \\\n{indent}            ");
    let _ = writeln!(out, "{indent}    values ({});", rows.join(&separator));
    let _ = writeln!(out, "{indent}}}");
}

fn delay_template(table: &Table) -> String {
    format!("pirb_delay_{}x{}", table.index_1.len(), table.index_2.len())
}

fn power_template(table: &Table) -> String {
    if table.index_2.is_empty() {
        format!("pirb_power_{}", table.index_1.len())
    } else {
        format!("pirb_power_{}x{}", table.index_1.len(), table.index_2.len())
    }
}

fn ordinal(count: usize) -> String {
    (1..=count).map(|index| index.to_string()).collect::<Vec<_>>().join(", ")
}

/// The templates of the tables that the cells use, by name, with their sizes.
#[derive(Default)]
struct Templates {
    delay: BTreeMap<String, (usize, usize)>,
    power: BTreeMap<String, (usize, usize)>,
}

impl Templates {
    fn delay_table(&mut self, out: &mut String, indent: &str, name: &str, table: &Table, scales: &Scales) {
        let template = delay_template(table);
        self.delay.insert(template.clone(), (table.index_1.len(), table.index_2.len()));
        table_group(out, indent, name, &template, table, scales, scales.time);
    }

    fn power_table(&mut self, out: &mut String, indent: &str, name: &str, table: &Table, scales: &Scales) {
        let template = power_template(table);
        self.power.insert(template.clone(), (table.index_1.len(), table.index_2.len()));
        table_group(out, indent, name, &template, table, scales, scales.energy);
    }
}

/// `when`, and `sdf_cond` where it is wanted, of an arc with side inputs.
fn when_lines(out: &mut String, indent: &str, tables: &ArcTables, sdf: bool) {
    let when = tables.arc.side.when();
    if !when.is_empty() {
        let _ = writeln!(out, "{indent}when : \"{when}\";");
        if sdf {
            let _ = writeln!(out, "{indent}sdf_cond : \"{}\";", tables.arc.side.sdf_cond());
        }
    }
}

/// The edges that Liberty names an arc's tables by: the output's on a timed arc, the
/// input's on hidden power. A combinational arc has both, and a flip-flop's arc those
/// of its table edges.
fn liberty_edges(arc: &Arc) -> Vec<bool> {
    if !arc.is_clocked() {
        vec![true, false]
    } else if arc.is_hidden() {
        arc.edges()
    } else {
        arc.edges().into_iter().map(|edge| arc.output_after(edge)).collect()
    }
}

/// Energy values in the library's unit, the capacitance unit times the voltage unit squared.
fn energy_scale(header: &Header) -> f64 {
    header.energy_joules()
}

/// The state of the other inputs whose tables stand for all of a pin's clear arcs, and
/// how far its delay lies below the slowest state at the grid points of its own table.
#[derive(Clone, Debug, PartialEq)]
pub struct Slowest {
    /// The chosen arc, as an index into the states given, and its `when`.
    pub index: usize,
    pub state: String,
    /// The grid points at which no other state is slower, and the grid's points.
    pub largest: usize,
    pub points: usize,
    /// Where the chosen state is furthest behind, or None where it is the slowest at
    /// every point.
    pub behind: Option<Behind>,
}

/// The grid point where a slower state is furthest past the chosen delay, against the
/// specification's bound there (5% or 2 ps of the slower delay): that state's `when`,
/// the slew and load, the gap in seconds, and the gap as a share of the slower delay
/// and of the bound.
#[derive(Clone, Debug, PartialEq)]
pub struct Behind {
    pub state: String,
    pub slew: f64,
    pub load: f64,
    pub gap: f64,
    pub share: f64,
    pub of_bound: f64,
}

/// Chooses the state whose delay table is written for all of a pin's clear arcs. Each
/// state is judged at its own grid points against the others, interpolated there from
/// their own grids, by the largest gap to a slower state as a share of the
/// specification's bound. The state with the least such gap is chosen, then the one
/// that is slowest at the larger share of its points, then the first.
pub fn slowest(states: &[&ArcTables], output_rises: bool) -> Result<Slowest> {
    let edge = if output_rises { "cell_rise" } else { "cell_fall" };
    let mut delays = Vec::new();
    for tables in states {
        let table = tables.timing(Quantity::Delay, output_rises).with_context(|| format!("{edge} of {}", tables.arc.name()))?;
        if table.index_2.is_empty() {
            bail!("{edge} of {} has no load index", tables.arc.name());
        }
        delays.push(table);
    }

    let mut best: Option<Slowest> = None;
    for (index, own) in delays.iter().enumerate() {
        let mut candidate = Slowest { index, state: states[index].arc.side.when(), largest: 0, points: 0, behind: None };
        for (row, slew) in own.index_1.iter().enumerate() {
            for (column, load) in own.index_2.iter().enumerate() {
                let value = own.values[row][column];
                let mut top: Option<(usize, f64)> = None;
                for (other, table) in delays.iter().enumerate().filter(|(other, _)| *other != index) {
                    let at = table.at(*slew, *load).with_context(|| {
                        format!("{edge} of {} at slew {slew:e} load {load:e}, a point of the grid of {}", states[other].arc.name(), states[index].arc.name())
                    })?;
                    if top.is_none_or(|(_, high)| at > high) {
                        top = Some((other, at));
                    }
                }
                candidate.points += 1;
                let Some((other, high)) = top.filter(|(_, high)| *high > value) else {
                    candidate.largest += 1;
                    continue;
                };
                let gap = high - value;
                let of_bound = gap / (SPEC_SHARE * high.abs()).max(SPEC_TIME);
                if candidate.behind.as_ref().is_none_or(|behind| of_bound > behind.of_bound) {
                    let state = states[other].arc.side.when();
                    candidate.behind = Some(Behind { state, slew: *slew, load: *load, gap, share: gap / high.abs(), of_bound });
                }
            }
        }
        let worst = |slowest: &Slowest| slowest.behind.as_ref().map_or(0.0, |behind| behind.of_bound);
        let better = match &best {
            None => true,
            Some(best) => worst(&candidate)
                .total_cmp(&worst(best))
                .then_with(|| (best.largest * candidate.points).cmp(&(candidate.largest * best.points)))
                .is_lt(),
        };
        if better {
            best = Some(candidate);
        }
    }
    best.context("there is no clear arc to choose from")
}

/// The clear timing group written for a cell's pin.
#[derive(Clone, Debug, PartialEq)]
pub struct ClearTable {
    pub cell: String,
    pub pin: String,
    pub output: String,
    pub slowest: Slowest,
}

impl std::fmt::Display for ClearTable {
    fn fmt(&self, f: &mut std::fmt::Formatter) -> std::fmt::Result {
        let slowest = &self.slowest;
        write!(f, "{} {} to {} clear: the tables of {}", self.cell, self.pin, self.output, slowest.state)?;
        let Some(behind) = &slowest.behind else {
            return write!(f, ", the slowest state at each of its {} grid points", slowest.points);
        };
        write!(
            f,
            ", the slowest state at {} of its {} grid points and furthest behind {} at slew {:.1} ps and load {:.3} fF, by {:.3} ps ({:.2}%, {:.2} of the bound)",
            slowest.largest,
            slowest.points,
            behind.state,
            behind.slew * 1e12,
            behind.load * 1e15,
            behind.gap * 1e12,
            100.0 * behind.share,
            behind.of_bound
        )?;
        if behind.of_bound > 1.0 {
            write!(f, ", past the bound")?;
        }
        Ok(())
    }
}

/// A rendered library, with the clear timing group of each cell that has one.
pub struct Rendered {
    pub text: String,
    pub clear: Vec<ClearTable>,
}

pub fn render(library: &LibraryModel) -> Result<String> {
    Ok(rendered(library)?.text)
}

pub fn rendered(library: &LibraryModel) -> Result<Rendered> {
    let header = &library.header;
    let scales = Scales { time: header.time_seconds, capacitance: header.capacitance_farads, energy: energy_scale(header) };
    let mut out = String::new();
    let _ = writeln!(out, "/* {} */", library.generator);
    if let Some(identity) = &library.identity {
        for line in identity.lines()? {
            let _ = writeln!(out, "{line}");
        }
    }
    let _ = writeln!(out, "library ({}) {{", library.name);
    let _ = writeln!(out, "    technology (cmos);");
    let _ = writeln!(out, "    delay_model : table_lookup;");
    let _ = writeln!(out, "    time_unit : \"{}\";", header.time_unit);
    let _ = writeln!(out, "    voltage_unit : \"{}\";", header.voltage_unit);
    if let Some(current) = &header.current_unit {
        let _ = writeln!(out, "    current_unit : \"{current}\";");
    }
    let _ = writeln!(out, "    leakage_power_unit : \"{}\";", header.leakage_power_unit);
    let _ = writeln!(out, "    capacitive_load_unit ({}, {});", number(header.capacitive_load_unit.0), header.capacitive_load_unit.1);
    for (name, value) in header.thresholds().into_iter().chain([("slew_derate_from_library", header.slew_derate)]) {
        let _ = writeln!(out, "    {name} : {};", number(value));
    }
    let _ = writeln!(out, "    nom_process : 1;");
    let _ = writeln!(out, "    nom_temperature : {};", number(library.temp));
    let _ = writeln!(out, "    nom_voltage : {};", number(library.vdd));
    let _ = writeln!(out, "    operating_conditions ({}) {{", library.corner);
    let _ = writeln!(out, "        process : 1;");
    let _ = writeln!(out, "        temperature : {};", number(library.temp));
    let _ = writeln!(out, "        voltage : {};", number(library.vdd));
    let _ = writeln!(out, "    }}");
    let _ = writeln!(out, "    default_operating_conditions : {};", library.corner);
    for (pin, kind) in &library.pg_pins {
        let volts = if kind.contains("power") || kind == "nwell" { library.vdd } else { 0.0 };
        let _ = writeln!(out, "    voltage_map ({pin}, {});", number(volts));
    }

    // cells ahead of the templates, which are those of the tables written
    let mut templates = Templates::default();
    let mut cells = String::new();
    let mut clear = Vec::new();
    for cell in &library.cells {
        clear.extend(write_cell(&mut cells, &mut templates, library, cell, &scales).with_context(|| format!("writing {}", cell.name))?);
    }

    // templates
    for (name, (rows, columns)) in &templates.delay {
        let _ = writeln!(out, "    lu_table_template ({name}) {{");
        let _ = writeln!(out, "        variable_1 : input_net_transition;");
        let _ = writeln!(out, "        variable_2 : total_output_net_capacitance;");
        let _ = writeln!(out, "        index_1 (\"{}\");", ordinal(*rows));
        let _ = writeln!(out, "        index_2 (\"{}\");", ordinal(*columns));
        let _ = writeln!(out, "    }}");
    }
    for (name, (rows, columns)) in &templates.power {
        let _ = writeln!(out, "    power_lut_template ({name}) {{");
        let _ = writeln!(out, "        variable_1 : input_transition_time;");
        if *columns > 0 {
            let _ = writeln!(out, "        variable_2 : total_output_net_capacitance;");
        }
        let _ = writeln!(out, "        index_1 (\"{}\");", ordinal(*rows));
        if *columns > 0 {
            let _ = writeln!(out, "        index_2 (\"{}\");", ordinal(*columns));
        }
        let _ = writeln!(out, "    }}");
    }

    out.push_str(&cells);
    let _ = writeln!(out, "}}");
    Ok(Rendered { text: out, clear })
}

const GROUP_INDENT: &str = "                ";

/// An internal_power group with a table for each of the arc's edges. A flip-flop's
/// groups carry no `sdf_cond`, as its `when` may name the output.
fn internal_power(out: &mut String, templates: &mut Templates, tables: &ArcTables, related_pin: Option<&str>, sdf: bool, power_pin: &str, scales: &Scales) -> Result<()> {
    let _ = writeln!(out, "            internal_power () {{");
    if let Some(pin) = related_pin {
        let _ = writeln!(out, "                related_pin : \"{pin}\";");
    }
    when_lines(out, GROUP_INDENT, tables, sdf);
    let _ = writeln!(out, "                related_pg_pin : {power_pin};");
    let edges = liberty_edges(&tables.arc);
    for (name, rises) in [("rise_power", true), ("fall_power", false)] {
        if !edges.contains(&rises) {
            continue;
        }
        let table = tables.power(rises).with_context(|| name.to_string())?;
        templates.power_table(out, GROUP_INDENT, name, &table, scales);
    }
    let _ = writeln!(out, "            }}");
    Ok(())
}

/// A timing group with the delay and transition tables of each of the arc's output edges.
fn timing(out: &mut String, templates: &mut Templates, tables: &ArcTables, sdf: bool, scales: &Scales) -> Result<()> {
    let arc = &tables.arc;
    let sense = match arc.sense {
        Some(Sense::Positive) => "positive_unate",
        Some(Sense::Negative) => "negative_unate",
        Some(Sense::NonUnate) => "non_unate",
        None => unreachable!("hidden arcs are filtered out"),
    };
    let _ = writeln!(out, "            timing () {{");
    let _ = writeln!(out, "                related_pin : \"{}\";", arc.input);
    let _ = writeln!(out, "                timing_sense : {sense};");
    let _ = writeln!(out, "                timing_type : {};", arc.timing_type.liberty());
    if sdf {
        when_lines(out, GROUP_INDENT, tables, true);
    }
    let edges = liberty_edges(arc);
    for (name, quantity, rises) in [
        ("cell_rise", Quantity::Delay, true),
        ("rise_transition", Quantity::Transition, true),
        ("cell_fall", Quantity::Delay, false),
        ("fall_transition", Quantity::Transition, false),
    ] {
        if !edges.contains(&rises) {
            continue;
        }
        let table = tables.timing(quantity, rises).with_context(|| name.to_string())?;
        templates.delay_table(out, GROUP_INDENT, name, &table, scales);
    }
    let _ = writeln!(out, "            }}");
    Ok(())
}

fn write_cell(out: &mut String, templates: &mut Templates, library: &LibraryModel, cell: &CellModel, scales: &Scales) -> Result<Vec<ClearTable>> {
    let _ = writeln!(out, "    cell ({}) {{", cell.name);
    let _ = writeln!(out, "        area : {};", number(cell.area));
    for (pin, kind) in &library.pg_pins {
        let _ = writeln!(out, "        pg_pin ({pin}) {{");
        let _ = writeln!(out, "            pg_type : {kind};");
        if kind.contains("well") {
            let _ = writeln!(out, "            physical_connection : device_layer;");
        }
        let _ = writeln!(out, "            voltage_name : {pin};");
        let _ = writeln!(out, "        }}");
    }
    let ground = library.pg_pins.iter().find(|(_, kind)| kind == "primary_ground").map(|(pin, _)| pin.clone()).context("no primary ground pin")?;
    let power_pin = &library.primary_power;

    // state of a sequential cell
    let mut clocks = Vec::new();
    if let Some(ff) = &cell.ff {
        crate::kits::cells::parse(&ff.clocked_on)?.pins(&mut clocks);
        let _ = writeln!(out, "        ff ({}, {}_N) {{", ff.state, ff.state);
        let _ = writeln!(out, "            clocked_on : \"{}\";", ff.clocked_on);
        let _ = writeln!(out, "            next_state : \"{}\";", ff.next_state);
        let _ = writeln!(out, "            clear : \"{}\";", ff.clear);
        let _ = writeln!(out, "        }}");
    }
    let sdf = cell.ff.is_none();

    // inputs with their hidden power
    for input in &cell.inputs {
        let (rise, fall) = cell.capacitance.get(input).with_context(|| format!("pin {input} has no capacitance"))?;
        let _ = writeln!(out, "        pin ({input}) {{");
        let _ = writeln!(out, "            direction : input;");
        if clocks.contains(input) {
            let _ = writeln!(out, "            clock : true;");
        }
        let _ = writeln!(out, "            related_power_pin : {power_pin};");
        let _ = writeln!(out, "            related_ground_pin : {ground};");
        let _ = writeln!(out, "            capacitance : {};", number(0.5 * (rise + fall) / scales.capacitance));
        let _ = writeln!(out, "            rise_capacitance : {};", number(rise / scales.capacitance));
        let _ = writeln!(out, "            fall_capacitance : {};", number(fall / scales.capacitance));
        let _ = writeln!(out, "            max_transition : {};", number(cell.max_transition / scales.time));
        for tables in cell.tables.iter().filter(|tables| tables.arc.is_hidden() && tables.arc.input == *input) {
            internal_power(out, templates, tables, None, sdf, power_pin, scales)
                .with_context(|| format!("the internal_power group of {input} when \"{}\"", tables.arc.side.when()))?;
        }
        let _ = writeln!(out, "        }}");
    }

    // output with its arcs
    let _ = writeln!(out, "        pin ({}) {{", cell.output);
    let _ = writeln!(out, "            direction : output;");
    let _ = writeln!(out, "            function : \"{}\";", cell.function);
    let _ = writeln!(out, "            related_power_pin : {power_pin};");
    let _ = writeln!(out, "            related_ground_pin : {ground};");
    let _ = writeln!(out, "            max_capacitance : {};", number(cell.max_capacitance / scales.capacitance));
    let _ = writeln!(out, "            max_transition : {};", number(cell.max_transition / scales.time));
    let mut clear = Vec::new();
    for tables in cell.tables.iter().filter(|tables| !tables.arc.is_hidden()) {
        let arc = &tables.arc;
        let timing_group = || format!("the timing group of {} related to {}", cell.output, arc.input);
        let power_group = |tables: &ArcTables| {
            let when = tables.arc.side.when();
            let when = if when.is_empty() { String::new() } else { format!(" when \"{when}\"") };
            format!("the internal_power group of {} related to {}{when}", cell.output, tables.arc.input)
        };
        if arc.timing_type != TimingType::Clear {
            timing(out, templates, tables, sdf, scales).with_context(timing_group)?;
            internal_power(out, templates, tables, Some(&arc.input), sdf, power_pin, scales).with_context(|| power_group(tables))?;
            continue;
        }

        // one timing group for every state of a clear, written at the pin's first clear arc
        if clear.iter().any(|written: &ClearTable| written.pin == arc.input) {
            continue;
        }
        let states: Vec<&ArcTables> =
            cell.tables.iter().filter(|other| !other.arc.is_hidden() && other.arc.timing_type == TimingType::Clear && other.arc.input == arc.input).collect();
        let [edge] = liberty_edges(arc)[..] else { bail!("{}: a clear arc moves the output one way", timing_group()) };
        let slowest = slowest(&states, edge).with_context(timing_group)?;
        timing(out, templates, states[slowest.index], false, scales).with_context(timing_group)?;
        for state in &states {
            internal_power(out, templates, state, Some(&arc.input), sdf, power_pin, scales).with_context(|| power_group(state))?;
        }
        clear.push(ClearTable { cell: cell.name.clone(), pin: arc.input.clone(), output: cell.output.clone(), slowest });
    }
    let _ = writeln!(out, "        }}");
    let _ = writeln!(out, "    }}");
    Ok(clear)
}

/// Writes the library to a temporary file beside `path` and renames it over `path`, so
/// that a reader sees either the old library or the whole new one. Returns the clear
/// timing groups written.
pub fn write(path: &Path, library: &LibraryModel) -> Result<Vec<ClearTable>> {
    let Rendered { text, clear } = rendered(library)?;
    if let Some(folder) = path.parent() {
        std::fs::create_dir_all(folder).with_context(|| format!("cannot create the library folder {}", folder.display()))?;
    }
    let name = path.file_name().with_context(|| format!("{} has no file name", path.display()))?;
    let temporary = path.with_file_name(format!(".{}.{}.tmp", name.to_string_lossy(), std::process::id()));
    let written = std::fs::write(&temporary, text).and_then(|_| std::fs::rename(&temporary, path));
    if written.is_err() {
        let _ = std::fs::remove_file(&temporary);
    }
    written.with_context(|| format!("writing {}", path.display()))?;
    Ok(clear)
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn numbers() {
        assert_eq!(number(0.0), "0");
        assert_eq!(number(1.5), "1.5");
        assert_eq!(number(0.0123456789012), "0.0123456789");
        assert_eq!(number(-0.25), "-0.25");
        assert_eq!(number(1.25e-7), "1.25e-7");
        assert_eq!(number(11.2608), "11.2608");
    }

    fn pin_model(capacitance: &[(&str, f64, f64)]) -> LibraryModel {
        let cell = CellModel {
            name: "cell_c".to_string(),
            area: 3.7536,
            function: "(!(A&B))".to_string(),
            inputs: capacitance.iter().map(|(pin, _, _)| pin.to_string()).collect(),
            output: "Y".to_string(),
            capacitance: capacitance.iter().map(|(pin, rise, fall)| (pin.to_string(), (*rise, *fall))).collect(),
            max_capacitance: 0.1e-12,
            max_transition: 1.5e-9,
            tables: Vec::new(),
            ff: None,
        };
        LibraryModel {
            name: "pin_case".to_string(),
            header: crate::kits::kit::read_header(Path::new("tests/cases/header_hd.lib")).unwrap(),
            vdd: 1.8,
            temp: 25.0,
            corner: "tt".to_string(),
            pg_pins: vec![("VGND".to_string(), "primary_ground".to_string()), ("VPWR".to_string(), "primary_power".to_string())],
            primary_power: "VPWR".to_string(),
            cells: vec![cell],
            generator: "pirb liberty test".to_string(),
            identity: None,
        }
    }

    #[test]
    fn pin_capacitances_keep_their_own_edge() {
        // rise above fall on A and below it on B, each mean apart from both
        let pins = [("A", 2.5e-15, 1.5e-15), ("B", 1.2e-15, 2.0e-15)];
        let text = render(&pin_model(&pins)).unwrap();
        let library = liberty_io::read_liberty_bytes(&mut text.as_bytes()).unwrap();
        let header = crate::kits::kit::header_of(&library).unwrap();
        assert_eq!(header.capacitance_farads, 1e-12);
        let cell = crate::tables::libread::cell(&library, "cell_c").unwrap();

        let same = |read: f64, farads: f64| (read * header.capacitance_farads - farads).abs() < 1e-9 * farads;
        for (pin, rise, fall) in pins {
            let read = crate::tables::libread::pin_capacitance(cell, pin).unwrap();
            let (Some(read_rise), Some(read_fall)) = (read.rise, read.fall) else {
                panic!("pin {pin} lacks rise_capacitance or fall_capacitance: {text}");
            };
            assert!(same(read_rise, rise), "pin {pin} rise_capacitance {read_rise}");
            assert!(same(read_fall, fall), "pin {pin} fall_capacitance {read_fall}");
            assert!(same(read.capacitance, 0.5 * (rise + fall)), "pin {pin} capacitance {}", read.capacitance);
        }
    }

    #[test]
    fn hdll_header_is_written_back() {
        let kit = crate::kits::kit::Kit::load(Path::new("kits/sky130hdll.toml")).unwrap();
        let hdll = kit.header("tt").unwrap();
        let mut library = pin_model(&[("A", 2.5e-15, 1.5e-15)]);
        library.header = hdll.clone();
        let text = render(&library).unwrap();
        assert!(text.contains("\n    slew_derate_from_library : 0.75;\n"), "{text}");
        for name in ["slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall"] {
            assert!(text.contains(&format!("\n    {name} : 20;\n")), "{text}");
        }

        let folder = std::env::temp_dir().join(format!("pirb-liberty-hdll-{}", std::process::id()));
        let _ = std::fs::remove_dir_all(&folder);
        let path = folder.join("tt.lib");
        write(&path, &library).unwrap();
        let read = crate::kits::kit::read_header(&path).unwrap();
        std::fs::remove_dir_all(&folder).unwrap();
        assert_eq!(read, hdll);
        assert_ne!(read.slew_derate, crate::kits::kit::read_header(Path::new("tests/cases/header_hd.lib")).unwrap().slew_derate);
    }

    #[test]
    fn write_replaces_the_file() {
        let folder = std::env::temp_dir().join(format!("pirb-liberty-{}", std::process::id()));
        let _ = std::fs::remove_dir_all(&folder);
        std::fs::create_dir_all(&folder).unwrap();
        let path = folder.join("tt.lib");
        std::fs::write(&path, "old\n").unwrap();
        let held = folder.join("held.lib");
        std::fs::hard_link(&path, &held).unwrap();
        let library = LibraryModel {
            name: "pirb_case_tt".into(),
            header: crate::kits::kit::read_header(Path::new("tests/cases/header_hd.lib")).unwrap(),
            vdd: 1.8,
            temp: 25.0,
            corner: "tt".into(),
            pg_pins: vec![("VPWR".into(), "primary_power".into()), ("VGND".into(), "primary_ground".into())],
            primary_power: "VPWR".into(),
            cells: Vec::new(),
            generator: "case".into(),
            identity: None,
        };
        write(&path, &library).unwrap();
        assert!(std::fs::read_to_string(&path).unwrap().contains("library (pirb_case_tt)"));

        // the old file is swapped out whole, so a reader that opened it keeps it as it was
        assert_eq!(std::fs::read_to_string(&held).unwrap(), "old\n");
        let mut names: Vec<String> = std::fs::read_dir(&folder).unwrap().map(|entry| entry.unwrap().file_name().to_string_lossy().into_owned()).collect();
        names.sort();
        assert_eq!(names, ["held.lib", "tt.lib"]);

        // a regular file where the library's folder would go
        let blocked = folder.join("held.lib").join("sky130hd");
        let error = format!("{:#}", write(&blocked.join("tt.lib"), &library).unwrap_err());
        assert!(error.contains(&format!("cannot create the library folder {}", blocked.display())), "{error}");
        std::fs::remove_dir_all(&folder).unwrap();
    }

    #[test]
    fn the_identity_is_read_back_and_a_part_of_one_fails() {
        let folder = std::env::temp_dir().join(format!("pirb-liberty-identity-{}", std::process::id()));
        let _ = std::fs::remove_dir_all(&folder);
        let path = folder.join("tt.lib");
        let identity = Identity { plan: "ci: hd".into(), digest: "0a".repeat(32), store: "1f".repeat(16), store_path: folder.join("pirb.sqlite"), run: 12 };
        let mut library = pin_model(&[("A", 2.5e-15, 1.5e-15)]);
        library.identity = Some(identity.clone());
        write(&path, &library).unwrap();
        assert_eq!(read_identity(&path).unwrap(), Some(identity.clone()));
        let text = std::fs::read_to_string(&path).unwrap();
        assert!(text.starts_with("/* pirb liberty test */\n/* plan: ci: hd */\n"), "{text}");
        liberty_io::read_liberty_bytes(&mut text.as_bytes()).unwrap();

        // no identity, as an earlier pirb wrote, and a missing library
        library.identity = None;
        write(&path, &library).unwrap();
        assert_eq!(read_identity(&path).unwrap(), None);
        let error = format!("{:#}", read_identity(&folder.join("none.lib")).unwrap_err());
        assert!(error.contains("cannot read the library") && error.contains("none.lib"), "{error}");

        // a part left out, given twice or garbled
        let read = |text: String| {
            std::fs::write(&path, text).unwrap();
            format!("{:#}", read_identity(&path).unwrap_err())
        };
        let line = |key: &str| text.lines().find(|line| line.starts_with(&format!("/* {key}: "))).unwrap().to_string();
        assert!(read(text.replace(&format!("{}\n", line("store")), "")).contains("has no store"));
        assert!(read(text.replace(&format!("{}\n", line("store path")), "")).contains("has no store path"));
        let garbled = read(text.replace(&line("store"), &format!("/* store: {} */", "1f".repeat(15))));
        assert!(garbled.contains("not a store's identifier"), "{garbled}");
        assert!(read(text.replace(&line("run"), &format!("{}\n{}", line("run"), line("run")))).contains("gives its run twice"));
        assert!(read(text.replace(&line("run"), "/* run: 12a */")).contains("gives the run \"12a\", not a run number"));
        let short = read(text.replace(&line("plan contents"), &format!("/* plan contents: sha256 {} */", "0a".repeat(31))));
        assert!(short.contains("not a SHA-256 digest"), "{short}");
        assert!(read(text.replace(&line("plan contents"), &format!("/* plan contents: {} */", "0a".repeat(32)))).contains("not a SHA-256 digest"));

        // a value that would end the comment is refused
        library.identity = Some(Identity { plan: "ci */ x".into(), ..identity });
        let error = render(&library).unwrap_err().to_string();
        assert!(error.contains("the plan \"ci */ x\" cannot be named in a Liberty comment"), "{error}");
        std::fs::remove_dir_all(&folder).unwrap();
    }

    // flip-flop

    use crate::kits::cells::CellsFile;
    use crate::simulation::store::Grid;
    use crate::tables::table::Figures;

    const PICO: f64 = 1e-12;
    const FEMTO: f64 = 1e-15;

    fn grid(slews: &[f64], loads: &[f64]) -> Grid {
        Grid { slews: slews.iter().map(|slew| slew * PICO).collect(), loads: loads.iter().map(|load| load * FEMTO).collect() }
    }

    /// Delay of a clear state, in ps, linear in slew (ps) and load (fF), so that each
    /// grid interpolates it exactly. CLK&!D is overtaken by !CLK&D past 25 fF and by
    /// !CLK&!D below 250 ps, and CLK&D trails everywhere.
    fn clear_delay(state: usize, slew: f64, load: f64) -> f64 {
        match state {
            0 => 305.0 + 0.08 * slew + 1.0 * load,
            1 => 290.0 + 0.10 * slew + 1.4 * load,
            2 => 300.0 + 0.10 * slew + 1.0 * load,
            _ => 250.0 + 0.10 * slew + 0.9 * load,
        }
    }

    fn clear_grid(state: usize) -> Grid {
        match state {
            0 => grid(&[10.0, 100.0, 1500.0], &[0.5, 5.0, 50.0]),
            1 => grid(&[10.0, 100.0, 1500.0], &[0.5, 2.0, 5.0, 50.0]),
            2 => grid(&[10.0, 50.0, 100.0, 1500.0], &[0.5, 5.0, 50.0]),
            _ => grid(&[10.0, 100.0, 400.0, 1500.0], &[0.5, 20.0, 50.0]),
        }
    }

    /// Hand tables of every arc of dfrtp_1 as cells.toml gives it. Arc k's table edge e
    /// (1 rising) at slew index i and load index j holds a delay of
    /// 100 + 10k + 5e + 3i + 7j + ij ps, a transition of 50 + 10k + 5e + 2i + 11j + ij ps,
    /// an energy of 1 + 0.1k + 0.05e + 0.01i + 0.003j + 0.001ij fJ and an input charge of
    /// 1 + 0.1k + 0.5e + 0.01i fF times 1.8 V. Clear state n (in the order of the arcs)
    /// has its own grid, the delay of `clear_delay` and a transition of
    /// 40 + 10n + 0.05 slew + 0.8 load ps.
    fn flip_flop_tables() -> Vec<ArcTables> {
        let cells = CellsFile::load(Path::new("cells.toml")).unwrap();
        let mut clear = 0;
        let mut tables = Vec::new();
        for (k, arc) in cells.get("dfrtp_1").unwrap().arcs().unwrap().into_iter().enumerate() {
            let state = (arc.timing_type == TimingType::Clear).then(|| {
                clear += 1;
                clear - 1
            });
            let grid = match state {
                Some(state) => clear_grid(state),
                None if arc.is_hidden() => grid(&[10.0, 100.0, 1500.0], &[0.5]),
                None => grid(&[10.0, 100.0, 1500.0], &[0.5, 5.0, 50.0]),
            };
            let rows = |rising: bool| -> Vec<Vec<Figures>> {
                if !arc.edges().contains(&rising) {
                    return Vec::new();
                }
                let e = f64::from(u8::from(rising));
                let k = k as f64;
                grid.slews
                    .iter()
                    .enumerate()
                    .map(|(i, slew)| {
                        grid.loads
                            .iter()
                            .enumerate()
                            .map(|(j, load)| {
                                let (i, j) = (i as f64, j as f64);
                                let (delay, transition) = match state {
                                    Some(state) => {
                                        let (slew, load) = (slew / PICO, load / FEMTO);
                                        (clear_delay(state, slew, load), 40.0 + 10.0 * state as f64 + 0.05 * slew + 0.8 * load)
                                    }
                                    None => (100.0 + 10.0 * k + 5.0 * e + 3.0 * i + 7.0 * j + i * j, 50.0 + 10.0 * k + 5.0 * e + 2.0 * i + 11.0 * j + i * j),
                                };
                                Figures {
                                    delay: (!arc.is_hidden()).then_some(delay * PICO),
                                    transition: (!arc.is_hidden()).then_some(transition * PICO),
                                    energy: (1.0 + 0.1 * k + 0.05 * e + 0.01 * i + 0.003 * j + 0.001 * i * j) * FEMTO,
                                    input_charge: (1.0 + 0.1 * k + 0.5 * e + 0.01 * i) * FEMTO * 1.8,
                                }
                            })
                            .collect()
                    })
                    .collect()
            };
            tables.push(ArcTables { arc: arc.clone(), grid: grid.clone(), rise: rows(true), fall: rows(false) });
        }
        tables
    }

    fn flip_flop_library(tables: Vec<ArcTables>) -> LibraryModel {
        let cells = CellsFile::load(Path::new("cells.toml")).unwrap();
        let cell = crate::flow::cell_model(cells.get("dfrtp_1").unwrap(), "sky130_fd_sc_hd__dfrtp_1".into(), 25.024, 1.8, tables).unwrap();
        let mut library = pin_model(&[]);
        library.name = "pirb_flip_flop".into();
        library.pg_pins = ["VGND:primary_ground", "VNB:pwell", "VPB:nwell", "VPWR:primary_power"]
            .iter()
            .map(|pair| pair.split_once(':').map(|(pin, kind)| (pin.to_string(), kind.to_string())).unwrap())
            .collect();
        library.cells = vec![cell];
        library
    }

    fn attribute(group: &liberty_io::Group, name: &str) -> Option<String> {
        crate::tables::libread::text(group, name)
    }

    fn close(read: f64, wanted: f64) -> bool {
        (read - wanted).abs() <= 1e-9 * wanted.abs()
    }

    #[test]
    fn flip_flop_cell_reads_back() {
        let rendered = rendered(&flip_flop_library(flip_flop_tables())).unwrap();
        let text = &rendered.text;
        let library = liberty_io::read_liberty_bytes(&mut text.as_bytes()).unwrap();
        let cell = crate::tables::libread::cell(&library, "sky130_fd_sc_hd__dfrtp_1").unwrap();
        let pin = |name: &str| crate::tables::libread::pin(cell, name).unwrap();

        // the state and the clock
        let ff: Vec<&liberty_io::Group> = cell.groups.iter().filter(|group| group.name == "ff").collect();
        assert_eq!(ff.len(), 1, "{text}");
        let names: Vec<String> = ff[0].arguments.iter().map(|argument| argument.as_str().map(str::to_string).unwrap_or_else(|| argument.to_string())).collect();
        assert_eq!(names, ["IQ", "IQ_N"]);
        for (name, value) in [("clocked_on", "CLK"), ("next_state", "D"), ("clear", "!RESET_B")] {
            assert_eq!(attribute(ff[0], name).as_deref(), Some(value), "{name}");
        }
        assert_eq!(attribute(pin("CLK"), "clock").as_deref(), Some("true"));
        assert_eq!(attribute(pin("D"), "clock"), None);
        assert_eq!(attribute(pin("RESET_B"), "clock"), None);
        assert_eq!(attribute(pin("Q"), "function").as_deref(), Some("IQ"));
        assert!(!text.contains("sdf_cond"), "{text}");

        // the templates are those of the tables written, the one-edge clear power tables
        // on their own grids among them, and the clear delays of the other states not
        let templates = |kind: &str| -> Vec<String> { library.groups.iter().filter(|group| group.name == kind).filter_map(crate::tables::libread::name_of).collect() };
        assert_eq!(templates("lu_table_template"), ["pirb_delay_3x3", "pirb_delay_4x3"]);
        assert_eq!(templates("power_lut_template"), ["pirb_power_3", "pirb_power_3x3", "pirb_power_3x4", "pirb_power_4x3"]);

        // every group with its when and the tables it holds
        let groups: Vec<String> = crate::tables::libread::power_groups(cell)
            .unwrap()
            .iter()
            .map(|group| {
                let tables = [("rise", group.rise.is_some()), ("fall", group.fall.is_some())].iter().filter(|(_, held)| *held).map(|(edge, _)| *edge).collect::<Vec<_>>().join("+");
                format!("{} {} {} {tables}", group.pin, group.related_pin.as_deref().unwrap_or("-"), group.when.as_deref().unwrap_or("-"))
            })
            .collect();
        assert_eq!(
            groups,
            [
                "CLK - !D&!RESET_B rise+fall",
                "CLK - !D&RESET_B&Q fall",
                "CLK - !D&RESET_B&!Q rise+fall",
                "CLK - D&!RESET_B rise+fall",
                "CLK - D&RESET_B&Q rise+fall",
                "CLK - D&RESET_B&!Q fall",
                "D - !CLK&!RESET_B rise+fall",
                "D - !CLK&RESET_B rise+fall",
                "D - CLK&!RESET_B rise+fall",
                "D - CLK&RESET_B rise+fall",
                "RESET_B - !CLK&!D&!Q rise+fall",
                "RESET_B - !CLK&D&!Q rise+fall",
                "RESET_B - CLK&!D&!Q rise+fall",
                "RESET_B - CLK&D&!Q rise+fall",
                "Q CLK - rise+fall",
                "Q RESET_B !CLK&!D fall",
                "Q RESET_B !CLK&D fall",
                "Q RESET_B CLK&!D fall",
                "Q RESET_B CLK&D fall",
            ]
        );
        let timing: Vec<String> = pin("Q")
            .groups
            .iter()
            .filter(|group| group.name == "timing")
            .map(|group| {
                let tables: Vec<&str> = group.groups.iter().map(|table| table.name.as_str()).collect();
                let read = |name: &str| attribute(group, name).unwrap_or_else(|| "-".into());
                format!("{} {} {} {} {}", read("related_pin"), read("timing_sense"), read("timing_type"), read("when"), tables.join("+"))
            })
            .collect();
        assert_eq!(
            timing,
            [
                "CLK non_unate rising_edge - cell_rise+rise_transition+cell_fall+fall_transition",
                "RESET_B positive_unate clear - cell_fall+fall_transition"
            ]
        );

        // the clear group holds the tables of CLK&!D, whose grid it keeps: at 100 ps and
        // 5 fF a delay of 300 + 10 + 5 ps and a transition of 40 + 20 + 5 + 4 ps
        let timings = crate::tables::libread::timing_groups(cell).unwrap();
        let clear = timings.iter().find(|group| group.related_pin == "RESET_B").unwrap();
        let cell_fall = clear.cell_fall.as_ref().unwrap();
        assert_eq!((cell_fall.index_1.as_slice(), cell_fall.index_2.as_slice()), ([0.01, 0.05, 0.1, 1.5].as_slice(), [0.0005, 0.005, 0.05].as_slice()));
        assert!(close(cell_fall.values[2][1], 0.315), "{:?}", cell_fall.values);
        assert!(close(clear.fall_transition.as_ref().unwrap().values[2][1], 0.069));
        assert_eq!(rendered.clear.len(), 1);
        let choice = &rendered.clear[0];
        assert_eq!((choice.cell.as_str(), choice.pin.as_str(), choice.slowest.state.as_str()), ("sky130_fd_sc_hd__dfrtp_1", "RESET_B", "CLK&!D"));

        // one figure of each kind: CLK to Q at 100 ps and 50 fF (arc 6), i = 1 and j = 2
        let clock = timings.iter().find(|group| group.related_pin == "CLK").unwrap();
        let at = |table: &Option<Table>| table.as_ref().unwrap().values[1][2];
        assert!(close(at(&clock.cell_rise), 0.184) && close(at(&clock.cell_fall), 0.179), "{clock:?}");
        assert!(close(at(&clock.rise_transition), 0.141) && close(at(&clock.fall_transition), 0.136), "{clock:?}");
        let powers = crate::tables::libread::power_groups(cell).unwrap();
        let power = |pin: &str, when: Option<&str>| powers.iter().find(|group| group.pin == pin && group.when.as_deref() == when).unwrap();
        let clocked = power("Q", None);
        assert!(close(at(&clocked.rise), 1.668e-3) && close(at(&clocked.fall), 1.618e-3), "{clocked:?}");

        // the fall-only CLK group in !D&RESET_B&Q (arc 1) at 1.5 ns, and the clear of CLK&D
        // (arc 17) at 1.5 ns and 20 fF, i = 2 and j = 1: 1 + 1.7 + 0.02 + 0.003 + 0.002 fJ
        assert!(close(power("CLK", Some("!D&RESET_B&Q")).fall.as_ref().unwrap().values[2][0], 1.12e-3));
        let cleared = power("Q", Some("CLK&D")).fall.as_ref().unwrap();
        assert_eq!(cleared.index_2, [0.0005, 0.02, 0.05]);
        assert!(close(cleared.values[2][1], 2.725e-3), "{cleared:?}");

        // D takes its capacitance from its hidden groups (arcs 7 to 10): the rising edge's
        // charges are 2.2 to 2.52 fF, median (2.32 + 2.40) / 2, the falling edge's 1.7 to
        // 2.02 fF, median (1.82 + 1.90) / 2
        let capacitance = crate::tables::libread::pin_capacitance(cell, "D").unwrap();
        assert!(close(capacitance.rise.unwrap(), 2.36e-3) && close(capacitance.fall.unwrap(), 1.86e-3), "{capacitance:?}");
        assert!(close(capacitance.capacitance, 2.11e-3), "{capacitance:?}");
        assert!(close(crate::tables::libread::number(pin("Q"), "max_capacitance").unwrap().unwrap(), 0.05));
    }

    fn clear_states() -> Vec<ArcTables> {
        flip_flop_tables().into_iter().filter(|tables| tables.arc.timing_type == TimingType::Clear).collect()
    }

    #[test]
    fn the_clear_state_least_behind_the_slowest_is_written() {
        let states = clear_states();
        let names: Vec<String> = states.iter().map(|tables| tables.arc.side.when()).collect();
        assert_eq!(names, ["!CLK&!D", "!CLK&D", "CLK&!D", "CLK&D"]);

        // CLK&!D is furthest behind at its 10 ps and 50 fF, where it is 300 + 1 + 50 =
        // 351 ps and !CLK&D is 290 + 1 + 70 = 361 ps: 10 ps, 2.77% and 10 / 18.05 of the
        // bound. !CLK&!D leads at 4 of its 9 points, a larger share than any other state,
        // but trails !CLK&D by 35 ps at 1.5 ns and 50 fF.
        let forward: Vec<&ArcTables> = states.iter().collect();
        let chosen = slowest(&forward, false).unwrap();
        assert_eq!((chosen.index, chosen.state.as_str(), chosen.largest, chosen.points), (2, "CLK&!D", 2, 12));
        let behind = chosen.behind.clone().unwrap();
        assert_eq!(behind.state, "!CLK&D");
        assert!(close(behind.slew, 10e-12) && close(behind.load, 50e-15), "{behind:?}");
        assert!((behind.gap - 10e-12).abs() < 1e-18, "{behind:?}");
        assert!((behind.share - 10.0 / 361.0).abs() < 1e-9 && (behind.of_bound - 10.0 / 18.05).abs() < 1e-9, "{behind:?}");

        // the same state in the other order
        let reversed: Vec<&ArcTables> = states.iter().rev().collect();
        let again = slowest(&reversed, false).unwrap();
        assert_eq!((again.index, again.state.as_str()), (1, "CLK&!D"));
        assert_eq!(again.behind, chosen.behind);

        // without CLK&!D, !CLK&D is chosen: 14.6 ps behind !CLK&!D at 10 ps and 0.5 fF,
        // where !CLK&!D is 306.3 ps, 0.95 of the bound
        let without: Vec<&ArcTables> = states.iter().filter(|tables| tables.arc.side.when() != "CLK&!D").collect();
        let next = slowest(&without, false).unwrap();
        assert_eq!(next.state, "!CLK&D");
        assert!((next.behind.unwrap().of_bound - 14.6 / (0.05 * 306.3)).abs() < 1e-9);

        let line = ClearTable { cell: "sky130_fd_sc_hd__dfrtp_1".into(), pin: "RESET_B".into(), output: "Q".into(), slowest: chosen }.to_string();
        let wanted = "sky130_fd_sc_hd__dfrtp_1 RESET_B to Q clear: the tables of CLK&!D, the slowest state at 2 of its 12 grid points and furthest behind !CLK&D at slew 10.0 ps and load 50.000 fF, by 10.000 ps (2.77%, 0.55 of the bound)";
        assert_eq!(line, wanted);
    }

    /// Two clear states on one 2 by 2 grid, delays in ps below 40 ps, where the bound is
    /// 2 ps.
    fn two_states(first: [[f64; 2]; 2], second: [[f64; 2]; 2]) -> Vec<ArcTables> {
        let mut states = clear_states();
        states.truncate(2);
        for (tables, delays) in states.iter_mut().zip([first, second]) {
            tables.grid = grid(&[10.0, 100.0], &[0.5, 5.0]);
            let figures = |delay: f64| Figures { delay: Some(delay * PICO), transition: Some(20.0 * PICO), energy: FEMTO, input_charge: FEMTO };
            tables.fall = delays.iter().map(|row| row.iter().map(|delay| figures(*delay)).collect()).collect();
        }
        states
    }

    #[test]
    fn clear_states_equally_behind_go_by_their_points_then_order() {
        // each is at most 5 ps behind, 2.5 bounds, the first at one point and the second
        // at two, so the first is chosen in either order
        let states = two_states([[10.0, 15.0], [15.0, 20.0]], [[15.0, 10.0], [10.0, 20.0]]);
        let forward = slowest(&states.iter().collect::<Vec<_>>(), false).unwrap();
        assert_eq!((forward.index, forward.largest), (0, 3));
        assert!((forward.behind.as_ref().unwrap().of_bound - 2.5).abs() < 1e-9, "{forward:?}");
        let reversed = slowest(&states.iter().rev().collect::<Vec<_>>(), false).unwrap();
        assert_eq!((reversed.index, reversed.state.as_str()), (1, "!CLK&!D"));

        // equal tables: neither is behind, and the first given is taken
        let states = two_states([[10.0, 15.0], [15.0, 20.0]], [[10.0, 15.0], [15.0, 20.0]]);
        for order in [states.iter().collect::<Vec<_>>(), states.iter().rev().collect()] {
            let chosen = slowest(&order, false).unwrap();
            assert_eq!((chosen.index, chosen.largest, chosen.behind), (0, 4, None));
        }
        let alone = ClearTable { cell: "c".into(), pin: "RESET_B".into(), output: "Q".into(), slowest: slowest(&[&states[0]], false).unwrap() };
        assert_eq!(alone.to_string(), "c RESET_B to Q clear: the tables of !CLK&!D, the slowest state at each of its 4 grid points");

        // the first is chosen, and is behind at one point by just under 2 ps or just past it
        for (gap, past) in [(1.98, false), (2.02, true)] {
            let states = two_states([[10.0, 15.0], [15.0, 20.0]], [[10.0 + gap, 10.0], [10.0, 10.0]]);
            let chosen = slowest(&states.iter().collect::<Vec<_>>(), false).unwrap();
            assert_eq!(chosen.index, 0);
            let line = ClearTable { cell: "c".into(), pin: "RESET_B".into(), output: "Q".into(), slowest: chosen }.to_string();
            assert_eq!(line.ends_with("past the bound"), past, "{line}");
        }
    }

    #[test]
    fn clear_states_without_a_table_or_a_shared_range_fail() {
        assert!(slowest(&[], false).unwrap_err().to_string().contains("no clear arc"));

        let mut states = clear_states();
        states[2].fall.clear();
        let error = format!("{:#}", slowest(&states.iter().collect::<Vec<_>>(), false).unwrap_err());
        assert!(error.contains("cell_fall of RESET_B:Q:CLK.1-D.0: RESET_B:Q:CLK.1-D.0 has no table of that edge"), "{error}");

        // a grid that stops short of 1.5 ns can't be read at the others' last slew
        let mut states = clear_states();
        states[1].grid.slews.pop();
        states[1].fall.pop();
        let error = format!("{:#}", slowest(&states.iter().collect::<Vec<_>>(), false).unwrap_err());
        assert!(error.contains("cell_fall of RESET_B:Q:CLK.0-D.1 at slew 1.5e-9 load 5e-16, a point of the grid of RESET_B:Q:CLK.0-D.0"), "{error}");
    }

    #[test]
    fn a_missing_table_names_the_cell_and_its_group() {
        let failure = |arc: &str, edge: bool| {
            let mut tables = flip_flop_tables();
            let found = tables.iter_mut().find(|tables| tables.arc.name() == arc).unwrap();
            if edge {
                found.rise.clear();
            } else {
                found.fall.clear();
            }
            format!("{:#}", render(&flip_flop_library(tables)).unwrap_err())
        };
        let error = failure("CLK:Q:-", false);
        assert!(error.contains("writing sky130_fd_sc_hd__dfrtp_1: the timing group of Q related to CLK: cell_fall: CLK:Q:- has no table of that edge"), "{error}");
        let error = failure("CLK:hidden:D.0-RESET_B.1-Q.1", false);
        assert!(error.contains("writing sky130_fd_sc_hd__dfrtp_1: the internal_power group of CLK when \"!D&RESET_B&Q\": fall_power: "), "{error}");
        let error = failure("D:hidden:CLK.1-RESET_B.0", true);
        assert!(error.contains("writing sky130_fd_sc_hd__dfrtp_1: the internal_power group of D when \"CLK&!RESET_B\": rise_power: "), "{error}");
        let error = failure("RESET_B:Q:CLK.0-D.1", false);
        assert!(error.contains("writing sky130_fd_sc_hd__dfrtp_1: the timing group of Q related to RESET_B: cell_fall of RESET_B:Q:CLK.0-D.1: "), "{error}");

        // a table edge that the arc lacks is not asked for
        let mut tables = flip_flop_tables();
        let clear = tables.iter_mut().find(|tables| tables.arc.name() == "RESET_B:Q:CLK.0-D.0").unwrap();
        assert!(clear.rise.is_empty() && !clear.has_edge(true));
        render(&flip_flop_library(tables)).unwrap();
    }

    fn scratch(name: &str) -> std::path::PathBuf {
        std::env::temp_dir().join(format!("pirb-liberty-{name}-{}", std::process::id()))
    }

    const FLIP_FLOP_DESIGN: crate::checks::mapping::Design<'static> =
        crate::checks::mapping::Design { verilog: "tests/cases/flip_flop_clear.v", top: "flip_flop_clear", script: "tests/cases/flip_flop_map.ys" };

    #[test]
    fn opensta_reads_the_flip_flop_and_yosys_maps_to_it() {
        let folder = scratch("tools");
        let _ = std::fs::remove_dir_all(&folder);
        let path = folder.join("flip_flop.lib");
        write(&path, &flip_flop_library(flip_flop_tables())).unwrap();
        let report = crate::checks::mapping::check_design(&path, &FLIP_FLOP_DESIGN, &folder.join("clean")).unwrap();
        assert_eq!(report.cells, BTreeMap::from([("sky130_fd_sc_hd__dfrtp_1".to_string(), 2)]));

        // CLK to Q at OpenSTA's 80 ps and 10 fF, between 10 and 100 ps (u = 7/9) and 5 and
        // 50 fF (v = 1/9) of arc 6: cell_rise is 172 + 7/9 ps at 10 ps and 176 + 8/9 ps at
        // 100 ps, so 175.9753 ps, and cell_fall 5 ps less
        assert_eq!((report.timing.arc.from.as_str(), report.timing.arc.to.as_str()), ("CLK", "Q"));
        let rise = 172.0 + 7.0 / 9.0 + (4.0 + 1.0 / 9.0) * 7.0 / 9.0;
        assert!((report.timing.delay.rise - rise * PICO).abs() < 1e-3 * PICO, "{:?}", report.timing.delay);
        assert!((report.timing.delay.fall - (rise - 5.0) * PICO).abs() < 1e-3 * PICO, "{:?}", report.timing.delay);

        // a function that dfflibmap can't match leaves the flip-flops unmapped, and a when
        // that names no pin of the cell is OpenSTA's warning
        let text = std::fs::read_to_string(&path).unwrap();
        for (name, from, to, wanted) in [
            ("unmapped", "function : \"IQ\";", "function : \"(IQ)\";", "(type $_DFF_PN0_) cannot be legalized"),
            ("warning", "when : \"!CLK&!D\";", "when : \"!CLK&!E\";", "when references unknown port E"),
        ] {
            assert!(text.contains(from), "{name}");
            let broken = folder.join(format!("{name}.lib"));
            std::fs::write(&broken, text.replace(from, to)).unwrap();
            let error = format!("{:#}", crate::checks::mapping::check_design(&broken, &FLIP_FLOP_DESIGN, &folder.join(name)).unwrap_err());
            assert!(error.contains(wanted), "{name}: {error}");
        }
        std::fs::remove_dir_all(&folder).unwrap();
    }
}
