use std::collections::BTreeMap;
use std::fmt::Write as _;
use std::path::{Path, PathBuf};
use std::process::Command;

use anyhow::{bail, Context, Result};
use liberty_io::Group;
use minijinja::context;
use serde::Serialize;

use crate::simulation::cases::Setup;
use crate::kits::cells::Arc;
use crate::simulation::deck::{self, InputPin, Supply};
use crate::tables::grid::FIRST_LOAD;
use crate::kits::includes;
use crate::tables::interp::Table;
use crate::simulation::key;
use crate::tables::libread::{self, PowerGroup, TimingGroup};
use crate::simulation::store::Store;

pub mod clocked;

/// Off-grid points drawn per power table, from a fixed seed.
pub const POINTS_PER_TABLE: usize = 3;
pub const SEED: u64 = 0x7069_7262;
/// An edge's energy must lie within the larger of this share of the batch figure and the floor.
pub const SHARE: f64 = 0.05;
pub const FLOOR: f64 = 1e-15;
/// The second simulation at a grid point is held tighter: hidden energy and pin capacitance.
pub const GRID_SHARE: f64 = 0.03;
pub const GRID_ENERGY_FLOOR: f64 = 0.3e-15;
/// The batch integrates over a fixed window this long after the edge, with this many
/// steps per ramp or output slew.
pub const TAIL: f64 = 50e-9;
/// The window opens this long before the edge, which follows the opposite edge of its
/// input after this gap. Leakage before the edge is the mean supply current over the
/// quiet time before the window.
pub const LEAD: f64 = 20e-12;
pub const PRIOR_GAP: f64 = 60e-9;
pub const QUIET: f64 = 2e-9;
pub const STEPS_PER_EDGE: f64 = 20.0;
pub const STEP_MIN: f64 = 0.5e-12;
pub const STEP_MAX: f64 = 10e-12;

/// Whether a table figure lies within the unseen-point bound of a batch figure.
pub fn within(table: f64, reference: f64) -> bool {
    (table - reference).abs() <= (SHARE * reference.abs()).max(FLOOR)
}

pub fn within_grid(table: f64, reference: f64, floor: f64) -> bool {
    (table - reference).abs() <= (GRID_SHARE * reference.abs()).max(floor)
}

/// splitmix64, so that the points follow from the seed alone.
pub struct Draw(u64);

impl Draw {
    pub fn new(seed: u64, name: &str) -> Draw {
        let mut state = seed;
        for byte in name.bytes() {
            state = (state ^ u64::from(byte)).wrapping_mul(0x1000_0000_01b3);
        }
        Draw(state)
    }

    pub fn next(&mut self) -> f64 {
        self.0 = self.0.wrapping_add(0x9e37_79b9_7f4a_7c15);
        let mut z = self.0;
        z = (z ^ (z >> 30)).wrapping_mul(0xbf58_476d_1ce4_e5b9);
        z = (z ^ (z >> 27)).wrapping_mul(0x94d0_49bb_1331_11eb);
        z ^= z >> 31;
        (z >> 11) as f64 / (1u64 << 53) as f64
    }

    /// A point strictly inside an axis, evenly drawn on a log scale.
    pub fn inside(&mut self, first: f64, last: f64) -> f64 {
        let share = 0.05 + 0.9 * self.next();
        (first.ln() + share * (last.ln() - first.ln())).exp()
    }
}

#[derive(Clone, Debug, Serialize)]
struct BatchPoint {
    name: String,
    label: String,
    alter: Vec<String>,
    tran: String,
    from: String,
    window: String,
    length: String,
    quiet: String,
    before: String,
    after: String,
    input_source: String,
}

/// The input waveform of a batch point, kept apart from the worker's stimulus so that a
/// fault in one is not copied into the other: the PWL corners and the measured edge's
/// start and end. The measured edge follows the opposite edge of the input by a gap.
pub fn sequence(header: &crate::kits::kit::Header, vdd: f64, rising: bool, slew: f64) -> (Vec<(f64, f64)>, f64, f64) {
    let span = |up: bool| {
        let (lower, upper) = if up { (header.slew_lower_rise, header.slew_upper_rise) } else { (header.slew_lower_fall, header.slew_upper_fall) };
        slew * header.slew_derate * 100.0 / (upper - lower)
    };
    let level = |high: bool| if high { vdd } else { 0.0 };
    let prior_end = LEAD + span(!rising);
    let start = prior_end + PRIOR_GAP;
    let end = start + span(rising);
    let corners = vec![(0.0, level(rising)), (LEAD, level(rising)), (prior_end, level(!rising)), (start, level(!rising)), (end, level(rising))];
    (corners, start, end)
}

