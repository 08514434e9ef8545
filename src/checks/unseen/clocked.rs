use std::collections::BTreeMap;
use std::path::Path;

use anyhow::{bail, Context, Result};
use liberty_io::Group;
use minijinja::context;
use serde::Serialize;

use super::{find_power, seconds, Batch, Compare, Draw, Figure, LEAD, QUIET, SEED};
use crate::kits::cells::{Arc, Cell, ClockedEdge};
use crate::kits::kit::Header;
use crate::simulation::cases::{edge_name, Setup};
use crate::simulation::deck::{self, InputPin, Supply};
use crate::tables::grid::FIRST_LOAD;
use crate::tables::interp::Table;
use crate::tables::libread::{self, PowerGroup};

/// Off-grid points drawn per table of a flip-flop. dfrtp_1 has 32 table edges in 20
/// transients per draw, and 20 more at the tables' middle slews. With two draws the hd
/// batch of 60 transients took 173 s on this shared machine under load, and each further
/// draw adds about 60 s, so a third would leave too little of the 5-minute budget.
pub const POINTS_PER_TABLE: usize = 2;
/// Every point runs at this fixed step, both the step and the maximum step. At a 10 ps
/// slew it moves the energy by at most 0.2% from a 1 ps step, where 20 ps moves it by up
/// to 6%.
pub const STEP: f64 = 10e-12;
/// Slew of the edges that set the state, other than the measured pin's opposite edge.
pub const PRESET_SLEW: f64 = 50e-12;
pub const PRESET_START: f64 = 1e-9;
pub const PRESET_GAP: f64 = 2e-9;
/// Time from the last edge that sets the state to the measured edge, and the window after
/// each measured edge. The longest supply tail follows a clock edge that raises Q, still
/// 1.5 nA at 30 ns, yet its energy over a 30 ns window is within 0.16 fJ of that over
/// 300 ns in both kits, at 10 ps and 1.5 ns slews and loads up to 250 fF. A settle time of
/// 100 ns instead of 30 ns moves no figure of the batch by more than 0.04 fJ.
pub const SETTLE: f64 = 30e-9;
pub const WINDOW: f64 = 30e-9;
/// Share of the supply within which a level read before the measured edge is at its rail.
pub const STATE_SHARE: f64 = 0.1;

/// The pins of a flip-flop's sequence, as its ff group names them.
#[derive(Clone, Debug, PartialEq)]
pub struct Pins {
    pub clock: String,
    pub data: String,
    pub clear: String,
    pub output: String,
}

impl Pins {
    /// The batch's sequence is written for one clock input, one data input and a clear
    /// asserted low.
    pub fn of(cell: &Cell) -> Result<Pins> {
        let ff = cell.ff.as_ref().with_context(|| format!("{} has no ff group", cell.name))?;
        let input = |what: &str, text: &str, inverted: bool| -> Result<String> {
            let name = if inverted { text.trim().strip_prefix('!') } else { Some(text.trim()) };
            match name {
                Some(name) if cell.inputs.iter().any(|pin| pin == name) => Ok(name.to_string()),
                _ => bail!("{}: the batch needs the ff group's {what} to be {}, not {text}", cell.name, if inverted { "an inverted input" } else { "an input" }),
            }
        };
        Ok(Pins {
            clock: input("clocked_on", &ff.clocked_on, false)?,
            data: input("next_state", &ff.next_state, false)?,
            clear: input("clear", &ff.clear, true)?,
            output: cell.output.clone(),
        })
    }
}

/// One input edge of a batch point's stimulus.
#[derive(Clone, Debug, PartialEq)]
pub struct Ramp {
    pub pin: String,
    pub high: bool,
    pub measured: bool,
}

/// The input edges that lead from the clear to the state `before` and through the measured
/// edges of `input`. The clear is asserted and the clock low at the start, with D at Q's
/// wanted level. The clear is released and a clock rise sets Q from D. D, the clear and
/// then the clock move to their levels, so that D moves while the clock is high. The
/// measured pin's opposite edge comes last, except where its level has to be set before
/// the clock rise (the clear's release) or is set by it, and a measured pin that has not
/// moved by then pulses.
///
/// The opposite edge is kept last because a floating stack node of dfrtp_1 keeps the level
/// that the last edge left it at. Released after the clock has fallen with the clear
/// asserted, instead of after its own fall, RESET_B takes 0.9 fJ more in !CLK&D&!Q.
pub fn sequence(pins: &Pins, input: &str, before: &BTreeMap<String, bool>, measured: &[bool]) -> Result<Vec<Ramp>> {
    let level = |pin: &str| before.get(pin).copied().with_context(|| format!("the state gives no level of {pin}"));
    let first = *measured.first().context("a batch point measures at least one edge")?;
    if measured.windows(2).any(|pair| pair[0] == pair[1]) {
        bail!("the measured edges of {input} must alternate");
    }
    if level(input)? == first {
        bail!("the state holds {input} at {} already, where its measured edge goes", u8::from(first));
    }
    let mut now: BTreeMap<String, bool> =
        [(pins.clock.clone(), false), (pins.clear.clone(), false), (pins.data.clone(), level(&pins.output)?)].into_iter().collect();
    if !now.contains_key(input) {
        bail!("{input} is not an input of the flip-flop's sequence");
    }
    let mut ramps = Vec::new();
    let go = |now: &mut BTreeMap<String, bool>, ramps: &mut Vec<Ramp>, pin: &str, high: bool| {
        now.insert(pin.to_string(), high);
        ramps.push(Ramp { pin: pin.to_string(), high, measured: false });
    };

    // release and capture
    if level(&pins.clear)? || input == pins.clear {
        go(&mut now, &mut ramps, &pins.clear, true);
    }
    go(&mut now, &mut ramps, &pins.clock, true);

    // D, the clear, then the clock, other than the measured pin
    for pin in [&pins.data, &pins.clear, &pins.clock] {
        let wanted = level(pin)?;
        if pin != input && now[pin] != wanted {
            go(&mut now, &mut ramps, pin, wanted);
        }
    }

    // the measured pin's opposite edge, last where it can be
    if now[input] == first {
        go(&mut now, &mut ramps, input, !first);
    } else if !ramps.iter().any(|ramp| ramp.pin == input) {
        go(&mut now, &mut ramps, input, first);
        go(&mut now, &mut ramps, input, !first);
    }
    ramps.extend(measured.iter().map(|high| Ramp { pin: input.to_string(), high: *high, measured: true }));
    Ok(ramps)
}

