use std::path::{Path, PathBuf};

use anyhow::{bail, Context, Result};

use crate::cells::{Arc, Cell, CellsFile};
use crate::deck::{self, InputPin, Supply};
use crate::includes;
use crate::key::{self, SessionKey};
use crate::kit::{Corner, Header, Kit};
use crate::measure::{Level, Prior, Watch};
use crate::store::CaseRow;
use crate::sweep::{Job, Limits, OptionSet, Plan};
use crate::worker::{CaseSpec, Required, SessionSpec};

/// Time before the input edge, so that the operating point is taken on a still circuit.
pub const EDGE_START: f64 = 20e-12;
/// Output slew at which the load axis ends.
pub const LAST_SLEW: f64 = 1.5e-9;
/// Largest and smallest fine step, and the smallest over the ramp.
pub const STEP_MAX: f64 = 20e-12;
pub const STEP_MIN: f64 = 1e-12;
pub const RAMP_STEP_MIN: f64 = 0.5e-12;
/// Points per ramp or output slew.
pub const STEPS_PER_EDGE: f64 = 20.0;
/// Largest step once the breakpoints of the edge are past.
pub const TAIL_STEP: f64 = 200e-12;
/// Breakpoints last this many expected output slews after the ramp, and no less than
/// the time after it.
pub const BREAK_SLEWS: f64 = 3.0;
pub const BREAK_AFTER: f64 = 200e-12;
/// The zero-volt pulse sources that set the breakpoints of the ramp, of the output's
/// edge and of the preceding edge's ramp, and the lines that take their breakpoints away.
pub const RAMP_BREAK: &str = "v_ramp_break";
pub const OUTPUT_BREAK: &str = "v_output_break";
pub const PRIOR_BREAK: &str = "v_prior_break";
pub const NO_BREAKS: [&str; 3] = [
    "alter @v_ramp_break[pulse] = [ 0 0 0 1e-12 1e-12 1e-12 4e-12 1 ]",
    "alter @v_output_break[pulse] = [ 0 0 0 1e-12 1e-12 1e-12 4e-12 1 ]",
    "alter @v_prior_break[pulse] = [ 0 0 0 1e-12 1e-12 1e-12 4e-12 1 ]",
];

/// An alter line that makes a zero-volt pulse source break every `gap` from `from` to `until`.
pub fn breaks(source: &str, from: f64, until: f64, gap: f64) -> String {
    let cycles = ((until - from) / (4.0 * gap)).ceil().max(1.0);
    format!("alter @{source}[pulse] = [ 0 0 {from:e} {gap:e} {gap:e} {gap:e} {:e} {cycles} ]", 4.0 * gap)
}

/// Time allowed after the edge for the output and supply to settle, beyond ten output
/// slews. The body networks of the sky130 models need tens of ns to fade below the
/// settle current.
pub const SETTLE_ALLOWANCE: f64 = 50e-9;

/// Where `signoff extract` writes the netlists it extracts.
const EXTRACTED: &str = "build/extracted";

fn missing_netlist(cell: &str, path: &Path) -> String {
    let looked = format!("the netlist of {cell}, looked for at {}", path.display());
    if path.parent() == Some(Path::new(EXTRACTED)) {
        format!("{looked} (run signoff extract first)")
    } else {
        looked
    }
}

/// Everything a job's cases share.
pub struct Setup {
    pub job: Job,
    pub kit: Kit,
    pub corner: Corner,
    pub header: Header,
    pub cell: Cell,
    pub arcs: Vec<Arc>,
    /// From the kit's LEF.
    pub area: f64,
    pub deck_text: String,
    pub session: SessionKey,
    pub options: OptionSet,
    pub limits: Limits,
    pub netlist: PathBuf,
}

/// One simulation point of a job: an arc, the input's direction, slew and load.
#[derive(Clone, Debug, PartialEq)]
pub struct Point {
    pub arc: String,
    pub rising: bool,
    pub slew: f64,
    pub load: f64,
    /// Output slew expected at this point, which sets the step and the stop time.
    pub expected: Option<f64>,
}

