use std::collections::{BTreeMap, BTreeSet};
use std::path::Path;
use std::process::Command;

use anyhow::{bail, Context, Result};
use minijinja::{context, Environment, UndefinedBehavior};
use serde::Serialize;

use crate::kits::cells::{Cell, Sense};
use crate::kits::kit::{read_header, Header, Kit};
use crate::simulation::ngspice::error_lines;

/// Largest accepted gap between the OpenSTA and ngspice path delays, in percent
/// of the ngspice delay.
pub const BOUND_PCT: f64 = 10.0;
/// Table slew of the ramp at port `in`, seconds.
pub const SLEW: f64 = 0.08e-9;
/// Load on port `out`, farads.
pub const LOAD: f64 = 10e-15;

const SCRIPT: &str = "sta/paths.tcl";
const DECK: &str = "decks/path.sp";

// transient
const FIRST_EDGE: f64 = 0.1e-9;
/// Time between the input's edges and from the second to the end, which grows with
/// the chain so that the output settles before the next edge.
const EDGE_SPACING: f64 = 2e-9;
const SPACING_PER_STAGE: f64 = 0.5e-9;
const TIME_STEP: f64 = 1e-12;

/// The output must lie within this share of the supply from its rail before each
/// edge and at the end of the run, so neither edge starts from a half-switched chain.
const RAIL_SHARE: f64 = 0.01;

const SPICEINIT: &str = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n";

/// Path delays of one input edge, in seconds, and their gap in percent of the
/// ngspice delay.
#[derive(Clone, Debug, PartialEq)]
pub struct Edge {
    pub sta: f64,
    pub spice: f64,
    pub error: f64,
}

impl Edge {
    pub fn new(sta: f64, spice: f64) -> Result<Edge> {
        for (tool, delay) in [("OpenSTA", sta), ("ngspice", spice)] {
            if !(delay.is_finite() && delay > 0.0) {
                bail!("the {tool} path delay is {delay:e} s");
            }
        }
        Ok(Edge { sta, spice, error: (sta - spice) / spice * 100.0 })
    }

    pub fn within_bound(&self) -> bool {
        self.error.abs() <= BOUND_PCT
    }
}

/// Both edges are named after the edge at port `in`.
#[derive(Clone, Debug, PartialEq)]
pub struct Summary {
    pub rise: Edge,
    pub fall: Edge,
}

impl Summary {
    pub fn table(&self) -> String {
        let mut text = format!("{:<6}{:>14}{:>14}{:>11}\n", "edge", "OpenSTA (ps)", "ngspice (ps)", "error (%)");
        for (name, edge) in [("rise", &self.rise), ("fall", &self.fall)] {
            text.push_str(&format!("{name:<6}{:>14.2}{:>14.2}{:>+11.2}\n", edge.sta * 1e12, edge.spice * 1e12, edge.error));
        }
        text
    }

    pub fn verdict(&self) -> Result<()> {
        let past: Vec<String> = [("rise", &self.rise), ("fall", &self.fall)]
            .into_iter()
            .filter(|(_, edge)| !edge.within_bound())
            .map(|(name, edge)| format!("{name} {:+.2}%", edge.error))
            .collect();
        if !past.is_empty() {
            bail!("path delay past the {BOUND_PCT}% bound: {}", past.join(", "));
        }
        Ok(())
    }
}

/// Times the chain in OpenSTA from `lib` and in ngspice from the extracted
/// netlists, prints both delays per edge and fails past `BOUND_PCT`. The run
/// files are written to `folder`.
pub fn check(lib: &Path, kit: &Kit, cells: &[Cell], corner: &str, folder: &Path) -> Result<Summary> {
    let lib = lib.canonicalize().with_context(|| format!("Liberty file {}", lib.display()))?;
    let header = read_header(&lib)?;
    let verilog_text = chain(kit, cells)?;
    let deck = render(kit, &verilog_text, corner, &header)?;

    std::fs::create_dir_all(folder).with_context(|| format!("run folder {}", folder.display()))?;
    let verilog = folder.join("chain.v");
    std::fs::write(&verilog, &verilog_text).with_context(|| format!("writing {}", verilog.display()))?;
    let (sta_rise, sta_fall) = run_sta(&lib, &verilog, folder)?;
    let measures = run_spice(&deck, folder)?;

    settled(&measures, kit.corner(corner)?.vdd)?;

    let summary = Summary {
        rise: Edge::new(sta_rise, measures["delay_rise"]).context("rising edge")?,
        fall: Edge::new(sta_fall, measures["delay_fall"]).context("falling edge")?,
    };
    print!("{}", summary.table());
    summary.verdict()?;
    Ok(summary)
}

