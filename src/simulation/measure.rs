use std::collections::BTreeMap;

use serde::{Deserialize, Serialize};

use crate::simulation::ngspice::Probe;

/// The settle rule closes the window once the output is within this share of the
/// supply from its final rail.
pub const OUTPUT_SETTLE_SHARE: f64 = 0.01;
/// The supply has settled once its mean current beyond the final static current, over
/// the hold time, is below this. The mean is taken from the integrated charge because
/// trapezoidal integration leaves the sampled capacitor currents ringing from point to
/// point while their integral is still. The body networks of the sky130 models leave
/// tails of tens of nA that fade over tens of ns, and what follows past this level is a
/// small fraction of a fJ.
pub const SETTLE_CURRENT: f64 = 3e-9;
/// Both must hold for the larger of this time and a share of the time since the edge.
pub const HOLD_MIN: f64 = 20e-12;
pub const HOLD_SHARE: f64 = 0.2;
/// Crossings kept per level and signal.
pub const CROSSINGS_KEPT: usize = 16;

#[derive(Clone, Debug, Serialize, Deserialize, PartialEq)]
pub struct Level {
    pub signal: String,
    pub node: String,
    pub volts: f64,
}

/// The opposite edge of the same input that comes before the first measured one. Its
/// settle rule must hold before that edge's window opens, so that floating internal nodes
/// begin where switching leaves them.
#[derive(Clone, Debug, Serialize, Deserialize, PartialEq)]
pub struct Prior {
    pub edge_start: f64,
    pub edge_end: f64,
    pub final_output: f64,
    pub static_after: BTreeMap<String, f64>,
}

/// One measured edge of a transient: the levels whose crossings are kept, the edge's
/// times, the output's final rail and the static currents after it. The window opens at
/// `measure_from`, which is 0 for an edge that starts from the operating point.
#[derive(Clone, Debug, Serialize, Deserialize, PartialEq)]
pub struct Measured {
    pub levels: Vec<Level>,
    pub edge_start: f64,
    pub edge_end: f64,
    pub final_output: f64,
    pub static_after: BTreeMap<String, f64>,
    pub measure_from: f64,
    /// Levels that the inputs and the output must hold just before the edge, which a
    /// flip-flop's case reads because its sequence sets them.
    #[serde(default)]
    pub expect: Vec<Level>,
}

/// What the data callback watches in one transient.
#[derive(Clone, Debug, Serialize, Deserialize, PartialEq)]
pub struct Watch {
    pub output: String,
    pub sources: Vec<String>,
    pub powered: Vec<String>,
    pub vdd: f64,
    pub max_points: usize,
    pub prior: Option<Prior>,
    pub edges: Vec<Measured>,
}

#[derive(Clone, Debug, Serialize, Deserialize, PartialEq)]
pub struct Crossing {
    pub signal: String,
    pub volts: f64,
    pub rising: bool,
    pub time: f64,
}

/// Raw figures of one measured edge. Charges are the time integrals of ngspice's branch
/// currents, so a source that delivers current to the circuit integrates negative. The
/// window is the length of the integration, which starts at `start`. Points are the
/// accepted time points since the previous edge's window closed, so that the points of a
/// transient's edges add up to its own.
#[derive(Clone, Debug, Serialize, Deserialize, PartialEq, Default)]
pub struct Raw {
    pub crossings: Vec<Crossing>,
    pub charges: BTreeMap<String, f64>,
    pub static_before: BTreeMap<String, f64>,
    pub static_after: BTreeMap<String, f64>,
    pub window: f64,
    pub settled_at: f64,
    pub points: usize,
    pub start: f64,
    pub prior_settled_at: Option<f64>,
    /// The expected nodes as read at the last point before the edge.
    #[serde(default, skip_serializing_if = "BTreeMap::is_empty")]
    pub state: BTreeMap<String, f64>,
}

