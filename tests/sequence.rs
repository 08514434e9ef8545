use std::collections::BTreeMap;
use std::path::Path;
use std::process::Command;

use anyhow::{bail, Context, Result};
use pirb::kit::Kit;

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
    let kit = Kit::load(Path::new("kits/sky130hd.toml"))?;
    let models = kit.models()?;
    let netlist = kit.netlist("a21oi_2")?;
    let models = models.canonicalize().with_context(|| format!("models {}", models.display()))?;
    let netlist = netlist.canonicalize().with_context(|| format!("netlist {}", netlist.display()))?;

    let deck = std::fs::read_to_string(DECK)
        .with_context(|| format!("deck {DECK}"))?
        .replace("{models}", &models.display().to_string())
        .replace("{netlist}", &netlist.display().to_string());
    if deck.contains('{') {
        bail!("{DECK} has a placeholder left");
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
    energies(&log)
}

/// The `energy_` figures of a sequence log. An error line, an unparsed or repeated
/// figure, or a missing edge fails with the log.
pub fn energies(log: &str) -> Result<BTreeMap<String, f64>> {
    let lines: Vec<String> = log.lines().map(str::to_string).collect();
    let errors = pirb::ngspice::error_lines(&lines);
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

#[test]
fn every_edge_is_printed() {
    let folder = std::env::temp_dir().join(format!("pirb-sequence-{}", std::process::id()));
    let _ = std::fs::remove_dir_all(&folder);
    let energies = run_sequence(&folder).unwrap();
    for edge in EDGES {
        assert!(energies[edge].is_finite(), "{edge}");
    }
    std::fs::remove_dir_all(folder).unwrap();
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
