use std::path::{Path, PathBuf};

use anyhow::{bail, Context, Result};

use crate::kits::cells::{Arc, Cell, CellsFile};
use crate::simulation::deck::{self, InputPin, Supply};
use crate::kits::includes;
use crate::simulation::key::{self, SessionKey};
use crate::kits::kit::{Corner, Header, Kit};
use crate::simulation::measure::{Level, Measured, Prior, Watch};
use crate::simulation::store::CaseRow;
use crate::kits::sweep::{Job, Limits, OptionSet, Plan};
use crate::simulation::worker::{CaseSpec, Required, SessionSpec};

/// Time before the input edge, so that the operating point is taken on a still circuit.
pub const EDGE_START: f64 = 20e-12;
/// Output slew at which the load axis ends.
pub const LAST_SLEW: f64 = 1.5e-9;
/// Largest and smallest fine step, and the smallest over the ramp.
pub const STEP_MAX: f64 = 10e-12;
pub const STEP_MIN: f64 = 1e-12;
pub const RAMP_STEP_MIN: f64 = 0.5e-12;
/// Points per ramp or output slew.
pub const STEPS_PER_EDGE: f64 = 20.0;
/// Largest step once the breakpoints of the edge are past.
pub const TAIL_STEP: f64 = 500e-12;
/// Breakpoints last this many expected output slews after the ramp, and no less than
/// the time after it.
pub const BREAK_SLEWS: f64 = 3.0;
pub const BREAK_AFTER: f64 = 200e-12;
/// The zero-volt pulse sources that set the breakpoints of the ramp and of the output's
/// edge, for the first measured edge, the second and the preceding one.
pub const RAMP_BREAK: &str = "v_ramp_break";
pub const OUTPUT_BREAK: &str = "v_output_break";
pub const SECOND_BREAK: &str = "v_second_break";
pub const SECOND_OUTPUT_BREAK: &str = "v_second_output_break";
pub const PRIOR_BREAK: &str = "v_prior_break";
pub const PRIOR_OUTPUT_BREAK: &str = "v_prior_output_break";
pub const BREAK_SOURCES: [&str; 6] = [RAMP_BREAK, OUTPUT_BREAK, SECOND_BREAK, SECOND_OUTPUT_BREAK, PRIOR_BREAK, PRIOR_OUTPUT_BREAK];

/// The line that takes a pulse source's breakpoints away.
pub fn no_breaks(source: &str) -> String {
    format!("alter @{source}[pulse] = [ 0 0 0 1e-12 1e-12 1e-12 4e-12 1 ]")
}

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

pub(crate) fn pwl(levels: &[(f64, f64)]) -> String {
    levels.iter().map(|(time, volts)| format!("{time:e} {volts:e}")).collect::<Vec<_>>().join(" ")
}

impl Setup {
    pub fn new(plan: &Plan, job: &Job, cells: &CellsFile, simulator: &str) -> Result<Setup> {
        let mut kit = Kit::load(&Path::new(&plan.file.kits).join(format!("{}.toml", job.kit)))?;
        kit.converted = plan.converted.clone();
        Setup::with_kit(plan, job, cells, simulator, kit)
    }