#[derive(Clone, Debug, PartialEq)]
pub enum Outcome {
    Running,
    Closed,
    TooManyPoints,
    /// The edge before a measured one, the preceding edge or an earlier measured edge,
    /// had not settled when that edge's window was due, which the index names.
    Unsettled(usize),
    MissedStart(usize),
}

/// The settle rule of one edge: the output near its final rail and the mean supply
/// current beyond the final static current below the settle current, both over the hold.
#[derive(Default)]
struct Settle {
    excess: f64,
    band_since: Option<f64>,
    history: std::collections::VecDeque<(f64, f64)>,
}

impl Settle {
    /// Adds one step's excess charge and returns the time the output entered its band
    /// once the rule holds.
    fn step(&mut self, time: f64, charge: f64, near_rail: bool, edge_start: f64, edge_end: f64) -> Option<f64> {
        self.excess += charge;
        if time >= edge_end && near_rail {
            let since = *self.band_since.get_or_insert(time);
            let hold = HOLD_MIN.max(HOLD_SHARE * (since - edge_start));
            self.history.push_back((time, self.excess));
            while self.history.len() >= 2 && self.history[1].0 <= time - hold {
                self.history.pop_front();
            }
            let (then, excess_then) = self.history[0];
            if time - since >= hold && then <= time - hold && (self.excess - excess_then).abs() <= SETTLE_CURRENT * (time - then) {
                return Some(since);
            }
        } else {
            self.band_since = None;
            self.history.clear();
        }
        None
    }
}

/// Where the integrator stands: following the preceding edge, measuring an edge, or
/// waiting for the next edge's window once the one before has settled.
#[derive(Clone, Copy, Debug, PartialEq)]
enum Phase {
    Conditioning,
    Measuring(usize),
    Waiting(usize),
}

pub struct Integrator {
    watch: Watch,
    time_index: usize,
    output_index: usize,
    source_index: Vec<usize>,
    statics: Vec<Vec<Option<f64>>>,
    prior_static: Vec<Option<f64>>,
    level_index: Vec<Vec<usize>>,
    expect_index: Vec<Vec<usize>>,
    previous: Option<Vec<f64>>,
    pub raws: Vec<Raw>,
    pub outcome: Outcome,
    phase: Phase,
    settle: Settle,
    points: usize,
    counted: usize,
    settled_before: Option<f64>,
    /// Where the transient stood when it ended, for the error of a case that failed.
    pub last_time: f64,
}

fn normalise(name: &str) -> String {
    let lower = name.to_lowercase();
    if let Some(inner) = lower.strip_prefix("v(").and_then(|rest| rest.strip_suffix(')')) {
        return inner.to_string();
    }
    if let Some(inner) = lower.strip_prefix("i(").and_then(|rest| rest.strip_suffix(')')) {
        return format!("{inner}#branch");
    }
    lower
}

fn find(names: &[String], wanted: &str) -> Result<usize, String> {
    names
        .iter()
        .position(|name| normalise(name) == wanted)
        .ok_or_else(|| format!("the analysis has no vector {wanted} (it has {})", names.join(" ")))
}

impl Integrator {
    pub fn new(watch: Watch) -> Integrator {
        Integrator {
            phase: if watch.prior.is_some() { Phase::Conditioning } else { Phase::Measuring(0) },
            raws: vec![Raw::default(); watch.edges.len()],
            watch,
            time_index: 0,
            output_index: 0,
            source_index: Vec::new(),
            statics: Vec::new(),
            prior_static: Vec::new(),
            level_index: Vec::new(),
            expect_index: Vec::new(),
            previous: None,
            outcome: Outcome::Running,
            settle: Settle::default(),
            points: 0,
            counted: 0,
            settled_before: None,
            last_time: 0.0,
        }
    }

    /// Supply current beyond a static current, in ngspice's sign.
    fn supply_excess(&self, statics: &[Option<f64>], values: &[f64]) -> f64 {
        self.source_index
            .iter()
            .zip(statics)
            .filter_map(|(index, after)| after.map(|after| values[*index] - after))
            .sum()
    }

