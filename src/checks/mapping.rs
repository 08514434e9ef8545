use std::collections::BTreeMap;
use std::path::Path;
use std::process::{Command, Output};

use anyhow::{bail, Context, Result};
use minijinja::{context, Environment, UndefinedBehavior};

/// Slew at every input port of the mapped design, seconds.
pub const SLEW: f64 = 0.08e-9;
/// Load on every output port, farads.
pub const LOAD: f64 = 10e-15;

/// Largest accepted gap between an SDF delay and OpenSTA's figure for the same arc,
/// seconds. Both come from one table at one slew and load, so they differ only by
/// write_sdf's rounding to six decimals of its 1 ns timescale, at most 0.5 fs. A
/// swapped rise and fall or a delay off by a factor of 2 moves a characterised
/// cell's figure by picoseconds.
pub const BOUND: f64 = 1e-15;

pub const DESIGN: &str = "synth/adder.v";
pub const TOP: &str = "adder";
const SCRIPT: &str = "synth/map.ys";
const STA_SCRIPT: &str = "sta/link.tcl";

/// A design that the check maps and times: its Verilog, its top module and the Yosys
/// script that maps it, a template of the library, design, top and netlist.
pub struct Design<'a> {
    pub verilog: &'a str,
    pub top: &'a str,
    pub script: &'a str,
}

pub const ADDER: Design<'static> = Design { verilog: DESIGN, top: TOP, script: SCRIPT };

/// The one note that ABC prints on every combinational design, as its `scorr`
/// has no register to work on.
const ABC_NOTE: &str = "ABC: Warning: The network is combinational (run \"fraig\" or \"fraig_sweep\").";

// yosys

pub fn render_script(script: &str, liberty: &Path, design: &Path, top: &str, netlist: &Path) -> Result<String> {
    let template = std::fs::read_to_string(script).with_context(|| format!("Yosys script {script}"))?;
    let mut environment = Environment::new();
    environment.set_undefined_behavior(UndefinedBehavior::Strict);
    environment.set_keep_trailing_newline(true);
    environment.add_template("map", &template).with_context(|| format!("Yosys script {script}"))?;
    let fields = context! {
        liberty => liberty.display().to_string(),
        design => design.display().to_string(),
        top => top,
        netlist => netlist.display().to_string(),
    };
    environment.get_template("map")?.render(fields).with_context(|| format!("rendering {script}"))
}

fn tool_output(output: &Output) -> (String, String) {
    (String::from_utf8_lossy(&output.stdout).into_owned(), String::from_utf8_lossy(&output.stderr).into_owned())
}

/// Runs the rendered script in `folder` and returns Yosys's log. ABC prints its own
/// errors on standard error, so a failure carries them with Yosys's ERROR line.
pub fn run_yosys(script: &str, folder: &Path) -> Result<String> {
    std::fs::create_dir_all(folder).with_context(|| format!("run folder {}", folder.display()))?;
    std::fs::write(folder.join("map.ys"), script)?;

    // ABC can hang when TERM is unset or the temporary folder's path is long
    let output = Command::new("yosys")
        .arg("map.ys")
        .env("TMPDIR", "/tmp")
        .env("TERM", "dumb")
        .current_dir(folder)
        .output()
        .context("cannot start yosys")?;
    let (log, errors) = tool_output(&output);
    std::fs::write(folder.join("yosys.log"), format!("{log}{errors}"))?;
    let errors: Vec<&str> = errors.lines().map(str::trim).filter(|line| !line.is_empty()).collect();
    if !output.status.success() {
        let mut lines: Vec<&str> = log.lines().filter(|line| line.starts_with("ERROR:")).collect();
        for line in errors {
            if !lines.contains(&line) {
                lines.push(line);
            }
        }
        bail!("yosys failed ({}): {}", output.status, lines.join(" | "));
    }
    if !errors.is_empty() {
        bail!("yosys wrote to standard error: {}", errors.join(" | "));
    }
    Ok(log)
}

/// Cell counts of the mapped adder from the last `stat` in a Yosys log.
pub fn parse_yosys(log: &str, library: &[String]) -> Result<BTreeMap<String, usize>> {
    parse_yosys_top(log, TOP, library)
}

/// Cell counts of the mapped design `top` from the last `stat` in a Yosys log. An ERROR
/// or warning line, a log that does not end its script, an unparsed line in the
/// statistics, an internal cell or a cell that `library` does not hold fails.
pub fn parse_yosys_top(log: &str, top: &str, library: &[String]) -> Result<BTreeMap<String, usize>> {
    let lines: Vec<&str> = log.lines().collect();

    // messages
    let mut problems = Vec::new();
    for line in &lines {
        let trimmed = line.trim();
        if trimmed.starts_with("ERROR:") || trimmed.starts_with("Warning:") {
            problems.push(trimmed);
        } else if (trimmed.starts_with("ABC: Error") || trimmed.starts_with("ABC: Warning")) && trimmed != ABC_NOTE {
            problems.push(trimmed);
        }
    }
    if !problems.is_empty() {
        bail!("Yosys reported: {}", problems.join(" | "));
    }
    if !lines.iter().any(|line| line.starts_with("End of script.")) {
        bail!("the Yosys log does not reach the end of its script");
    }

    // statistics
    let start = lines
        .iter()
        .rposition(|line| line.trim_start().split_once(' ').is_some_and(|(number, rest)| is_section(number) && rest == "Printing statistics."))
        .context("the Yosys log has no statistics")?;
    let mut rows = lines[start + 1..].iter().map(|line| line.trim()).take_while(|line| !line.split_once(' ').is_some_and(|(number, _)| is_section(number)));
    let header = format!("=== {top} ===");
    loop {
        match rows.next() {
            Some(line) if line == header => break,
            Some("") => continue,
            Some(line) => bail!("unexpected line before the statistics of {top}: {line}"),
            None => bail!("the Yosys statistics have no module {top}"),
        }
    }
    let mut total = None;
    let mut cells = BTreeMap::new();
    let mut started = false;
    for line in rows.by_ref() {
        if line.is_empty() {
            if started {
                break;
            }
            continue;
        }
        if line.starts_with('+') || line.starts_with('|') {
            continue;
        }
        started = true;
        let (count, name) = stat_row(line).with_context(|| format!("unparsed line in the Yosys statistics: {line}"))?;
        if total.is_some() {
            if cells.insert(name.clone(), count).is_some() {
                bail!("Yosys counted cell {name} twice");
            }
        } else if name == "cells" {
            total = Some(count);
        }
    }
    for line in rows {
        if line.starts_with("===") {
            bail!("the Yosys statistics hold a second module: {line}");
        }
    }

    let total = total.context("the Yosys statistics have no cell count")?;
    if total == 0 || cells.values().sum::<usize>() != total {
        bail!("the Yosys statistics count {total} cells but list {}", cells.values().sum::<usize>());
    }
    let unmapped: Vec<String> = cells.iter().filter(|(name, _)| name.starts_with('$')).map(|(name, count)| format!("{count} {name}")).collect();
    if !unmapped.is_empty() {
        bail!("the mapped design keeps cells unmapped to the library: {}", unmapped.join(", "));
    }
    if let Some(name) = cells.keys().find(|name| !library.contains(name)) {
        bail!("the mapped design holds {name}, which is not a cell of the library");
    }
    Ok(cells)
}

