use std::collections::BTreeMap;
use std::path::{Path, PathBuf};
use std::process::Command;

use anyhow::{bail, Context, Result};
use pirb::simulation::cases::{edge_name, Point, Setup};
use pirb::kits::kit::Kit;
use pirb::simulation::run::{Request, Runner};
use pirb::simulation::store::Store;
use pirb::kits::sweep::Plan;

pub const EDGES: [&str; 7] = [
    "energy_b1_1_fall",
    "energy_b1_2_rise",
    "energy_b1_3_fall",
    "energy_b1_4_rise",
    "energy_a1_1_rise",
    "energy_a1_2_fall",
    "energy_a1_3_rise",
];

const DECK: &str = "tests/cases/hidden_sequence.sp";
const SPICEINIT: &str = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n";

/// Runs the hand-written a21oi_2 edge sequences with `ngspice -b` in `folder` and
/// returns the energy of every edge in joules, by its printed name.
pub fn run_sequence(folder: &Path) -> Result<BTreeMap<String, f64>> {
    energies(&run_deck(DECK, folder)?)
}

/// Runs a hand-written a21oi_2 deck of tests/cases with its models and netlist filled in,
/// and returns ngspice's output.
fn run_deck(deck_path: &str, folder: &Path) -> Result<String> {
    let kit = Kit::load(Path::new("kits/sky130hd.toml"))?;
    let models = kit.models()?;
    let netlist = kit.netlist("a21oi_2")?;
    let models = models.canonicalize().with_context(|| format!("models {}", models.display()))?;
    let netlist = netlist.canonicalize().with_context(|| format!("netlist {}", netlist.display()))?;

    let deck = std::fs::read_to_string(deck_path)
        .with_context(|| format!("deck {deck_path}"))?
        .replace("{models}", &models.display().to_string())
        .replace("{netlist}", &netlist.display().to_string());
    if deck.contains('{') {
        bail!("{deck_path} has a placeholder left");
    }

    std::fs::create_dir_all(folder).with_context(|| format!("run folder {}", folder.display()))?;
    std::fs::write(folder.join(".spiceinit"), SPICEINIT)?;
    std::fs::write(folder.join("sequence.sp"), deck)?;
    let output = Command::new("ngspice")
        .args(["-b", "sequence.sp"])
        .current_dir(folder)
        .output()
        .context("cannot start ngspice")?;
    let log = format!("{}{}", String::from_utf8_lossy(&output.stdout), String::from_utf8_lossy(&output.stderr));
    std::fs::write(folder.join("sequence.log"), &log)?;
    if !output.status.success() {
        bail!("ngspice exited with {}:\n{log}", output.status);
    }
    let errors = pirb::simulation::ngspice::error_lines(&log.lines().map(str::to_string).collect::<Vec<_>>());
    if !errors.is_empty() {
        bail!("ngspice reported {}:\n{log}", errors.join(" | "));
    }
    Ok(log)
}

fn figure(log: &str, name: &str) -> Result<f64> {
    let found: Vec<f64> = log
        .lines()
        .filter_map(|line| line.split_once('=').filter(|(left, _)| left.trim() == name))
        .map(|(_, value)| value.trim().split_whitespace().next().unwrap_or("").parse::<f64>())
        .collect::<std::result::Result<_, _>>()
        .with_context(|| format!("unparsed {name}:\n{log}"))?;
    match found.as_slice() {
        [value] if value.is_finite() => Ok(*value),
        _ => bail!("{name} printed {} times:\n{log}", found.len()),
    }
}

// The weakly driven node is why timed edges follow the opposite edge as well: after A1
// rises it stays well above its operating-point level for the whole 60 ns gap.
#[test]
fn the_pull_up_node_remembers_the_edge() {
    let folder = std::env::temp_dir().join(format!("pirb-weak-node-{}", std::process::id()));
    let _ = std::fs::remove_dir_all(&folder);
    let log = run_deck("tests/cases/weak_node.sp", &folder).unwrap();
    let (op, early, late) = (figure(&log, "node_op").unwrap(), figure(&log, "node_1ns").unwrap(), figure(&log, "node_59ns").unwrap());
    eprintln!("a_27_297: {op:.3} V at the operating point, {early:.3} V 1 ns and {late:.3} V 59 ns after A1 rises");
    assert!(figure(&log, "output_59ns").unwrap().abs() < 0.018, "{log}");
    assert!(late - op > 0.1 && early > late, "{log}");
    std::fs::remove_dir_all(folder).unwrap();
}