#[derive(Clone, Debug)]
enum Compare {
    Energy { table: f64, grid: bool },
    /// One side state's input charge, which joins the others of its pin and edge.
    Capacitance { table: f64 },
}

#[derive(Clone, Debug)]
struct Item {
    point: BatchPoint,
    what: String,
    slew: f64,
    load: f64,
    compare: Compare,
}

/// One comparison with a batch figure, whose printed names end in `name`.
#[derive(Clone, Debug)]
struct Figure {
    name: String,
    what: String,
    slew: f64,
    load: f64,
    compare: Compare,
}

/// A cell's batch deck, what the check compares with its printout, and the states that a
/// flip-flop's points must read before their measured edges.
struct Batch {
    deck: String,
    figures: Vec<Figure>,
    states: Vec<clocked::Window>,
}

fn batch(setup: &Setup, library: &Group) -> Result<Batch> {
    if setup.arcs.iter().any(Arc::is_clocked) {
        return clocked::batch(setup, library);
    }
    let items = items(setup, library)?;
    let points: Vec<BatchPoint> = items.iter().map(|item| item.point.clone()).collect();
    let deck = render(setup, &points)?;
    let figures = items
        .into_iter()
        .map(|item| Figure { name: item.point.name, what: item.what, slew: item.slew, load: item.load, compare: item.compare })
        .collect();
    Ok(Batch { deck, figures, states: Vec::new() })
}

/// One comparison of the report.
#[derive(Clone, Debug)]
pub struct Line {
    pub what: String,
    pub slew: f64,
    pub load: f64,
    pub table: f64,
    pub batch: f64,
    pub passed: bool,
    pub unit: &'static str,
}

pub struct Report {
    pub key: String,
    pub lines: Vec<Line>,
    pub worst_unseen: Option<(f64, String)>,
    pub simulated: bool,
}

/// Keeps the larger of two shares of a bound, with the description of its point.
pub fn keep_worst(worst: &mut Option<(f64, String)>, share: f64, describe: impl FnOnce() -> String) {
    if worst.as_ref().is_none_or(|(current, _)| share > *current) {
        *worst = Some((share, describe()));
    }
}

fn find_power<'a>(groups: &'a [PowerGroup], arc: &Arc) -> Result<&'a PowerGroup> {
    let when = arc.side.when();
    let found: Vec<&PowerGroup> = groups
        .iter()
        .filter(|group| {
            let same_when = group.when.as_deref().unwrap_or("") == when;
            if arc.is_hidden() {
                group.pin == arc.input && group.related_pin.is_none() && same_when
            } else {
                group.pin == arc.output && group.related_pin.as_deref() == Some(arc.input.as_str()) && same_when
            }
        })
        .collect();
    match found.as_slice() {
        [one] => Ok(one),
        [] => bail!("the library has no internal_power group for {}", arc.name()),
        _ => bail!("the library has {} internal_power groups for {}", found.len(), arc.name()),
    }
}

fn find_timing<'a>(groups: &'a [TimingGroup], arc: &Arc) -> Result<&'a TimingGroup> {
    let when = arc.side.when();
    groups
        .iter()
        .find(|group| group.pin == arc.output && group.related_pin == arc.input && group.when.as_deref().unwrap_or("") == when)
        .with_context(|| format!("the library has no timing group for {}", arc.name()))
}

fn seconds(value: f64) -> String {
    format!("{value:e}")
}

struct Units<'a> {
    setup: &'a Setup,
    time: f64,
    capacitance: f64,
    energy: f64,
}

impl Units<'_> {
    fn point(&self, arc: &Arc, rising: bool, slew: f64, load: f64, out_slew: Option<f64>, name: String, label: String) -> BatchPoint {
        let vdd = self.setup.corner.vdd;
        let (corners, start, end) = sequence(&self.setup.header, vdd, rising, slew);
        let wave = corners.iter().map(|(time, volts)| format!("{time:e} {volts:e}")).collect::<Vec<_>>().join(" ");
        let mut alter = vec![format!("alter @{}[pwl] = [ {wave} ]", deck::source(&arc.input))];
        for (pin, high) in &arc.side.0 {
            let volts = if *high { vdd } else { 0.0 };
            alter.push(format!("alter @{}[pwl] = [ 0 {volts:e} 1 {volts:e} ]", deck::source(pin)));
        }
        alter.push(format!("alter {} = {load:e}", deck::LOAD_CAPACITOR));

        let ramp = end - start;
        let step = (ramp.min(out_slew.unwrap_or(ramp)) / STEPS_PER_EDGE).clamp(STEP_MIN, STEP_MAX);
        let from = start - LEAD;
        let window = end + TAIL;
        BatchPoint {
            name,
            label,
            alter,
            tran: format!("tran {} {} 0 {}", seconds(step), seconds(window + 2.0 * step), seconds(step)),
            from: seconds(from),
            window: seconds(window),
            length: seconds(window - from),
            quiet: seconds(from - QUIET),
            before: seconds(start - 0.1 * LEAD),
            after: seconds(window - 2e-9),
            input_source: deck::source(&arc.input),
        }
    }

    /// Output slew of an arc's edge from the written transition table, to choose the step.
    fn out_slew(&self, timing: Option<&TimingGroup>, arc: &Arc, rising: bool, slew: f64, load: f64) -> Result<Option<f64>> {
        let Some(timing) = timing else { return Ok(None) };
        let table = if arc.output_after(rising) { &timing.rise_transition } else { &timing.fall_transition };
        let table = table.as_ref().context("a timing group without its transition table")?;
        Ok(Some(table.at(slew / self.time, load / self.capacitance)? * self.time))
    }
}