/// A numbered section heading of a Yosys log, such as "3.27." or "6.".
fn is_section(word: &str) -> bool {
    word.strip_suffix('.').is_some_and(|number| !number.is_empty() && number.split('.').all(|part| !part.is_empty() && part.chars().all(|c| c.is_ascii_digit())))
}

/// A row of the statistics table: a count, an area or "-" where a library was given,
/// and a name that may hold spaces.
fn stat_row(line: &str) -> Option<(usize, String)> {
    let words: Vec<&str> = line.split_whitespace().collect();
    let count = words.first()?.parse().ok()?;
    let rest = &words[1..];
    let area = rest.first().is_some_and(|word| *word == "-" || word.parse::<f64>().is_ok());
    let name = if area { &rest[1..] } else { rest };
    if name.is_empty() {
        return None;
    }
    Some((count, name.join(" ")))
}

// opensta

/// Rise and fall figures of one arc, seconds.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct RiseFall {
    pub rise: f64,
    pub fall: f64,
}

#[derive(Clone, Debug, PartialEq)]
pub struct Arc {
    pub instance: String,
    pub from: String,
    pub to: String,
}

/// What sta/link.tcl printed: the worst path, the compared arc with OpenSTA's
/// delays before and after the SDF was read back, and the annotated arc counts.
#[derive(Clone, Debug, PartialEq)]
pub struct Timing {
    pub start: String,
    pub end: String,
    pub arrival: f64,
    pub arc: Arc,
    pub delay: RiseFall,
    pub annotated: RiseFall,
    /// Kind of arc, total, annotated.
    pub annotation: Vec<(String, usize, usize)>,
}

/// Runs sta/link.tcl on `liberty` and the mapped `netlist` of the module `top`, writing
/// the SDF into `folder`, and returns OpenSTA's output.
pub fn run_sta(liberty: &Path, netlist: &Path, top: &str, folder: &Path) -> Result<String> {
    let script = Path::new(STA_SCRIPT).canonicalize().with_context(|| format!("OpenSTA script {STA_SCRIPT}"))?;
    let output = Command::new("sta")
        .args(["-no_init", "-no_splash", "-exit"])
        .arg(&script)
        .env("LINK_LIBERTY", liberty)
        .env("LINK_VERILOG", netlist)
        .env("LINK_TOP", top)
        .env("LINK_SLEW", format!("{SLEW:e}"))
        .env("LINK_LOAD", format!("{LOAD:e}"))
        .env("LINK_SDF", folder.join(format!("{top}.sdf")))
        .current_dir(folder)
        .output()
        .context("cannot start sta")?;
    let (log, errors) = tool_output(&output);
    let text = format!("{log}{errors}");
    std::fs::write(folder.join("sta.log"), &text)?;
    if !output.status.success() {
        bail!("sta failed ({}): {}", output.status, text.trim());
    }
    Ok(text)
}

fn picoseconds(words: &[&str], line: &str) -> Result<f64> {
    let [value, "ps"] = words else { bail!("unparsed OpenSTA delay: {line}") };
    let value: f64 = value.parse().with_context(|| format!("unparsed OpenSTA delay: {line}"))?;
    if !value.is_finite() {
        bail!("OpenSTA delay is not finite: {line}");
    }
    Ok(value * 1e-12)
}

fn set_once<T>(slot: &mut Option<T>, value: T, line: &str) -> Result<()> {
    if slot.is_some() {
        bail!("OpenSTA printed a line twice: {line}");
    }
    *slot = Some(value);
    Ok(())
}