    fn near(&self, values: &[f64], rail: f64) -> bool {
        (values[self.output_index] - rail).abs() <= OUTPUT_SETTLE_SHARE * self.watch.vdd
    }

    fn statics_of(&self, currents: &BTreeMap<String, f64>, which: &str) -> Result<Vec<Option<f64>>, String> {
        let mut statics = Vec::new();
        for source in &self.watch.sources {
            if !self.watch.powered.contains(source) {
                statics.push(None);
                continue;
            }
            match currents.get(source) {
                Some(current) => statics.push(Some(*current)),
                None => return Err(format!("no static current {which} for supply {source}")),
            }
        }
        Ok(statics)
    }

    /// Opens the window of edge `index` at this point, with the static currents before it.
    fn open(&mut self, index: usize, values: &[f64], before: Option<BTreeMap<String, f64>>) {
        let time = values[self.time_index];
        let raw = &mut self.raws[index];
        raw.start = time;
        raw.prior_settled_at = self.settled_before;
        for (source, position) in self.watch.sources.iter().zip(&self.source_index) {
            raw.charges.insert(source.clone(), 0.0);
            let current = match &before {
                Some(currents) => currents.get(source).copied(),
                None => Some(values[*position]),
            };
            if let Some(current) = current {
                raw.static_before.insert(source.clone(), current);
            }
        }
        self.phase = Phase::Measuring(index);
        self.settle = Settle::default();
        self.settled_before = None;
        self.previous = Some(values.to_vec());
        self.read_state(index, values);
    }

    /// Reads the expected nodes while the edge has not started.
    fn read_state(&mut self, index: usize, values: &[f64]) {
        if values[self.time_index] > self.watch.edges[index].edge_start {
            return;
        }
        for (level, position) in self.watch.edges[index].expect.iter().zip(&self.expect_index[index]) {
            self.raws[index].state.insert(level.signal.clone(), values[*position]);
        }
    }

    /// Opens edge `index`'s window once its time has come, failing where the edge before
    /// has not settled or no point fell between the two. The state is read first, so that
    /// a case whose sequence went wrong names what it found.
    fn due(&mut self, index: usize, values: &[f64]) -> Option<bool> {
        let time = values[self.time_index];
        if time < self.watch.edges[index].measure_from {
            return None;
        }
        self.read_state(index, values);
        let edge = &self.watch.edges[index];
        if self.settled_before.is_none() {
            self.outcome = Outcome::Unsettled(index);
            return Some(false);
        }
        if time > edge.edge_start {
            self.outcome = Outcome::MissedStart(index);
            return Some(false);
        }
        let before = if index == 0 { self.watch.prior.as_ref().map(|prior| prior.static_after.clone()) } else { Some(self.watch.edges[index - 1].static_after.clone()) };
        self.open(index, values, before);
        Some(true)
    }