fn energy_table(group: &PowerGroup, rises: bool) -> Result<&Table> {
    let table = if rises { &group.rise } else { &group.fall };
    table.as_ref().with_context(|| format!("internal_power of {} lacks {}", group.pin, if rises { "rise_power" } else { "fall_power" }))
}

fn items(setup: &Setup, library: &Group) -> Result<Vec<Item>> {
    let header = crate::kits::kit::header_of(library)?;
    let context = Units { setup, time: header.time_seconds, capacitance: header.capacitance_farads, energy: header.energy_joules() };
    let cell = libread::cell(library, &setup.kit.cell_name(&setup.cell.name))?;
    let powers = libread::power_groups(cell)?;
    let timings = libread::timing_groups(cell)?;
    let mut items = Vec::new();

    // off-grid points of every power table
    for arc in &setup.arcs {
        let group = find_power(&powers, arc)?;
        let timing = if arc.is_hidden() { None } else { Some(find_timing(&timings, arc)?) };
        let sample = energy_table(group, true)?;
        let mut draw = Draw::new(SEED, &format!("{} {}", setup.job.cell, arc.name()));
        for index in 0..POINTS_PER_TABLE {
            let slew = draw.inside(sample.index_1[0], *sample.index_1.last().unwrap()) * context.time;
            let load = if arc.is_hidden() {
                FIRST_LOAD
            } else {
                draw.inside(sample.index_2[0], *sample.index_2.last().unwrap()) * context.capacitance
            };
            for rising in [true, false] {
                let rises = if arc.is_hidden() { rising } else { arc.output_after(rising) };
                let table = energy_table(group, rises)?.at(slew / context.time, load / context.capacitance)? * context.energy;
                let out_slew = context.out_slew(timing, arc, rising, slew, load)?;
                let name = format!("u{}_{}{}", items.len(), index, crate::simulation::cases::edge_name(rising));
                let what = format!("{} {} {}", setup.cell.name, arc.name(), if rises { "rise_power" } else { "fall_power" });
                items.push(Item {
                    point: context.point(arc, rising, slew, load, out_slew, name, what.clone()),
                    what,
                    slew,
                    load,
                    compare: Compare::Energy { table, grid: false },
                });
            }
        }
    }

    // a grid point of the first hidden table, each edge
    if let Some(arc) = setup.arcs.iter().find(|arc| arc.is_hidden()) {
        let group = find_power(&powers, arc)?;
        for rising in [true, false] {
            let table = energy_table(group, rising)?;
            let middle = table.index_1.len() / 2;
            let slew = table.index_1[middle] * context.time;
            let value = table.values[middle][0] * context.energy;
            let name = format!("g{}{}", items.len(), crate::simulation::cases::edge_name(rising));
            let what = format!("{} {} {} at a grid point", setup.cell.name, arc.name(), if rising { "rise_power" } else { "fall_power" });
            items.push(Item {
                point: context.point(arc, rising, slew, FIRST_LOAD, None, name, what.clone()),
                what,
                slew,
                load: FIRST_LOAD,
                compare: Compare::Energy { table: value, grid: true },
            });
        }
    }

    // Pin capacitance of each input: the written figure is a median over the side
    // states of the input's timed arcs, whose input charge differs (by about 10 % on
    // xor2_1), so the batch takes each side state at its arc's middle slew and lightest
    // load and compares the median of those.
    for input in &setup.cell.inputs {
        let capacitance = libread::pin_capacitance(cell, input)?;
        let arcs: Vec<&Arc> = setup.arcs.iter().filter(|arc| !arc.is_hidden() && arc.input == *input).collect();
        if arcs.is_empty() {
            bail!("{} input {input} has no timed arc", setup.cell.name);
        }
        for rising in [true, false] {
            let value = if rising { capacitance.rise } else { capacitance.fall };
            let value = value.with_context(|| format!("pin {input} has no {} capacitance", crate::simulation::cases::edge_name(rising)))? * context.capacitance;
            let what = format!("{} {input} {}_capacitance", setup.cell.name, crate::simulation::cases::edge_name(rising));
            for arc in &arcs {
                let timing = find_timing(&timings, arc)?;
                let table = timing.cell_rise.as_ref().context("a timing group without cell_rise")?;
                let slew = table.index_1[table.index_1.len() / 2] * context.time;
                let load = table.index_2[0] * context.capacitance;
                let name = format!("c{}{}", items.len(), crate::simulation::cases::edge_name(rising));
                let out_slew = context.out_slew(Some(timing), arc, rising, slew, load)?;
                items.push(Item {
                    point: context.point(arc, rising, slew, load, out_slew, name, what.clone()),
                    what: what.clone(),
                    slew,
                    load,
                    compare: Compare::Capacitance { table: value },
                });
            }
        }
    }
    Ok(items)
}