/// Reads every line that sta/link.tcl prints. Any other line, a warning included,
/// fails, as do a missing figure and an arc that the SDF read back left unannotated.
pub fn parse_sta(text: &str) -> Result<Timing> {
    let mut worst = None;
    let mut arc = None;
    let mut figures: BTreeMap<(&str, &str), f64> = BTreeMap::new();
    let mut annotation: Option<Vec<(String, usize, usize)>> = None;
    let mut in_annotation = false;
    let mut ended = false;

    for line in text.lines().map(str::trim) {
        if in_annotation {
            if line == "annotation end" {
                in_annotation = false;
                ended = true;
            } else {
                annotation_line(line, annotation.as_mut().expect("annotation rows"))?;
            }
            continue;
        }
        if line.is_empty() {
            continue;
        }
        let words: Vec<&str> = line.split_whitespace().collect();
        match words.as_slice() {
            ["worst", start, end, rest @ ..] => {
                let arrival = picoseconds(rest, line)?;
                set_once(&mut worst, (start.to_string(), end.to_string(), arrival), line)?;
            }
            ["arc", instance, from, to] => {
                set_once(&mut arc, Arc { instance: instance.to_string(), from: from.to_string(), to: to.to_string() }, line)?;
            }
            [word @ ("delay" | "annotated"), transition @ ("rise" | "fall"), rest @ ..] => {
                if figures.insert((*word, *transition), picoseconds(rest, line)?).is_some() {
                    bail!("OpenSTA printed a line twice: {line}");
                }
            }
            ["annotation", "begin"] => {
                set_once(&mut annotation, Vec::new(), line)?;
                in_annotation = true;
            }
            ["link", "error:", ..] => bail!("OpenSTA: {line}"),
            _ => bail!("unexpected OpenSTA output: {line}"),
        }
    }

    let (start, end, arrival) = worst.context("OpenSTA printed no worst path")?;
    if arrival <= 0.0 {
        bail!("the worst path's arrival is {arrival:e} s");
    }
    let arc = arc.context("OpenSTA printed no compared arc")?;
    let figure = |word: &str, transition: &str| figures.get(&(word, transition)).copied().with_context(|| format!("OpenSTA printed no {word} {transition}"));
    let delay = RiseFall { rise: figure("delay", "rise")?, fall: figure("delay", "fall")? };
    let annotated = RiseFall { rise: figure("annotated", "rise")?, fall: figure("annotated", "fall")? };
    if !ended {
        bail!("OpenSTA printed no annotation report");
    }
    let annotation = annotation.expect("annotation rows");
    match annotation.iter().find(|(kind, _, _)| kind == "cell arcs") {
        Some((_, total, _)) if *total > 0 => {}
        _ => bail!("the annotation report counts no cell arc"),
    }
    let missed: Vec<String> = annotation
        .iter()
        .filter(|(_, total, annotated)| annotated != total)
        .map(|(kind, total, annotated)| format!("{kind}: {annotated} of {total}"))
        .collect();
    if !missed.is_empty() {
        bail!("the SDF read back leaves arcs unannotated: {}", missed.join(", "));
    }
    Ok(Timing { start, end, arrival, arc, delay, annotated, annotation })
}

/// One line of report_annotated_delay: a heading, a rule, or a row of kind, total,
/// annotated and not annotated, whose last row is the sum with no kind.
fn annotation_line(line: &str, rows: &mut Vec<(String, usize, usize)>) -> Result<()> {
    let words: Vec<&str> = line.split_whitespace().collect();
    if words.is_empty() || words == ["Not"] || words == ["Delay", "type", "Total", "Annotated", "Annotated"] || line.chars().all(|c| c == '-') {
        return Ok(());
    }
    let counts: Vec<usize> = words.iter().rev().take(3).rev().map(|word| word.parse()).collect::<Result<_, _>>().map_err(|_| anyhow::anyhow!("unexpected line in OpenSTA's annotation report: {line}"))?;
    let [total, annotated, not_annotated] = counts[..] else {
        bail!("unexpected line in OpenSTA's annotation report: {line}");
    };
    if annotated + not_annotated != total {
        bail!("OpenSTA's annotation counts do not add up: {line}");
    }
    let kind = words[..words.len() - 3].join(" ");
    rows.push((if kind.is_empty() { "all arcs".to_string() } else { kind }, total, annotated));
    Ok(())
}

// sdf

#[derive(Clone, Debug, PartialEq)]
enum Node {
    Atom(String),
    List(Vec<Node>),
}

/// A delay of an IOPATH as min:typ:max, seconds, each of which may be left empty.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Triple {
    pub min: Option<f64>,
    pub typ: Option<f64>,
    pub max: Option<f64>,
}

#[derive(Clone, Debug, PartialEq)]
pub struct IoPath {
    pub from: String,
    pub to: String,
    pub cond: Option<String>,
    pub rise: Triple,
    pub fall: Triple,
}

#[derive(Clone, Debug, PartialEq)]
pub struct SdfCell {
    pub celltype: String,
    pub instance: String,
    pub paths: Vec<IoPath>,
}

#[derive(Clone, Debug, PartialEq)]
pub struct Sdf {
    /// Seconds per SDF time unit.
    pub timescale: f64,
    pub cells: Vec<SdfCell>,
}

fn tokens(text: &str) -> Result<Vec<Node>> {
    let mut stack: Vec<Vec<Node>> = vec![Vec::new()];
    let mut chars = text.chars().peekable();
    while let Some(c) = chars.next() {
        match c {
            '(' => stack.push(Vec::new()),
            ')' => {
                let list = stack.pop().expect("open list");
                stack.last_mut().context("the SDF closes a parenthesis that it did not open")?.push(Node::List(list));
            }
            '"' => {
                let mut word = String::new();
                loop {
                    match chars.next() {
                        Some('"') => break,
                        Some(c) => word.push(c),
                        None => bail!("the SDF ends inside a string"),
                    }
                }
                stack.last_mut().expect("open list").push(Node::Atom(word));
            }
            c if c.is_whitespace() => {}
            c => {
                // a backslash escapes the next character of an identifier
                let mut word = String::new();
                let mut next = Some(c);
                while let Some(c) = next {
                    if c == '\\' {
                        word.push(chars.next().context("the SDF ends inside an escape")?);
                    } else {
                        word.push(c);
                    }
                    next = chars.next_if(|c| !c.is_whitespace() && !matches!(c, '(' | ')' | '"'));
                }
                stack.last_mut().expect("open list").push(Node::Atom(word));
            }
        }
    }
    if stack.len() != 1 {
        bail!("the SDF leaves {} parentheses open", stack.len() - 1);
    }
    Ok(stack.pop().expect("top level"))
}

fn keyword(node: &Node) -> Option<(&str, &[Node])> {
    match node {
        Node::List(items) => match items.split_first() {
            Some((Node::Atom(word), rest)) => Some((word.as_str(), rest)),
            _ => None,
        },
        Node::Atom(_) => None,
    }
}

fn text_of(node: &Node) -> String {
    match node {
        Node::Atom(word) => word.clone(),
        Node::List(items) => format!("({})", items.iter().map(text_of).collect::<Vec<_>>().join(" ")),
    }
}