    fn measure(&mut self, index: usize, values: &[f64]) -> bool {
        let time = values[self.time_index];
        if self.watch.edges.get(index + 1).is_some_and(|next| time >= next.measure_from) {
            self.outcome = Outcome::Unsettled(index + 1);
            return false;
        }
        let previous = self.previous.take().expect("an open window has a previous point");
        let step = time - previous[self.time_index];
        self.read_state(index, values);

        // trapezoidal charges
        for (source, position) in self.watch.sources.iter().zip(&self.source_index) {
            *self.raws[index].charges.get_mut(source).unwrap() += 0.5 * (previous[*position] + values[*position]) * step;
        }

        // threshold crossings
        for (level, position) in self.watch.edges[index].levels.iter().zip(&self.level_index[index]) {
            let (before, after) = (previous[*position], values[*position]);
            let rising = before < level.volts && after >= level.volts;
            let falling = before > level.volts && after <= level.volts;
            if (rising || falling) && after != before {
                let raw = &mut self.raws[index];
                let kept = raw.crossings.iter().filter(|crossing| crossing.signal == level.signal && crossing.volts == level.volts).count();
                if kept < CROSSINGS_KEPT {
                    let share = (level.volts - before) / (after - before);
                    raw.crossings.push(Crossing { signal: level.signal.clone(), volts: level.volts, rising, time: previous[self.time_index] + share * step });
                }
            }
        }

        // settle rule
        let statics = &self.statics[index];
        let charge = 0.5 * (self.supply_excess(statics, &previous) + self.supply_excess(statics, values)) * step;
        let edge = &self.watch.edges[index];
        let near_rail = self.near(values, edge.final_output);
        let settled = self.settle.step(time, charge, near_rail, edge.edge_start, edge.edge_end);
        let raw = &mut self.raws[index];
        raw.window = time - raw.start;
        self.previous = Some(values.to_vec());
        if let Some(since) = settled {
            let raw = &mut self.raws[index];
            raw.settled_at = since;
            raw.points = self.points - self.counted;
            self.counted = self.points;
            self.settled_before = Some(since);
            if index + 1 == self.watch.edges.len() {
                self.outcome = Outcome::Closed;
                return false;
            }
            self.phase = Phase::Waiting(index + 1);
        }
        true
    }
}

impl Probe for Integrator {
    fn start(&mut self, names: &[String]) -> Result<(), String> {
        if self.watch.edges.is_empty() {
            return Err("the case measures no edge".to_string());
        }
        self.time_index = find(names, "time")?;
        self.output_index = find(names, &self.watch.output.to_lowercase())?;
        self.source_index = self
            .watch
            .sources
            .iter()
            .map(|source| find(names, &format!("{}#branch", source.to_lowercase())))
            .collect::<Result<_, _>>()?;

        // edges in order, each window opening after the edge before has ended
        let mut ended = match &self.watch.prior {
            Some(prior) if prior.edge_start < prior.edge_end => prior.edge_end,
            Some(prior) => return Err(format!("the preceding edge runs from {:e} s to {:e} s", prior.edge_start, prior.edge_end)),
            None => 0.0,
        };
        for (index, edge) in self.watch.edges.iter().enumerate() {
            let first_alone = index == 0 && self.watch.prior.is_none();
            if !(edge.edge_start < edge.edge_end && edge.measure_from <= edge.edge_start && (first_alone || ended <= edge.measure_from)) {
                return Err(format!(
                    "measured edge {index} ({:e} s to {:e} s, window from {:e} s) does not follow the edge before, which ends at {ended:e} s",
                    edge.edge_start, edge.edge_end, edge.measure_from
                ));
            }
            ended = edge.edge_end;
        }

        self.statics = Vec::new();
        self.level_index = Vec::new();
        for edge in &self.watch.edges {
            self.statics.push(self.statics_of(&edge.static_after, "after the edge")?);
            self.level_index.push(edge.levels.iter().map(|level| find(names, &level.node.to_lowercase())).collect::<Result<_, _>>()?);
            self.expect_index.push(edge.expect.iter().map(|level| find(names, &level.node.to_lowercase())).collect::<Result<_, _>>()?);
        }
        if let Some(prior) = &self.watch.prior {
            self.prior_static = self.statics_of(&prior.static_after, "before the edge")?;
        }
        Ok(())
    }