/// Fails unless the output sits at its rail before each edge and at the end.
pub fn settled(measures: &BTreeMap<String, f64>, vdd: f64) -> Result<()> {
    for (name, rail) in [("out_before_rise", 0.0), ("out_before_fall", vdd), ("out_at_end", 0.0)] {
        let level = *measures.get(name).with_context(|| format!("no measure {name}"))?;
        if (level - rail).abs() > RAIL_SHARE * vdd {
            bail!("{name} is {level:.4} V, more than {RAIL_SHARE} of the supply from {rail} V");
        }
    }
    Ok(())
}

// opensta

/// Runs sta/paths.tcl on `lib` and the chain netlist `verilog`, and returns the rise and
/// fall path delays in seconds.
pub fn run_sta(lib: &Path, verilog: &Path, folder: &Path) -> Result<(f64, f64)> {
    let script = Path::new(SCRIPT).canonicalize().with_context(|| format!("OpenSTA script {SCRIPT}"))?;
    let verilog = verilog.canonicalize().with_context(|| format!("chain netlist {}", verilog.display()))?;
    let lib = lib.canonicalize().with_context(|| format!("Liberty file {}", lib.display()))?;
    std::fs::create_dir_all(folder).with_context(|| format!("run folder {}", folder.display()))?;

    let output = Command::new("sta")
        .args(["-no_init", "-no_splash", "-exit"])
        .arg(&script)
        .env("PATHS_LIBERTY", &lib)
        .env("PATHS_VERILOG", &verilog)
        .env("PATHS_SLEW", format!("{SLEW:e}"))
        .env("PATHS_LOAD", format!("{LOAD:e}"))
        .current_dir(folder)
        .output()
        .context("cannot start sta")?;
    let text = format!("{}{}", String::from_utf8_lossy(&output.stdout), String::from_utf8_lossy(&output.stderr));
    std::fs::write(folder.join("sta.log"), &text)?;
    if !output.status.success() {
        bail!("sta failed ({}): {}", output.status, text.trim());
    }
    parse_sta(&text)
}

/// Reads the two "path EDGE SECONDS" lines. Any other line, a warning included,
/// fails.
pub fn parse_sta(text: &str) -> Result<(f64, f64)> {
    let mut rise = None;
    let mut fall = None;
    for line in text.lines().map(str::trim).filter(|line| !line.is_empty()) {
        let words: Vec<&str> = line.split_whitespace().collect();
        let slot = match words.as_slice() {
            ["path", "rise", _] => &mut rise,
            ["path", "fall", _] => &mut fall,
            _ => bail!("unexpected OpenSTA output: {line}"),
        };
        if slot.is_some() {
            bail!("OpenSTA printed a second delay: {line}");
        }
        let delay: f64 = words[2].parse().with_context(|| format!("unparsed OpenSTA delay: {line}"))?;
        if !delay.is_finite() {
            bail!("OpenSTA delay is not finite: {line}");
        }
        *slot = Some(delay);
    }
    match (rise, fall) {
        (Some(rise), Some(fall)) => Ok((rise, fall)),
        (None, _) => bail!("OpenSTA printed no rise delay"),
        (_, None) => bail!("OpenSTA printed no fall delay"),
    }
}

// chain

#[derive(Clone, Debug, PartialEq)]
pub struct Instance {
    pub name: String,
    pub cell: String,
    pub pins: BTreeMap<String, String>,
}

/// Stages that the chain holds at the least.
pub const LEAST_STAGES: usize = 4;

