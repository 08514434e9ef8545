use std::collections::BTreeMap;

use anyhow::{bail, Context, Result};

use crate::kits::cells::{Arc, ClockedEdge};
use crate::simulation::cases::{self, edge_name, Point, Setup, EDGE_START, LAST_SLEW, SETTLE_ALLOWANCE};
use crate::simulation::deck;
use crate::simulation::measure::{Level, Measured, Prior, Watch};
use crate::simulation::store::CaseRow;
use crate::simulation::worker::CaseSpec;

/// Slew of the edges that set the state and are not the measured pin's own.
pub const PRESET_SLEW: f64 = 50e-12;
/// Time after a preset edge before the next, beyond ten output slews.
pub const PRESET_GAP: f64 = 2e-9;
/// Output slew assumed for the gaps of a hidden case, whose load is the lightest.
pub const HIDDEN_OUTPUT_SLEW: f64 = 100e-12;
/// Largest step of a flip-flop's transient. With the 500 ps tail step of a combinational
/// case, the trapezoidal rule leaves the supply current of the extracted dfrtp_1 off by
/// hundreds of nA for tens of ns after an edge, which both holds the settle rule open and
/// moves the edge's charge by about 2 %. At 20 ps the charge is within 0.2 % of its value
/// at 5 ps and 10 ps.
pub const CLOCKED_TAIL_STEP: f64 = 20e-12;
/// Time beyond the combinational breakpoint window over which the output's edge is
/// stepped finely. CLK to Q takes 300 to 600 ps at light loads, against tens of ps for a
/// combinational cell, and with Q's edge outside the fine window its 20 % to 80 % time
/// moved by up to 3 ps from one slew to the next at 0.5 fF.
pub const CLOCKED_DELAY: f64 = 1e-9;
/// Time from the last edge before a measured window to the window, beyond ten output
/// slews. At the 20 ps step the supply's tail falls below the settle current within
/// about 15 ns, and the transient runs on that step for the whole gap.
pub const CONDITIONING_GAP: f64 = 20e-9;
/// Share of the supply within which a node read before the edge counts as at a rail.
pub const STATE_SHARE: f64 = 0.1;

/// The pins of a flip-flop's sequence, as the ff group names them.
pub struct Pins {
    pub clock: String,
    pub data: String,
    pub clear: String,
}

/// One edge of the sequence: the pin, the level it moves to, and what the edge is for.
#[derive(Clone, Debug, PartialEq)]
pub struct Step {
    pub pin: String,
    pub high: bool,
    pub role: Role,
}

#[derive(Clone, Copy, Debug, PartialEq)]
pub enum Role {
    Preset,
    Measured,
}

/// A timed step of the sequence.
#[derive(Clone, Debug, PartialEq)]
pub struct Timed {
    pub step: Step,
    pub start: f64,
    pub end: f64,
}

/// Whether both table edges of an arc share one transient: the pin falls, then rises and
/// falls again, measured, with the other inputs and the output still, as a combinational
/// arc's point does.
pub fn shares_transient(arc: &Arc) -> bool {
    match (arc.clocked_edge(true), arc.clocked_edge(false)) {
        (Some(rise), Some(fall)) => {
            let mut after_rise = rise.before.clone();
            after_rise.insert(arc.input.clone(), true);
            arc.is_hidden() && rise.input_rising && !fall.input_rising && after_rise == fall.before
        }
        _ => false,
    }
}