/// A ramp with its start and end.
#[derive(Clone, Debug, PartialEq)]
pub struct Timed {
    pub ramp: Ramp,
    pub start: f64,
    pub end: f64,
}

/// Rail-to-rail time of a ramp of table slew `slew`.
fn span(header: &Header, slew: f64, rising: bool) -> f64 {
    let (lower, upper) = if rising { (header.slew_lower_rise, header.slew_upper_rise) } else { (header.slew_lower_fall, header.slew_upper_fall) };
    slew * header.slew_derate * 100.0 / (upper - lower)
}

/// Times of a sequence. The measured edges and the measured pin's opposite edge ramp at the
/// point's slew, the others at the preset slew. The measured edge follows the last preset
/// edge after the settle time, and each further measured edge follows the window of the
/// one before.
pub fn schedule(ramps: &[Ramp], header: &Header, slew: f64) -> Vec<Timed> {
    let measured_pin = ramps.iter().find(|ramp| ramp.measured).map(|ramp| ramp.pin.as_str());
    let opposite = ramps.iter().rposition(|ramp| !ramp.measured && Some(ramp.pin.as_str()) == measured_pin);
    let mut time = PRESET_START;
    let mut timed = Vec::new();
    for (index, ramp) in ramps.iter().enumerate() {
        let own = ramp.measured || Some(index) == opposite;
        let duration = span(header, if own { slew } else { PRESET_SLEW }, ramp.high);
        timed.push(Timed { ramp: ramp.clone(), start: time, end: time + duration });
        let next_measured = ramps.get(index + 1).is_some_and(|next| next.measured);
        time += duration
            + if ramp.measured {
                WINDOW + LEAD
            } else if next_measured {
                SETTLE
            } else {
                PRESET_GAP
            };
    }
    timed
}

/// One measured edge of a point: its printed names end in `name`, and `built` is the
/// state that the point was built for.
#[derive(Clone, Debug, Serialize)]
pub struct Window {
    pub name: String,
    pub label: String,
    pub from: String,
    pub window: String,
    pub length: String,
    pub quiet: String,
    pub before: String,
    pub after: String,
    pub read: String,
    #[serde(skip)]
    pub built: Vec<(String, bool)>,
}

/// One transient of the batch, with one or two measured edges.
#[derive(Clone, Debug, Serialize)]
pub struct Point {
    pub name: String,
    pub label: String,
    pub alter: Vec<String>,
    pub tran: String,
    pub input_source: String,
    pub edges: Vec<Window>,
}

/// Whether both table edges of a hidden arc are measured in one transient: the input
/// rises, then falls, with the state after the rise the one the fall was built for.
pub fn paired(arc: &Arc) -> bool {
    let (Some(rise), Some(fall)) = (arc.clocked_edge(true), arc.clocked_edge(false)) else { return false };
    let mut after = rise.before.clone();
    after.insert(arc.input.clone(), true);
    after.insert(arc.output.clone(), rise.output_after);
    arc.is_hidden() && rise.input_rising && !fall.input_rising && after == fall.before
}

/// The table edges of an arc, grouped by the transients that measure them.
pub fn transients(arc: &Arc) -> Vec<Vec<bool>> {
    if paired(arc) {
        vec![vec![true, false]]
    } else {
        arc.edges().into_iter().map(|rising| vec![rising]).collect()
    }
}