/// The chain of a library's cells: for each cell in turn, a stage for each input and
/// sense of its timed arcs, switching the input in the first side state of that sense
/// with the other inputs tied to `one` or `zero`. The stages repeat until there are at least `LEAST_STAGES` of
/// them and an even number of each, so that the chain has the sense of its input
/// whatever the senses of its cells.
pub fn chain(kit: &Kit, cells: &[Cell]) -> Result<String> {
    // a flip-flop's paths start at its clock, which a chain from one input can't drive
    let mut stages = Vec::new();
    for cell in cells.iter().filter(|cell| cell.class == "combinational") {
        let arcs = cell.arcs()?;
        for input in &cell.inputs {
            for sense in [Sense::Negative, Sense::Positive] {
                if let Some(arc) = arcs.iter().find(|arc| arc.input == *input && arc.sense.as_ref() == Some(&sense)) {
                    stages.push((cell, arc.clone()));
                }
            }
        }
    }
    if stages.is_empty() {
        bail!("no cell of the library has a timed arc to chain");
    }
    let mut chain = stages.clone();
    while chain.len() < LEAST_STAGES || chain.len() % (2 * stages.len()) != 0 {
        chain.extend(stages.iter().cloned());
    }

    let mut text = String::from("module chain (in, one, zero, out);\n  input in;\n  input one;\n  input zero;\n  output out;\n");
    for index in 1..chain.len() {
        text.push_str(&format!("  wire n{index};\n"));
    }
    text.push('\n');
    for (index, (cell, arc)) in chain.iter().enumerate() {
        let from = if index == 0 { "in".to_string() } else { format!("n{index}") };
        let to = if index + 1 == chain.len() { "out".to_string() } else { format!("n{}", index + 1) };
        let mut pins = vec![format!(".{}({from})", arc.input)];
        pins.extend(arc.side.0.iter().map(|(pin, high)| format!(".{pin}({})", if *high { "one" } else { "zero" })));
        pins.push(format!(".{}({to})", cell.output));
        text.push_str(&format!("  {}{} u{} ({});\n", kit.prefix, cell.name, index + 1, pins.join(", ")));
    }
    text.push_str("endmodule\n");
    Ok(text)
}

/// The cell instances of a flat structural Verilog module with named connections.
pub fn instances(verilog: &str) -> Result<Vec<Instance>> {
    let text: String = verilog.lines().map(|line| line.split("//").next().unwrap_or("")).collect::<Vec<_>>().join("\n");
    let mut found = Vec::new();
    for statement in text.split(';').map(str::trim).filter(|statement| !statement.is_empty()) {
        let first = statement.split_whitespace().next().unwrap_or("");
        if matches!(first, "module" | "input" | "output" | "wire" | "endmodule") {
            continue;
        }
        let (head, body) = statement.split_once('(').with_context(|| format!("unparsed Verilog statement: {statement}"))?;
        let words: Vec<&str> = head.split_whitespace().collect();
        let [cell, name] = words.as_slice() else {
            bail!("unparsed Verilog instance: {statement}");
        };
        let body = body.trim_end().strip_suffix(')').with_context(|| format!("unclosed Verilog instance: {statement}"))?;
        let mut pins = BTreeMap::new();
        for connection in body.split(',').map(str::trim) {
            let (pin, net) = connection
                .strip_prefix('.')
                .and_then(|rest| rest.split_once('('))
                .and_then(|(pin, net)| Some((pin.trim(), net.trim().strip_suffix(')')?.trim())))
                .with_context(|| format!("unparsed connection '{connection}' of {name}"))?;
            if pin.is_empty() || net.is_empty() || pins.insert(pin.to_string(), net.to_string()).is_some() {
                bail!("bad connection '{connection}' of {name}");
            }
        }
        found.push(Instance { name: name.to_string(), cell: cell.to_string(), pins });
    }
    if found.is_empty() {
        bail!("the Verilog netlist has no instances");
    }
    Ok(found)
}

// ngspice

#[derive(Serialize)]
struct Supply {
    node: String,
    volts: f64,
}

#[derive(Serialize)]
struct Placed {
    name: String,
    cell: String,
    nodes: Vec<String>,
}

fn seconds(value: f64) -> String {
    format!("{value:.6e}")
}