pub fn edge_name(rising: bool) -> &'static str {
    if rising {
        "rise"
    } else {
        "fall"
    }
}

fn pwl(levels: &[(f64, f64)]) -> String {
    levels.iter().map(|(time, volts)| format!("{time:e} {volts:e}")).collect::<Vec<_>>().join(" ")
}

impl Setup {
    pub fn new(plan: &Plan, job: &Job, cells: &CellsFile, simulator: &str) -> Result<Setup> {
        let kit = Kit::load(&Path::new(&plan.file.kits).join(format!("{}.toml", job.kit)))?;
        Setup::with_kit(plan, job, cells, simulator, kit)
    }

    pub fn with_kit(plan: &Plan, job: &Job, cells: &CellsFile, simulator: &str, kit: Kit) -> Result<Setup> {
        let kit = kit.with_models(&job.models)?;
        let corner = kit.corner(&job.corner)?.clone();
        let header = kit.header(&job.corner)?;
        let cell = cells.get(&job.cell)?.clone();
        let arcs = cell.arcs().with_context(|| format!("cells file {}", cells.file.display()))?;
        for input in &cell.inputs {
            if !arcs.iter().any(|arc| !arc.is_hidden() && arc.input == *input) {
                bail!("{}: {} input {input} has no timed arc to take its capacitance from", cells.file.display(), cell.name);
            }
        }
        let area = kit.area(&job.cell)?;
        let options = plan.file.options.get(&job.options).context("option set")?.clone();
        kit.write_netlist(&job.cell)?;
        let netlist = kit.netlist(&job.cell)?;
        let netlist = netlist.canonicalize().with_context(|| missing_netlist(&job.cell, &netlist))?;
        let models = kit.models()?;
        let models = models.canonicalize().with_context(|| format!("the kit's model file {}", models.display()))?;
        let subckt = kit.cell_name(&job.cell);
        let ports = deck::subckt_ports(&netlist, &subckt)?;

        let mut supplies = Vec::new();
        for pin in &kit.power {
            supplies.push(Supply { pin: pin.clone(), node: deck::node(pin), volts: corner.vdd });
        }
        for pin in &kit.ground {
            supplies.push(Supply { pin: pin.clone(), node: deck::node(pin), volts: 0.0 });
        }
        let inputs: Vec<InputPin> = cell.inputs.iter().map(|pin| InputPin { name: pin.clone(), node: deck::node(pin) }).collect();
        let sources = Self::source_names(&kit, &cell);
        let fields = deck::session_fields(
            &job.kit,
            &job.corner,
            &job.cell,
            &models,
            &corner.section,
            &netlist,
            &subckt,
            &ports,
            corner.temp,
            &supplies,
            &inputs,
            &cell.output,
            1e-15,
            &sources,
        );
        let deck_text = deck::render(Path::new(&plan.file.deck), fields)?;
        let reads = includes::files_read(&deck_text, Path::new("."))?;
        let session = SessionKey {
            deck: key::portable(&deck_text)?,
            options: options.commands.clone(),
            init: options.init.clone(),
            simulator: simulator.to_string(),
            measurement: key::measurement_version().to_string(),
            files: key::files_digest(&reads)?,
        };
        Ok(Setup { job: job.clone(), kit, corner, header, cell, arcs, area, deck_text, session, options, limits: plan.file.limits.clone(), netlist })
    }

    fn source_names(kit: &Kit, cell: &Cell) -> Vec<String> {
        let mut sources: Vec<String> = kit.power.iter().chain(&kit.ground).map(|pin| deck::source(pin)).collect();
        sources.push(deck::LOAD_SOURCE.to_string());
        sources.extend(cell.inputs.iter().map(|pin| deck::source(pin)));
        sources
    }

    pub fn arc(&self, name: &str) -> Result<&Arc> {
        self.arcs.iter().find(|arc| arc.name() == name).with_context(|| format!("{} has no arc {name}", self.cell.name))
    }

    pub fn session_spec(&self, deck_path: &Path) -> SessionSpec {
        SessionSpec { deck: deck_path.to_path_buf(), init: self.options.init.clone(), options: self.options.commands.clone() }
    }