fn render(setup: &Setup, points: &[BatchPoint]) -> Result<String> {
    let models = setup.kit.models()?.canonicalize().context("the kit's model file")?;
    let subckt = setup.kit.cell_name(&setup.cell.name);
    let ports: Vec<String> = deck::subckt_ports(&setup.netlist, &subckt)?.iter().map(|port| deck::node(port)).collect();
    let mut supplies = Vec::new();
    for pin in &setup.kit.power {
        supplies.push(Supply { pin: pin.clone(), node: deck::node(pin), volts: setup.corner.vdd });
    }
    for pin in &setup.kit.ground {
        supplies.push(Supply { pin: pin.clone(), node: deck::node(pin), volts: 0.0 });
    }
    let inputs: Vec<InputPin> = setup.cell.inputs.iter().map(|pin| InputPin { name: pin.clone(), node: deck::node(pin) }).collect();
    let powered = setup.kit.power.iter().map(|pin| format!("i({})", deck::source(pin))).collect::<Vec<_>>().join(" + ");
    let fields = context! {
        kit => setup.job.kit, corner => setup.job.corner, cell => setup.cell.name,
        models => models.display().to_string(), section => setup.corner.section,
        netlist => setup.netlist.display().to_string(), subckt, ports, temp => setup.corner.temp,
        supplies, inputs, output => deck::node(&setup.cell.output), load => "1e-15",
        points, powered, vdd => setup.corner.vdd, load_source => deck::LOAD_SOURCE,
    };
    deck::render(Path::new("decks/batch.sp"), fields)
}

/// Figures printed by a batch run as `name = value`.
pub fn parse(output: &str) -> Result<BTreeMap<String, f64>> {
    let mut found = BTreeMap::new();
    for line in output.lines() {
        let Some((name, value)) = line.split_once(" = ") else { continue };
        let name = name.trim();
        if !(name.starts_with("energy_") || name.starts_with("charge_") || name.starts_with("state_")) {
            continue;
        }
        let value: f64 = value.trim().parse().with_context(|| format!("unparsed batch line: {line}"))?;
        if !value.is_finite() {
            bail!("batch figure {name} is not finite");
        }
        found.insert(name.to_string(), value);
    }
    Ok(found)
}

/// Runs a batch deck with `ngspice -b`, or takes its output from the store. The key holds
/// the deck, the .spiceinit lines, the simulator and every file that ngspice reads.
pub fn run_batch(store: &Store, deck_text: &str, init: &[String], folder: &Path) -> Result<(String, bool)> {
    let batch_key = batch_key(deck_text, init)?;
    if let Some(output) = store.batch(&batch_key)? {
        return Ok((output, false));
    }
    let output = simulate(deck_text, init, folder)?;
    store.save_batch(&batch_key, deck_text, &output)?;
    Ok((output, true))
}

/// The key of a batch: the deck, the .spiceinit lines, the ngspice executable and
/// every file that ngspice reads for the deck.
pub fn batch_key(deck_text: &str, init: &[String]) -> Result<String> {
    let reads = includes::files_read(deck_text, Path::new("."))?;
    Ok(key::sha256(
        format!(
            "{}\n--init\n{}\n--simulator\n{}\n--files\n{}",
            key::portable(deck_text)?,
            init.join("\n"),
            key::executable_identity("ngspice")?,
            key::files_digest(&reads)?
        )
        .as_bytes(),
    ))
}