/// Renders decks/path.sp for the chain of sta/chain.v at one corner of the kit.
pub fn render(kit: &Kit, verilog: &str, corner: &str, header: &Header) -> Result<String> {
    let facts = kit.corner(corner)?;
    let vdd = facts.vdd;
    let chain = instances(verilog)?;

    // netlists and port orders
    let mut netlists = Vec::new();
    let mut ports = BTreeMap::new();
    for cell in chain.iter().map(|instance| instance.cell.as_str()).collect::<BTreeSet<_>>() {
        let short = cell.strip_prefix(&kit.prefix).with_context(|| format!("{cell} is not a cell of kit {}", kit.name))?;
        kit.write_netlist(short)?;
        let path = kit.netlist(short)?;
        let path = path.canonicalize().with_context(|| format!("the netlist {} of {cell} is missing", path.display()))?;
        ports.insert(cell.to_string(), crate::simulation::deck::subckt_ports(&path, cell)?);
        netlists.push(path.display().to_string());
    }

    let models = kit.models()?;
    if !models.is_file() {
        bail!("models file {} is missing", models.display());
    }

    // supplies and connections
    let supplies: Vec<Supply> = kit
        .power
        .iter()
        .map(|pin| Supply { node: pin.to_lowercase(), volts: vdd })
        .chain(kit.ground.iter().map(|pin| Supply { node: pin.to_lowercase(), volts: 0.0 }))
        .collect();
    let mut placed = Vec::new();
    for instance in &chain {
        let mut nodes = Vec::new();
        for port in &ports[&instance.cell] {
            if let Some(net) = instance.pins.get(port) {
                nodes.push(net.clone());
            } else if kit.power.contains(port) || kit.ground.contains(port) {
                nodes.push(port.to_lowercase());
            } else {
                bail!("port {port} of {} ({}) is not connected", instance.name, instance.cell);
            }
        }
        if let Some(pin) = instance.pins.keys().find(|pin| !ports[&instance.cell].contains(pin)) {
            bail!("{} has no port {pin} in its netlist", instance.cell);
        }
        placed.push(Placed { name: instance.name.clone(), cell: instance.cell.clone(), nodes });
    }

    // ramps and run length
    let rise_start = FIRST_EDGE;
    let rise_end = rise_start + header.ramp(SLEW, true);
    let spacing = EDGE_SPACING + SPACING_PER_STAGE * chain.len() as f64;
    let fall_start = rise_start + spacing;
    let fall_end = fall_start + header.ramp(SLEW, false);
    let stop = fall_start + spacing;

    let fields = context! {
        corner => corner,
        models => models.display().to_string(),
        section => facts.section,
        netlists => netlists,
        temp => facts.temp,
        vdd => vdd,
        supplies => supplies,
        instances => placed,
        rise_start => seconds(rise_start),
        rise_end => seconds(rise_end),
        fall_start => seconds(fall_start),
        fall_end => seconds(fall_end),
        load => format!("{LOAD:e}"),
        step => seconds(TIME_STEP),
        stop => seconds(stop),
        end => seconds(stop - TIME_STEP),
        in_rise => vdd * header.input_rise / 100.0,
        in_fall => vdd * header.input_fall / 100.0,
        out_rise => vdd * header.output_rise / 100.0,
        out_fall => vdd * header.output_fall / 100.0,
    };
    let template = std::fs::read_to_string(DECK).with_context(|| format!("deck template {DECK}"))?;
    let mut environment = Environment::new();
    environment.set_undefined_behavior(UndefinedBehavior::Strict);
    environment.set_keep_trailing_newline(true);
    environment.set_trim_blocks(true);
    environment.set_lstrip_blocks(true);
    environment.add_template("path", &template).with_context(|| format!("deck template {DECK}"))?;
    let text = environment.get_template("path")?.render(fields).with_context(|| format!("rendering {DECK}"))?;
    if !text.starts_with('*') {
        bail!("{DECK} must begin with a title line");
    }
    Ok(text)
}

const MEASURES: [&str; 5] = ["delay_rise", "delay_fall", "out_before_rise", "out_before_fall", "out_at_end"];

/// Runs the deck with `ngspice -b` in `folder` and returns its measures.
pub fn run_spice(deck: &str, folder: &Path) -> Result<BTreeMap<String, f64>> {
    std::fs::create_dir_all(folder).with_context(|| format!("run folder {}", folder.display()))?;
    std::fs::write(folder.join(".spiceinit"), SPICEINIT)?;
    std::fs::write(folder.join("path.sp"), deck)?;
    let output = Command::new("ngspice")
        .args(["-b", "path.sp"])
        .current_dir(folder)
        .output()
        .context("cannot start ngspice")?;
    let text = format!("{}{}", String::from_utf8_lossy(&output.stdout), String::from_utf8_lossy(&output.stderr));
    std::fs::write(folder.join("ngspice.log"), &text)?;
    if !output.status.success() {
        bail!("ngspice failed ({}), see {}", output.status, folder.join("ngspice.log").display());
    }
    parse_spice(&text)
}