    fn volts(&self, percent: f64) -> f64 {
        self.corner.vdd * percent / 100.0
    }

}

/// The alter lines that set up an input edge and the load, the lines that hold the
/// inputs at their final levels and at their levels before the edge, the edge's start
/// and end, and the start and end of the preceding edge where there is one.
pub struct Stimulus {
    pub alter: Vec<String>,
    pub settle: Vec<String>,
    pub before: Vec<String>,
    pub start: f64,
    pub end: f64,
    pub prior: Option<(f64, f64)>,
}

/// Corners of an input's PWL from `from` to `to` over `ramp`, the measured edge's start,
/// and the preceding edge's start and end. With `prior`, the input first goes the other
/// way over that edge's own ramp, and the measured edge starts the gap after it ends, with
/// a corner where the measured window opens so that a time point falls there.
pub fn input_levels(from: f64, to: f64, ramp: f64, prior: Option<(f64, f64)>) -> (Vec<(f64, f64)>, f64, Option<(f64, f64)>) {
    match prior {
        None => (vec![(0.0, from), (EDGE_START, from), (EDGE_START + ramp, to)], EDGE_START, None),
        Some((prior_ramp, gap)) => {
            let prior_end = EDGE_START + prior_ramp;
            let start = prior_end + gap;
            let levels = vec![(0.0, to), (EDGE_START, to), (prior_end, from), (start - EDGE_START, from), (start, from), (start + ramp, to)];
            (levels, start, Some((EDGE_START, prior_end)))
        }
    }
}

impl Setup {
    /// The stimulus of an edge. With `gap`, the input first makes the opposite edge at the
    /// usual start, and the measured edge starts `gap` after that edge has ended.
    pub fn stimulus(&self, arc: &Arc, rising: bool, slew: f64, load: f64, gap: Option<f64>) -> Stimulus {
        let vdd = self.corner.vdd;
        let ramp = self.header.ramp(slew, rising);
        let (from, to) = if rising { (0.0, vdd) } else { (vdd, 0.0) };
        let mut alter = Vec::new();
        let mut settle = Vec::new();
        let mut before = Vec::new();
        let prior_ramp = gap.map(|gap| (self.header.ramp(slew, !rising), gap));
        let (levels, start, prior) = input_levels(from, to, ramp, prior_ramp);
        let end = start + ramp;
        alter.push(format!("alter @{}[pwl] = [ {} ]", deck::source(&arc.input), pwl(&levels)));
        settle.push(format!("alter @{}[pwl] = [ {} ]", deck::source(&arc.input), pwl(&[(0.0, to), (1.0, to)])));
        before.push(format!("alter @{}[pwl] = [ {} ]", deck::source(&arc.input), pwl(&[(0.0, from), (1.0, from)])));
        for (pin, high) in &arc.side.0 {
            let level = if *high { vdd } else { 0.0 };
            let line = format!("alter @{}[pwl] = [ {} ]", deck::source(pin), pwl(&[(0.0, level), (1.0, level)]));
            alter.push(line.clone());
            settle.push(line.clone());
            before.push(line);
        }
        alter.push(format!("alter {} = {:e}", deck::LOAD_CAPACITOR, load));
        Stimulus { alter, settle, before, start, end, prior }
    }

    /// A case whose edge follows the opposite edge of its input, so that a node that the
    /// side state leaves floating or weakly driven starts where switching left it and not
    /// at its leakage-set operating point.
    pub fn case(&self, point: &Point) -> Result<(CaseSpec, CaseRow)> {
        self.case_with(point, true)
    }