fn unit(text: &str) -> Result<f64> {
    let split = text.find(|c: char| c.is_ascii_alphabetic()).with_context(|| format!("SDF timescale {text} has no unit"))?;
    let (number, unit) = text.split_at(split);
    let number: f64 = number.trim().parse().with_context(|| format!("unparsed SDF timescale {text}"))?;
    let scale = match unit.trim() {
        "s" => 1.0,
        "ms" => 1e-3,
        "us" => 1e-6,
        "ns" => 1e-9,
        "ps" => 1e-12,
        "fs" => 1e-15,
        _ => bail!("unknown SDF timescale unit in {text}"),
    };
    if !matches!(number, 1.0 | 10.0 | 100.0) {
        bail!("SDF timescale {text} is not 1, 10 or 100 of a unit");
    }
    Ok(number * scale)
}

fn triple(node: &Node, timescale: f64) -> Result<Triple> {
    let Node::List(items) = node else { bail!("an SDF delay is not in parentheses: {}", text_of(node)) };
    let text = match items.as_slice() {
        [] => String::new(),
        [Node::Atom(word)] => word.clone(),
        _ => bail!("unparsed SDF delay {}", text_of(node)),
    };
    let value = |part: &str| -> Result<Option<f64>> {
        if part.is_empty() {
            return Ok(None);
        }
        let number: f64 = part.parse().with_context(|| format!("unparsed SDF delay {text}"))?;
        if !number.is_finite() {
            bail!("SDF delay {text} is not finite");
        }
        Ok(Some(number * timescale))
    };
    let parts: Vec<&str> = text.split(':').collect();
    match parts[..] {
        [single] => {
            let single = value(single)?;
            Ok(Triple { min: single, typ: single, max: single })
        }
        [min, typ, max] => Ok(Triple { min: value(min)?, typ: value(typ)?, max: value(max)? }),
        _ => bail!("unparsed SDF delay {text}"),
    }
}

fn iopath(items: &[Node], cond: Option<String>, timescale: f64) -> Result<IoPath> {
    let [from, to, values @ ..] = items else { bail!("an SDF IOPATH has no ports") };
    let (rise, fall) = match values {
        [both] => (triple(both, timescale)?, triple(both, timescale)?),
        [rise, fall] => (triple(rise, timescale)?, triple(fall, timescale)?),
        _ => bail!("an SDF IOPATH from {} to {} has {} delays, where 1 or 2 are read", text_of(from), text_of(to), values.len()),
    };
    Ok(IoPath { from: text_of(from), to: text_of(to), cond, rise, fall })
}

fn cell(items: &[Node], timescale: f64) -> Result<SdfCell> {
    let mut celltype = None;
    let mut instance = None;
    let mut paths = Vec::new();
    for item in items {
        match keyword(item) {
            Some(("CELLTYPE", [Node::Atom(name)])) => celltype = Some(name.clone()),
            Some(("INSTANCE", [])) => instance = Some(String::new()),
            Some(("INSTANCE", [Node::Atom(name)])) => instance = Some(name.clone()),
            Some(("DELAY", kinds)) => {
                for kind in kinds {
                    let Some(("ABSOLUTE", entries)) = keyword(kind) else {
                        bail!("an SDF DELAY holds {}, where ABSOLUTE is read", text_of(kind));
                    };
                    for entry in entries {
                        match keyword(entry) {
                            Some(("IOPATH", rest)) => paths.push(iopath(rest, None, timescale)?),
                            Some(("COND", rest)) => {
                                let (path, expression) = rest.split_last().context("an SDF COND holds nothing")?;
                                let Some(("IOPATH", ports)) = keyword(path) else {
                                    bail!("an SDF COND ends in {}, where IOPATH is read", text_of(path));
                                };
                                let expression = expression.iter().map(text_of).collect::<Vec<_>>().join(" ");
                                paths.push(iopath(ports, Some(expression), timescale)?);
                            }
                            Some(("INTERCONNECT" | "PORT" | "DEVICE", _)) => {}
                            _ => bail!("unexpected SDF delay entry {}", text_of(entry)),
                        }
                    }
                }
            }
            Some(("TIMINGCHECK", _)) => {}
            _ => bail!("unexpected SDF cell entry {}", text_of(item)),
        }
    }
    Ok(SdfCell {
        celltype: celltype.context("an SDF cell has no CELLTYPE")?,
        instance: instance.context("an SDF cell has no INSTANCE")?,
        paths,
    })
}

/// Reads the cells and IOPATH delays of an SDF file, in seconds.
pub fn parse_sdf(text: &str) -> Result<Sdf> {
    let top = tokens(text)?;
    let [file] = top.as_slice() else { bail!("the SDF does not hold one DELAYFILE") };
    let Some(("DELAYFILE", entries)) = keyword(file) else { bail!("the SDF does not begin with DELAYFILE") };

    let mut timescale = None;
    for entry in entries {
        if let Some(("TIMESCALE", words)) = keyword(entry) {
            let text = words.iter().map(text_of).collect::<String>();
            set_sdf_once(&mut timescale, unit(&text)?, "TIMESCALE")?;
        }
    }
    let timescale = timescale.context("the SDF has no TIMESCALE")?;

    let mut cells = Vec::new();
    for entry in entries {
        match keyword(entry) {
            Some(("CELL", items)) => cells.push(cell(items, timescale)?),
            Some(("SDFVERSION" | "DESIGN" | "DATE" | "VENDOR" | "PROGRAM" | "VERSION" | "DIVIDER" | "VOLTAGE" | "PROCESS" | "TEMPERATURE" | "TIMESCALE", _)) => {}
            _ => bail!("unexpected SDF entry {}", text_of(entry)),
        }
    }
    if cells.is_empty() {
        bail!("the SDF has no cell");
    }
    Ok(Sdf { timescale, cells })
}

fn set_sdf_once<T>(slot: &mut Option<T>, value: T, what: &str) -> Result<()> {
    if slot.is_some() {
        bail!("the SDF has a second {what}");
    }
    *slot = Some(value);
    Ok(())
}