    fn point(&mut self, values: &[f64]) -> bool {
        if self.outcome != Outcome::Running {
            return false;
        }
        self.points += 1;
        if self.points > self.watch.max_points {
            self.outcome = Outcome::TooManyPoints;
            return false;
        }
        let time = values[self.time_index];
        self.last_time = time;
        match self.phase {
            Phase::Measuring(index) => {
                if self.previous.is_none() {
                    // the operating point opens the window of an edge that has no preceding edge
                    self.open(index, values, None);
                    return true;
                }
                self.measure(index, values)
            }
            Phase::Conditioning => {
                let prior = self.watch.prior.as_ref().expect("a preceding edge");
                let (edge_start, edge_end, final_output) = (prior.edge_start, prior.edge_end, prior.final_output);
                if let Some(previous) = self.previous.take() {
                    let step = time - previous[self.time_index];
                    let charge = 0.5 * (self.supply_excess(&self.prior_static, &previous) + self.supply_excess(&self.prior_static, values)) * step;
                    let near_rail = self.near(values, final_output);
                    if self.settled_before.is_none() {
                        self.settled_before = self.settle.step(time, charge, near_rail, edge_start, edge_end);
                    }
                }
                self.previous = Some(values.to_vec());
                self.due(0, values).unwrap_or(true)
            }
            Phase::Waiting(index) => {
                self.previous = Some(values.to_vec());
                self.due(index, values).unwrap_or(true)
            }
        }
    }

    fn into_any(self: Box<Self>) -> Box<dyn std::any::Any> {
        self
    }
}

/// Takes the operating point of a circuit: the last values of each named vector.
pub struct Snapshot {
    pub wanted: Vec<String>,
    index: Vec<usize>,
    pub values: BTreeMap<String, f64>,
}

impl Snapshot {
    pub fn new(wanted: Vec<String>) -> Snapshot {
        Snapshot { wanted, index: Vec::new(), values: BTreeMap::new() }
    }
}

impl Probe for Snapshot {
    fn start(&mut self, names: &[String]) -> Result<(), String> {
        self.index = self.wanted.iter().map(|name| find(names, &name.to_lowercase())).collect::<Result<_, _>>()?;
        Ok(())
    }

    fn point(&mut self, values: &[f64]) -> bool {
        for (name, index) in self.wanted.iter().zip(&self.index) {
            self.values.insert(name.clone(), values[*index]);
        }
        true
    }

