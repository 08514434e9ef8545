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
}

#[derive(Clone, Debug, Serialize, Deserialize, PartialEq)]
pub struct Crossing {
    pub signal: String,
    pub volts: f64,
    pub rising: bool,
    pub time: f64,
}

/// Raw figures of one transient. Charges are the time integrals of ngspice's branch
/// currents, so a source that delivers current to the circuit integrates negative.
#[derive(Clone, Debug, Serialize, Deserialize, PartialEq, Default)]
pub struct Raw {
    pub crossings: Vec<Crossing>,
    pub charges: BTreeMap<String, f64>,
    pub static_before: BTreeMap<String, f64>,
    pub static_after: BTreeMap<String, f64>,
    pub window: f64,
    pub settled_at: f64,
    pub points: usize,
}

#[derive(Clone, Debug, PartialEq)]
pub enum Outcome {
    Running,
    Closed,
    TooManyPoints,
}

pub struct Integrator {
    watch: Watch,
    time_index: usize,
    output_index: usize,
    source_index: Vec<usize>,
    static_after: Vec<Option<f64>>,
    level_index: Vec<usize>,
    previous: Option<Vec<f64>>,
    pub raw: Raw,
    pub outcome: Outcome,
    excess: f64,
    band_since: Option<f64>,
    history: std::collections::VecDeque<(f64, f64)>,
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
            watch,
            time_index: 0,
            output_index: 0,
            source_index: Vec::new(),
            static_after: Vec::new(),
            level_index: Vec::new(),
            previous: None,
            raw: Raw::default(),
            outcome: Outcome::Running,
            excess: 0.0,
            band_since: None,
            history: std::collections::VecDeque::new(),
        }
    }

    /// Supply current beyond the final static current, in ngspice's sign.
    fn supply_excess(&self, values: &[f64]) -> f64 {
        self.source_index
            .iter()
            .zip(&self.static_after)
            .filter_map(|(index, after)| after.map(|after| values[*index] - after))
            .sum()
    }

    fn near_rail(&self, values: &[f64]) -> bool {
        (values[self.output_index] - self.watch.final_output).abs() <= OUTPUT_SETTLE_SHARE * self.watch.vdd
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
        self.static_after = Vec::new();
        for source in &self.watch.sources {
            if !self.watch.powered.contains(source) {
                self.static_after.push(None);
                continue;
            }
            match self.watch.static_after.get(source) {
                Some(current) => self.static_after.push(Some(*current)),
                None => return Err(format!("no static current after the edge for supply {source}")),
            }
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
        self.excess += 0.5 * (self.supply_excess(&previous) + self.supply_excess(values)) * step;
        if time >= self.watch.edge_end && self.near_rail(values) {
            let since = *self.band_since.get_or_insert(time);
            let hold = HOLD_MIN.max(HOLD_SHARE * (since - self.watch.edge_start));
            self.history.push_back((time, self.excess));
            while self.history.len() >= 2 && self.history[1].0 <= time - hold {
                self.history.pop_front();
            }
            let (then, excess_then) = self.history[0];
            if time - since >= hold && then <= time - hold && (self.excess - excess_then).abs() <= SETTLE_CURRENT * (time - then) {
                self.raw.window = time;
                self.raw.settled_at = since;
                self.outcome = Outcome::Closed;
                self.previous = Some(values.to_vec());
                return false;
            }
        } else {
            self.band_since = None;
            self.history.clear();
        }
        self.raw.window = time;
        self.previous = Some(values.to_vec());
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

    #[test]
    fn names_in_either_form() {
        assert_eq!(normalise("V(Y)"), "y");
        assert_eq!(normalise("i(v_load)"), "v_load#branch");
        assert_eq!(normalise("v_vpwr#branch"), "v_vpwr#branch");
    }
}