impl Sdf {
    /// The one IOPATH of `instance` from `from` to `to`.
    pub fn iopath(&self, instance: &str, from: &str, to: &str) -> Result<&IoPath> {
        let cells: Vec<&SdfCell> = self.cells.iter().filter(|cell| cell.instance == instance).collect();
        let [cell] = cells[..] else { bail!("the SDF has {} cells of instance {instance}", cells.len()) };
        let paths: Vec<&IoPath> = cell.paths.iter().filter(|path| path.from == from && path.to == to).collect();
        let [path] = paths[..] else { bail!("the SDF has {} IOPATHs of {instance} from {from} to {to}", paths.len()) };
        Ok(path)
    }
}

// comparison

/// One arc's delays in the SDF, in OpenSTA before the SDF was read back, and as
/// OpenSTA annotated them from it.
#[derive(Clone, Debug, PartialEq)]
pub struct Compared {
    pub arc: Arc,
    pub sdf: RiseFall,
    pub sta: RiseFall,
    pub annotated: RiseFall,
}

impl Compared {
    pub fn new(path: &IoPath, timing: &Timing) -> Result<Compared> {
        let max = |triple: &Triple, transition: &str| triple.max.with_context(|| format!("the SDF IOPATH of {} has no max {transition} delay", timing.arc.instance));
        Ok(Compared {
            arc: timing.arc.clone(),
            sdf: RiseFall { rise: max(&path.rise, "rise")?, fall: max(&path.fall, "fall")? },
            sta: timing.delay,
            annotated: timing.annotated,
        })
    }

    /// Each figure past `BOUND` from the SDF's, by name.
    pub fn misses(&self) -> Vec<String> {
        let mut misses = Vec::new();
        for (transition, sdf, sta, annotated) in [("rise", self.sdf.rise, self.sta.rise, self.annotated.rise), ("fall", self.sdf.fall, self.sta.fall, self.annotated.fall)] {
            for (what, figure) in [("OpenSTA's delay", sta), ("the delay read back", annotated)] {
                if (figure - sdf).abs() > BOUND {
                    misses.push(format!("{transition}: {what} {:.6} ps against the SDF's {:.6} ps", figure * 1e12, sdf * 1e12));
                }
            }
        }
        misses
    }

    pub fn table(&self) -> String {
        let mut text = format!(
            "arc {} {} to {}\n{:<6}{:>14}{:>14}{:>14}{:>10}\n",
            self.arc.instance, self.arc.from, self.arc.to, "edge", "SDF (ps)", "OpenSTA (ps)", "read (ps)", "gap (fs)"
        );
        for (name, sdf, sta, annotated) in [("rise", self.sdf.rise, self.sta.rise, self.annotated.rise), ("fall", self.sdf.fall, self.sta.fall, self.annotated.fall)] {
            let gap = (sta - sdf).abs().max((annotated - sdf).abs());
            text.push_str(&format!("{name:<6}{:>14.6}{:>14.6}{:>14.6}{:>10.3}\n", sdf * 1e12, sta * 1e12, annotated * 1e12, gap * 1e15));
        }
        text
    }
}

// check

#[derive(Clone, Debug, PartialEq)]
pub struct Report {
    pub cells: BTreeMap<String, usize>,
    pub timing: Timing,
    pub compared: Compared,
}

impl Report {
    pub fn print(&self) -> String {
        let total: usize = self.cells.values().sum();
        let mut text = format!("{total} cells\n");
        for (name, count) in &self.cells {
            text.push_str(&format!("  {name:<36}{count:>6}\n"));
        }
        text.push_str(&format!("worst path {} to {}: {:.3} ps\n", self.timing.start, self.timing.end, self.timing.arrival * 1e12));
        text.push_str(&self.compared.table());
        text
    }
}

/// The names of the cells of a Liberty file.
pub fn library_cells(liberty: &Path) -> Result<Vec<String>> {
    let library = crate::kits::kit::read_liberty(liberty)?;
    let names: Vec<String> = library.groups.iter().filter(|group| group.name == "cell").filter_map(crate::tables::libread::name_of).collect();
    if names.is_empty() {
        bail!("{} holds no cell", liberty.display());
    }
    Ok(names)
}

/// Maps synth/adder.v to the cells of `liberty` with Yosys, times the result in
/// OpenSTA, writes its SDF and reads it back, and compares one arc's SDF delay with
/// OpenSTA's. The run files are written to `folder`.
pub fn check(liberty: &Path, folder: &Path) -> Result<Report> {
    check_design(liberty, &ADDER, folder)
}

/// The mapping check of another design.
pub fn check_design(liberty: &Path, mapped: &Design, folder: &Path) -> Result<Report> {
    let top = mapped.top;
    let liberty = liberty.canonicalize().with_context(|| format!("Liberty file {}", liberty.display()))?;
    let design = Path::new(mapped.verilog).canonicalize().with_context(|| format!("design {}", mapped.verilog))?;
    let library = library_cells(&liberty)?;
    std::fs::create_dir_all(folder).with_context(|| format!("run folder {}", folder.display()))?;
    let folder = folder.canonicalize()?;

    // mapping
    let netlist = folder.join(format!("{top}.v"));
    match std::fs::remove_file(&netlist) {
        Err(error) if error.kind() != std::io::ErrorKind::NotFound => return Err(error).with_context(|| format!("removing the old {}", netlist.display())),
        _ => {}
    }
    let log = run_yosys(&render_script(mapped.script, &liberty, &design, top, &netlist)?, &folder)?;
    let cells = parse_yosys_top(&log, top, &library)?;
    if !netlist.is_file() {
        bail!("Yosys wrote no netlist {}", netlist.display());
    }

    // timing and sdf
    let sdf_path = folder.join(format!("{top}.sdf"));
    match std::fs::remove_file(&sdf_path) {
        Err(error) if error.kind() != std::io::ErrorKind::NotFound => return Err(error).with_context(|| format!("removing the old {}", sdf_path.display())),
        _ => {}
    }
    let timing = parse_sta(&run_sta(&liberty, &netlist, top, &folder)?)?;
    let sdf_text = std::fs::read_to_string(&sdf_path).with_context(|| format!("OpenSTA wrote no SDF {}", sdf_path.display()))?;
    let sdf = parse_sdf(&sdf_text).with_context(|| format!("SDF {}", sdf_path.display()))?;
    let path = sdf.iopath(&timing.arc.instance, &timing.arc.from, &timing.arc.to)?;
    let compared = Compared::new(path, &timing)?;

    let report = Report { cells, timing, compared };
    print!("{}", report.print());
    let misses = report.compared.misses();
    if !misses.is_empty() {
        bail!("SDF delay of {} {} to {} past {} fs: {}", report.compared.arc.instance, report.compared.arc.from, report.compared.arc.to, BOUND * 1e15, misses.join(", "));
    }
    Ok(report)
}