    fn into_any(self: Box<Self>) -> Box<dyn std::any::Any> {
        self
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn edge(_rising: bool, edge_start: f64, edge_end: f64, final_output: f64, after: f64, measure_from: f64) -> Measured {
        Measured {
            levels: vec![
                Level { signal: "input".into(), node: "a".into(), volts: 0.9 },
                Level { signal: "output".into(), node: "y".into(), volts: 0.9 },
            ],
            edge_start,
            edge_end,
            final_output,
            static_after: [("v_vpwr".to_string(), after)].into_iter().collect(),
            measure_from,
            expect: Vec::new(),
        }
    }

    fn watch(max_points: usize) -> Watch {
        Watch {
            output: "y".into(),
            sources: vec!["v_vpwr".into(), "v_load".into()],
            powered: vec!["v_vpwr".into()],
            vdd: 1.8,
            max_points,
            prior: None,
            edges: vec![edge(true, 1e-9, 2e-9, 0.0, -1e-9, 0.0)],
        }
    }

    fn names() -> Vec<String> {
        ["time", "v(y)", "v(a)", "v_vpwr#branch", "i(v_load)"].map(String::from).to_vec()
    }

    // input ramps 0 to 1.8 V over 1 to 2 ns, output falls 1.8 to 0 V over 2 to 3 ns,
    // the supply draws 1 mA while the input moves and its static 1 nA otherwise
    fn point(time: f64) -> Vec<f64> {
        let ns = time * 1e9;
        let input = 1.8 * (ns - 1.0).clamp(0.0, 1.0);
        let output = 1.8 * (1.0 - (ns - 2.0).clamp(0.0, 1.0));
        let supply = if (1.0..2.0).contains(&ns) { -1e-3 } else { -1e-9 };
        let load = if (2.0..3.0).contains(&ns) { -2e-15 * 1.8 / 1e-9 } else { 0.0 };
        vec![time, output, input, supply, load]
    }

    fn run(integrator: &mut Integrator, step: f64, last: f64) {
        integrator.start(&names()).unwrap();
        let mut time = 0.0;
        while time <= last + 1e-18 {
            if !integrator.point(&point(time)) {
                break;
            }
            time += step;
        }
    }

    #[test]
    fn crossings_charges_and_window() {
        let mut integrator = Integrator::new(watch(100_000));
        run(&mut integrator, 1e-12, 20e-9);
        assert_eq!(integrator.outcome, Outcome::Closed);
        let raw = &integrator.raws[0];
        let input: Vec<&Crossing> = raw.crossings.iter().filter(|crossing| crossing.signal == "input").collect();
        assert_eq!(input.len(), 1);
        assert!(input[0].rising && (input[0].time - 1.5e-9).abs() < 1e-15);
        let output: Vec<&Crossing> = raw.crossings.iter().filter(|crossing| crossing.signal == "output").collect();
        assert!(!output[0].rising && (output[0].time - 2.5e-9).abs() < 1e-15);

        // 1 mA for 1 ns is 1 pC out of the supply, so -1e-12 in ngspice's sign
        let supply = raw.charges["v_vpwr"];
        assert!((supply + 1e-12).abs() < 2e-15, "{supply}");
        let load = raw.charges["v_load"];
        assert!((load + 3.6e-15).abs() < 1e-17, "{load}");
        assert_eq!(raw.static_before["v_vpwr"], -1e-9);

        // the output is within 1% of ground from 2.99 ns, held for a fifth of the time since the edge
        assert!((raw.settled_at - 2.99e-9).abs() < 2e-12, "{}", raw.settled_at);
        assert!(raw.window > raw.settled_at && raw.window < 3.5e-9, "{}", raw.window);
        assert_eq!(raw.points, (raw.window / 1e-12).round() as usize + 1);
    }

    #[test]
    fn a_tail_above_the_settle_current_keeps_the_window_open() {
        for (tail, outcome) in [(2.0 * SETTLE_CURRENT, Outcome::Running), (0.5 * SETTLE_CURRENT, Outcome::Closed)] {
            let mut integrator = Integrator::new(watch(100_000));
            integrator.start(&names()).unwrap();
            let mut time = 0.0;
            while time <= 20e-9 {
                let mut values = point(time);
                if time > 3e-9 {
                    values[3] = -1e-9 - tail;
                }
                if !integrator.point(&values) {
                    break;
                }
                time += 1e-12;
            }
            assert_eq!(integrator.outcome, outcome);
        }
    }

    #[test]
    fn point_limit_and_missing_vectors() {
        let mut integrator = Integrator::new(watch(100));
        run(&mut integrator, 1e-12, 20e-9);
        assert_eq!(integrator.outcome, Outcome::TooManyPoints);

        let mut integrator = Integrator::new(watch(100));
        assert!(integrator.start(&["time".to_string(), "v(y)".to_string()]).is_err());
        let mut without_static = watch(100);
        without_static.edges[0].static_after.clear();
        assert!(Integrator::new(without_static).start(&names()).is_err());
        let mut no_edge = watch(100);
        no_edge.edges.clear();
        assert!(Integrator::new(no_edge).start(&names()).is_err());
    }

    // The input falls at 1 to 1.1 ns, rises at 5 to 5.1 ns and falls at 9 to 9.1 ns with
    // the output held low. The supply draws 1 mA over the first fall, 2 mA over the rise
    // and 3 mA over the second fall. It draws 2 nA with the input low and 1 nA with it
    // high, plus `tail` from the end of the first fall until 4 ns.
    fn prior_watch() -> Watch {
        let mut watch = watch(100_000);
        watch.edges = vec![edge(true, 5e-9, 5.1e-9, 0.0, -1e-9, 4.98e-9), edge(false, 9e-9, 9.1e-9, 0.0, -2e-9, 8.98e-9)];
        watch.prior = Some(Prior { edge_start: 1e-9, edge_end: 1.1e-9, final_output: 0.0, static_after: [("v_vpwr".to_string(), -2e-9)].into_iter().collect() });
        watch
    }

    fn prior_point(time: f64, tail: f64) -> Vec<f64> {
        let ns = time * 1e9;
        let ramp = |from: f64| (ns - from).clamp(0.0, 0.1) / 0.1;
        let input = 1.8 * (1.0 - ramp(1.0) + ramp(5.0) - ramp(9.0));
        let supply = match ns {
            ns if (1.0..1.1).contains(&ns) => -1e-3,
            ns if (1.1..4.0).contains(&ns) => -2e-9 - tail,
            ns if (4.0..5.0).contains(&ns) => -2e-9,
            ns if (5.0..5.1).contains(&ns) => -2e-3,
            ns if (5.1..9.0).contains(&ns) => -1e-9,
            ns if (9.0..9.1).contains(&ns) => -3e-3,
            ns if ns >= 9.1 => -2e-9,
            _ => -1e-9,
        };
        vec![time, 0.0, input, supply, 0.0]
    }

    fn run_prior(watch: Watch, step_ps: u64, tail: f64) -> Integrator {
        let mut integrator = Integrator::new(watch);
        integrator.start(&names()).unwrap();
        for count in 0..=(20_000 / step_ps) {
            if !integrator.point(&prior_point((count * step_ps) as f64 * 1e-12, tail)) {
                break;
            }
        }
        integrator
    }

    #[test]
    fn both_edges_follow_the_one_before() {
        let integrator = run_prior(prior_watch(), 1, 0.0);
        assert_eq!(integrator.outcome, Outcome::Closed);
        let [rise, fall] = integrator.raws.as_slice() else { panic!("{:?}", integrator.raws) };

        // the rise alone is in its window: 2 mA for 0.1 ns is 0.2 pC, and 2 nA over the 20 ps before it
        assert!((rise.start - 4.98e-9).abs() < 1e-15, "{}", rise.start);
        assert!((rise.charges["v_vpwr"] + 0.2e-12).abs() < 1e-15, "{}", rise.charges["v_vpwr"]);
        assert_eq!(rise.static_before["v_vpwr"], -2e-9);
        assert!((rise.prior_settled_at.unwrap() - 1.1e-9).abs() < 2e-12, "{:?}", rise.prior_settled_at);
        assert!(rise.window > 0.1e-9 && rise.window < 1e-9, "{}", rise.window);

        // the fall takes 0.3 pC and starts from the rise's static current
        assert!((fall.start - 8.98e-9).abs() < 1e-15, "{}", fall.start);
        assert!((fall.charges["v_vpwr"] + 0.3e-12).abs() < 1e-15, "{}", fall.charges["v_vpwr"]);
        assert_eq!(fall.static_before["v_vpwr"], -1e-9);
        assert!((fall.prior_settled_at.unwrap() - 5.1e-9).abs() < 2e-12, "{:?}", fall.prior_settled_at);

        // each window keeps its own edge's crossings, and the points add up
        for (raw, rising, time) in [(rise, true, 5.05e-9), (fall, false, 9.05e-9)] {
            let input: Vec<&Crossing> = raw.crossings.iter().filter(|crossing| crossing.signal == "input").collect();
            assert_eq!(input.len(), 1);
            assert!(input[0].rising == rising && (input[0].time - time).abs() < 1e-15, "{input:?}");
        }
        let last = fall.start + fall.window;
        assert_eq!(rise.points + fall.points, (last / 1e-12).round() as usize + 1);
    }

    #[test]
    fn an_unsettled_edge_before_fails() {
        // a tail of twice the settle current up to 4 ns still settles in the second before 4.98 ns
        assert_eq!(run_prior(prior_watch(), 1, 2.0 * SETTLE_CURRENT).outcome, Outcome::Closed);

        let mut late = prior_watch();
        late.edges[0] = edge(true, 3.92e-9, 4.02e-9, 0.0, -1e-9, 3.9e-9);
        assert_eq!(run_prior(late.clone(), 1, 2.0 * SETTLE_CURRENT).outcome, Outcome::Unsettled(0));

        // a tail of half the settle current lets the window open at 3.9 ns
        let settled = run_prior(late, 1, 0.5 * SETTLE_CURRENT);
        assert_ne!(settled.outcome, Outcome::Unsettled(0));
        assert!((settled.raws[0].start - 3.9e-9).abs() < 1e-15, "{}", settled.raws[0].start);

        // the rise's hold has not passed when a fall's window opens 10 ps after it ends
        let mut crowded = prior_watch();
        crowded.edges[1] = edge(false, 5.13e-9, 5.23e-9, 0.0, -2e-9, 5.11e-9);
        assert_eq!(run_prior(crowded, 1, 0.0).outcome, Outcome::Unsettled(1));
    }

    #[test]
    fn the_state_is_read_at_the_last_point_before_the_edge() {
        // the input is 0.9 V at 5.05 ns, half way up the rise, and 0 V until 5 ns
        let mut watch = prior_watch();
        watch.edges[0].expect = vec![Level { signal: "A".into(), node: "a".into(), volts: 0.0 }];
        let integrator = run_prior(watch.clone(), 1, 0.0);
        assert_eq!(integrator.outcome, Outcome::Closed);
        assert_eq!(integrator.raws[0].state["A"], 0.0);
        assert!(integrator.raws[1].state.is_empty());

        // an edge that starts half way up is read there
        watch.edges[0].edge_start = 5.05e-9;
        let integrator = run_prior(watch.clone(), 1, 0.0);
        assert!((integrator.raws[0].state["A"] - 0.9).abs() < 1e-9, "{:?}", integrator.raws[0].state);

        // an unsettled edge before still leaves the state read when the window was due
        let mut late = watch;
        late.edges[0].measure_from = 1.2e-9;
        late.edges[0].edge_start = 1.25e-9;
        let integrator = run_prior(late, 1, 2.0 * SETTLE_CURRENT);
        assert_eq!(integrator.outcome, Outcome::Unsettled(0));
        assert_eq!(integrator.raws[0].state["A"], 0.0);

        // a node the analysis lacks fails at the start
        let mut missing = prior_watch();
        missing.edges[1].expect = vec![Level { signal: "Q".into(), node: "q".into(), volts: 1.8 }];
        assert!(Integrator::new(missing).start(&names()).is_err());
    }

    #[test]
    fn a_window_that_opens_after_the_edge_fails() {
        let mut tight = prior_watch();
        tight.edges[0].edge_start = 4.99e-9;
        assert_eq!(run_prior(tight, 50, 0.0).outcome, Outcome::MissedStart(0));
    }

    #[test]
    fn garbled_edges_fail_at_the_start() {
        let mut after = prior_watch();
        after.edges[0].measure_from = 5.01e-9;
        assert!(Integrator::new(after).start(&names()).is_err());
        let mut overlapping = prior_watch();
        overlapping.prior.as_mut().unwrap().edge_end = 4.99e-9;
        assert!(Integrator::new(overlapping).start(&names()).is_err());
        let mut crossed = prior_watch();
        crossed.edges[1].measure_from = 5.05e-9;
        assert!(Integrator::new(crossed).start(&names()).is_err());
        let mut without_static = prior_watch();
        without_static.prior.as_mut().unwrap().static_after.clear();
        assert!(Integrator::new(without_static).start(&names()).is_err());
    }

    #[test]
    fn names_in_either_form() {
        assert_eq!(normalise("V(Y)"), "y");
        assert_eq!(normalise("i(v_load)"), "v_load#branch");
        assert_eq!(normalise("v_vpwr#branch"), "v_vpwr#branch");
    }
}