/// The batch deck of a cell of a written library, with the library's figures the check
/// compares it with left out, so that a fault in them reuses the stored batch.
pub fn batch_deck(setup: &Setup, library_path: &Path) -> Result<String> {
    let library = crate::kits::kit::read_liberty(library_path)?;
    Ok(batch(setup, &library)?.deck)
}

/// Runs a batch deck with `ngspice -b` in its folder and returns what it printed.
pub fn simulate(deck_text: &str, init: &[String], folder: &Path) -> Result<String> {
    std::fs::create_dir_all(folder)?;
    std::fs::write(folder.join(".spiceinit"), init.join("\n") + "\n")?;
    std::fs::write(folder.join("batch.sp"), deck_text)?;
    let result = Command::new("ngspice").arg("-b").arg("batch.sp").current_dir(folder).output().context("cannot run ngspice -b")?;
    let output = format!("{}{}", String::from_utf8_lossy(&result.stdout), String::from_utf8_lossy(&result.stderr));
    std::fs::write(folder.join("batch.log"), &output)?;
    if !result.status.success() {
        bail!("ngspice -b exited with {} in {}", result.status, folder.display());
    }
    let errors = crate::simulation::ngspice::error_lines(&output.lines().map(str::to_string).collect::<Vec<_>>());
    if !errors.is_empty() {
        bail!("the batch run in {} failed: {}", folder.display(), errors.join(" | "));
    }
    Ok(output)
}

pub fn check(setup: &Setup, library_path: &Path, store: &Store, folder: &Path) -> Result<Report> {
    let library = crate::kits::kit::read_liberty(library_path)?;
    let batch = batch(setup, &library)?;
    let (output, simulated) = run_batch(store, &batch.deck, &setup.options.init, folder)?;
    let key = batch_key(&batch.deck, &setup.options.init)?;
    let figures = parse(&output)?;
    clocked::check_states(&figures, &batch.states, setup.corner.vdd)?;

    let mut lines = Vec::new();
    let mut worst: Option<(f64, String)> = None;
    let mut charges: BTreeMap<String, (f64, f64, f64, Vec<f64>)> = BTreeMap::new();
    for item in &batch.figures {
        let energy = figures.get(&format!("energy_{}", item.name));
        let charge = figures.get(&format!("charge_{}", item.name));
        let (table, batch, passed, unit) = match item.compare {
            Compare::Energy { table, grid } => {
                let batch = *energy.with_context(|| format!("the batch printed no energy for {}", item.what))?;
                let passed = if grid { within_grid(table, batch, GRID_ENERGY_FLOOR) } else { within(table, batch) };
                if !grid {
                    let share = (table - batch).abs() / (SHARE * batch.abs()).max(FLOOR);
                    keep_worst(&mut worst, share, || {
                        format!("{} at slew {:.4e} load {:.4e}: {:.4} fJ table, {:.4} fJ batch", item.what, item.slew, item.load, table * 1e15, batch * 1e15)
                    });
                }
                (table, batch, passed, "fJ")
            }
            Compare::Capacitance { table } => {
                let batch = charge.with_context(|| format!("the batch printed no input charge for {}", item.what))?.abs() / setup.corner.vdd;
                charges.entry(item.what.clone()).or_insert((table, item.slew, item.load, Vec::new())).3.push(batch);
                continue;
            }
        };
        lines.push(Line { what: item.what.clone(), slew: item.slew, load: item.load, table, batch, passed, unit });
    }
    for (what, (table, slew, load, states)) in charges {
        lines.push(capacitance_line(what, table, slew, load, states)?);
    }
    Ok(Report { key, lines, worst_unseen: worst, simulated })
}

/// The written pin capacitance against the median of the side states' batch figures.
pub fn capacitance_line(what: String, table: f64, slew: f64, load: f64, mut states: Vec<f64>) -> Result<Line> {
    let batch = crate::tables::table::median(&mut states).with_context(|| format!("the batch has no input charge for {what}"))?;
    Ok(Line { what, slew, load, table, batch, passed: within_grid(table, batch, 0.0), unit: "fF" })
}

pub fn print(report: &Report) -> String {
    let mut text = String::new();
    let _ = writeln!(text, "{:<44} {:>10} {:>10} {:>12} {:>12} {:>8}", "table", "slew ps", "load fF", "table", "batch", "");
    for line in &report.lines {
        let scale = 1e15;
        let _ = writeln!(
            text,
            "{:<44} {:>10.2} {:>10.3} {:>9.4} {} {:>9.4} {} {:>8}",
            line.what,
            line.slew * 1e12,
            line.load * 1e15,
            line.table * scale,
            line.unit,
            line.batch * scale,
            line.unit,
            if line.passed { "ok" } else { "MISS" }
        );
    }
    text
}