/// Picks the measures out of ngspice's batch output. An error line or a failed or
/// missing measure fails.
pub fn parse_spice(text: &str) -> Result<BTreeMap<String, f64>> {
    let lines: Vec<String> = text.lines().map(str::to_string).collect();
    let errors = error_lines(&lines);
    if !errors.is_empty() {
        bail!("ngspice reported: {}", errors.join(" | "));
    }
    let mut found = BTreeMap::new();
    for line in &lines {
        let Some((name, rest)) = line.split_once('=') else { continue };
        let name = name.trim().to_lowercase();
        if !MEASURES.contains(&name.as_str()) {
            continue;
        }
        let word = rest.split_whitespace().next().unwrap_or("");
        let value: f64 = word.parse().with_context(|| format!("measure {name} failed: {}", line.trim()))?;
        if !value.is_finite() || found.insert(name.clone(), value).is_some() {
            bail!("measure {name} is unusable: {}", line.trim());
        }
    }
    for name in MEASURES {
        if !found.contains_key(name) {
            bail!("ngspice printed no measure {name}");
        }
    }
    Ok(found)
}

#[cfg(test)]
mod tests {
    use super::*;
    use std::path::PathBuf;

    fn scratch(name: &str) -> PathBuf {
        std::env::temp_dir().join(format!("pirb-paths-{name}-{}", std::process::id()))
    }

    #[test]
    fn bound_with_spice_larger() {
        assert!(Edge::new(90.1e-12, 100e-12).unwrap().within_bound());
        assert!(!Edge::new(89.9e-12, 100e-12).unwrap().within_bound());
    }

    #[test]
    fn bound_with_spice_smaller() {
        assert!(Edge::new(109.9e-12, 100e-12).unwrap().within_bound());
        assert!(!Edge::new(110.1e-12, 100e-12).unwrap().within_bound());
    }

    #[test]
    fn verdict_fails_on_either_edge() {
        let inside = Edge::new(109.9e-12, 100e-12).unwrap();
        let past = Edge::new(89.9e-12, 100e-12).unwrap();
        assert!(Summary { rise: inside.clone(), fall: inside.clone() }.verdict().is_ok());
        assert!(Summary { rise: past.clone(), fall: inside.clone() }.verdict().is_err());
        assert!(Summary { rise: inside, fall: past }.verdict().is_err());
        assert!(Edge::new(0.0, 100e-12).is_err());
        assert!(Edge::new(100e-12, f64::NAN).is_err());
    }

    #[test]
    fn sta_output() {
        assert_eq!(parse_sta("path rise 4.261611e-10\npath fall 2.109880e-10\n").unwrap(), (4.261611e-10, 2.109880e-10));
        assert!(parse_sta("").is_err());
        assert!(parse_sta("path rise 4.261611e-10\n").is_err());
        assert!(parse_sta("path fall 2.109880e-10\n").is_err());
        assert!(parse_sta("path rise 4.26e-10\npath rise 4.26e-10\npath fall 2.1e-10\n").is_err());
        assert!(parse_sta("path rise 4.26e-10\npath fall none\n").is_err());
        assert!(parse_sta("Warning: chain.v line 3, module foo not found.\npath rise 4.2e-10\npath fall 2.1e-10\n").is_err());
        assert!(parse_sta("path rise 4.2e-10 s\npath fall 2.1e-10\n").is_err());
    }

    #[test]
    fn spice_output() {
        let good = "delay_rise          =  3.670143e-10 targ=  5.336809e-10 trig=  1.666666e-10\n\
                    delay_fall          =  2.199238e-10 targ=  2.386590e-09 trig=  2.166667e-09\n\
                    out_before_rise     =  4.628760e-09\n\
                    out_before_fall     =  1.800000e+00\n\
                    out_at_end          =  5.077743e-09\n";
        assert_eq!(parse_spice(good).unwrap()["delay_fall"], 2.199238e-10);
        assert!(parse_spice(&good.replace("out_at_end", "out_at_start")).is_err());
        assert!(parse_spice(&good.replace("1.800000e+00", "failed")).is_err());

        // a target level the output never reaches, as ngspice 45 reports it
        let failed = "Error: measure  delay_fall  trig(TARG) : out of interval\n \
                      .meas tran delay_fall trig v(in) val=0.9 fall=1 targ v(out) val=5 fall=1 failed!\n";
        let without_fall: String = good.lines().filter(|line| !line.starts_with("delay_fall")).map(|line| format!("{line}\n")).collect();
        assert!(parse_spice(&format!("{failed}{without_fall}")).is_err());
        assert!(parse_spice(&format!("{failed}{good}")).is_err());
    }