/// The steps that lead from the clear to the state before the measured edge and through
/// it. The sequence starts with the clear asserted (RESET_B low) and the clock low, with D
/// at the output's wanted level. It releases the clear and sets the output with a clock
/// rise that sees D at that level, unless the state holds the clear asserted. Any clock
/// rise captures D, so the other inputs move after it while the clock is high, and the
/// clock moves last. The measured pin's last edge before the measured one is its opposite
/// edge. A sequence that can't reach the state fails.
pub fn steps(pins: &Pins, output: &str, pin: &str, before: &BTreeMap<String, bool>, measured: &[bool]) -> Result<Vec<Step>> {
    let level = |name: &str| before.get(name).copied().with_context(|| format!("the state names no level of {name}"));
    let wanted = level(output)?;
    let two_edges = measured == [true, false];
    if !two_edges && measured.len() != 1 {
        bail!("a sequence measures one edge, or a rise and a fall");
    }
    let mut now: BTreeMap<String, bool> =
        [(pins.clock.clone(), false), (pins.data.clone(), wanted), (pins.clear.clone(), false), (output.to_string(), false)].into_iter().collect();
    let mut steps: Vec<Step> = Vec::new();

    // the output follows the clear, asserted low, and each clock rise
    let step = |now: &mut BTreeMap<String, bool>, steps: &mut Vec<Step>, name: &str, high: bool, role: Role| {
        let clock_rises = name == pins.clock && high && !now[name];
        now.insert(name.to_string(), high);
        if !now[&pins.clear] {
            now.insert(output.to_string(), false);
        } else if clock_rises {
            let data = now[&pins.data];
            now.insert(output.to_string(), data);
        }
        steps.push(Step { pin: name.to_string(), high, role });
    };

    // release and capture
    if level(&pins.clear)? || pin == pins.clear {
        step(&mut now, &mut steps, &pins.clear, true, Role::Preset);
    }
    step(&mut now, &mut steps, &pins.clock, true, Role::Preset);
    if two_edges && !now[pin] {
        step(&mut now, &mut steps, pin, true, Role::Preset);
    }

    // the other inputs, the clock last
    for name in [&pins.data, &pins.clear, &pins.clock] {
        if name != pin && now[name.as_str()] != level(name)? {
            let high = level(name)?;
            step(&mut now, &mut steps, name, high, Role::Preset);
        }
    }

    // the measured pin's own edges
    let first = measured[0];
    if two_edges {
        step(&mut now, &mut steps, pin, false, Role::Preset);
    } else if now[pin] == first {
        step(&mut now, &mut steps, pin, !first, Role::Preset);
    } else if !steps.iter().any(|step| step.pin == pin) {
        bail!("{pin} has no opposite edge before the measured one");
    }
    for (name, high) in &now {
        let want = if name == pin { !first } else { level(name)? };
        if *high != want {
            bail!("the sequence leaves {name} {} where the state wants {}", u8::from(*high), u8::from(want));
        }
    }
    for high in measured {
        step(&mut now, &mut steps, pin, *high, Role::Measured);
    }
    Ok(steps)
}

/// A node's level as a state's text gives it: 1, 0, or the volts where it is at neither rail.
pub fn level_text(volts: f64, vdd: f64) -> String {
    if (volts - vdd).abs() <= STATE_SHARE * vdd {
        "1".to_string()
    } else if volts.abs() <= STATE_SHARE * vdd {
        "0".to_string()
    } else {
        format!("{volts:.3} V")
    }
}

/// Fails, naming the state found, where a node read before a measured edge is not at the
/// rail that the case was built for.
pub fn check_state(expect: &[Level], found: &BTreeMap<String, f64>, vdd: f64, edge: usize) -> Result<()> {
    if expect.is_empty() {
        return Ok(());
    }
    let mut wrong = false;
    let mut read = Vec::new();
    let mut built = Vec::new();
    for level in expect {
        let Some(volts) = found.get(&level.signal) else {
            bail!("{} was not read before measured edge {edge}", level.signal);
        };
        wrong |= (volts - level.volts).abs() > STATE_SHARE * vdd;
        read.push(format!("{}={}", level.signal, level_text(*volts, vdd)));
        built.push(format!("{}={}", level.signal, level_text(level.volts, vdd)));
    }
    if wrong {
        bail!("the state before measured edge {edge} was {} where the case was built for {}", read.join(" "), built.join(" "));
    }
    Ok(())
}

impl Setup {
    fn flip_flop_pins(&self) -> Result<Pins> {
        let ff = self.cell.ff.as_ref().with_context(|| format!("{} has no ff group", self.cell.name))?;
        let single = |what: &str, text: &str| -> Result<String> {
            let name = text.trim_start_matches('!').trim();
            if !self.cell.inputs.iter().any(|input| input == name) {
                bail!("{}: the sequence needs the {what} to be one input, not {text}", self.cell.name);
            }
            Ok(name.to_string())
        };
        if !ff.clear.trim().starts_with('!') {
            bail!("{}: the sequence is written for a clear asserted low, not {}", self.cell.name, ff.clear);
        }
        Ok(Pins { clock: single("clock", &ff.clocked_on)?, data: single("next state", &ff.next_state)?, clear: single("clear", &ff.clear)? })
    }