pub fn folder(batches: &Path, kit: &str, tag: &str, cell: &str) -> PathBuf {
    batches.join(format!("{kit}-{tag}-{cell}"))
}

/// The worst unseen point of one cell, as a share of its bound.
#[derive(Clone, Debug, PartialEq)]
pub struct CellWorst {
    pub cell: String,
    pub share: f64,
    pub point: String,
}

/// The file of one library's worst shares, which `pirb report` reads.
pub fn worst_path(reports: &Path, kit: &str, tag: &str) -> PathBuf {
    reports.join(format!("unseen_{kit}_{tag}.csv"))
}

pub const WORST_HEADER: &str = "cell,worst_share,library,library_sha256,point";

/// Writes one row per cell with the SHA-256 of the library judged, so that a reader can
/// tell the file from one left by an earlier library.
pub fn write_worst(path: &Path, library: &Path, cells: &[CellWorst]) -> Result<()> {
    let digest = crate::checks::figures::file_digest(library)?;
    let mut text = format!("{WORST_HEADER}\n");
    for cell in cells {
        let _ = writeln!(
            text,
            "{},{:.6},{},{digest},{}",
            crate::checks::figures::csv_field(&cell.cell),
            cell.share,
            crate::checks::figures::csv_field(&library.display().to_string()),
            crate::checks::figures::csv_field(&cell.point)
        );
    }
    if let Some(folder) = path.parent() {
        std::fs::create_dir_all(folder).with_context(|| format!("cannot create {}", folder.display()))?;
    }
    std::fs::write(path, text).with_context(|| format!("cannot write {}", path.display()))
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn bound_at_19_and_21_fj() {
        // below 20 fJ the 1 fJ floor governs, above it 5% does
        assert!(within(19.99e-15, 19e-15));
        assert!(!within(20.01e-15, 19e-15));
        assert!(within(18.01e-15, 19e-15));
        assert!(!within(17.99e-15, 19e-15));
        assert!(within(22.04e-15, 21e-15));
        assert!(!within(22.06e-15, 21e-15));
        assert!(within(19.96e-15, 21e-15));
        assert!(!within(19.94e-15, 21e-15));
    }

    #[test]
    fn the_worst_point_wins_in_either_order() {
        let mut worst = None;
        keep_worst(&mut worst, 0.3, || "first".into());
        keep_worst(&mut worst, 0.5, || "second".into());
        assert_eq!(worst, Some((0.5, "second".to_string())));
        let mut worst = None;
        keep_worst(&mut worst, 0.5, || "first".into());
        keep_worst(&mut worst, 0.3, || "second".into());
        assert_eq!(worst, Some((0.5, "first".to_string())));
    }

    #[test]
    fn negative_references_use_their_magnitude() {
        assert!(within(-21.04e-15, -20.04e-15));
        assert!(!within(-43.0e-15, -40.9e-15));
        assert!(within(-42.9e-15, -40.9e-15));
    }

    #[test]
    fn pin_capacitance_against_the_median_of_its_states() {
        // two side states at 4.0 and 4.4 fF: the median is 4.2 fF, whose 3 % is 0.126 fF
        for states in [vec![4.0e-15, 4.4e-15], vec![4.4e-15, 4.0e-15]] {
            let line = capacitance_line("xor2_1 B rise_capacitance".into(), 4.3e-15, 1e-10, 5e-16, states.clone()).unwrap();
            assert!(line.passed && (line.batch - 4.2e-15).abs() < 1e-24, "{}", line.batch);
            assert!(!capacitance_line("c".into(), 4.33e-15, 1e-10, 5e-16, states.clone()).unwrap().passed);
            assert!(capacitance_line("c".into(), 4.32e-15, 1e-10, 5e-16, states.clone()).unwrap().passed);
            // the first state alone, as the check once took it, would miss the written figure
            assert!(!within_grid(4.2e-15, 4.4e-15, 0.0));
        }
        assert!(capacitance_line("c".into(), 4.3e-15, 1e-10, 5e-16, Vec::new()).is_err());
    }

    #[test]
    fn grid_bound_is_tighter() {
        assert!(within_grid(10.25e-15, 10e-15, GRID_ENERGY_FLOOR));
        assert!(!within_grid(10.35e-15, 10e-15, GRID_ENERGY_FLOOR));
        assert!(within_grid(20.6e-15, 20e-15, 0.0));
        assert!(!within_grid(20.7e-15, 20e-15, 0.0));
        // a factor of two or a swapped edge is far outside
        assert!(!within_grid(2.0 * 5e-15, 5e-15, GRID_ENERGY_FLOOR));
        assert!(!within_grid(-3e-15, 5e-15, GRID_ENERGY_FLOOR));
    }

    #[test]
    fn draws_repeat_and_stay_inside() {
        let first: Vec<f64> = (0..5).map({
            let mut draw = Draw::new(SEED, "inv_8 A:Y:-");
            move |_| draw.inside(0.01, 1.5)
        }).collect();
        let again: Vec<f64> = (0..5).map({
            let mut draw = Draw::new(SEED, "inv_8 A:Y:-");
            move |_| draw.inside(0.01, 1.5)
        }).collect();
        assert_eq!(first, again);
        assert!(first.iter().all(|value| *value > 0.01 && *value < 1.5));
        let other = Draw::new(SEED, "a21oi_2 A1:Y:A2.1-B1.0").next();
        assert_ne!(other, Draw::new(SEED, "inv_8 A:Y:-").next());
    }

    #[test]
    fn batch_results_are_kept_under_their_key() {
        let folder = std::env::temp_dir().join(format!("pirb-batch-{}", std::process::id()));
        let _ = std::fs::remove_dir_all(&folder);
        std::fs::create_dir_all(&folder).unwrap();
        let part = folder.join("part.spice");
        std::fs::copy("tests/cases/batch_rc_part.spice", &part).unwrap();
        let deck = format!(
            "* batch cache case\n.include {}\nV1 in 0 pwl(0 0 1n 1)\nC1 out 0 1p\n.control\ntran 10p 5n\nmeas tran q integ i(V1) from=0 to=5n\nlet energy_x = -q\nprint energy_x\nquit\n.endc\n.end\n",
            part.display()
        );
        let store = Store::open(&folder.join("pirb.sqlite")).unwrap();
        let init = vec!["set num_threads=1".to_string()];
        let (first, simulated) = run_batch(&store, &deck, &init, &folder.join("run")).unwrap();
        assert!(simulated);
        assert!(parse(&first).unwrap()["energy_x"] > 0.0);
        let (again, simulated) = run_batch(&store, &deck, &init, &folder.join("run")).unwrap();
        assert!(!simulated);
        assert_eq!(first, again);

        // an included file that changes, or another init line, is a new batch
        std::fs::write(&part, "* a resistor for the batch cache test\nR1 in out 2k\n").unwrap();
        assert!(run_batch(&store, &deck, &init, &folder.join("run")).unwrap().1);
        assert!(run_batch(&store, &deck, &["set num_threads=2".to_string()], &folder.join("run")).unwrap().1);

        // an ngspice error fails the batch
        let broken = deck.replace("C1 out 0 1p", "C1 out 0 nokit");
        assert!(run_batch(&store, &broken, &init, &folder.join("run")).is_err());
        std::fs::remove_dir_all(&folder).unwrap();
    }

    #[test]
    fn batch_sequences_by_hand() {
        let mut header = crate::kits::kit::read_header(Path::new("tests/cases/header_hd.lib")).unwrap();

        // hd: 20% to 80% with no derate, so a 12 ps slew is a 20 ps ramp, and a rise follows a fall
        let (corners, start, end) = sequence(&header, 1.8, true, 12e-12);
        let expected = [(0.0, 1.8), (20e-12, 1.8), (40e-12, 0.0), (60.04e-9, 0.0), (60.06e-9, 1.8)];
        assert_eq!(corners.len(), expected.len());
        for ((time, volts), (want_time, want_volts)) in corners.iter().zip(expected) {
            assert!((time - want_time).abs() < 1e-18 && *volts == want_volts, "{corners:?}");
        }
        assert!((start - 60.04e-9).abs() < 1e-18 && (end - 60.06e-9).abs() < 1e-18);

        // a derate of 0.75 makes both ramps 15 ps, and a fall follows a rise
        header.slew_derate = 0.75;
        let (corners, start, end) = sequence(&header, 1.8, false, 12e-12);
        let expected = [(0.0, 0.0), (20e-12, 0.0), (35e-12, 1.8), (60.035e-9, 1.8), (60.05e-9, 0.0)];
        assert_eq!(corners.len(), expected.len());
        for ((time, volts), (want_time, want_volts)) in corners.iter().zip(expected) {
            assert!((time - want_time).abs() < 1e-18 && *volts == want_volts, "{corners:?}");
        }
        assert!((start - 60.035e-9).abs() < 1e-18 && (end - 60.05e-9).abs() < 1e-18);
    }

    #[test]
    fn hdll_batch_sequence_takes_the_kit_derate() {
        // a 12 ps slew derated by 0.75 ramps over 15 ps, and a rise follows a fall
        let header = crate::kits::kit::Kit::load(Path::new("kits/sky130hdll.toml")).unwrap().header("tt").unwrap();
        let (corners, start, end) = sequence(&header, 1.8, true, 12e-12);
        let expected = [(0.0, 1.8), (20e-12, 1.8), (35e-12, 0.0), (60.035e-9, 0.0), (60.05e-9, 1.8)];
        assert_eq!(corners.len(), expected.len());
        for ((time, volts), (want_time, want_volts)) in corners.iter().zip(expected) {
            assert!((time - want_time).abs() < 1e-18 && *volts == want_volts, "{corners:?}");
        }
        assert!((start - 60.035e-9).abs() < 1e-18 && (end - 60.05e-9).abs() < 1e-18);
    }

    #[test]
    fn worst_shares_are_read_back_with_the_library_digest() {
        let folder = std::env::temp_dir().join(format!("pirb-unseen-worst-{}", std::process::id()));
        let _ = std::fs::remove_dir_all(&folder);
        let library = Path::new("tests/cases/report/lib/sky130hd/tt.lib");
        let path = worst_path(&folder.join("reports"), "sky130hd", "tt");
        let cells = [
            CellWorst { cell: "sky130_fd_sc_hd__inv_8".into(), share: 0.25, point: "inv_8 A:Y:- fall_power at slew 1e-10 load 1e-15: 1, 2".into() },
            CellWorst { cell: "sky130_fd_sc_hd__nand2_1".into(), share: 1.5, point: "nand2_1 \"quoted\"".into() },
        ];
        write_worst(&path, library, &cells).unwrap();
        assert_eq!(path, folder.join("reports/unseen_sky130hd_tt.csv"));
        let read = crate::checks::figures::read_cell_figures(&path, "worst_share").unwrap();
        let digest = crate::checks::figures::file_digest(library).unwrap();
        assert_eq!(read.len(), 2);
        assert_eq!(read["sky130_fd_sc_hd__inv_8"], crate::checks::figures::CellFigure { value: 0.25, library_sha256: digest.clone() });
        assert_eq!(read["sky130_fd_sc_hd__nand2_1"], crate::checks::figures::CellFigure { value: 1.5, library_sha256: digest });

        // a library that is not there can't be named
        assert!(write_worst(&path, &folder.join("none.lib"), &cells).is_err());
        std::fs::remove_dir_all(&folder).unwrap();
    }

    #[test]
    fn hidden_grid_points_are_labelled_by_their_own_edge() {
        use crate::kits::sweep::Plan;

        let plan = Plan::load(Path::new("plans/ci.toml")).unwrap();
        let job = plan.jobs.iter().find(|job| job.kit == "sky130hdll" && job.cell == "nand2_1").unwrap();
        let cells = crate::kits::cells::CellsFile::load(Path::new(&plan.file.cells)).unwrap();
        let setup = Setup::new(&plan, job, &cells, "simulator").unwrap();
        let library = crate::kits::kit::read_liberty(Path::new("lib/sky130hdll/tt.lib")).unwrap();
        let arc = setup.arcs.iter().find(|arc| arc.is_hidden()).unwrap();
        let cell = libread::cell(&library, "sky130_fd_sc_hdll__nand2_1").unwrap();
        let powers = libread::power_groups(cell).unwrap();
        let group = find_power(&powers, arc).unwrap();
        let energy = crate::kits::kit::header_of(&library).unwrap().energy_joules();

        // the hidden rise and fall energies of nand2_1 differ in sign, so a label and
        // its figure can be told apart
        let mut signs = Vec::new();
        for item in items(&setup, &library).unwrap() {
            let Compare::Energy { table, grid: true } = item.compare else { continue };
            let rising = item.point.name.ends_with("rise");
            let edge = crate::simulation::cases::edge_name(rising);
            let label = format!("nand2_1 {} {edge}_power at a grid point", arc.name());
            assert_eq!((item.what.as_str(), item.point.label.as_str()), (label.as_str(), label.as_str()));
            let written = energy_table(group, rising).unwrap();
            let middle = written.index_1.len() / 2;
            assert_eq!(table, written.values[middle][0] * energy, "{label}");
            signs.push((edge, table > 0.0));
        }
        assert_eq!(signs, [("rise", false), ("fall", true)]);
    }

    #[test]
    fn garbled_batch_output_fails() {
        assert_eq!(parse("energy_u0_0rise = 1.5e-14\ncharge_u0_0rise = 2e-14\nstate_f0_0_q = 1.8\n").unwrap().len(), 3);
        assert!(parse("energy_u0_0rise = nan\n").is_err());
        assert!(parse("energy_u0_0rise = 1.5e-1x\n").is_err());
        assert!(parse("state_f0_0_q = high\n").is_err());
        assert!(parse("nothing here\n").unwrap().is_empty());
    }
}