/// A batch point that measures the table edges `edges` of an arc at one slew and load.
pub fn point(setup: &Setup, pins: &Pins, arc: &Arc, edges: &[bool], slew: f64, load: f64, name: &str) -> Result<Point> {
    let vdd = setup.corner.vdd;
    let clocked: Vec<&ClockedEdge> = edges
        .iter()
        .map(|rising| arc.clocked_edge(*rising).with_context(|| format!("{} has no {} table", arc.name(), edge_name(*rising))))
        .collect::<Result<_>>()?;
    for pair in clocked.windows(2) {
        let mut after = pair[0].before.clone();
        after.insert(arc.input.clone(), pair[0].input_rising);
        after.insert(arc.output.clone(), pair[0].output_after);
        if after != pair[1].before {
            bail!("{}: the state after one measured edge is not the one the next was built for", arc.name());
        }
    }
    let measured: Vec<bool> = clocked.iter().map(|edge| edge.input_rising).collect();
    let ramps = sequence(pins, &arc.input, &clocked[0].before, &measured).with_context(|| format!("{} {}", setup.cell.name, arc.name()))?;
    let timed = schedule(&ramps, &setup.header, slew);
    let stop = timed.last().context("an empty sequence")?.end + WINDOW;

    // waveforms
    let start_levels: BTreeMap<&str, bool> =
        [(pins.clock.as_str(), false), (pins.clear.as_str(), false), (pins.data.as_str(), clocked[0].before[&pins.output])].into_iter().collect();
    let volts = |high: bool| if high { vdd } else { 0.0 };
    let mut alter = Vec::new();
    for input in &setup.cell.inputs {
        let mut level = *start_levels.get(input.as_str()).with_context(|| format!("the batch sequence does not drive {input}"))?;
        let mut corners = vec![(0.0, volts(level))];
        for item in timed.iter().filter(|item| item.ramp.pin == *input) {
            corners.push((item.start, volts(level)));
            corners.push((item.end, volts(item.ramp.high)));
            level = item.ramp.high;
        }
        corners.push((stop, volts(level)));
        let wave = corners.iter().map(|(time, volts)| format!("{time:e} {volts:e}")).collect::<Vec<_>>().join(" ");
        alter.push(format!("alter @{}[pwl] = [ {wave} ]", deck::source(input)));
    }
    alter.push(format!("alter {} = {load:e}", deck::LOAD_CAPACITOR));

    // windows
    let mut windows = Vec::new();
    for (index, (item, edge)) in timed.iter().filter(|item| item.ramp.measured).zip(&clocked).enumerate() {
        let from = item.start - LEAD;
        let window = item.end + WINDOW;
        windows.push(Window {
            name: format!("{name}_{index}"),
            label: format!("{} edge of {} {} at slew {slew:.4e} load {load:.4e}", edge_name(edge.input_rising), setup.cell.name, arc.name()),
            from: seconds(from),
            window: seconds(window),
            length: seconds(window - from),
            quiet: seconds(from - QUIET),
            before: seconds(item.start - 0.1 * LEAD),
            after: seconds(window - 2e-9),
            read: seconds(from),
            built: edge.before.iter().map(|(pin, high)| (pin.clone(), *high)).collect(),
        });
    }
    let tables: Vec<&str> = edges.iter().map(|rising| edge_name(*rising)).collect();
    Ok(Point {
        name: name.to_string(),
        label: format!("{} {} {} at slew {slew:.4e} load {load:.4e}", setup.cell.name, arc.name(), tables.join(" and ")),
        alter,
        tran: format!("tran {} {} 0 {}", seconds(STEP), seconds(stop + 2.0 * STEP), seconds(STEP)),
        input_source: deck::source(&arc.input),
        edges: windows,
    })
}

/// A level as the state's text gives it: 1, 0, or the volts where it is at neither rail.
fn level_text(volts: f64, vdd: f64) -> String {
    if (volts - vdd).abs() <= STATE_SHARE * vdd {
        "1".to_string()
    } else if volts.abs() <= STATE_SHARE * vdd {
        "0".to_string()
    } else {
        format!("{volts:.3} V")
    }
}

/// Fails, naming the state found, where a level printed before a measured edge is not at
/// the rail that its point was built for.
pub fn check_states(figures: &BTreeMap<String, f64>, windows: &[Window], vdd: f64) -> Result<()> {
    let mut wrong = Vec::new();
    for window in windows {
        let mut off = false;
        let mut found = Vec::new();
        let mut built = Vec::new();
        for (pin, high) in &window.built {
            let name = format!("state_{}_{}", window.name, deck::node(pin));
            let volts = *figures.get(&name).with_context(|| format!("the batch printed no level of {pin} before the {}", window.label))?;
            off |= (volts - if *high { vdd } else { 0.0 }).abs() > STATE_SHARE * vdd;
            found.push(format!("{pin}={}", level_text(volts, vdd)));
            built.push(format!("{pin}={}", u8::from(*high)));
        }
        if off {
            wrong.push(format!("the state before the {} was {} where the point was built for {}", window.label, found.join(" "), built.join(" ")));
        }
    }
    if !wrong.is_empty() {
        bail!("{}", wrong.join("\n"));
    }
    Ok(())
}

/// Where an arc's internal_power group is written, for messages.
fn place(arc: &Arc) -> String {
    let when = arc.side.when();
    let when = if when.is_empty() { String::new() } else { format!(" when \"{when}\"") };
    if arc.is_hidden() {
        format!("pin {}{when}", arc.input)
    } else {
        format!("pin {} related to {}{when}", arc.output, arc.input)
    }
}

/// The energy tables of an arc by table edge. The group must hold exactly the table edges
/// that the arc has, since a table for another edge would count an edge that moves Q.
pub fn tables<'a>(powers: &'a [PowerGroup], arc: &Arc) -> Result<Vec<(bool, &'a Table)>> {
    let group = find_power(powers, arc).with_context(|| format!("internal_power of {}", place(arc)))?;
    let edges = arc.edges();
    let mut found = Vec::new();
    for rising in [true, false] {
        let table = if rising { group.rise.as_ref() } else { group.fall.as_ref() };
        let power = format!("{}_power", edge_name(rising));
        match (edges.contains(&rising), table) {
            (true, Some(table)) => found.push((rising, table)),
            (true, None) => bail!("the internal_power group of {} ({}) has no {power}", place(arc), arc.name()),
            (false, Some(_)) => bail!("the internal_power group of {} ({}) holds {power}, an edge that the arc does not have", place(arc), arc.name()),
            (false, None) => {}
        }
    }
    Ok(found)
}

