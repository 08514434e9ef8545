use std::collections::BTreeMap;

use serde::{Deserialize, Serialize};

use crate::ngspice::Probe;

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

/// The opposite edge of the same input that comes before the measured one. Its settle
/// rule must hold before `measure_from`, where the integration of the measured edge starts,
/// so that floating internal nodes begin where switching leaves them.
#[derive(Clone, Debug, Serialize, Deserialize, PartialEq)]
pub struct Prior {
    pub edge_start: f64,
    pub edge_end: f64,
    pub final_output: f64,
    pub static_after: BTreeMap<String, f64>,
    pub measure_from: f64,
}

/// What the data callback watches in one case.
#[derive(Clone, Debug, Serialize, Deserialize, PartialEq)]
pub struct Watch {
    pub output: String,
    pub sources: Vec<String>,
    pub powered: Vec<String>,
    pub levels: Vec<Level>,
    pub edge_start: f64,
    pub edge_end: f64,
    pub final_output: f64,
    pub vdd: f64,
    pub static_after: BTreeMap<String, f64>,
    pub max_points: usize,
    pub prior: Option<Prior>,
}

#[derive(Clone, Debug, Serialize, Deserialize, PartialEq)]
pub struct Crossing {
    pub signal: String,
    pub volts: f64,
    pub rising: bool,
    pub time: f64,
}

/// Raw figures of one transient. Charges are the time integrals of ngspice's branch
/// currents, so a source that delivers current to the circuit integrates negative. The
/// window is the length of the integration, which starts at `start`.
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
}

#[derive(Clone, Debug, PartialEq)]
pub enum Outcome {
    Running,
    Closed,
    TooManyPoints,
    PriorUnsettled,
    MissedStart,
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

pub struct Integrator {
    watch: Watch,
    time_index: usize,
    output_index: usize,
    source_index: Vec<usize>,
    static_after: Vec<Option<f64>>,
    prior_static: Vec<Option<f64>>,
    level_index: Vec<usize>,
    previous: Option<Vec<f64>>,
    pub raw: Raw,
    pub outcome: Outcome,
    settle: Settle,
    prior_settle: Settle,
    measuring: bool,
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
            measuring: watch.prior.is_none(),
            watch,
            time_index: 0,
            output_index: 0,
            source_index: Vec::new(),
            static_after: Vec::new(),
            prior_static: Vec::new(),
            level_index: Vec::new(),
            previous: None,
            raw: Raw::default(),
            outcome: Outcome::Running,
            settle: Settle::default(),
            prior_settle: Settle::default(),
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

    fn statics(&self, currents: &BTreeMap<String, f64>, which: &str) -> Result<Vec<Option<f64>>, String> {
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

    /// Follows the preceding edge until the measured one is about to start, then starts
    /// the integration there. Returns false once the case has failed.
    fn before_measuring(&mut self, values: &[f64]) -> bool {
        let Some(prior) = &self.watch.prior else { return false };
        let (edge_start, edge_end, final_output, measure_from) = (prior.edge_start, prior.edge_end, prior.final_output, prior.measure_from);
        let time = values[self.time_index];
        if let Some(previous) = self.previous.take() {
            let step = time - previous[self.time_index];
            let charge = 0.5 * (self.supply_excess(&self.prior_static, &previous) + self.supply_excess(&self.prior_static, values)) * step;
            let near_rail = self.near(values, final_output);
            if self.raw.prior_settled_at.is_none() {
                if let Some(since) = self.prior_settle.step(time, charge, near_rail, edge_start, edge_end) {
                    self.raw.prior_settled_at = Some(since);
                }
            }
        }
        if time < measure_from {
            self.previous = Some(values.to_vec());
            return true;
        }
        self.raw.window = time;
        if self.raw.prior_settled_at.is_none() {
            self.outcome = Outcome::PriorUnsettled;
            return false;
        }
        if time > self.watch.edge_start {
            self.outcome = Outcome::MissedStart;
            return false;
        }

        // the measured edge's integration starts at this point
        self.measuring = true;
        self.raw.start = time;
        let statics = self.watch.prior.as_ref().map(|prior| &prior.static_after);
        for source in &self.watch.sources {
            self.raw.charges.insert(source.clone(), 0.0);
            if let Some(current) = statics.and_then(|statics| statics.get(source)) {
                self.raw.static_before.insert(source.clone(), *current);
            }
        }
        self.previous = Some(values.to_vec());
        true
    }
}

impl Probe for Integrator {
    fn start(&mut self, names: &[String]) -> Result<(), String> {
        self.time_index = find(names, "time")?;
        self.output_index = find(names, &self.watch.output.to_lowercase())?;
        self.source_index = self
            .watch
            .sources
            .iter()
            .map(|source| find(names, &format!("{}#branch", source.to_lowercase())))
            .collect::<Result<_, _>>()?;
        self.static_after = self.statics(&self.watch.static_after, "after the edge")?;
        if let Some(prior) = &self.watch.prior {
            if !(prior.edge_start < prior.edge_end && prior.edge_end <= prior.measure_from && prior.measure_from <= self.watch.edge_start) {
                return Err(format!(
                    "the preceding edge ({:e} s to {:e} s) does not end before the measured one starts at {:e} s",
                    prior.edge_start, prior.edge_end, prior.measure_from
                ));
            }
            self.prior_static = self.statics(&prior.static_after, "before the edge")?;
        }
        self.level_index = self
            .watch
            .levels
            .iter()
            .map(|level| find(names, &level.node.to_lowercase()))
            .collect::<Result<_, _>>()?;
        Ok(())
    }