    /// A case that follows the opposite edge or, for the bench's comparison, starts from
    /// the operating point.
    pub fn case_with(&self, point: &Point, prior: bool) -> Result<(CaseSpec, CaseRow)> {
        let arc = self.arc(&point.arc)?;
        let vdd = self.corner.vdd;

        // The preceding edge gets the same allowance to settle as the measured one, and
        // its settle rule must hold before the measured edge starts.
        let expected = point.expected.unwrap_or(LAST_SLEW);
        let allowance = SETTLE_ALLOWANCE + 10.0 * expected;
        let Stimulus { alter, settle, before, start, end, prior } =
            self.stimulus(arc, point.rising, point.slew, point.load, prior.then_some(allowance));
        let ramp = end - start;

        // step and stop
        let ramp_gap = (ramp.min(expected) / STEPS_PER_EDGE).clamp(RAMP_STEP_MIN, STEP_MAX);
        let output_gap = (expected / STEPS_PER_EDGE).clamp(STEP_MIN, STEP_MAX);
        let stop = end + allowance;
        let tran = format!("tran {ramp_gap:e} {stop:e} 0 {TAIL_STEP:e}");

        // Zero-volt pulses put a breakpoint every fine step over the ramp and then over a
        // few output slews, and ngspice steps no more than a tenth of the gap after each
        // breakpoint. The crossings are thus taken on a fine step while the settling tail
        // runs on a coarse one, which a maximum step alone can't give. Sparser pulses are
        // no cheaper in accuracy, because each breakpoint drops ngspice to a first-order
        // step that integrates the fast edge's well currents poorly.
        let output_until = end + (BREAK_SLEWS * expected).max(BREAK_AFTER);
        let mut alter = alter;
        alter.push(breaks(RAMP_BREAK, start, end, ramp_gap));
        alter.push(breaks(OUTPUT_BREAK, end, output_until, output_gap));
        alter.push(match prior {
            Some((prior_start, prior_end)) => breaks(PRIOR_BREAK, prior_start, prior_end, ramp_gap),
            None => NO_BREAKS[2].to_string(),
        });

        // watched levels
        let input_node = deck::node(&arc.input);
        let input_level = self.volts(if point.rising { self.header.input_rise } else { self.header.input_fall });
        let mut levels = vec![Level { signal: "input".into(), node: input_node, volts: input_level }];
        let mut required = vec![Required { signal: "input".into(), volts: input_level, rising: point.rising }];
        let output_high = arc.output_after(point.rising);
        if !arc.is_hidden() {
            let (delay, lower, upper) = if output_high {
                (self.header.output_rise, self.header.slew_lower_rise, self.header.slew_upper_rise)
            } else {
                (self.header.output_fall, self.header.slew_lower_fall, self.header.slew_upper_fall)
            };
            for percent in [delay, lower, upper] {
                let volts = self.volts(percent);
                if !levels.iter().any(|level| level.signal == "output" && level.volts == volts) {
                    levels.push(Level { signal: "output".into(), node: deck::node(&arc.output), volts });
                }
                required.push(Required { signal: "output".into(), volts, rising: output_high });
            }
        }

        let watch = Watch {
            output: deck::node(&arc.output),
            sources: Self::source_names(&self.kit, &self.cell),
            powered: self.kit.power.iter().map(|pin| deck::source(pin)).collect(),
            levels,
            edge_start: start,
            edge_end: end,
            final_output: if output_high { vdd } else { 0.0 },
            vdd,
            static_after: Default::default(),
            max_points: self.limits.max_points,
            prior: prior.map(|(prior_start, prior_end)| Prior {
                edge_start: prior_start,
                edge_end: prior_end,
                final_output: if arc.output_after(!point.rising) { vdd } else { 0.0 },
                static_after: Default::default(),
                measure_from: start - EDGE_START,
            }),
        };
        let before = if prior.is_some() { before } else { Vec::new() };
        let mut spec = CaseSpec { key: String::new(), settle, before, alter, tran, watch, required };
        spec.key = self.session.case(&[serde_json::to_string(&spec)?]);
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

    fn setup_error(cells: &str, cell: &str, kit: Kit) -> String {
        let plan = Plan::load(Path::new("plans/ci.toml")).unwrap();
        let cells = CellsFile::load(Path::new(cells)).unwrap();
        let job = plan.jobs.iter().find(|job| job.cell == cell).unwrap();
        match Setup::with_kit(&plan, job, &cells, "simulator", kit) {
            Ok(_) => panic!("the setup of {cell} passed"),
            Err(error) => format!("{error:#}"),
        }
    }

    #[test]
    fn a_cell_the_kit_lacks_fails_before_its_netlist() {
        let mut kit = Kit::load(Path::new("kits/sky130hd.toml")).unwrap();
        kit.lef = "tests/cases/lef_without_inv_8.lef".into();
        let error = setup_error("cells.toml", "inv_8", kit);
        assert!(error.contains("kit sky130hd has no cell inv_8") && error.contains("lef_without_inv_8.lef"), "{error}");
        assert!(!error.contains("signoff extract"), "{error}");
    }

    #[test]
    fn a_missing_netlist_names_its_path() {
        let mut kit = Kit::load(Path::new("kits/sky130hd.toml")).unwrap();
        kit.netlist = "tests/cases/no_such_folder/{cell}.spice".into();
        let error = setup_error("cells.toml", "inv_8", kit);
        assert!(error.contains("tests/cases/no_such_folder/sky130_fd_sc_hd__inv_8.spice"), "{error}");
        assert!(!error.contains("signoff extract"), "{error}");
    }

    #[test]
    fn extract_advice_only_where_signoff_writes() {
        let extracted = missing_netlist("inv_8", Path::new("build/extracted/sky130_fd_sc_hd__inv_8.spice"));
        assert!(extracted.contains("build/extracted/sky130_fd_sc_hd__inv_8.spice (run signoff extract first)"), "{extracted}");
        let elsewhere = missing_netlist("inv_8", Path::new("build/netlists/sky130hd/sky130_fd_sc_hd__inv_8.spice"));
        assert!(!elsewhere.contains("signoff extract"), "{elsewhere}");
    }

    fn two_kits(kit: &str, cell: &str) -> Setup {
        let plan = Plan::load(Path::new("tests/cases/plan_two_kits.toml")).unwrap();
        let cells = CellsFile::load(Path::new(&plan.file.cells)).unwrap();
        let job = plan.jobs.iter().find(|job| job.kit == kit && job.cell == cell).unwrap();
        Setup::new(&plan, job, &cells, "simulator").unwrap()
    }

    #[test]
    fn a_plain_cell_is_set_up_from_its_converted_netlist() {
        let root = std::env::current_dir().unwrap().canonicalize().unwrap();
        let plain = two_kits("sky130hdll", "a21oi_2");
        let converted = root.join("build/netlists/sky130hdll/sky130_fd_sc_hdll__a21oi_2.spice");
        assert_eq!(plain.netlist, converted);
        assert!(plain.deck_text.contains(&format!("\n.include {}\n", converted.display())), "{}", plain.deck_text);
        let reads = includes::paths(&includes::files_read(&plain.deck_text, Path::new(".")).unwrap());
        assert!(reads.contains(&converted), "{reads:?}");
        let text = std::fs::read_to_string(&converted).unwrap();
        assert!(text.starts_with("* generated by pirb from $PDK_ROOT/sky130_fd_sc_hdll/cdl/sky130_fd_sc_hdll.cdl"), "{text}");

        let extracted = two_kits("sky130hdll", "inv_8");
        assert_eq!(extracted.netlist, root.join("build/extracted/sky130_fd_sc_hdll__inv_8.spice"));
    }

    /// A session deck with the facts that differ between kits put back to names.
    fn without_kit_facts(setup: &Setup) -> String {
        let subckt = setup.kit.cell_name(&setup.job.cell);
        let ports: Vec<String> = deck::subckt_ports(&setup.netlist, &subckt).unwrap().iter().map(|port| deck::node(port)).collect();
        let mut text = setup.deck_text.clone();
        for (fact, name) in [
            (format!("* pirb session deck for {} of {} at tt\n", setup.job.cell, setup.job.kit), "* pirb session deck for CELL of KIT at tt\n".to_string()),
            (format!("\n.include {}\n", setup.netlist.display()), "\n.include NETLIST\n".to_string()),
            (format!("\nX_DUT {} {subckt}\n", ports.join(" ")), "\nX_DUT PORTS SUBCKT\n".to_string()),
        ] {
            assert_eq!(text.matches(&fact).count(), 1, "{fact} in\n{text}");
            text = text.replace(&fact, &name);
        }
        text
    }

    #[test]
    fn decks_of_the_two_kits_differ_only_in_kit_facts() {
        for cell in ["inv_8", "a21oi_2"] {
            let hd = two_kits("sky130hd", cell);
            let hdll = two_kits("sky130hdll", cell);
            assert_ne!(hd.deck_text, hdll.deck_text);
            assert_eq!(without_kit_facts(&hd), without_kit_facts(&hdll), "{cell}");
        }
    }

    #[test]
    fn a_missing_model_file_names_its_path() {
        let mut kit = Kit::load(Path::new("kits/sky130hd.toml")).unwrap();
        kit.models = "tests/cases/no_such_models.lib".into();
        let error = setup_error("cells.toml", "inv_8", kit);
        assert!(error.contains("the kit's model file tests/cases/no_such_models.lib"), "{error}");
    }

    #[test]
    fn an_input_without_a_timed_arc_fails() {
        let kit = Kit::load(Path::new("kits/sky130hd.toml")).unwrap();
        let error = setup_error("tests/cases/cells_unused_input.toml", "a21oi_2", kit);
        assert!(error.contains("a21oi_2 input B1 has no timed arc"), "{error}");
    }

    #[test]
    fn an_edge_after_its_opposite_edge() {
        // a 16.7 ps rise after a 20 ps fall and a 50 ns gap: the fall runs from 20 to 40 ps,
        // the window opens at 50.02 ns and the rise runs from 50.04 to 50.0567 ns
        let (levels, start, prior) = input_levels(0.0, 1.8, 16.7e-12, Some((20e-12, 50e-9)));
        let expected = [(0.0, 1.8), (20e-12, 1.8), (40e-12, 0.0), (50.02e-9, 0.0), (50.04e-9, 0.0), (50.0567e-9, 1.8)];
        assert_eq!(levels.len(), expected.len());
        for ((time, volts), (want_time, want_volts)) in levels.iter().zip(expected) {
            assert!((time - want_time).abs() < 1e-18 && *volts == want_volts, "{levels:?}");
        }
        assert!((start - 50.04e-9).abs() < 1e-18);
        assert_eq!(prior, Some((20e-12, 40e-12)));

        // a fall from the operating point
        let (levels, start, prior) = input_levels(1.8, 0.0, 16.7e-12, None);
        assert_eq!(levels, vec![(0.0, 1.8), (20e-12, 1.8), (20e-12 + 16.7e-12, 0.0)]);
        assert_eq!((start, prior), (20e-12, None));
    }

    #[test]
    fn every_case_follows_its_opposite_edge() {
        let plan = crate::sweep::Plan::load(Path::new("plans/ci.toml")).unwrap();
        let setups = crate::flow::setups(&plan, "case").unwrap();
        for setup in &setups {
            for arc in &setup.arcs {
                for rising in [true, false] {
                    let point = Point { arc: arc.name(), rising, slew: 10e-12, load: 0.5e-15, expected: None };
                    let (spec, _) = setup.case(&point).unwrap();
                    let prior = spec.watch.prior.as_ref().unwrap_or_else(|| panic!("{} {} has no preceding edge", setup.job.cell, arc.name()));
                    assert!(prior.edge_end < prior.measure_from && !spec.before.is_empty());
                    let (spec, _) = setup.case_with(&point, false).unwrap();
                    assert!(spec.watch.prior.is_none() && spec.before.is_empty());
                }
            }
        }
    }

    #[test]
    fn breakpoints_cover_their_window() {
        // four breakpoints a cycle, one every gap, from 20 ps to past 36.7 ps
        let line = breaks("v_ramp_break", 20e-12, 36.7e-12, 0.5e-12);
        assert_eq!(line, "alter @v_ramp_break[pulse] = [ 0 0 2e-11 5e-13 5e-13 5e-13 2e-12 9 ]");
        assert!(breaks("v_output_break", 1e-9, 1e-9, 1e-12).ends_with(" 1 ]"));
    }
}