    pub fn with_kit(plan: &Plan, job: &Job, cells: &CellsFile, simulator: &str, kit: Kit) -> Result<Setup> {
        let kit = kit.with_models(&job.models)?;
        let corner = kit.corner(&job.corner)?.clone();
        let header = kit.header(&job.corner)?;
        let cell = cells.get(&job.cell)?.clone();
        let arcs = cell.arcs().with_context(|| format!("cells file {}", cells.file.display()))?;
        let sequential = arcs.iter().any(Arc::is_clocked);
        for input in &cell.inputs {
            if !sequential && !arcs.iter().any(|arc| !arc.is_hidden() && arc.input == *input) {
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
        let template = if sequential { &plan.file.clocked_deck } else { &plan.file.deck };
        let deck_text = deck::render(Path::new(template), fields)?;
        let reads = includes::files_read(&deck_text, Path::new("."))?;
        let session = SessionKey {
            deck: key::portable(&deck_text)?,
            options: options.commands.clone(),
            init: options.init.clone(),
            simulator: simulator.to_string(),
            measurement: key::measurement_version().to_string(),
            files: key::files_digest(&reads)?,
        };
        Ok(Setup { job: job.clone(), kit, corner, header, cell, arcs, area, deck_text, session, options, limits: plan.file.limits_of(&job.cell), netlist })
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

    pub(crate) fn volts(&self, percent: f64) -> f64 {
        self.corner.vdd * percent / 100.0
    }

}

/// One edge of an input's waveform: its direction, start and end, and where its window
/// opens.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Edge {
    pub rising: bool,
    pub start: f64,
    pub end: f64,
    pub measure_from: f64,
}

/// An input's waveform: a preceding edge where there is one, then the measured edges.
#[derive(Clone, Debug, PartialEq)]
pub struct Waveform {
    pub corners: Vec<(f64, f64)>,
    pub prior: Option<Edge>,
    pub edges: Vec<Edge>,
}

/// The waveform of a point. From the operating point, the input makes the one edge of
/// `rising` at 20 ps. After a preceding edge, the input starts high, falls at 20 ps, and
/// then rises and falls again, each edge starting `gap` after the one before has ended.
/// Both measured edges thus follow the opposite edge of the input, and one transient gives
/// the point's rise and fall. A corner is placed where each window opens, so that a time
/// point falls there.
pub fn waveform(vdd: f64, rise_ramp: f64, fall_ramp: f64, rising: bool, gap: Option<f64>) -> Waveform {
    let level = |high: bool| if high { vdd } else { 0.0 };
    let ramp = |up: bool| if up { rise_ramp } else { fall_ramp };
    let Some(gap) = gap else {
        let edge = Edge { rising, start: EDGE_START, end: EDGE_START + ramp(rising), measure_from: 0.0 };
        return Waveform { corners: vec![(0.0, level(!rising)), (edge.start, level(!rising)), (edge.end, level(rising))], prior: None, edges: vec![edge] };
    };
    let prior = Edge { rising: false, start: EDGE_START, end: EDGE_START + fall_ramp, measure_from: 0.0 };
    let mut corners = vec![(0.0, vdd), (prior.start, vdd), (prior.end, 0.0)];
    let mut edges = Vec::new();
    let mut ended = prior.end;
    for up in [true, false] {
        let start = ended + gap;
        let edge = Edge { rising: up, start, end: start + ramp(up), measure_from: start - EDGE_START };
        corners.extend([(edge.measure_from, level(!up)), (edge.start, level(!up)), (edge.end, level(up))]);
        ended = edge.end;
        edges.push(edge);
    }
    Waveform { corners, prior: Some(prior), edges }
}

/// The index of a point's edge among the measured edges of its waveform.
pub fn edge_index(rising: bool, prior: bool) -> usize {
    usize::from(prior && !rising)
}

impl Setup {
    pub(crate) fn hold(&self, pin: &str, high: bool) -> String {
        let level = if high { self.corner.vdd } else { 0.0 };
        format!("alter @{}[pwl] = [ {} ]", deck::source(pin), pwl(&[(0.0, level), (1.0, level)]))
    }

    /// Lines that hold the arc's input at a level and its side inputs at theirs.
    fn held(&self, arc: &Arc, input_high: bool) -> Vec<String> {
        let mut lines = vec![self.hold(&arc.input, input_high)];
        lines.extend(arc.side.0.iter().map(|(pin, high)| self.hold(pin, *high)));
        lines
    }

    /// The levels whose crossings a table edge keeps, and those it must cross.
    pub(crate) fn watched(&self, arc: &Arc, rising: bool) -> (Vec<Level>, Vec<Required>) {
        let input_rises = arc.input_rises(rising);
        let input_level = self.volts(if input_rises { self.header.input_rise } else { self.header.input_fall });
        let mut levels = vec![Level { signal: "input".into(), node: deck::node(&arc.input), volts: input_level }];
        let mut required = vec![Required { signal: "input".into(), volts: input_level, rising: input_rises }];
        if !arc.is_hidden() {
            let output_high = arc.output_after(rising);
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
        (levels, required)
    }

    /// A point's case. Its edge follows the opposite edge of its input, so that a node
    /// that the side state leaves floating or weakly driven starts where switching left it
    /// and not at its leakage-set operating point. The rise and fall of a point share one
    /// transient.
    pub fn case(&self, point: &Point) -> Result<(CaseSpec, CaseRow)> {
        self.case_with(point, true)
    }

    /// A case that follows the opposite edge or, for the bench's comparison, starts from
    /// the operating point.
    pub fn case_with(&self, point: &Point, prior: bool) -> Result<(CaseSpec, CaseRow)> {
        let arc = self.arc(&point.arc)?;
        if arc.is_clocked() {
            if !prior {
                bail!("{} {}: a flip-flop's edge is never measured from the operating point, which can settle in either state", self.cell.name, arc.name());
            }
            return self.clocked_case(arc, point);
        }
        let vdd = self.corner.vdd;

        // Each edge gets the same allowance to settle, and the settle rule of the edge
        // before must hold when the next window opens.
        let expected = point.expected.unwrap_or(LAST_SLEW);
        let allowance = SETTLE_ALLOWANCE + 10.0 * expected;
        let rise_ramp = self.header.ramp(point.slew, true);
        let fall_ramp = self.header.ramp(point.slew, false);
        let wave = waveform(vdd, rise_ramp, fall_ramp, point.rising, prior.then_some(allowance));
        let last = wave.edges.last().context("a waveform without a measured edge")?;
        let stop = last.end + allowance;

        // inputs and load
        let mut alter = vec![format!("alter @{}[pwl] = [ {} ]", deck::source(&arc.input), pwl(&wave.corners))];
        alter.extend(arc.side.0.iter().map(|(pin, high)| self.hold(pin, *high)));
        alter.push(format!("alter {} = {:e}", deck::LOAD_CAPACITOR, point.load));

        // Zero-volt pulses put a breakpoint every fine step over each ramp and then over a
        // few output slews, and ngspice steps no more than a tenth of the gap after each
        // breakpoint. The crossings are thus taken on a fine step while the settling tail
        // runs on a coarse one, which a maximum step alone can't give. Sparser pulses are
        // no cheaper in accuracy, because each breakpoint drops ngspice to a first-order
        // step that integrates the fast edge's well currents poorly. The preceding edge
        // steps as finely as the measured ones, because with the coarse tail step alone the
        // trapezoidal rule leaves its supply current ringing and the settle rule cannot hold.
        let gaps = |edge: &Edge| {
            let ramp = edge.end - edge.start;
            ((ramp.min(expected) / STEPS_PER_EDGE).clamp(RAMP_STEP_MIN, STEP_MAX), (expected / STEPS_PER_EDGE).clamp(STEP_MIN, STEP_MAX))
        };
        let after = (BREAK_SLEWS * expected).max(BREAK_AFTER);
        let sources = [(PRIOR_BREAK, PRIOR_OUTPUT_BREAK), (RAMP_BREAK, OUTPUT_BREAK), (SECOND_BREAK, SECOND_OUTPUT_BREAK)];
        let edges: Vec<Option<&Edge>> = vec![wave.prior.as_ref(), wave.edges.first(), wave.edges.get(1)];
        for ((ramp_source, output_source), edge) in sources.iter().zip(edges) {
            match edge {
                Some(edge) => {
                    let (ramp_gap, output_gap) = gaps(edge);
                    alter.push(breaks(ramp_source, edge.start, edge.end, ramp_gap));
                    alter.push(breaks(output_source, edge.end, edge.end + after, output_gap));
                }
                None => alter.extend([no_breaks(ramp_source), no_breaks(output_source)]),
            }
        }
        let first_gap = gaps(&wave.edges[0]).0;
        let tran = format!("tran {first_gap:e} {stop:e} 0 {TAIL_STEP:e}");

        // watched edges
        let mut measured = Vec::new();
        let mut settle = Vec::new();
        let mut required = Vec::new();
        for edge in &wave.edges {
            let (levels, wanted) = self.watched(arc, edge.rising);
            measured.push(Measured {
                levels,
                edge_start: edge.start,
                edge_end: edge.end,
                final_output: if arc.output_after(edge.rising) { vdd } else { 0.0 },
                static_after: Default::default(),
                measure_from: edge.measure_from,
                expect: Vec::new(),
            });
            settle.push(self.held(arc, edge.rising));
            required.push(wanted);
        }
        let watch = Watch {
            output: deck::node(&arc.output),
            sources: Self::source_names(&self.kit, &self.cell),
            powered: self.kit.power.iter().map(|pin| deck::source(pin)).collect(),
            vdd,
            max_points: self.limits.max_points,
            prior: wave.prior.map(|edge| Prior {
                edge_start: edge.start,
                edge_end: edge.end,
                final_output: if arc.output_after(edge.rising) { vdd } else { 0.0 },
                static_after: Default::default(),
            }),
            edges: measured,
        };
        let before = if prior { self.held(arc, false) } else { Vec::new() };
        let mut spec = CaseSpec { key: String::new(), transient: String::new(), edge: 0, settle, before, alter, tran, watch, required };
        spec.transient = self.session.case(&[serde_json::to_string(&spec)?]);
        spec.edge = edge_index(point.rising, prior);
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

    fn setup_error(cells: &str, cell: &str, kit: Kit) -> String {
        let plan = Plan::load(Path::new("tests/cases/plan_two_kits.toml")).unwrap();
        let cells = CellsFile::load(Path::new(cells)).unwrap();
        let job = plan.jobs.iter().find(|job| job.cell == cell && job.kit == kit.name).unwrap();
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
    fn a_plain_cell_the_kit_lacks_fails_before_its_cdl() {
        let mut kit = Kit::load(Path::new("kits/sky130hdll.toml")).unwrap();
        kit.lef = "tests/cases/lef_without_inv_8.lef".into();
        kit.cdl = Some("tests/cases/no_such_cells.cdl".into());
        let error = setup_error("cells.toml", "a21oi_2", kit);
        assert!(error.contains("kit sky130hdll has no cell a21oi_2") && error.contains("no MACRO sky130_fd_sc_hdll__a21oi_2"), "{error}");
        assert!(!error.contains("no_such_cells.cdl"), "{error}");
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
    fn a_missing_cdl_names_its_path() {
        let mut kit = Kit::load(Path::new("kits/sky130hdll.toml")).unwrap();
        kit.cdl = Some("tests/cases/no_such_cells.cdl".into());
        let error = setup_error("cells.toml", "a21oi_2", kit);
        assert!(error.contains("CDL file tests/cases/no_such_cells.cdl"), "{error}");
        assert!(!error.contains("signoff extract"), "{error}");
    }

    #[test]
    fn extract_advice_only_where_signoff_writes() {
        let extracted = missing_netlist("inv_8", Path::new("build/extracted/sky130_fd_sc_hd__inv_8.spice"));
        assert!(extracted.contains("build/extracted/sky130_fd_sc_hd__inv_8.spice (run signoff extract first)"), "{extracted}");
        let elsewhere = missing_netlist("inv_8", Path::new("build/netlists/sky130hd/sky130_fd_sc_hd__inv_8.spice"));
        assert!(!elsewhere.contains("signoff extract"), "{elsewhere}");

        // hdll extracts inv_8 and converts a21oi_2
        let hdll = Kit::load(Path::new("kits/sky130hdll.toml")).unwrap();
        let extracted = missing_netlist("inv_8", &hdll.netlist("inv_8").unwrap());
        assert!(extracted.contains("build/extracted/sky130_fd_sc_hdll__inv_8.spice (run signoff extract first)"), "{extracted}");
        let converted = missing_netlist("a21oi_2", &hdll.netlist("a21oi_2").unwrap());
        assert!(converted.contains("build/netlists/sky130hdll/sky130_fd_sc_hdll__a21oi_2.spice") && !converted.contains("signoff extract"), "{converted}");
    }

    /// A setup of plan_two_kits.toml whose converted netlists go to `folder`.
    fn two_kits(kit: &str, cell: &str, folder: &Path) -> Setup {
        let mut plan = Plan::load(Path::new("tests/cases/plan_two_kits.toml")).unwrap();
        plan.converted = folder.to_path_buf();
        let cells = CellsFile::load(Path::new(&plan.file.cells)).unwrap();
        let job = plan.jobs.iter().find(|job| job.kit == kit && job.cell == cell).unwrap();
        Setup::new(&plan, job, &cells, "simulator").unwrap()
    }

    #[test]
    fn a_plain_cell_is_set_up_from_its_converted_netlist() {
        let root = std::env::current_dir().unwrap().canonicalize().unwrap();
        let folder = std::env::temp_dir().join(format!("pirb-cases-plain-{}", std::process::id()));
        let _ = std::fs::remove_dir_all(&folder);
        let plain = two_kits("sky130hdll", "a21oi_2", &folder);
        let converted = folder.canonicalize().unwrap().join("sky130hdll/sky130_fd_sc_hdll__a21oi_2.spice");
        assert_eq!(plain.netlist, converted);
        assert!(plain.deck_text.contains(&format!("\n.include {}\n", converted.display())), "{}", plain.deck_text);
        let reads = includes::paths(&includes::files_read(&plain.deck_text, Path::new(".")).unwrap());
        assert!(reads.contains(&converted), "{reads:?}");
        let text = std::fs::read_to_string(&converted).unwrap();
        assert!(text.starts_with("* generated by pirb from $PDK_ROOT/sky130_fd_sc_hdll/cdl/sky130_fd_sc_hdll.cdl"), "{text}");

        let extracted = two_kits("sky130hdll", "inv_8", &folder);
        assert_eq!(extracted.netlist, root.join("build/extracted/sky130_fd_sc_hdll__inv_8.spice"));
        std::fs::remove_dir_all(&folder).unwrap();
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
        let folder = std::env::temp_dir().join(format!("pirb-cases-two-kits-{}", std::process::id()));
        let _ = std::fs::remove_dir_all(&folder);
        for cell in ["inv_8", "a21oi_2"] {
            let hd = two_kits("sky130hd", cell, &folder);
            let hdll = two_kits("sky130hdll", cell, &folder);
            assert_ne!(hd.deck_text, hdll.deck_text);
            assert_eq!(without_kit_facts(&hd), without_kit_facts(&hdll), "{cell}");
        }
        std::fs::remove_dir_all(&folder).unwrap();
    }

    #[test]
    fn each_kit_ramps_by_its_own_derate() {
        // a 10 ps slew between 20 % and 80 % is a 16.67 ps ramp in hd and, derated by
        // 0.75, a 12.5 ps ramp in hdll
        let folder = std::env::temp_dir().join(format!("pirb-cases-ramps-{}", std::process::id()));
        for (kit, ramp) in [("sky130hd", 10e-12 / 0.6), ("sky130hdll", 10e-12 * 0.75 / 0.6)] {
            let setup = two_kits(kit, "inv_8", &folder);
            for rising in [true, false] {
                let point = Point { arc: "A:Y:-".into(), rising, slew: 10e-12, load: 1e-15, expected: Some(5e-12) };
                let (spec, _) = setup.case(&point).unwrap();
                let prior = spec.watch.prior.as_ref().unwrap();
                assert!((prior.edge_end - prior.edge_start - ramp).abs() < 1e-21, "{kit}");
                for edge in &spec.watch.edges {
                    assert!((edge.edge_end - edge.edge_start - ramp).abs() < 1e-21, "{kit}: {:e}", edge.edge_end - edge.edge_start);
                }
            }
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
    fn a_rise_and_a_fall_after_a_preceding_fall() {
        // a 20 ps fall from 20 to 40 ps, then a 16.7 ps rise 50 ns later, whose window opens
        // at 50.02 ns, and a fall 50 ns after the rise ends at 50.0567 ns
        let wave = waveform(1.8, 16.7e-12, 20e-12, true, Some(50e-9));
        let expected = [
            (0.0, 1.8),
            (20e-12, 1.8),
            (40e-12, 0.0),
            (50.02e-9, 0.0),
            (50.04e-9, 0.0),
            (50.0567e-9, 1.8),
            (100.0367e-9, 1.8),
            (100.0567e-9, 1.8),
            (100.0767e-9, 0.0),
        ];
        assert_eq!(wave.corners.len(), expected.len());
        for ((time, volts), (want_time, want_volts)) in wave.corners.iter().zip(expected) {
            assert!((time - want_time).abs() < 1e-18 && *volts == want_volts, "{:?}", wave.corners);
        }
        assert_eq!(wave.prior, Some(Edge { rising: false, start: 20e-12, end: 40e-12, measure_from: 0.0 }));
        let [rise, fall] = wave.edges.as_slice() else { panic!("{:?}", wave.edges) };
        assert!(rise.rising && !fall.rising);
        assert!((rise.measure_from - 50.02e-9).abs() < 1e-18 && (fall.measure_from - 100.0367e-9).abs() < 1e-18);
        assert_eq!((edge_index(true, true), edge_index(false, true)), (0, 1));

        // a fall from the operating point
        let wave = waveform(1.8, 16.7e-12, 20e-12, false, None);
        assert_eq!(wave.corners, vec![(0.0, 1.8), (20e-12, 1.8), (40e-12, 0.0)]);
        assert_eq!((wave.prior, wave.edges.len(), edge_index(false, false)), (None, 1, 0));
    }

    #[test]
    fn every_case_follows_its_opposite_edge() {
        let folder = std::env::temp_dir().join(format!("pirb-cases-opposite-{}", std::process::id()));
        let _ = std::fs::remove_dir_all(&folder);
        let mut plan = crate::kits::sweep::Plan::load(Path::new("plans/ci.toml")).unwrap();
        plan.converted = folder.clone();
        let setups = crate::flow::setups(&plan, "case").unwrap();
        for setup in &setups {
            for arc in &setup.arcs {
                for rising in arc.edges() {
                    let point = Point { arc: arc.name(), rising, slew: 10e-12, load: 0.5e-15, expected: None };
                    let (spec, _) = setup.case(&point).unwrap();
                    let prior = spec.watch.prior.as_ref().unwrap_or_else(|| panic!("{} {} has no preceding edge", setup.job.cell, arc.name()));
                    assert!(prior.edge_end < spec.watch.edges[0].measure_from && !spec.before.is_empty());

                    // a flip-flop's edge is never taken from the operating point
                    if arc.is_clocked() {
                        assert!(setup.case_with(&point, false).unwrap_err().to_string().contains("never measured from the operating point"));
                        continue;
                    }
                    assert_eq!(spec.watch.edges[spec.edge].edge_start, spec.watch.edges[usize::from(!rising)].edge_start);

                    // the rise and the fall of a point share their transient
                    let other = Point { rising: !rising, ..point.clone() };
                    let (partner, _) = setup.case(&other).unwrap();
                    assert!(partner.transient == spec.transient && partner.key != spec.key && partner.edge != spec.edge);

                    let (spec, _) = setup.case_with(&point, false).unwrap();
                    assert!(spec.watch.prior.is_none() && spec.before.is_empty() && spec.watch.edges.len() == 1);
                }
            }
        }
        std::fs::remove_dir_all(&folder).unwrap();
    }

    #[test]
    fn breakpoints_cover_their_window() {
        // four breakpoints a cycle, one every gap, from 20 ps to past 36.7 ps
        let line = breaks("v_ramp_break", 20e-12, 36.7e-12, 0.5e-12);
        assert_eq!(line, "alter @v_ramp_break[pulse] = [ 0 0 2e-11 5e-13 5e-13 5e-13 2e-12 9 ]");
        assert!(breaks("v_output_break", 1e-9, 1e-9, 1e-12).ends_with(" 1 ]"));
    }
}