fn table_of<'a>(tables: &[(bool, &'a Table)], rising: bool) -> Result<&'a Table> {
    tables.iter().find(|(edge, _)| *edge == rising).map(|(_, table)| *table).context("a table edge without its table")
}

/// The batch of a flip-flop. Every table is drawn at off-grid points, and every table is
/// simulated again at its middle slew and lightest load, where its energy is compared with
/// the written grid value and its input charge joins the pin capacitance of the input's
/// own direction. The written pin capacitance is the median over all the pin's groups, so
/// the batch takes the median over the same groups.
pub(super) fn batch(setup: &Setup, library: &Group) -> Result<Batch> {
    let header = crate::kits::kit::header_of(library)?;
    let (time, capacitance, energy) = (header.time_seconds, header.capacitance_farads, header.energy_joules());
    let cell = libread::cell(library, &setup.kit.cell_name(&setup.cell.name))?;
    let powers = libread::power_groups(cell)?;
    let pins = Pins::of(&setup.cell)?;
    let all: Vec<Vec<(bool, &Table)>> = setup.arcs.iter().map(|arc| tables(&powers, arc)).collect::<Result<_>>()?;
    let mut points: Vec<Point> = Vec::new();
    let mut figures = Vec::new();

    // off-grid points of every table
    for (arc, tables) in setup.arcs.iter().zip(&all) {
        let sample = tables.first().with_context(|| format!("{} has no table edge", arc.name()))?.1;
        let mut draw = Draw::new(SEED, &format!("{} {}", setup.job.cell, arc.name()));
        for _ in 0..POINTS_PER_TABLE {
            let slew = draw.inside(sample.index_1[0], *sample.index_1.last().unwrap()) * time;
            let load = if arc.is_hidden() {
                FIRST_LOAD
            } else {
                let loads = &sample.index_2;
                draw.inside(*loads.first().context("a timed power table without loads")?, *loads.last().unwrap()) * capacitance
            };
            for edges in transients(arc) {
                let point = point(setup, &pins, arc, &edges, slew, load, &format!("f{}", points.len()))?;
                for (window, rising) in point.edges.iter().zip(&edges) {
                    let table = table_of(tables, *rising)?.at(slew / time, load / capacitance)? * energy;
                    let what = format!("{} {} {}_power", setup.cell.name, arc.name(), edge_name(*rising));
                    figures.push(Figure { name: window.name.clone(), what, slew, load, compare: Compare::Energy { table, grid: false } });
                }
                points.push(point);
            }
        }
    }

    // every table at its middle slew and lightest load
    for (arc, tables) in setup.arcs.iter().zip(&all) {
        for edges in transients(arc) {
            let first = table_of(tables, edges[0])?;
            let middle = first.index_1.len() / 2;
            for rising in &edges {
                if table_of(tables, *rising)?.index_1 != first.index_1 {
                    bail!("the rise_power and fall_power of {} ({}) have different slews", place(arc), arc.name());
                }
            }
            let slew = first.index_1[middle] * time;
            let load = if arc.is_hidden() { FIRST_LOAD } else { *first.index_2.first().context("a timed power table without loads")? * capacitance };
            let point = point(setup, &pins, arc, &edges, slew, load, &format!("f{}", points.len()))?;
            for (window, rising) in point.edges.iter().zip(&edges) {
                let table = table_of(tables, *rising)?.values[middle][0] * energy;
                let what = format!("{} {} {}_power at a grid point", setup.cell.name, arc.name(), edge_name(*rising));
                figures.push(Figure { name: window.name.clone(), what, slew, load, compare: Compare::Energy { table, grid: true } });

                let input_rises = arc.input_rises(*rising);
                let written = libread::pin_capacitance(cell, &arc.input)?;
                let value = if input_rises { written.rise } else { written.fall };
                let direction = edge_name(input_rises);
                let value = value.with_context(|| format!("pin {} has no {direction}_capacitance", arc.input))? * capacitance;
                let what = format!("{} {} {direction}_capacitance", setup.cell.name, arc.input);
                figures.push(Figure { name: window.name.clone(), what, slew, load, compare: Compare::Capacitance { table: value } });
            }
            points.push(point);
        }
    }

    let states = points.iter().flat_map(|point| point.edges.clone()).collect();
    Ok(Batch { deck: render(setup, &points)?, figures, states })
}

