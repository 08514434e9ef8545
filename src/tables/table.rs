use std::collections::BTreeMap;

use anyhow::{bail, Context, Result};

use crate::simulation::cases::{Point, Setup};
use crate::kits::cells::Arc;
use crate::simulation::deck;
use crate::tables::interp::Table;
use crate::simulation::measure::{Crossing, Raw};
use crate::simulation::store::Grid;

/// Figures of one case, derived from its raw crossings and charges.
#[derive(Clone, Debug, PartialEq)]
pub struct Figures {
    pub delay: Option<f64>,
    pub transition: Option<f64>,
    pub energy: f64,
    pub input_charge: f64,
}

fn crossing(raw: &Raw, signal: &str, volts: f64, rising: bool, last: bool) -> Result<f64> {
    let mut found = raw.crossings.iter().filter(|crossing: &&Crossing| {
        crossing.signal == signal && (crossing.volts - volts).abs() < 1e-12 && crossing.rising == rising
    });
    let time = if last { found.last() } else { found.next() };
    time.map(|crossing| crossing.time)
        .with_context(|| format!("{signal} has no {} crossing of {volts:.4} V", if rising { "rising" } else { "falling" }))
}

fn charge(raw: &Raw, source: &str) -> Result<f64> {
    raw.charges.get(source).copied().with_context(|| format!("the result has no charge of {source}"))
}

fn current(map: &BTreeMap<String, f64>, source: &str, which: &str) -> Result<f64> {
    map.get(source).copied().with_context(|| format!("the result has no static current of {source} {which} the edge"))
}

/// Internal energy of one edge: the charge delivered by the powered supplies less the
/// charge delivered to the load, times the supply, less leakage over the window.
pub fn energy_of(vdd: f64, powered: &[String], raw: &Raw) -> Result<f64> {
    let mut supplied = 0.0;
    let mut before = 0.0;
    let mut after = 0.0;
    for source in powered {
        supplied -= charge(raw, source)?;
        before -= current(&raw.static_before, source, "before")?;
        after -= current(&raw.static_after, source, "after")?;
    }
    let load = charge(raw, deck::LOAD_SOURCE)?;
    let leakage = vdd * 0.5 * (before + after);
    if !(raw.window > 0.0) {
        bail!("the result has no integration window");
    }
    Ok(vdd * (supplied - load.max(0.0)) - leakage * raw.window)
}

pub fn energy(setup: &Setup, raw: &Raw) -> Result<f64> {
    let powered: Vec<String> = setup.kit.power.iter().map(|pin| deck::source(pin)).collect();
    energy_of(setup.corner.vdd, &powered, raw)
}

/// The figures of one table edge of an arc. The input crosses in its own direction, which
/// on a flip-flop's clock arc is rising for both of the output's edges.
pub fn figures(setup: &Setup, arc: &Arc, rising: bool, raw: &Raw) -> Result<Figures> {
    let header = &setup.header;
    let vdd = setup.corner.vdd;
    let volts = |percent: f64| vdd * percent / 100.0;
    let input_rises = arc.input_rises(rising);
    let input = crossing(raw, "input", volts(if input_rises { header.input_rise } else { header.input_fall }), input_rises, false)?;
    let (delay, transition) = if arc.is_hidden() {
        (None, None)
    } else {
        let high = arc.output_after(rising);
        let (threshold, lower, upper) = if high {
            (header.output_rise, header.slew_lower_rise, header.slew_upper_rise)
        } else {
            (header.output_fall, header.slew_lower_fall, header.slew_upper_fall)
        };
        let output = crossing(raw, "output", volts(threshold), high, true)?;
        let first = crossing(raw, "output", volts(if high { lower } else { upper }), high, true)?;
        let second = crossing(raw, "output", volts(if high { upper } else { lower }), high, true)?;
        (Some(output - input), Some((second - first) / header.slew_derate))
    };
    let input_charge = -charge(raw, &deck::source(&arc.input))?;
    Ok(Figures { delay, transition, energy: energy(setup, raw)?, input_charge })
}

/// The figures of an arc on a grid, per table edge, in the order slews by loads. A table
/// edge that the arc lacks, such as the rise of a clear arc, has no rows.
#[derive(Clone, Debug)]
pub struct ArcTables {
    pub arc: Arc,
    pub grid: Grid,
    pub rise: Vec<Vec<Figures>>,
    pub fall: Vec<Vec<Figures>>,
}