    fn point(&mut self, values: &[f64]) -> bool {
        if self.outcome != Outcome::Running {
            return false;
        }
        self.raw.points += 1;
        if self.raw.points > self.watch.max_points {
            self.outcome = Outcome::TooManyPoints;
            return false;
        }
        if !self.measuring {
            return self.before_measuring(values);
        }
        let time = values[self.time_index];

        // static currents at the operating point
        if self.previous.is_none() {
            for (source, index) in self.watch.sources.iter().zip(&self.source_index) {
                self.raw.static_before.insert(source.clone(), values[*index]);
                self.raw.charges.insert(source.clone(), 0.0);
            }
            self.previous = Some(values.to_vec());
            return true;
        }
        let previous = self.previous.take().unwrap();
        let step = time - previous[self.time_index];

        // trapezoidal charges
        for (source, index) in self.watch.sources.iter().zip(&self.source_index) {
            *self.raw.charges.get_mut(source).unwrap() += 0.5 * (previous[*index] + values[*index]) * step;
        }

        // threshold crossings
        for (level, index) in self.watch.levels.iter().zip(&self.level_index) {
            let (before, after) = (previous[*index], values[*index]);
            let rising = before < level.volts && after >= level.volts;
            let falling = before > level.volts && after <= level.volts;
            if (rising || falling) && after != before {
                let kept = self
                    .raw
                    .crossings
                    .iter()
                    .filter(|crossing| crossing.signal == level.signal && crossing.volts == level.volts)
                    .count();
                if kept < CROSSINGS_KEPT {
                    let share = (level.volts - before) / (after - before);
                    self.raw.crossings.push(Crossing {
                        signal: level.signal.clone(),
                        volts: level.volts,
                        rising,
                        time: previous[self.time_index] + share * step,
                    });
                }
            }
        }

        // settle rule
        let charge = 0.5 * (self.supply_excess(&self.static_after, &previous) + self.supply_excess(&self.static_after, values)) * step;
        let near_rail = self.near(values, self.watch.final_output);
        let settled = self.settle.step(time, charge, near_rail, self.watch.edge_start, self.watch.edge_end);
        self.raw.window = time - self.raw.start;
        self.previous = Some(values.to_vec());
        if let Some(since) = settled {
            self.raw.settled_at = since;
            self.outcome = Outcome::Closed;
            return false;
        }
        true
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

    fn watch(max_points: usize) -> Watch {
        Watch {
            output: "y".into(),
            sources: vec!["v_vpwr".into(), "v_load".into()],
            powered: vec!["v_vpwr".into()],
            levels: vec![
                Level { signal: "input".into(), node: "a".into(), volts: 0.9 },
                Level { signal: "output".into(), node: "y".into(), volts: 0.9 },
            ],
            edge_start: 1e-9,
            edge_end: 2e-9,
            final_output: 0.0,
            vdd: 1.8,
            static_after: [("v_vpwr".to_string(), -1e-9)].into_iter().collect(),
            max_points,
            prior: None,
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
        let raw = &integrator.raw;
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
    }

    #[test]
    fn a_tail_above_the_settle_current_keeps_the_window_open() {
        let mut integrator = Integrator::new(watch(100_000));
        integrator.start(&names()).unwrap();
        let mut time = 0.0;
        while time <= 20e-9 {
            let mut values = point(time);
            if time > 3e-9 {
                values[3] = -1e-9 - 2.0 * SETTLE_CURRENT;
            }
            if !integrator.point(&values) {
                break;
            }
            time += 1e-12;
        }
        assert_eq!(integrator.outcome, Outcome::Running);

        let mut integrator = Integrator::new(watch(100_000));
        integrator.start(&names()).unwrap();
        let mut time = 0.0;
        while time <= 20e-9 {
            let mut values = point(time);
            if time > 3e-9 {
                values[3] = -1e-9 - 0.5 * SETTLE_CURRENT;
            }
            if !integrator.point(&values) {
                break;
            }
            time += 1e-12;
        }
        assert_eq!(integrator.outcome, Outcome::Closed);
    }

    #[test]
    fn point_limit_and_missing_vectors() {
        let mut integrator = Integrator::new(watch(100));
        run(&mut integrator, 1e-12, 20e-9);
        assert_eq!(integrator.outcome, Outcome::TooManyPoints);

        let mut integrator = Integrator::new(watch(100));
        assert!(integrator.start(&["time".to_string(), "v(y)".to_string()]).is_err());
        let mut without_static = watch(100);
        without_static.static_after.clear();
        assert!(Integrator::new(without_static).start(&names()).is_err());
    }

    // a hidden-power rise of the input at 5 to 5.1 ns after a fall at 1 to 1.1 ns, the
    // output held low; the supply draws 1 mA over the fall and 2 mA over the rise, 2 nA
    // between them and 1 nA before and after, plus `tail` after the fall until 4 ns
    fn prior_watch() -> Watch {
        let mut watch = watch(100_000);
        watch.edge_start = 5e-9;
        watch.edge_end = 5.1e-9;
        watch.prior = Some(Prior {
            edge_start: 1e-9,
            edge_end: 1.1e-9,
            final_output: 0.0,
            static_after: [("v_vpwr".to_string(), -2e-9)].into_iter().collect(),
            measure_from: 4.98e-9,
        });
        watch
    }

    fn prior_point(time: f64, tail: f64) -> Vec<f64> {
        let ns = time * 1e9;
        let input = 1.8 * (1.0 - (ns - 1.0).clamp(0.0, 0.1) / 0.1 + (ns - 5.0).clamp(0.0, 0.1) / 0.1);
        let supply = match ns {
            ns if (1.0..1.1).contains(&ns) => -1e-3,
            ns if (1.1..4.0).contains(&ns) => -2e-9 - tail,
            ns if (4.0..5.0).contains(&ns) => -2e-9,
            ns if (5.0..5.1).contains(&ns) => -2e-3,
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
    fn the_preceding_edge_settles_before_the_window() {
        let integrator = run_prior(prior_watch(), 1, 0.0);
        assert_eq!(integrator.outcome, Outcome::Closed);
        let raw = &integrator.raw;

        // only the rise is integrated: 2 mA for 0.1 ns is 0.2 pC, and 2 nA over the 20 ps before it
        assert!((raw.start - 4.98e-9).abs() < 1e-15, "{}", raw.start);
        let supply = raw.charges["v_vpwr"];
        assert!((supply + 0.2e-12).abs() < 1e-15, "{supply}");
        assert_eq!(raw.static_before["v_vpwr"], -2e-9);
        assert!((raw.prior_settled_at.unwrap() - 1.1e-9).abs() < 2e-12, "{:?}", raw.prior_settled_at);
        assert!(raw.window > 0.1e-9 && raw.window < 1e-9, "{}", raw.window);

        // the fall's input crossing is not kept, the rise's is
        let input: Vec<&Crossing> = raw.crossings.iter().filter(|crossing| crossing.signal == "input").collect();
        assert_eq!(input.len(), 1);
        assert!(input[0].rising && (input[0].time - 5.05e-9).abs() < 1e-15);
    }

    #[test]
    fn an_unsettled_preceding_edge_fails() {
        // a tail of twice the settle current up to 4 ns still settles in the second before 4.98 ns
        assert_eq!(run_prior(prior_watch(), 1, 2.0 * SETTLE_CURRENT).outcome, Outcome::Closed);

        let mut late = prior_watch();
        late.prior.as_mut().unwrap().measure_from = 3.9e-9;
        late.edge_start = 3.92e-9;
        late.edge_end = 4.02e-9;
        assert_eq!(run_prior(late.clone(), 1, 2.0 * SETTLE_CURRENT).outcome, Outcome::PriorUnsettled);

        // a tail of half the settle current lets the measured window open at 3.9 ns
        let settled = run_prior(late, 1, 0.5 * SETTLE_CURRENT);
        assert_ne!(settled.outcome, Outcome::PriorUnsettled);
        assert!((settled.raw.start - 3.9e-9).abs() < 1e-15, "{}", settled.raw.start);
    }

    #[test]
    fn a_window_that_opens_after_the_edge_fails() {
        let mut tight = prior_watch();
        tight.edge_start = 4.99e-9;
        assert_eq!(run_prior(tight, 50, 0.0).outcome, Outcome::MissedStart);
    }

    #[test]
    fn a_garbled_preceding_edge_fails_at_the_start() {
        let mut after = prior_watch();
        after.prior.as_mut().unwrap().measure_from = 5.01e-9;
        assert!(Integrator::new(after).start(&names()).is_err());
        let mut overlapping = prior_watch();
        overlapping.prior.as_mut().unwrap().edge_end = 4.99e-9;
        assert!(Integrator::new(overlapping).start(&names()).is_err());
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