pub fn render(setup: &Setup, points: &[Point]) -> Result<String> {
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
    let probes: Vec<String> = setup.cell.inputs.iter().chain([&setup.cell.output]).map(|pin| deck::node(pin)).collect();
    let powered = setup.kit.power.iter().map(|pin| format!("i({})", deck::source(pin))).collect::<Vec<_>>().join(" + ");
    let fields = context! {
        kit => setup.job.kit, corner => setup.job.corner, cell => setup.cell.name,
        models => models.display().to_string(), section => setup.corner.section,
        netlist => setup.netlist.display().to_string(), subckt, ports, temp => setup.corner.temp,
        supplies, inputs, output => deck::node(&setup.cell.output), load => "1e-15",
        points, probes, powered, vdd => setup.corner.vdd, load_source => deck::LOAD_SOURCE,
    };
    deck::render(Path::new("decks/clocked_batch.sp"), fields)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::kits::cells::CellsFile;

    fn pins() -> Pins {
        Pins { clock: "CLK".into(), data: "D".into(), clear: "RESET_B".into(), output: "Q".into() }
    }

    fn dfrtp_1() -> Vec<Arc> {
        CellsFile::load(Path::new("cells.toml")).unwrap().get("dfrtp_1").unwrap().arcs().unwrap()
    }

    /// dfrtp_1 by its logic, from the clear: the state before each ramp and after the last.
    fn play(ramps: &[Ramp], q_wanted: bool) -> Vec<BTreeMap<String, bool>> {
        let mut state: BTreeMap<String, bool> = [("CLK", false), ("D", q_wanted), ("RESET_B", false), ("Q", false)].into_iter().map(|(pin, level)| (pin.to_string(), level)).collect();
        let mut seen = Vec::new();
        for ramp in ramps {
            seen.push(state.clone());
            let clock_rises = ramp.pin == "CLK" && ramp.high && !state["CLK"];
            state.insert(ramp.pin.clone(), ramp.high);
            if !state["RESET_B"] {
                state.insert("Q".into(), false);
            } else if clock_rises {
                let data = state["D"];
                state.insert("Q".into(), data);
            }
        }
        seen.push(state);
        seen
    }

    #[test]
    fn every_table_edge_reaches_its_state_by_the_flip_flops_logic() {
        let arcs = dfrtp_1();
        let mut table_edges = 0;
        for arc in &arcs {
            for edges in transients(arc) {
                let clocked: Vec<&ClockedEdge> = edges.iter().map(|rising| arc.clocked_edge(*rising).unwrap()).collect();
                let measured: Vec<bool> = clocked.iter().map(|edge| edge.input_rising).collect();
                let ramps = sequence(&pins(), &arc.input, &clocked[0].before, &measured).unwrap();
                let seen = play(&ramps, clocked[0].before["Q"]);
                let first = ramps.iter().position(|ramp| ramp.measured).unwrap();
                assert_eq!(ramps.len() - first, clocked.len(), "{}", arc.name());
                for (offset, edge) in clocked.iter().enumerate() {
                    assert_eq!(seen[first + offset], edge.before, "{} before measured edge {offset}: {ramps:?}", arc.name());
                    assert_eq!(seen[first + offset + 1]["Q"], edge.output_after, "{}", arc.name());
                    table_edges += 1;
                }

                // the measured pin's last edge before it is the opposite one, D moves only
                // while CLK is high, and a clock that ends low moves after the other pins
                let opposite = ramps[..first].iter().rev().find(|ramp| ramp.pin == arc.input).unwrap();
                assert_eq!(opposite.high, !measured[0], "{}", arc.name());
                for (index, ramp) in ramps[..first].iter().enumerate() {
                    assert!(ramp.pin != "D" || arc.input == "D" || seen[index]["CLK"], "{}: {ramps:?}", arc.name());
                }
                let clock_last = ramps[..first].iter().rposition(|ramp| ramp.pin == "CLK").unwrap();
                assert!(clocked[0].before["CLK"] || ramps[clock_last + 1..first].iter().all(|ramp| ramp.pin == arc.input), "{}: {ramps:?}", arc.name());

                // the opposite edge is the last, but for the clear's release and for a clock
                // rise that D must follow
                let before = &clocked[0].before;
                let released = arc.input == "RESET_B" && !measured[0];
                let captured = arc.input == "CLK" && !measured[0] && before["D"] != before["Q"];
                assert!(ramps[first - 1].pin == arc.input || released || captured, "{}: {ramps:?}", arc.name());
            }
        }
        assert_eq!(table_edges, 32);
        let paired = arcs.iter().filter(|arc| paired(arc)).count();
        assert_eq!((paired, arcs.iter().map(|arc| transients(arc).len()).sum::<usize>()), (12, 20));
    }

    #[test]
    fn pins_come_from_the_ff_group() {
        let cell = CellsFile::load(Path::new("cells.toml")).unwrap().get("dfrtp_1").unwrap().clone();
        assert_eq!(Pins::of(&cell).unwrap(), pins());
        let mut plain_clear = cell.clone();
        plain_clear.ff.as_mut().unwrap().clear = "RESET_B".into();
        assert_eq!(Pins::of(&plain_clear).unwrap_err().to_string(), "dfrtp_1: the batch needs the ff group's clear to be an inverted input, not RESET_B");
        let mut falling = cell.clone();
        falling.ff.as_mut().unwrap().clocked_on = "!CLK".into();
        assert!(Pins::of(&falling).unwrap_err().to_string().contains("clocked_on to be an input, not !CLK"));
        let mut bare = cell;
        bare.ff = None;
        assert!(Pins::of(&bare).is_err());
    }

    #[test]
    fn data_unlike_q_moves_after_the_capturing_rise() {
        // falling CLK in D&RESET_B&!Q: the rise sees D low, and D rises while CLK is high
        let state: BTreeMap<String, bool> = [("CLK", true), ("D", true), ("RESET_B", true), ("Q", false)].into_iter().map(|(pin, level)| (pin.to_string(), level)).collect();
        let ramps = sequence(&pins(), "CLK", &state, &[false]).unwrap();
        let listed: Vec<String> = ramps.iter().map(|ramp| format!("{}{}", ramp.pin, if ramp.high { "+" } else { "-" })).collect();
        assert_eq!(listed, ["RESET_B+", "CLK+", "D+", "CLK-"]);

        // D that matches Q and never moves pulses before its measured rise
        let state: BTreeMap<String, bool> = [("CLK", false), ("D", false), ("RESET_B", true), ("Q", false)].into_iter().map(|(pin, level)| (pin.to_string(), level)).collect();
        let ramps = sequence(&pins(), "D", &state, &[true, false]).unwrap();
        let listed: Vec<String> = ramps.iter().map(|ramp| format!("{}{}", ramp.pin, if ramp.high { "+" } else { "-" })).collect();
        assert_eq!(listed, ["RESET_B+", "CLK+", "CLK-", "D+", "D-", "D+", "D-"]);

        // states it can't take
        assert!(sequence(&pins(), "CLK", &state, &[false]).unwrap_err().to_string().contains("holds CLK at 0 already"));
        assert!(sequence(&pins(), "D", &state, &[true, true]).is_err());
        assert!(sequence(&pins(), "D", &state, &[]).is_err());
        let mut partial = state.clone();
        partial.remove("Q");
        assert!(sequence(&pins(), "D", &partial, &[true]).unwrap_err().to_string().contains("no level of Q"));
    }

    #[test]
    fn ramp_times_by_hand() {
        // hd: 20% to 80% with no derate, so a 50 ps preset is an 83.3 ps ramp and a 12 ps
        // slew a 20 ps ramp; each preset starts 2 ns after the one before ends, the
        // measured rise 30 ns after the opposite fall, and the measured fall 30.02 ns
        // after the rise, when the rise's window has closed
        let mut header = crate::kits::kit::read_header(Path::new("tests/cases/header_hd.lib")).unwrap();
        let ramps = [("RESET_B", true, false), ("CLK", true, false), ("CLK", false, false), ("CLK", true, true), ("CLK", false, true)]
            .map(|(pin, high, measured)| Ramp { pin: pin.into(), high, measured });
        let preset = 50e-12 / 0.6;
        let expected = [
            (1e-9, 1e-9 + preset),
            (3e-9 + preset, 3e-9 + 2.0 * preset),
            (5e-9 + 2.0 * preset, 5.02e-9 + 2.0 * preset),
            (35.02e-9 + 2.0 * preset, 35.04e-9 + 2.0 * preset),
            (65.06e-9 + 2.0 * preset, 65.08e-9 + 2.0 * preset),
        ];
        let timed = schedule(&ramps, &header, 12e-12);
        for (item, (start, end)) in timed.iter().zip(expected) {
            assert!((item.start - start).abs() < 1e-18 && (item.end - end).abs() < 1e-18, "{timed:?}");
        }

        // hdll's derate of 0.75 makes the 12 ps slew a 15 ps ramp
        header.slew_derate = 0.75;
        let timed = schedule(&ramps, &header, 12e-12);
        assert!((timed[3].end - timed[3].start - 15e-12).abs() < 1e-20 && (timed[1].end - timed[1].start - 62.5e-12).abs() < 1e-20, "{timed:?}");
    }

    fn window(name: &str, built: &[(&str, bool)]) -> Window {
        Window {
            name: name.into(),
            label: format!("point {name}"),
            from: String::new(),
            window: String::new(),
            length: String::new(),
            quiet: String::new(),
            before: String::new(),
            after: String::new(),
            read: String::new(),
            built: built.iter().map(|(pin, high)| (pin.to_string(), *high)).collect(),
        }
    }

    #[test]
    fn a_wrong_state_fails_naming_the_state_found() {
        let built = [("CLK", true), ("D", true), ("Q", false), ("RESET_B", true)];
        let printed = |q: f64| -> BTreeMap<String, f64> {
            [("clk", 1.8), ("d", 1.79), ("q", q), ("reset_b", 1.8)].into_iter().map(|(node, volts)| (format!("state_f1_0_{node}"), volts)).collect()
        };
        let windows = [window("f1_0", &built)];
        assert!(check_states(&printed(0.17), &windows, 1.8).is_ok());
        let error = check_states(&printed(0.19), &windows, 1.8).unwrap_err().to_string();
        assert_eq!(error, "the state before the point f1_0 was CLK=1 D=1 Q=0.190 V RESET_B=1 where the point was built for CLK=1 D=1 Q=0 RESET_B=1");
        let error = check_states(&printed(1.8), &windows, 1.8).unwrap_err().to_string();
        assert!(error.contains("was CLK=1 D=1 Q=1 RESET_B=1 where"), "{error}");

        // only the wrong point is named, and a level that was not printed fails
        let mut both = printed(0.0);
        both.extend([("clk", 0.0), ("d", 0.0), ("q", 1.8), ("reset_b", 1.8)].map(|(node, volts)| (format!("state_f2_1_{node}"), volts)));
        let windows = [window("f1_0", &built), window("f2_1", &[("CLK", false), ("D", false), ("Q", false), ("RESET_B", true)])];
        let error = check_states(&both, &windows, 1.8).unwrap_err().to_string();
        assert_eq!(error, "the state before the point f2_1 was CLK=0 D=0 Q=1 RESET_B=1 where the point was built for CLK=0 D=0 Q=0 RESET_B=1");
        let mut missing = printed(0.0);
        missing.remove("state_f1_0_q");
        assert!(check_states(&missing, &windows[..1], 1.8).unwrap_err().to_string().contains("printed no level of Q before the point f1_0"));
    }

    /// The hand-written dfrtp_1 library with one edit, read back.
    fn edited(from: &str, to: &str) -> Group {
        let text = std::fs::read_to_string("tests/cases/unseen_dfrtp_1.lib").unwrap();
        assert_eq!(text.matches(from).count(), 1, "{from}");
        let folder = std::env::temp_dir().join(format!("pirb-unseen-clocked-tables-{}", std::process::id()));
        std::fs::create_dir_all(&folder).unwrap();
        let path = folder.join(format!("{}.lib", text.find(from).unwrap()));
        std::fs::write(&path, text.replace(from, to)).unwrap();
        let library = crate::kits::kit::read_liberty(&path).unwrap();
        std::fs::remove_file(&path).unwrap();
        library
    }

    fn table_error(library: &Group) -> String {
        let cell = libread::cell(library, "sky130_fd_sc_hd__dfrtp_1").unwrap();
        let powers = libread::power_groups(cell).unwrap();
        let mut errors = dfrtp_1().iter().filter_map(|arc| tables(&powers, arc).err()).map(|error| format!("{error:#}")).collect::<Vec<_>>();
        assert!(errors.len() <= 1, "{errors:?}");
        errors.pop().unwrap_or_default()
    }

    #[test]
    fn a_missing_group_or_table_fails_naming_it() {
        let whole = crate::kits::kit::read_liberty(Path::new("tests/cases/unseen_dfrtp_1.lib")).unwrap();
        assert_eq!(table_error(&whole), "");

        // a hidden group
        let error = table_error(&edited("when : \"!D&RESET_B&Q\"", "when : \"!D&RESET_B\""));
        assert!(error.contains("internal_power of pin CLK when \"!D&RESET_B&Q\"") && error.contains("CLK:hidden:D.0-RESET_B.1-Q.1"), "{error}");

        // a table of a hidden group, of the clock arc and of a clear arc
        let error = table_error(&edited("when : \"!CLK&RESET_B\";\n                related_pg_pin : VPWR;\n                rise_power", "when : \"!CLK&RESET_B\";\n                related_pg_pin : VPWR;\n                lost_power"));
        assert_eq!(error, "the internal_power group of pin D when \"!CLK&RESET_B\" (D:hidden:CLK.0-RESET_B.1) has no rise_power");
        let error = table_error(&edited("related_pin : \"CLK\";\n                related_pg_pin : VPWR;\n                rise_power", "related_pin : \"CLK\";\n                related_pg_pin : VPWR;\n                lost_power"));
        assert_eq!(error, "the internal_power group of pin Q related to CLK (CLK:Q:-) has no rise_power");
        let error = table_error(&edited("when : \"CLK&D\";\n                related_pg_pin : VPWR;\n                fall_power", "when : \"CLK&D\";\n                related_pg_pin : VPWR;\n                lost_power"));
        assert_eq!(error, "the internal_power group of pin Q related to RESET_B when \"CLK&D\" (RESET_B:Q:CLK.1-D.1) has no fall_power");

        // a table for an edge that would move Q
        let error = table_error(&edited("when : \"D&RESET_B&!Q\";\n                related_pg_pin : VPWR;\n                fall_power", "when : \"D&RESET_B&!Q\";\n                related_pg_pin : VPWR;\n                rise_power"));
        assert_eq!(error, "the internal_power group of pin CLK when \"D&RESET_B&!Q\" (CLK:hidden:D.1-RESET_B.1-Q.0) holds rise_power, an edge that the arc does not have");
        std::fs::remove_dir_all(std::env::temp_dir().join(format!("pirb-unseen-clocked-tables-{}", std::process::id()))).unwrap();
    }

    fn setup(folder: &Path) -> Setup {
        let mut plan = crate::kits::sweep::Plan::load(Path::new("tests/cases/plan_clocked.toml")).unwrap();
        plan.converted = folder.to_path_buf();
        crate::flow::setups(&plan, "simulator").unwrap().remove(0)
    }

    #[test]
    fn every_table_and_pin_is_compared() {
        let folder = std::env::temp_dir().join(format!("pirb-unseen-clocked-items-{}", std::process::id()));
        let setup = setup(&folder);
        let library = crate::kits::kit::read_liberty(Path::new("tests/cases/unseen_dfrtp_1.lib")).unwrap();
        let batch = batch(&setup, &library).unwrap();
        let mut counts: BTreeMap<String, usize> = BTreeMap::new();
        for figure in &batch.figures {
            let kind = match figure.compare {
                Compare::Energy { grid: false, .. } => "off-grid".to_string(),
                Compare::Energy { grid: true, .. } => "grid".to_string(),
                Compare::Capacitance { .. } => figure.what.clone(),
            };
            *counts.entry(kind).or_default() += 1;
        }
        let expected = [
            ("dfrtp_1 CLK fall_capacitance", 6),
            ("dfrtp_1 CLK rise_capacitance", 6),
            ("dfrtp_1 D fall_capacitance", 4),
            ("dfrtp_1 D rise_capacitance", 4),
            ("dfrtp_1 RESET_B fall_capacitance", 8),
            ("dfrtp_1 RESET_B rise_capacitance", 4),
            ("grid", 32),
            ("off-grid", 32 * POINTS_PER_TABLE),
        ];
        assert_eq!(counts, expected.into_iter().map(|(kind, count)| (kind.to_string(), count)).collect::<BTreeMap<_, _>>());
        assert_eq!(batch.states.len(), 32 * (POINTS_PER_TABLE + 1));
        assert_eq!(batch.deck.matches("\ntran ").count(), 20 * (POINTS_PER_TABLE + 1));

        // figures read by hand from the library at the middle slew and lightest load: the
        // clock arc's rise and fall, whose Q edges differ, and the pin capacitance of CLK
        let table = |what: &str| -> f64 {
            let found: Vec<f64> = batch
                .figures
                .iter()
                .filter(|figure| figure.what == what)
                .map(|figure| match figure.compare {
                    Compare::Energy { table, .. } | Compare::Capacitance { table } => table,
                })
                .collect();
            found[0]
        };
        assert!((table("dfrtp_1 CLK:Q:- rise_power at a grid point") - 35.0721144e-15).abs() < 1e-22);
        assert!((table("dfrtp_1 CLK:Q:- fall_power at a grid point") - 37.1927936e-15).abs() < 1e-22);
        assert!((table("dfrtp_1 CLK:hidden:D.0-RESET_B.1-Q.1 fall_power at a grid point") - 43.2275976e-15).abs() < 1e-22);
        assert!((table("dfrtp_1 CLK:hidden:D.0-RESET_B.0 fall_power at a grid point") - 25.1801982e-15).abs() < 1e-22);
        assert!((table("dfrtp_1 CLK rise_capacitance") - 2.070863e-15).abs() < 1e-22);
        assert!((table("dfrtp_1 RESET_B fall_capacitance") - 3.8252377e-15).abs() < 1e-22);

        // off-grid: the fall of CLK's hidden group in !D&!RESET_B, linear between the
        // written 25.71 fJ at 53.1 ps and 25.18 fJ at 282.3 ps, where its rise is near
        // 17 fJ, and the clock arc's Q rise below its fall at each point
        let unseen: Vec<&Figure> = batch.figures.iter().filter(|figure| matches!(figure.compare, Compare::Energy { grid: false, .. })).collect();
        let fall = unseen.iter().find(|figure| figure.what == "dfrtp_1 CLK:hidden:D.0-RESET_B.0 fall_power").unwrap();
        let share = (fall.slew * 1e9 - 0.0531329285) / (0.2823108087 - 0.0531329285);
        assert!(share > 0.0 && share < 1.0, "{}", fall.slew);
        let Compare::Energy { table: value, .. } = fall.compare else { unreachable!() };
        assert!((value - (25.7131627e-15 * (1.0 - share) + 25.1801982e-15 * share)).abs() < 1e-21, "{value:e}");
        let clock: Vec<(f64, f64)> = unseen
            .iter()
            .filter(|figure| figure.what.starts_with("dfrtp_1 CLK:Q:-"))
            .map(|figure| match figure.compare {
                Compare::Energy { table, .. } => (if figure.what.ends_with("rise_power") { 1.0 } else { -1.0 }, table),
                Compare::Capacitance { .. } => unreachable!(),
            })
            .collect();
        assert_eq!(clock.len(), 2 * POINTS_PER_TABLE);
        for pair in clock.chunks(2) {
            assert!(pair[0].0 == 1.0 && pair[1].0 == -1.0 && pair[0].1 < pair[1].1, "{clock:?}");
        }
        let _ = std::fs::remove_dir_all(&folder);
    }
    /// A printout of the batch in which every figure equals the library's and every level
    /// is the one built for, but the output before the window `wrong`.
    fn printout(batch: &Batch, wrong: Option<&str>) -> String {
        use std::fmt::Write as _;
        let mut text = String::new();
        for figure in &batch.figures {
            let _ = match figure.compare {
                Compare::Energy { table, .. } => writeln!(text, "energy_{} = {table:e}", figure.name),
                Compare::Capacitance { table } => writeln!(text, "charge_{} = {:e}", figure.name, table * 1.8),
            };
        }
        for window in &batch.states {
            for (pin, high) in &window.built {
                let high = *high ^ (pin == "Q" && Some(window.name.as_str()) == wrong);
                let _ = writeln!(text, "state_{}_{} = {}", window.name, pin.to_lowercase(), if high { 1.8 } else { 0.0 });
            }
        }
        text
    }

    #[test]
    fn the_check_reads_the_states_of_its_batch() {
        let folder = std::env::temp_dir().join(format!("pirb-unseen-clocked-check-{}", std::process::id()));
        let _ = std::fs::remove_dir_all(&folder);
        let setup = setup(&folder.join("netlists"));
        let path = Path::new("tests/cases/unseen_dfrtp_1.lib");
        let batch = batch(&setup, &crate::kits::kit::read_liberty(path).unwrap()).unwrap();
        let key = super::super::batch_key(&batch.deck, &setup.options.init).unwrap();

        // stored output that agrees with the library passes without a simulation
        let store = crate::simulation::store::Store::open(&folder.join("right.sqlite")).unwrap();
        store.save_batch(&key, &batch.deck, &printout(&batch, None)).unwrap();
        let report = super::super::check(&setup, path, &store, &folder.join("batch")).unwrap();
        assert!(!report.simulated && report.lines.iter().all(|line| line.passed), "{}", super::super::print(&report));
        assert_eq!(report.lines.len(), 2 * 32 + 32 + 6);

        // Q high before one measured edge fails the check, naming the state
        let wrong = batch.states.iter().find(|window| window.built.contains(&("Q".to_string(), false))).unwrap();
        let store = crate::simulation::store::Store::open(&folder.join("wrong.sqlite")).unwrap();
        store.save_batch(&key, &batch.deck, &printout(&batch, Some(&wrong.name))).unwrap();
        let error = format!("{:#}", super::super::check(&setup, path, &store, &folder.join("batch")).err().unwrap());
        assert!(error.starts_with(&format!("the state before the {} was ", wrong.label)) && error.contains("Q=1") && error.contains("Q=0 RESET_B"), "{error}");
        std::fs::remove_dir_all(&folder).unwrap();
    }
}