/// Which quantity of a case a table holds.
#[derive(Clone, Copy, Debug, PartialEq)]
pub enum Quantity {
    Delay,
    Transition,
    Energy,
}

impl ArcTables {
    fn edge(&self, output_rises: bool) -> &Vec<Vec<Figures>> {
        // the table edge that moves the output in the wanted direction
        let rising = if self.arc.is_clocked() { output_rises } else { self.arc.output_after(true) == output_rises };
        if rising {
            &self.rise
        } else {
            &self.fall
        }
    }

    /// The rows of a table edge, which every table edge of the arc has.
    pub fn rows(&self, rising: bool) -> &Vec<Vec<Figures>> {
        if rising {
            &self.rise
        } else {
            &self.fall
        }
    }

    pub fn has_edge(&self, rising: bool) -> bool {
        self.arc.edges().contains(&rising)
    }

    fn take(&self, rows: &[Vec<Figures>], quantity: Quantity) -> Result<Table> {
        if rows.is_empty() {
            bail!("{} has no table of that edge", self.arc.name());
        }
        let mut values = Vec::new();
        for row in rows {
            let mut line = Vec::new();
            for figures in row {
                line.push(match quantity {
                    Quantity::Delay => figures.delay.context("a hidden edge has no delay")?,
                    Quantity::Transition => figures.transition.context("a hidden edge has no transition")?,
                    Quantity::Energy => figures.energy,
                });
            }
            values.push(line);
        }
        let index_2 = if self.arc.is_hidden() { Vec::new() } else { self.grid.loads.clone() };
        let table = Table { index_1: self.grid.slews.clone(), index_2, values };
        table.check()?;
        Ok(table)
    }

    /// cell_rise or cell_fall, rise_transition or fall_transition.
    pub fn timing(&self, quantity: Quantity, output_rises: bool) -> Result<Table> {
        self.take(self.edge(output_rises), quantity)
    }

    /// rise_power and fall_power: on an output by the output's edge, on an input's
    /// hidden power by the input's edge.
    pub fn power(&self, rises: bool) -> Result<Table> {
        let rows = if self.arc.is_hidden() { self.rows(rises) } else { self.edge(rises) };
        self.take(rows, Quantity::Energy)
    }
}

/// The points of an arc's grid, both input edges.
pub fn grid_points(arc: &Arc, grid: &Grid, expected: impl Fn(f64, f64) -> Option<f64>) -> Vec<Point> {
    let mut points = Vec::new();
    for rising in arc.edges() {
        for slew in &grid.slews {
            for load in &grid.loads {
                points.push(Point { arc: arc.name(), rising, slew: *slew, load: *load, expected: expected(*slew, *load) });
            }
        }
    }
    points
}

/// Assembles an arc's tables from answered cases.
pub fn assemble(
    setup: &Setup,
    arc: &Arc,
    grid: &Grid,
    answers: &BTreeMap<String, Raw>,
    expected: impl Fn(f64, f64) -> Option<f64>,
) -> Result<ArcTables> {
    let mut edges = Vec::new();
    for rising in [true, false] {
        let mut rows = Vec::new();
        if !arc.edges().contains(&rising) {
            edges.push(rows);
            continue;
        }
        for slew in &grid.slews {
            let mut row = Vec::new();
            for load in &grid.loads {
                let point = Point { arc: arc.name(), rising, slew: *slew, load: *load, expected: expected(*slew, *load) };
                let (spec, _) = setup.case(&point)?;
                let raw = answers
                    .get(&spec.key)
                    .with_context(|| format!("{} {} has no result at slew {slew:e} load {load:e}", setup.job.cell, arc.name()))?;
                row.push(figures(setup, arc, rising, raw).with_context(|| format!("{} {} slew {slew:e} load {load:e}", setup.job.cell, arc.name()))?);
            }
            rows.push(row);
        }
        edges.push(rows);
    }
    let fall = edges.pop().unwrap();
    let rise = edges.pop().unwrap();
    Ok(ArcTables { arc: arc.clone(), grid: grid.clone(), rise, fall })
}