/// The `energy_` figures of a sequence log. An error line, an unparsed or repeated
/// figure, or a missing edge fails with the log.
pub fn energies(log: &str) -> Result<BTreeMap<String, f64>> {
    let lines: Vec<String> = log.lines().map(str::to_string).collect();
    let errors = pirb::simulation::ngspice::error_lines(&lines);
    if !errors.is_empty() {
        bail!("ngspice reported {}:\n{log}", errors.join(" | "));
    }

    let mut found = BTreeMap::new();
    for line in &lines {
        let Some((name, value)) = line.split_once('=') else { continue };
        let name = name.trim();
        if !name.starts_with("energy_") {
            continue;
        }
        let value: f64 = match value.trim().parse() {
            Ok(value) => value,
            Err(_) => bail!("unparsed figure: {line}\n{log}"),
        };
        if !value.is_finite() || found.insert(name.to_string(), value).is_some() {
            bail!("unusable figure: {line}\n{log}");
        }
    }

    for edge in EDGES {
        if !found.contains_key(edge) {
            bail!("no {edge} printed:\n{log}");
        }
    }
    if found.len() != EDGES.len() {
        bail!("unexpected figures {:?}:\n{log}", found.keys().filter(|name| !EDGES.contains(&name.as_str())).collect::<Vec<_>>());
    }
    Ok(found)
}

fn good() -> String {
    EDGES.iter().enumerate().map(|(index, edge)| format!("{edge} = {}e-15\n", index + 1)).collect()
}

/// Pirb's hidden energy of a21oi_2 at a 10 ps slew and 0.5 fF, after the opposite edge
/// and from the operating point, by arc, input edge and start.
fn pirb_energies(folder: &Path) -> Result<BTreeMap<(String, &'static str, bool), f64>> {
    let mut plan = Plan::load(Path::new("tests/cases/plan_two_kits.toml"))?;
    plan.converted = folder.join("netlists");
    let simulator = pirb::simulation::ngspice::library_identity()?;
    let setups: Vec<Setup> = pirb::flow::setups(&plan, &simulator)?
        .into_iter()
        .filter(|setup| setup.job.kit == "sky130hd" && setup.cell.name == "a21oi_2")
        .collect();
    let setup = setups.first().context("the plan has no a21oi_2 of sky130hd")?;
    let mut requests = Vec::new();
    let mut keys = Vec::new();
    for arc in ["B1:hidden:A1.1-A2.1", "A1:hidden:A2.0-B1.0"] {
        for rising in [true, false] {
            for prior in [true, false] {
                let point = Point { arc: arc.to_string(), rising, slew: 10e-12, load: 0.5e-15, expected: None };
                let (spec, row) = setup.case_with(&point, prior)?;
                keys.push(((arc.to_string(), edge_name(rising), prior), spec.key.clone()));
                requests.push(Request { setup: 0, spec, row });
            }
        }
    }
    let store = Store::open(&folder.join("pirb.sqlite"))?;
    let run = store.begin_run("sequence", "tests/cases/plan_two_kits.toml", "default", &simulator)?;
    let mut runner = Runner::new(store, run, 1, folder.join("runs"))?;
    runner.executable = PathBuf::from(env!("CARGO_BIN_EXE_pirb"));
    let answers = runner.execute(&setups, requests)?;
    let mut energies = BTreeMap::new();
    for (name, key) in keys {
        energies.insert(name, pirb::tables::table::energy(setup, answers.get(&key).context("a case has no result")?)?);
    }
    Ok(energies)
}