#[cfg(test)]
mod tests {
    use super::*;
    use std::path::PathBuf;

    // The case logs are this check's own run files (yosys.log, sta.log) trimmed by
    // hand to the parts the parsers read. The clean pair comes from a run on
    // mapping_nand2_inv_buf.lib, and the unmapped pair from the same script without
    // its abc step. The STA warning is what OpenSTA printed for a copy of that library
    // whose nand2_1 `when` names a port C that the cell does not have.

    fn case(name: &str) -> String {
        std::fs::read_to_string(format!("tests/cases/{name}")).unwrap()
    }

    fn scratch(name: &str) -> PathBuf {
        std::env::temp_dir().join(format!("pirb-mapping-{name}-{}", std::process::id()))
    }

    fn hd_cells() -> Vec<String> {
        ["inv_8", "buf_1", "nand2_1"].iter().map(|name| format!("sky130_fd_sc_hd__{name}")).collect()
    }

    #[test]
    fn yosys_clean_log_counts_the_last_statistics() {
        let cells = parse_yosys(&case("mapping_yosys_clean.txt"), &hd_cells()).unwrap();
        assert_eq!(cells, BTreeMap::from([("sky130_fd_sc_hd__inv_8".to_string(), 20), ("sky130_fd_sc_hd__nand2_1".to_string(), 28)]));
    }

    #[test]
    fn yosys_warning_fails() {
        let error = parse_yosys(&case("mapping_yosys_warning.txt"), &hd_cells()).unwrap_err();
        assert!(format!("{error:#}").contains("Warning: ABC: Merged scl conversion failed"), "{error:#}");
    }

    #[test]
    fn yosys_unmapped_cells_fail() {
        let error = format!("{:#}", parse_yosys(&case("mapping_yosys_unmapped.txt"), &hd_cells()).unwrap_err());
        assert!(error.contains("unmapped") && error.contains("12 $_NAND_") && error.contains("8 $_XOR_"), "{error}");
    }

    #[test]
    fn yosys_garbled_log_fails() {
        let error = parse_yosys(&case("mapping_yosys_garbled.txt"), &hd_cells()).unwrap_err();
        assert!(format!("{error:#}").contains("2O    225.2   sky130_fd_sc_hd__inv_8"), "{error:#}");

        let clean = case("mapping_yosys_clean.txt");
        assert!(parse_yosys("", &hd_cells()).is_err());
        assert!(parse_yosys(&clean[..clean.len() / 2], &hd_cells()).is_err());
        assert!(parse_yosys(&clean.replace("End of script.", "End of"), &hd_cells()).is_err());
        assert!(parse_yosys(&clean.replace("Found and reported 0 problems.", "ERROR: Found 1 problems in 'check -assert'."), &hd_cells()).is_err());
        assert!(parse_yosys(&clean.replace("       48    330.2 cells", "       47    330.2 cells"), &hd_cells()).is_err());
        assert!(parse_yosys(&clean.replace("       48    330.2 cells", "       49    330.2 cells"), &hd_cells()).is_err());
        assert!(parse_yosys(&clean.replace("       48    330.2 cells\n", ""), &hd_cells()).is_err());

        // without the last statistics, those of the synth pass are read, with internal cells
        let error = parse_yosys(&clean.replace("\n7. Printing statistics.", "\n7. Printing"), &hd_cells()).unwrap_err();
        assert!(format!("{error:#}").contains("12 $_NAND_"), "{error:#}");

        assert!(parse_yosys(&clean.replace("   Chip area for module", "=== other ===\n   Chip area for module"), &hd_cells()).is_err());

        // the statistics name a cell that the library does not hold
        let without_nand2: Vec<String> = hd_cells().into_iter().filter(|name| !name.ends_with("nand2_1")).collect();
        let error = parse_yosys(&clean, &without_nand2).unwrap_err();
        assert!(format!("{error:#}").contains("sky130_fd_sc_hd__nand2_1"), "{error:#}");
    }

    #[test]
    fn sta_clean_log() {
        let timing = parse_sta(&case("mapping_sta_clean.txt")).unwrap();
        assert_eq!((timing.start.as_str(), timing.end.as_str()), ("b[0]", "sum[3]"));
        assert!((timing.arrival - 227.999994e-12).abs() < 1e-21);
        assert_eq!(timing.arc, Arc { instance: "_81_".into(), from: "A".into(), to: "Y".into() });
        for figures in [timing.delay, timing.annotated] {
            assert!((figures.rise - 11.0e-12).abs() < 1e-24 && (figures.fall - 7.0e-12).abs() < 1e-24, "{figures:?}");
        }
        assert_eq!(timing.annotation[0], ("cell arcs".to_string(), 76, 76));
        assert_eq!(timing.annotation.last().unwrap(), &("all arcs".to_string(), 157, 157));
    }

    #[test]
    fn sta_warning_fails() {
        let error = parse_sta(&case("mapping_sta_warning.txt")).unwrap_err();
        assert!(format!("{error:#}").contains("Warning 1130"), "{error:#}");
    }

    #[test]
    fn sta_unmapped_cells_fail() {
        let error = parse_sta(&case("mapping_sta_unmapped.txt")).unwrap_err();
        assert!(format!("{error:#}").contains("module $_NAND_ not found"), "{error:#}");
    }