    #[test]
    fn output_levels() {
        let levels = |before_rise: f64, before_fall: f64, end: f64| {
            BTreeMap::from([
                ("out_before_rise".to_string(), before_rise),
                ("out_before_fall".to_string(), before_fall),
                ("out_at_end".to_string(), end),
            ])
        };
        assert!(settled(&levels(0.0179, 1.7821, -0.0179), 1.8).is_ok());
        assert!(settled(&levels(0.0181, 1.8, 0.0), 1.8).is_err());
        assert!(settled(&levels(-0.0181, 1.8, 0.0), 1.8).is_err());
        assert!(settled(&levels(0.0, 1.7819, 0.0), 1.8).is_err());
        assert!(settled(&levels(0.0, 1.8, 0.0181), 1.8).is_err());
        let mut missing = levels(0.0, 1.8, 0.0);
        missing.remove("out_at_end");
        assert!(settled(&missing, 1.8).is_err());
    }

    #[test]
    fn spice_error_fails() {
        let deck = "* missing include\n.include \"paths_no_such.spice\"\nv_in in 0 1\nr_in in 0 1k\n.op\n.end\n";
        let folder = scratch("spice-error");
        assert!(run_spice(deck, &folder).is_err());
        std::fs::remove_dir_all(folder).unwrap();
    }

    fn cells(names: &[&str]) -> Vec<Cell> {
        let file = crate::kits::cells::CellsFile::load(Path::new("cells.toml")).unwrap();
        names.iter().map(|name| file.get(name).unwrap().clone()).collect()
    }

    // the chain that paths_when.lib was written for, which its side-state test needs
    const WHEN_CHAIN: &str = "module chain (in, one, zero, out);
  input in;
  input one;
  input zero;
  output out;
  wire n1;
  wire n2;
  wire n3;

  sky130_fd_sc_hd__inv_8 u1 (.A(in), .Y(n1));
  sky130_fd_sc_hd__a21oi_2 u2 (.A1(n1), .A2(one), .B1(zero), .Y(n2));
  sky130_fd_sc_hd__inv_8 u3 (.A(n2), .Y(n3));
  sky130_fd_sc_hd__a21oi_2 u4 (.A1(zero), .A2(zero), .B1(n3), .Y(out));
endmodule
";

    #[test]
    fn chain_netlist() {
        let kit = Kit::load(Path::new("kits/sky130hd.toml")).unwrap();
        let chain = instances(&chain(&kit, &cells(&["inv_8", "a21oi_2"])).unwrap()).unwrap();
        let names: Vec<&str> = chain.iter().map(|instance| instance.name.as_str()).collect();
        assert_eq!(names, ["u1", "u2", "u3", "u4", "u5", "u6", "u7", "u8"]);
        let inputs: Vec<(&str, &str)> = chain.iter().map(|instance| (instance.cell.as_str(), instance.pins.iter().find(|(_, net)| net.starts_with('n') || *net == "in").unwrap().0.as_str())).collect();
        assert_eq!(inputs[..4], [("sky130_fd_sc_hd__inv_8", "A"), ("sky130_fd_sc_hd__a21oi_2", "A1"), ("sky130_fd_sc_hd__a21oi_2", "A2"), ("sky130_fd_sc_hd__a21oi_2", "B1")]);
        assert_eq!((chain[1].pins["A2"].as_str(), chain[1].pins["B1"].as_str()), ("one", "zero"));
        assert_eq!((chain[3].pins["A1"].as_str(), chain[3].pins["A2"].as_str(), chain[3].pins["B1"].as_str()), ("zero", "zero", "n3"));
        assert_eq!((chain[0].pins["A"].as_str(), chain[7].pins["Y"].as_str()), ("in", "out"));
        assert!(instances("module m (a);\n  input a;\nendmodule\n").is_err());
        assert!(instances("cell u1 (.A(a), .Y(y);\n").is_err());
    }

    #[test]
    fn the_chain_takes_each_kit_prefix() {
        for (file, prefix) in [("kits/sky130hd.toml", "sky130_fd_sc_hd__"), ("kits/sky130hdll.toml", "sky130_fd_sc_hdll__")] {
            let kit = Kit::load(Path::new(file)).unwrap();
            let inverters = instances(&chain(&kit, &cells(&["inv_8"])).unwrap()).unwrap();
            assert_eq!(inverters.iter().map(|instance| instance.cell.clone()).collect::<Vec<_>>(), vec![format!("{prefix}inv_8"); 4]);
            let gates = instances(&chain(&kit, &cells(&["a21oi_2"])).unwrap()).unwrap();
            assert_eq!(gates.len(), 6);
            assert!(gates.iter().all(|instance| instance.cell == format!("{prefix}a21oi_2")));
        }
        assert!(chain(&Kit::load(Path::new("kits/sky130hd.toml")).unwrap(), &[]).is_err());
    }