fn within(pirb: f64, sequence: f64) -> bool {
    (pirb - sequence).abs() <= (0.05 * sequence.abs()).max(1e-15)
}

#[test]
fn hidden_edges_agree_with_the_sequence() {
    let folder = std::env::temp_dir().join(format!("pirb-sequence-{}", std::process::id()));
    let _ = std::fs::remove_dir_all(&folder);
    let sequence = run_sequence(&folder.join("deck")).unwrap();
    for edge in EDGES {
        assert!(sequence[edge].is_finite(), "{edge}");
    }
    let pirb = pirb_energies(&folder.join("pirb")).unwrap();
    let b1 = "B1:hidden:A1.1-A2.1".to_string();
    let a1 = "A1:hidden:A2.0-B1.0".to_string();

    // each edge of Pirb against the sequence's edge with the same history: B1 rise after
    // a fall from the operating point, B1 fall after a rise, A1 rise after a fall
    let pairs = [((b1.clone(), "rise"), "energy_b1_2_rise"), ((b1.clone(), "fall"), "energy_b1_3_fall"), ((a1.clone(), "rise"), "energy_a1_3_rise")];
    let mut report = String::new();
    let mut missed = Vec::new();
    for ((arc, edge), name) in &pairs {
        let ours = pirb[&(arc.clone(), *edge, true)];
        let dc = pirb[&(arc.clone(), *edge, false)];
        let theirs = sequence[*name];
        report.push_str(&format!(
            "{arc} {edge}: {:.3} fJ after the opposite edge, {:.3} fJ from the operating point, {name} {:.3} fJ\n",
            ours * 1e15,
            dc * 1e15,
            theirs * 1e15
        ));
        if !within(ours, theirs) {
            missed.push(name.to_string());
        }
    }
    eprint!("{report}");
    assert!(missed.is_empty(), "missed {missed:?}:\n{report}");

    // the operating-point figures of the B1 fall and the A1 rise, and a swapped edge, miss
    assert!(!within(pirb[&(b1.clone(), "fall", false)], sequence["energy_b1_3_fall"]), "{report}");
    assert!(!within(pirb[&(a1.clone(), "rise", false)], sequence["energy_a1_3_rise"]), "{report}");
    assert!(!within(pirb[&(b1.clone(), "rise", true)], sequence["energy_b1_3_fall"]), "{report}");
    assert!(!within(pirb[&(a1.clone(), "fall", true)], sequence["energy_a1_3_rise"]), "{report}");
    std::fs::remove_dir_all(folder).unwrap();
}

#[test]
fn the_bound_is_five_percent_or_a_femtojoule() {
    assert!(within(3.99e-15, 3.0e-15) && !within(4.01e-15, 3.0e-15));
    assert!(within(-21.04e-15, -20.04e-15) && !within(-21.1e-15, -20.04e-15));
}

#[test]
fn a_full_log_parses() {
    let found = energies(&good()).unwrap();
    assert_eq!(found.len(), EDGES.len());
    assert_eq!(found["energy_a1_3_rise"], 7e-15);
}

#[test]
fn a_missing_edge_fails() {
    let log: String = good().lines().filter(|line| !line.starts_with("energy_b1_3_fall")).map(|line| format!("{line}\n")).collect();
    assert!(energies(&log).is_err());
    assert!(energies(&good().replace("energy_b1_3_fall", "energy_b1_5_fall")).is_err());
    assert!(energies("").is_err());
}

#[test]
fn a_garbled_figure_fails() {
    assert!(energies(&good().replace("3e-15", "3e-15x")).is_err());
    assert!(energies(&good().replace("3e-15", "nan")).is_err());
    assert!(energies(&format!("{}energy_b1_1_fall = 1e-15\n", good())).is_err());
    assert!(energies(&format!("{}energy_b1_5_fall = 1e-15\n", good())).is_err());
}

#[test]
fn an_error_line_fails() {
    let failed = "Error: no such vector q_load_b1_2\n";
    assert!(energies(&format!("{failed}{}", good())).is_err());
}