/// Pin capacitance from the lightest-load cases of a pin's arcs: the median over slews
/// and side states of the input charge over the swing, per input edge. A flip-flop's
/// tables are sorted by the input's own direction, which a clock arc's two table edges
/// share.
pub fn pin_capacitance(tables: &[&ArcTables], vdd: f64) -> Result<(f64, f64)> {
    let mut rise = Vec::new();
    let mut fall = Vec::new();
    for table in tables {
        let lightest = table
            .grid
            .loads
            .iter()
            .enumerate()
            .min_by(|a, b| a.1.total_cmp(b.1))
            .map(|(index, _)| index)
            .context("a grid without loads")?;
        for edge in table.arc.edges() {
            let into = if table.arc.input_rises(edge) { &mut rise } else { &mut fall };
            for row in table.rows(edge) {
                into.push(row[lightest].input_charge.abs() / vdd);
            }
        }
    }
    Ok((median(&mut rise)?, median(&mut fall)?))
}

pub fn median(values: &mut [f64]) -> Result<f64> {
    if values.is_empty() {
        bail!("no values to take a median of");
    }
    if values.iter().any(|value| !value.is_finite()) {
        bail!("a value that is not finite");
    }
    values.sort_by(f64::total_cmp);
    let middle = values.len() / 2;
    Ok(if values.len() % 2 == 1 { values[middle] } else { 0.5 * (values[middle - 1] + values[middle]) })
}

#[cfg(test)]
mod tests {
    use super::*;

    fn raw(supply: f64, well: f64, load: f64, leak: f64) -> Raw {
        let mut raw = Raw { window: 2e-9, ..Raw::default() };
        for (source, value) in [("v_vpwr", supply), ("v_vpb", well), ("v_load", load)] {
            raw.charges.insert(source.into(), value);
        }
        for source in ["v_vpwr", "v_vpb"] {
            raw.static_before.insert(source.into(), if source == "v_vpwr" { -leak } else { 0.0 });
            raw.static_after.insert(source.into(), if source == "v_vpwr" { -3.0 * leak } else { 0.0 });
        }
        raw
    }

    fn powered() -> Vec<String> {
        vec!["v_vpwr".into(), "v_vpb".into()]
    }

    #[test]
    fn energy_by_hand() {
        // rising output: 30 fC from VPWR and 1 fC from VPB, 20 fC into the load
        // E = 1.8 V * (31 - 20) fC = 19.8 fJ
        let rising = energy_of(1.8, &powered(), &raw(-30e-15, -1e-15, 20e-15, 0.0)).unwrap();
        assert!((rising - 19.8e-15).abs() < 1e-21, "{rising}");

        // falling output: the load gives its charge back, nothing is subtracted
        let falling = energy_of(1.8, &powered(), &raw(-5e-15, 0.0, -20e-15, 0.0)).unwrap();
        assert!((falling - 9e-15).abs() < 1e-21, "{falling}");

        // leakage: 1 nA before and 3 nA after, 2 nA mean at 1.8 V over 2 ns is 7.2e-18 J
        let leaky = energy_of(1.8, &powered(), &raw(-5e-15, 0.0, -20e-15, 1e-9)).unwrap();
        assert!((falling - leaky - 7.2e-18).abs() < 1e-22, "{leaky}");
    }

    #[test]
    fn energy_needs_every_figure() {
        let mut missing = raw(-30e-15, -1e-15, 20e-15, 0.0);
        missing.charges.remove("v_load");
        assert!(energy_of(1.8, &powered(), &missing).is_err());
        let mut unwindowed = raw(-30e-15, -1e-15, 20e-15, 0.0);
        unwindowed.window = 0.0;
        assert!(energy_of(1.8, &powered(), &unwindowed).is_err());
        let mut no_static = raw(-30e-15, -1e-15, 20e-15, 0.0);
        no_static.static_after.clear();
        assert!(energy_of(1.8, &powered(), &no_static).is_err());
    }

    #[test]
    fn median_of_odd_and_even() {
        assert_eq!(median(&mut [3.0, 1.0, 2.0]).unwrap(), 2.0);
        assert_eq!(median(&mut [4.0, 1.0, 3.0, 2.0]).unwrap(), 2.5);
        assert_eq!(median(&mut [1.0, 4.0, 2.0, 3.0]).unwrap(), 2.5);
        assert!(median(&mut []).is_err());
        assert!(median(&mut [1.0, f64::NAN]).is_err());
    }
}