    #[test]
    fn each_sense_of_an_input_is_a_stage() {
        let kit = Kit::load(Path::new("kits/sky130hd.toml")).unwrap();
        let stages = instances(&chain(&kit, &cells(&["xor2_1", "mux2i_1"])).unwrap()).unwrap();
        let ties: Vec<String> = stages[..9]
            .iter()
            .map(|stage| stage.pins.iter().filter(|(_, net)| *net == "one" || *net == "zero").map(|(pin, net)| format!("{pin}={net}")).collect::<Vec<_>>().join(" "))
            .collect();
        // xor2_1: A inverting with B high, then following with B low, and the same for B;
        // mux2i_1: A0 and A1 once each, and S inverting and following
        assert_eq!(ties, ["B=one", "B=zero", "A=one", "A=zero", "A1=zero S=zero", "A0=zero S=one", "A0=zero A1=one", "A0=one A1=zero", "B=one"]);
        assert_eq!(stages.len(), 16);
    }

    #[test]
    fn missing_netlist_fails() {
        let mut kit = Kit::load(Path::new("kits/sky130hd.toml")).unwrap();
        kit.netlist = "tests/cases/paths_no_such_folder/{cell}.spice".to_string();
        let header = read_header(Path::new("tests/cases/header_hd.lib")).unwrap();
        let both = cells(&["inv_8", "a21oi_2"]);
        let error = render(&kit, &chain(&kit, &both).unwrap(), "tt", &header).unwrap_err();
        assert!(format!("{error:#}").contains("paths_no_such_folder/sky130_fd_sc_hd__"), "{error:#}");
        let folder = scratch("missing-netlist");
        assert!(check(Path::new("tests/cases/paths_when.lib"), &kit, &both, "tt", &folder).is_err());
    }

    #[test]
    fn hdll_deck_takes_the_converted_a21oi_2() {
        let mut kit = Kit::load(Path::new("kits/sky130hdll.toml")).unwrap();
        let header = kit.header("tt").unwrap();
        let folder = scratch("converted");
        let _ = std::fs::remove_dir_all(&folder);
        kit.converted = folder.clone();

        kit.write_netlist("a21oi_2").unwrap();
        let deck = render(&kit, &chain(&kit, &cells(&["inv_8", "a21oi_2"])).unwrap(), "tt", &header).unwrap();

        let root = std::env::current_dir().unwrap().canonicalize().unwrap();
        let includes: Vec<&str> = deck.lines().filter(|line| line.starts_with(".include ")).collect();
        assert_eq!(
            includes,
            [
                format!(".include \"{}\"", folder.canonicalize().unwrap().join("sky130hdll/sky130_fd_sc_hdll__a21oi_2.spice").display()),
                format!(".include \"{}\"", root.join("build/extracted/sky130_fd_sc_hdll__inv_8.spice").display()),
            ],
            "{deck}"
        );
        assert!(deck.contains("\nxu1 in vgnd vnb vpb vpwr n1 sky130_fd_sc_hdll__inv_8\n"), "{deck}");
        assert!(deck.contains("\nxu2 n1 one zero vgnd vnb vpb vpwr n2 sky130_fd_sc_hdll__a21oi_2\n"), "{deck}");
        assert!(!deck.contains("sky130_fd_sc_hd__"), "{deck}");

        // an 80 ps slew derated by 0.75 ramps over 100 ps
        // eight stages leave 2 ns plus 0.5 ns a stage between the edges
        assert!(deck.contains("\nv_in in 0 pwl(0 0 1.000000e-10 0 2.000000e-10 1.8 6.100000e-9 1.8 6.200000e-9 0)\n"), "{deck}");
        std::fs::remove_dir_all(&folder).unwrap();
    }

    #[test]
    fn the_end_level_is_measured_inside_the_transient() {
        let kit = Kit::load(Path::new("kits/sky130hdll.toml")).unwrap();
        let header = kit.header("tt").unwrap();
        let deck = render(&kit, &chain(&kit, &cells(&["buf_1", "nand2_1"])).unwrap(), "tt", &header).unwrap();
        let value = |prefix: &str| -> f64 {
            let line = deck.lines().find(|line| line.starts_with(prefix)).unwrap_or_else(|| panic!("no line {prefix}:\n{deck}"));
            line.rsplit([' ', '=']).next().unwrap().parse().unwrap()
        };
        let stop = value(".tran ");
        let end = value(".meas tran out_at_end ");
        assert!(end < stop && end >= stop - TIME_STEP, "out_at_end at {end:e}, the transient stops at {stop:e}");
    }