    #[test]
    fn sta_garbled_log_fails() {
        let error = parse_sta(&case("mapping_sta_garbled.txt")).unwrap_err();
        assert!(format!("{error:#}").contains("7.000000 pss"), "{error:#}");

        let clean = case("mapping_sta_clean.txt");
        let without = |start: &str| -> String { clean.lines().filter(|line| !line.starts_with(start)).map(|line| format!("{line}\n")).collect() };
        assert!(parse_sta("").is_err());
        for start in ["worst", "arc", "delay rise", "delay fall", "annotated rise", "annotated fall", "annotation end", "cell arcs"] {
            assert!(parse_sta(&without(start)).is_err(), "without {start}");
        }
        assert!(parse_sta(&clean.replace("ps\narc", "ps\narc _80_ B Y\narc")).is_err());
        assert!(parse_sta(&clean.replace("delay rise 11.000000 ps", "delay rise 11.000000 ps\ndelay rise 11.000000 ps")).is_err());
        assert!(parse_sta(&clean.replace("delay rise 11.000000 ps", "delay rise 11,000000 ps")).is_err());
        assert!(parse_sta(&clean.replace("delay rise 11.000000 ps", "delay rise nan ps")).is_err());
        assert!(parse_sta(&clean.replace("227.999994 ps", "0.000000 ps")).is_err());
        assert!(parse_sta(&format!("{clean}link error: LINK_SDF is not set\n")).is_err());

        // an arc left unannotated, and counts that do not add up
        assert!(parse_sta(&clean.replace("cell arcs                            76          76           0", "cell arcs                            76          75           1")).is_err());
        assert!(parse_sta(&clean.replace("cell arcs                            76          76           0", "cell arcs                            76          76           1")).is_err());
        assert!(parse_sta(&clean.replace("cell arcs                            76          76           0", "cell arcs                             0           0           0")).is_err());
    }

    #[test]
    fn sdf_case_arc_picked_by_hand() {
        let sdf = parse_sdf(&case("mapping_small.sdf")).unwrap();
        assert_eq!(sdf.timescale, 1e-9);
        assert_eq!(sdf.cells.len(), 4);

        // _80_ B to Y: (0.023457::0.023457) (0.017000::0.017000) at 1 ns
        let path = sdf.iopath("_80_", "B", "Y").unwrap();
        assert_eq!(path.cond.as_deref(), Some("A == 1'b1"));
        assert!((path.rise.max.unwrap() - 23.457e-12).abs() < 1e-24);
        assert!((path.rise.min.unwrap() - 23.457e-12).abs() < 1e-24);
        assert_eq!(path.rise.typ, None);
        assert!((path.fall.max.unwrap() - 17.0e-12).abs() < 1e-24);

        // the same pins of another instance hold other delays
        assert!((sdf.iopath("_79_", "B", "Y").unwrap().rise.max.unwrap() - 23.0e-12).abs() < 1e-24);

        // an escaped instance name, single values and no condition
        let path = sdf.iopath("$abc$81", "A1", "Y").unwrap();
        assert_eq!(path.cond, None);
        assert!((path.rise.typ.unwrap() - 40.0e-12).abs() < 1e-24);
        assert!((path.fall.max.unwrap() - 41.0e-12).abs() < 1e-24);

        // B1 has two conditional IOPATHs, and there is no _82_
        assert!(sdf.iopath("$abc$81", "B1", "Y").is_err());
        assert!(sdf.iopath("_82_", "A", "Y").is_err());
        assert!(sdf.iopath("_80_", "Y", "A").is_err());
    }

    #[test]
    fn sdf_garbled_fails() {
        let text = case("mapping_small.sdf");
        assert!(parse_sdf("").is_err());
        assert!(parse_sdf(&text[..text.len() - 2]).is_err());
        assert!(parse_sdf(&format!("{text})")).is_err());
        assert!(parse_sdf(&text.replace(" (TIMESCALE 1ns)\n", "")).is_err());
        assert!(parse_sdf(&text.replace("(TIMESCALE 1ns)", "(TIMESCALE 3ns)")).is_err());
        assert!(parse_sdf(&text.replace("(TIMESCALE 1ns)", "(TIMESCALE 1ns)\n (TIMESCALE 1ps)")).is_err());
        assert!(parse_sdf(&text.replace("0.023457::0.023457", "0.023457:0.023457")).is_err());
        assert!(parse_sdf(&text.replace("0.023457::0.023457", "0.O23457::0.023457")).is_err());
        assert!(parse_sdf(&text.replace("(IOPATH A1 Y (0.040000) (0.041000))", "(IOPATH A1 Y (0.040000) (0.041000) (0.042000))")).is_err());
        assert!(parse_sdf(&text.replace("(ABSOLUTE", "(INCREMENT")).is_err());
        assert!(parse_sdf(&text.replace("(DESIGN \"adder\")", "(DESIGN \"adder)")).is_err());

        // 100 ps written apart from its unit is read as 100 ps
        let hundred = parse_sdf(&text.replace("(TIMESCALE 1ns)", "(TIMESCALE 100 ps)")).unwrap();
        assert!((hundred.timescale - 100e-12).abs() < 1e-24);
        assert!((hundred.iopath("_80_", "B", "Y").unwrap().rise.max.unwrap() - 2.3457e-12).abs() < 1e-24);
    }

    fn timing(delay: (f64, f64), annotated: (f64, f64)) -> Timing {
        Timing {
            start: "b[0]".into(),
            end: "sum[3]".into(),
            arrival: 228e-12,
            arc: Arc { instance: "_80_".into(), from: "B".into(), to: "Y".into() },
            delay: RiseFall { rise: delay.0 * 1e-12, fall: delay.1 * 1e-12 },
            annotated: RiseFall { rise: annotated.0 * 1e-12, fall: annotated.1 * 1e-12 },
            annotation: Vec::new(),
        }
    }