    /// A flip-flop's case. The state is set by its own sequence before the measured edge
    /// and read back just before it, and the last edge before the window must meet the
    /// settle rule, as a combinational case's preceding edge must.
    pub fn clocked_case(&self, arc: &Arc, point: &Point) -> Result<(CaseSpec, CaseRow)> {
        let vdd = self.corner.vdd;
        let pins = self.flip_flop_pins()?;
        let shared = shares_transient(arc);
        let edge = arc.clocked_edge(point.rising).with_context(|| format!("{} has no {} table", arc.name(), edge_name(point.rising)))?;
        let edges: Vec<&ClockedEdge> = if shared { vec![arc.clocked_edge(true).unwrap(), arc.clocked_edge(false).unwrap()] } else { vec![edge] };
        let measured: Vec<bool> = edges.iter().map(|edge| edge.input_rising).collect();
        let steps = steps(&pins, &arc.output, &arc.input, &edges[0].before, &measured)
            .with_context(|| format!("{} {} {}", self.cell.name, arc.name(), edge_name(point.rising)))?;

        // times
        let expected = point.expected.unwrap_or(LAST_SLEW);
        let allowance = SETTLE_ALLOWANCE + 10.0 * expected;
        let preset_gap = PRESET_GAP + 10.0 * point.expected.unwrap_or(HIDDEN_OUTPUT_SLEW);
        let first_measured = steps.iter().position(|step| step.role == Role::Measured).context("a sequence without a measured edge")?;
        let opposite = steps[..first_measured].iter().rposition(|step| step.pin == arc.input).context("no opposite edge")?;
        let mut timed = Vec::new();
        let mut time = EDGE_START;
        for (index, step) in steps.iter().enumerate() {
            let slew = if index == opposite || step.role == Role::Measured { point.slew } else { PRESET_SLEW };
            let ramp = self.header.ramp(slew, step.high);
            timed.push(Timed { step: step.clone(), start: time, end: time + ramp });
            let gap = if index + 1 == first_measured {
                CONDITIONING_GAP + 10.0 * expected
            } else if index + 1 > first_measured {
                allowance
            } else {
                preset_gap
            };
            time += ramp + gap;
        }
        let stop = timed.last().unwrap().end + allowance;
        let conditioning = &timed[first_measured - 1];

        // waveforms, each with a corner where a measured window opens
        let mut alter = Vec::new();
        let mut levels: BTreeMap<String, bool> = BTreeMap::new();
        levels.insert(pins.clock.clone(), false);
        levels.insert(pins.clear.clone(), false);
        levels.insert(pins.data.clone(), edges[0].before[&arc.output]);
        for input in &self.cell.inputs {
            let start = *levels.get(input).with_context(|| format!("the sequence does not drive {input}"))?;
            let volts = |high: bool| if high { vdd } else { 0.0 };
            let mut corners = vec![(0.0, volts(start))];
            let mut at = start;
            for item in timed.iter().filter(|item| item.step.pin == *input) {
                if item.step.role == Role::Measured {
                    corners.push((item.start - EDGE_START, volts(at)));
                }
                corners.push((item.start, volts(at)));
                corners.push((item.end, volts(item.step.high)));
                at = item.step.high;
            }
            alter.push(format!("alter @{}[pwl] = [ {} ]", deck::source(input), cases::pwl(&corners)));
        }
        alter.push(format!("alter {} = {:e}", deck::LOAD_CAPACITOR, point.load));

        // breakpoints over the preceding edge and the measured ones
        let gaps = |item: &Timed| {
            let ramp = item.end - item.start;
            ((ramp.min(expected) / cases::STEPS_PER_EDGE).clamp(cases::RAMP_STEP_MIN, cases::STEP_MAX), (expected / cases::STEPS_PER_EDGE).clamp(cases::STEP_MIN, cases::STEP_MAX))
        };
        let after = (cases::BREAK_SLEWS * expected).max(cases::BREAK_AFTER) + CLOCKED_DELAY;
        let marked = [(cases::PRIOR_BREAK, cases::PRIOR_OUTPUT_BREAK), (cases::RAMP_BREAK, cases::OUTPUT_BREAK), (cases::SECOND_BREAK, cases::SECOND_OUTPUT_BREAK)];
        let windows: Vec<Option<&Timed>> = vec![Some(conditioning), timed.get(first_measured), timed.get(first_measured + 1)];
        for ((ramp_source, output_source), item) in marked.iter().zip(windows) {
            match item {
                Some(item) => {
                    let (ramp_gap, output_gap) = gaps(item);
                    alter.push(cases::breaks(ramp_source, item.start, item.end, ramp_gap));
                    alter.push(cases::breaks(output_source, item.end, item.end + after, output_gap));
                }
                None => alter.extend([cases::no_breaks(ramp_source), cases::no_breaks(output_source)]),
            }
        }
        let first_gap = gaps(&timed[first_measured]).0;
        let tran = format!("tran {first_gap:e} {stop:e} 0 {CLOCKED_TAIL_STEP:e}");

        // watched edges, each with the state it was built for
        let held = |state: &BTreeMap<String, bool>| -> Vec<String> { self.cell.inputs.iter().map(|input| self.hold(input, state[input])).collect() };
        let mut watched = Vec::new();
        let mut settle = Vec::new();
        let mut required = Vec::new();
        for (edge, item) in edges.iter().zip(&timed[first_measured..]) {
            let table_rising = edge.table_rising;
            let (levels, wanted) = self.watched(arc, table_rising);
            let mut after_edge = edge.before.clone();
            after_edge.insert(arc.input.clone(), edge.input_rising);
            let expect = edge
                .before
                .iter()
                .map(|(name, high)| Level { signal: name.clone(), node: deck::node(name), volts: if *high { vdd } else { 0.0 } })
                .collect();
            watched.push(Measured {
                levels,
                edge_start: item.start,
                edge_end: item.end,
                final_output: if edge.output_after { vdd } else { 0.0 },
                static_after: Default::default(),
                measure_from: item.start - EDGE_START,
                expect,
            });
            settle.push(held(&after_edge));
            required.push(wanted);
        }
        let watch = Watch {
            output: deck::node(&arc.output),
            sources: self.kit.power.iter().chain(&self.kit.ground).map(|pin| deck::source(pin)).chain([deck::LOAD_SOURCE.to_string()]).chain(self.cell.inputs.iter().map(|pin| deck::source(pin))).collect(),
            powered: self.kit.power.iter().map(|pin| deck::source(pin)).collect(),
            vdd,
            max_points: self.limits.max_points,
            prior: Some(Prior {
                edge_start: conditioning.start,
                edge_end: conditioning.end,
                final_output: if edges[0].before[&arc.output] { vdd } else { 0.0 },
                static_after: Default::default(),
            }),
            edges: watched,
        };
        let before = held(&edges[0].before);
        let mut spec = CaseSpec { key: String::new(), transient: String::new(), edge: 0, settle, before, alter, tran, watch, required };
        spec.transient = self.session.case(&[serde_json::to_string(&spec)?]);
        spec.edge = if shared { usize::from(!point.rising) } else { 0 };
        spec.key = format!("{}-{}", spec.transient, edge_name(point.rising));
        let row = CaseRow {
            key: spec.key.clone(),
            kit: self.job.kit.clone(),
            tag: self.job.tag.clone(),
            corner: self.job.corner.clone(),
            options: self.job.options.clone(),
            models: self.job.models.clone(),
            cell: self.job.cell.clone(),
            arc: point.arc.clone(),
            edge: edge_name(point.rising).to_string(),
            slew: point.slew,
            load: point.load,
        };
        Ok((spec, row))
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::kits::cells::CellsFile;
    use std::path::Path;

    fn pins() -> Pins {
        Pins { clock: "CLK".into(), data: "D".into(), clear: "RESET_B".into() }
    }

    fn state(text: &str) -> BTreeMap<String, bool> {
        text.split(' ').map(|pair| pair.split_once('=').unwrap()).map(|(pin, level)| (pin.to_string(), level == "1")).collect()
    }

    /// The flip-flop's logic through a list of steps from the clear, with the state before
    /// each step.
    fn play(steps: &[Step], start_data: bool) -> Vec<BTreeMap<String, bool>> {
        let mut now = state(&format!("CLK=0 D={} RESET_B=0 Q=0", u8::from(start_data)));
        let mut seen = Vec::new();
        for step in steps {
            seen.push(now.clone());
            let clock_rises = step.pin == "CLK" && step.high && !now["CLK"];
            now.insert(step.pin.clone(), step.high);
            if !now["RESET_B"] {
                now.insert("Q".into(), false);
            } else if clock_rises {
                let data = now["D"];
                now.insert("Q".into(), data);
            }
        }
        seen.push(now);
        seen
    }

    #[test]
    fn every_sequence_reaches_its_state_by_the_flip_flops_logic() {
        let cells = CellsFile::load(Path::new("cells.toml")).unwrap();
        let arcs = cells.get("dfrtp_1").unwrap().arcs().unwrap();
        for arc in &arcs {
            let shared = shares_transient(arc);
            let edges: Vec<&ClockedEdge> = if shared { arc.clocked.iter().collect() } else { vec![&arc.clocked[0]] };
            let singles: Vec<Vec<&ClockedEdge>> = if shared { vec![edges] } else { arc.clocked.iter().map(|edge| vec![edge]).collect() };
            for edges in singles {
                let measured: Vec<bool> = edges.iter().map(|edge| edge.input_rising).collect();
                let listed_steps = steps(&pins(), "Q", &arc.input, &edges[0].before, &measured).unwrap();
                let seen = play(&listed_steps, edges[0].before["Q"]);
                let first = listed_steps.iter().position(|step| step.role == Role::Measured).unwrap();
                for (offset, edge) in edges.iter().enumerate() {
                    assert_eq!(seen[first + offset], edge.before, "{} before measured edge {offset}: {listed_steps:?}", arc.name());
                    assert_eq!(seen[first + offset + 1]["Q"], edge.output_after, "{}", arc.name());
                }

                // the measured pin's last edge before it is the opposite one
                let opposite = listed_steps[..first].iter().rev().find(|step| step.pin == arc.input).unwrap();
                assert_eq!(opposite.high, !measured[0], "{}", arc.name());
            }
        }
    }

    #[test]
    fn states_with_data_unlike_the_output_move_data_after_the_clock_rise() {
        // falling CLK in D&RESET_B&!Q: the rise before it sees D low, and D rises while CLK is high
        let listed_steps = steps(&pins(), "Q", "CLK", &state("CLK=1 D=1 RESET_B=1 Q=0"), &[false]).unwrap();
        let listed: Vec<String> = listed_steps.iter().map(|step| format!("{}{}", step.pin, if step.high { "+" } else { "-" })).collect();
        assert_eq!(listed, ["RESET_B+", "CLK+", "D+", "CLK-"]);
        assert_eq!(play(&listed_steps, false)[3]["Q"], false);

        // the clear with CLK high and D low
        let listed_steps = steps(&pins(), "Q", "RESET_B", &state("CLK=1 D=0 RESET_B=1 Q=1"), &[false]).unwrap();
        let listed: Vec<String> = listed_steps.iter().map(|step| format!("{}{}", step.pin, if step.high { "+" } else { "-" })).collect();
        assert_eq!(listed, ["RESET_B+", "CLK+", "D-", "RESET_B-"]);
    }

    #[test]
    fn a_sequence_that_cannot_be_built_fails() {
        assert!(steps(&pins(), "Q", "CLK", &state("CLK=0 D=1 RESET_B=1 Q=0"), &[false, true]).is_err());
        assert!(steps(&pins(), "Q", "CLK", &state("CLK=0 D=1 RESET_B=1 Q=0"), &[]).is_err());
        assert!(steps(&pins(), "Q", "CLK", &state("CLK=0 D=1 RESET_B=1"), &[true]).unwrap_err().to_string().contains("no level of Q"));

        // a state with the clear asserted and the output high can't be held
        let error = steps(&pins(), "Q", "D", &state("CLK=1 D=0 RESET_B=0 Q=1"), &[true, false]).unwrap_err().to_string();
        assert!(error.contains("leaves") && error.contains("where the state wants"), "{error}");
    }

    fn expect(levels: &[(&str, f64)]) -> Vec<Level> {
        levels.iter().map(|(name, volts)| Level { signal: name.to_string(), node: name.to_lowercase(), volts: *volts }).collect()
    }

    #[test]
    fn a_state_off_its_rail_fails_naming_what_was_found() {
        let built = expect(&[("CLK", 1.8), ("D", 1.8), ("Q", 0.0), ("RESET_B", 1.8)]);
        let read = |q: f64| -> BTreeMap<String, f64> { [("CLK", 1.8), ("D", 1.8), ("Q", q), ("RESET_B", 1.79)].into_iter().map(|(name, volts)| (name.to_string(), volts)).collect() };
        assert!(check_state(&built, &read(0.17), 1.8, 0).is_ok());
        let error = check_state(&built, &read(0.19), 1.8, 0).unwrap_err().to_string();
        assert!(error.contains("was CLK=1 D=1 Q=0.190 V RESET_B=1 where the case was built for CLK=1 D=1 Q=0 RESET_B=1"), "{error}");
        let error = check_state(&built, &read(1.8), 1.8, 1).unwrap_err().to_string();
        assert!(error.contains("before measured edge 1 was CLK=1 D=1 Q=1 RESET_B=1"), "{error}");

        // a node that was never read, and a case that expects nothing
        let mut partial = read(0.0);
        partial.remove("Q");
        assert!(check_state(&built, &partial, 1.8, 0).unwrap_err().to_string().contains("Q was not read"));
        assert!(check_state(&[], &BTreeMap::new(), 1.8, 0).is_ok());
    }
}