    #[test]
    fn hdll_cdl_that_is_not_there_fails_with_its_name() {
        let mut kit = Kit::load(Path::new("kits/sky130hdll.toml")).unwrap();
        kit.cdl = Some("tests/cases/paths_no_such.cdl".to_string());
        let header = read_header(Path::new("tests/cases/header_hd.lib")).unwrap();
        match render(&kit, &chain(&kit, &cells(&["inv_8", "a21oi_2"])).unwrap(), "tt", &header) {
            Ok(deck) => panic!("the deck was rendered without its CDL:\n{deck}"),
            Err(error) => assert!(format!("{error:#}").contains("tests/cases/paths_no_such.cdl"), "{error:#}"),
        }
    }

    #[test]
    fn garbled_liberty_fails() {
        let kit = Kit::load(Path::new("kits/sky130hd.toml")).unwrap();
        let folder = scratch("garbled");
        std::fs::create_dir_all(&folder).unwrap();
        let verilog = folder.join("chain.v");
        std::fs::write(&verilog, WHEN_CHAIN).unwrap();
        let both = cells(&["inv_8", "a21oi_2"]);
        assert!(run_sta(Path::new("tests/cases/paths_garbled.lib"), &verilog, &folder).is_err());
        assert!(check(Path::new("tests/cases/paths_garbled.lib"), &kit, &both, "tt", &folder).is_err());
        assert!(check(Path::new("tests/cases/paths_no_such.lib"), &kit, &both, "tt", &folder).is_err());
        std::fs::remove_dir_all(folder).unwrap();
    }

    // The B1 groups of paths_when.lib differ per side state. With A1 and A2 held
    // at 0 the "!A1&!A2" group gives 0.14 ns rising and 0.24 ns falling, where the
    // worst groups would give 0.34 ns and 0.44 ns and the best 0.14 ns for both.
    #[test]
    fn held_side_state_picks_its_when_group() {
        let folder = scratch("when");
        std::fs::create_dir_all(&folder).unwrap();
        let verilog = folder.join("chain.v");
        std::fs::write(&verilog, WHEN_CHAIN).unwrap();
        let (rise, fall) = run_sta(Path::new("tests/cases/paths_when.lib"), &verilog, &folder).unwrap();
        std::fs::remove_dir_all(folder).unwrap();
        assert!((rise - 0.14e-9).abs() < 1e-15, "{rise:e}");
        assert!((fall - 0.24e-9).abs() < 1e-15, "{fall:e}");
    }

    #[test]
    fn hdll_chain_links_to_hdll_cells() {
        let folder = scratch("when-hdll");
        std::fs::create_dir_all(&folder).unwrap();
        let verilog = folder.join("chain.v");
        std::fs::write(&verilog, WHEN_CHAIN.replace("sky130_fd_sc_hd__", "sky130_fd_sc_hdll__")).unwrap();

        // paths_when.lib with the hdll prefix and derate, whose tables do not depend on slew
        let text = std::fs::read_to_string("tests/cases/paths_when.lib").unwrap();
        let hdll = text.replace("sky130_fd_sc_hd__", "sky130_fd_sc_hdll__").replace("slew_derate_from_library : 1.0;", "slew_derate_from_library : 0.75;");
        assert_eq!(hdll.matches("sky130_fd_sc_hdll__").count(), 2);
        assert!(hdll.contains("slew_derate_from_library : 0.75;"));
        let library = folder.join("paths_when_hdll.lib");
        std::fs::write(&library, hdll).unwrap();
        let hdll_delays = run_sta(&library, &verilog, &folder);

        // the hd cells do not link to the hdll chain
        let hd_delays = run_sta(Path::new("tests/cases/paths_when.lib"), &verilog, &folder);
        std::fs::remove_dir_all(folder).unwrap();
        let (rise, fall) = hdll_delays.unwrap();
        assert!((rise - 0.14e-9).abs() < 1e-15, "{rise:e}");
        assert!((fall - 0.24e-9).abs() < 1e-15, "{fall:e}");
        assert!(hd_delays.is_err(), "{hd_delays:?}");
    }
}