    // The case's _80_ B to Y holds 0.023457 ns rising and 0.017000 ns falling, so
    // OpenSTA's figures of 23.457 ps and 17.000 ps are the same delays.
    #[test]
    fn sdf_delay_against_opensta_hand_checked() {
        let sdf = parse_sdf(&case("mapping_small.sdf")).unwrap();
        let path = sdf.iopath("_80_", "B", "Y").unwrap();
        let misses = |delay: (f64, f64), annotated: (f64, f64)| Compared::new(path, &timing(delay, annotated)).unwrap().misses();

        assert!(misses((23.457, 17.0), (23.457, 17.0)).is_empty());

        // 0.999 fs either side passes, 1.001 fs either side fails
        assert!(misses((23.457999, 17.0), (23.457, 17.0)).is_empty());
        assert!(misses((23.456001, 17.0), (23.457, 17.0)).is_empty());
        assert_eq!(misses((23.458001, 17.0), (23.457, 17.0)).len(), 1);
        assert_eq!(misses((23.455999, 17.0), (23.457, 17.0)).len(), 1);
        assert_eq!(misses((23.457, 17.001001), (23.457, 17.0)).len(), 1);
        assert_eq!(misses((23.457, 16.998999), (23.457, 17.0)).len(), 1);

        // swapped rise and fall, and a factor of 2 either way
        assert_eq!(misses((17.0, 23.457), (23.457, 17.0)).len(), 2);
        assert_eq!(misses((46.914, 34.0), (23.457, 17.0)).len(), 2);
        assert_eq!(misses((11.7285, 8.5), (23.457, 17.0)).len(), 2);

        // the SDF read back onto another delay
        let read_back = misses((23.457, 17.0), (23.457, 17.002));
        assert_eq!(read_back.len(), 1);
        assert!(read_back[0].starts_with("fall: the delay read back 17.002000 ps"), "{read_back:?}");

        // an SDF without a max delay
        let mut empty = path.clone();
        empty.fall.max = None;
        assert!(Compared::new(&empty, &timing((23.457, 17.0), (23.457, 17.0))).is_err());
    }

    fn table_delays(cell: &str, pin: &str) -> (f64, f64) {
        // cell_rise and cell_fall of mapping_nand2_inv_buf.lib, in ps
        match (cell, pin) {
            ("sky130_fd_sc_hd__inv_8" | "sky130_fd_sc_hd__buf_1", "A") => (11.0, 7.0),
            ("sky130_fd_sc_hd__nand2_1", "A") => (21.0, 13.0),
            ("sky130_fd_sc_hd__nand2_1", "B") => (23.0, 17.0),
            _ => panic!("{cell} {pin} is not in the case library"),
        }
    }

    #[test]
    fn adder_maps_to_the_nand2_inv_buf_case() {
        let folder = scratch("three");
        let report = check(Path::new("tests/cases/mapping_nand2_inv_buf.lib"), &folder).unwrap();
        let sdf = parse_sdf(&std::fs::read_to_string(folder.join("adder.sdf")).unwrap()).unwrap();
        let netlist = std::fs::read_to_string(folder.join("adder.v")).unwrap();
        std::fs::remove_dir_all(&folder).unwrap();

        assert!(report.cells.keys().all(|name| hd_cells().contains(name)), "{:?}", report.cells);
        assert!(report.cells.contains_key("sky130_fd_sc_hd__nand2_1"), "{:?}", report.cells);
        assert_eq!(netlist.matches("sky130_fd_sc_hd__").count(), report.cells.values().sum::<usize>());
        assert!(report.timing.arrival > 0.0);

        // the compared arc carries its cell's constant tables in all three figures
        let arc = &report.compared.arc;
        let cell = sdf.cells.iter().find(|cell| cell.instance == arc.instance).unwrap();
        let (rise, fall) = table_delays(&cell.celltype, &arc.from);
        for figures in [report.compared.sdf, report.compared.sta, report.compared.annotated] {
            assert!((figures.rise - rise * 1e-12).abs() < 1e-18, "{figures:?}");
            assert!((figures.fall - fall * 1e-12).abs() < 1e-18, "{figures:?}");
        }
    }

    // A library written again at the same path with the same modification time must
    // be mapped to its new cells, which Yosys's SCL cache would not do.
    #[test]
    fn a_library_rewritten_in_place_maps_to_its_new_cells() {
        let folder = scratch("rewritten");
        std::fs::create_dir_all(&folder).unwrap();
        let library = folder.join("library.lib");
        let text = case("mapping_nand2_inv_buf.lib");
        std::fs::write(&library, &text).unwrap();
        let written = std::fs::metadata(&library).unwrap().modified().unwrap();
        let first = check(&library, &folder.join("first")).unwrap();

        std::fs::write(&library, text.replace("sky130_fd_sc_hd__nand2_1", "sky130_fd_sc_hd__nand2_2")).unwrap();
        std::fs::File::options().write(true).open(&library).unwrap().set_modified(written).unwrap();
        let second = check(&library, &folder.join("second"));
        std::fs::remove_dir_all(&folder).unwrap();

        assert!(first.cells.contains_key("sky130_fd_sc_hd__nand2_1"), "{:?}", first.cells);
        let second = second.unwrap();
        assert!(second.cells.contains_key("sky130_fd_sc_hd__nand2_2"), "{:?}", second.cells);
        assert!(!second.cells.contains_key("sky130_fd_sc_hd__nand2_1"), "{:?}", second.cells);
    }

    #[test]
    fn a_library_of_two_functions_fails_with_abcs_message() {
        let folder = scratch("two");
        let result = check(Path::new("tests/cases/mapping_nand2_inv.lib"), &folder);
        std::fs::remove_dir_all(&folder).unwrap();
        let error = format!("{:#}", result.unwrap_err());
        assert!(error.contains("Library with only 2 cell classes cannot be used."), "{error}");
        assert!(error.contains("ERROR: ABC script did not complete successfully"), "{error}");
    }

    #[test]
    fn garbled_or_missing_liberty_fails() {
        let folder = scratch("garbled");
        assert!(check(Path::new("tests/cases/paths_garbled.lib"), &folder).is_err());
        assert!(check(Path::new("tests/cases/mapping_no_such.lib"), &folder).is_err());
        let _ = std::fs::remove_dir_all(&folder);
    }
}
