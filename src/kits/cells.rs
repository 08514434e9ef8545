use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

use anyhow::{bail, Context, Result};
use serde::Deserialize;

#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct CellsFile {
    pub cell: Vec<Cell>,
    #[serde(skip)]
    pub file: PathBuf,
}

#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Cell {
    pub name: String,
    pub class: String,
    pub inputs: Vec<String>,
    pub output: String,
    pub function: String,
    #[serde(default)]
    pub ff: Option<FlipFlop>,
}

/// Liberty's `ff` group of a sequential cell, whose state the output's function names.
#[derive(Clone, Debug, Deserialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct FlipFlop {
    pub state: String,
    pub clocked_on: String,
    pub next_state: String,
    pub clear: String,
}

#[derive(Clone, Debug, PartialEq)]
pub enum Expr {
    Pin(String),
    Not(Box<Expr>),
    And(Box<Expr>, Box<Expr>),
    Or(Box<Expr>, Box<Expr>),
    Xor(Box<Expr>, Box<Expr>),
}

struct Parser<'a> {
    text: &'a [u8],
    at: usize,
}

impl Parser<'_> {
    fn skip(&mut self) {
        while self.at < self.text.len() && self.text[self.at].is_ascii_whitespace() {
            self.at += 1;
        }
    }

    fn peek(&mut self) -> Option<u8> {
        self.skip();
        self.text.get(self.at).copied()
    }

    fn or(&mut self) -> Result<Expr> {
        let mut left = self.xor()?;
        while self.peek() == Some(b'|') {
            self.at += 1;
            left = Expr::Or(Box::new(left), Box::new(self.xor()?));
        }
        Ok(left)
    }

    fn xor(&mut self) -> Result<Expr> {
        let mut left = self.and()?;
        while self.peek() == Some(b'^') {
            self.at += 1;
            left = Expr::Xor(Box::new(left), Box::new(self.and()?));
        }
        Ok(left)
    }

    fn and(&mut self) -> Result<Expr> {
        let mut left = self.unary()?;
        while self.peek() == Some(b'&') {
            self.at += 1;
            left = Expr::And(Box::new(left), Box::new(self.unary()?));
        }
        Ok(left)
    }

    fn unary(&mut self) -> Result<Expr> {
        match self.peek() {
            Some(b'!') => {
                self.at += 1;
                Ok(Expr::Not(Box::new(self.unary()?)))
            }
            Some(b'(') => {
                self.at += 1;
                let inner = self.or()?;
                if self.peek() != Some(b')') {
                    bail!("missing ) at {}", self.at);
                }
                self.at += 1;
                Ok(inner)
            }
            Some(c) if c.is_ascii_alphabetic() || c == b'_' => {
                let start = self.at;
                while self.at < self.text.len() && (self.text[self.at].is_ascii_alphanumeric() || self.text[self.at] == b'_') {
                    self.at += 1;
                }
                Ok(Expr::Pin(String::from_utf8_lossy(&self.text[start..self.at]).into_owned()))
            }
            other => bail!("unexpected {:?} at {}", other.map(char::from), self.at),
        }
    }
}

pub fn parse(text: &str) -> Result<Expr> {
    let mut parser = Parser { text: text.as_bytes(), at: 0 };
    let expr = parser.or().with_context(|| format!("function '{text}'"))?;
    if parser.peek().is_some() {
        bail!("function '{text}': trailing text at {}", parser.at);
    }
    Ok(expr)
}

impl Expr {
    pub fn eval(&self, state: &BTreeMap<String, bool>) -> Result<bool> {
        Ok(match self {
            Expr::Pin(name) => *state.get(name).with_context(|| format!("pin {name} has no value"))?,
            Expr::Not(inner) => !inner.eval(state)?,
            Expr::And(left, right) => left.eval(state)? & right.eval(state)?,
            Expr::Or(left, right) => left.eval(state)? | right.eval(state)?,
            Expr::Xor(left, right) => left.eval(state)? ^ right.eval(state)?,
        })
    }

    pub fn pins(&self, into: &mut Vec<String>) {
        match self {
            Expr::Pin(name) => {
                if !into.contains(name) {
                    into.push(name.clone())
                }
            }
            Expr::Not(inner) => inner.pins(into),
            Expr::And(left, right) | Expr::Or(left, right) | Expr::Xor(left, right) => {
                left.pins(into);
                right.pins(into)
            }
        }
    }
}

/// Levels of the other inputs while one input switches.
#[derive(Clone, Debug, PartialEq, Eq, PartialOrd, Ord)]
pub struct SideState(pub Vec<(String, bool)>);

impl SideState {
    /// Liberty's `when`, empty for a cell with one input.
    pub fn when(&self) -> String {
        self.0.iter().map(|(pin, high)| if *high { pin.clone() } else { format!("!{pin}") }).collect::<Vec<_>>().join("&")
    }

    pub fn sdf_cond(&self) -> String {
        self.0
            .iter()
            .map(|(pin, high)| format!("{pin} == 1'b{}", u8::from(*high)))
            .collect::<Vec<_>>()
            .join(" && ")
    }

    /// A short tag for keys and file names, such as `A2.1-B1.0`.
    pub fn tag(&self) -> String {
        if self.0.is_empty() {
            return "-".to_string();
        }
        self.0.iter().map(|(pin, high)| format!("{pin}.{}", u8::from(*high))).collect::<Vec<_>>().join("-")
    }
}

#[derive(Clone, Debug, PartialEq, Eq, PartialOrd, Ord)]
pub enum Sense {
    Positive,
    Negative,
    NonUnate,
}

/// Liberty's timing_type of a timed arc.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum TimingType {
    Combinational,
    RisingEdge,
    Clear,
}

impl TimingType {
    pub fn liberty(&self) -> &'static str {
        match self {
            TimingType::Combinational => "combinational",
            TimingType::RisingEdge => "rising_edge",
            TimingType::Clear => "clear",
        }
    }
}

/// One table edge of a flip-flop's arc: the level of every input and of the output
/// before the measured edge, the input's direction, and the output after it.
#[derive(Clone, Debug, PartialEq)]
pub struct ClockedEdge {
    pub table_rising: bool,
    pub input_rising: bool,
    pub before: BTreeMap<String, bool>,
    pub output_after: bool,
}

/// An input edge in one side state: an arc where the output follows, hidden power otherwise.
#[derive(Clone, Debug, PartialEq)]
pub struct Arc {
    pub input: String,
    pub output: String,
    pub side: SideState,
    pub sense: Option<Sense>,
    pub output_when_still: Option<bool>,
    pub timing_type: TimingType,
    /// A flip-flop's table edges, rise before fall. A combinational arc has none, and
    /// its table edges are the input's own.
    pub clocked: Vec<ClockedEdge>,
}

impl Arc {
    pub fn is_hidden(&self) -> bool {
        self.sense.is_none()
    }

    /// The name that keys, grids and reports use.
    pub fn name(&self) -> String {
        if self.is_hidden() {
            format!("{}:hidden:{}", self.input, self.side.tag())
        } else {
            format!("{}:{}:{}", self.input, self.output, self.side.tag())
        }
    }

    pub fn is_clocked(&self) -> bool {
        !self.clocked.is_empty()
    }

    /// The table edges that the arc has: both for a combinational arc, and for a
    /// flip-flop's those in which the edge does what the arc books.
    pub fn edges(&self) -> Vec<bool> {
        if self.is_clocked() {
            self.clocked.iter().map(|edge| edge.table_rising).collect()
        } else {
            vec![true, false]
        }
    }

    pub fn clocked_edge(&self, table_rising: bool) -> Option<&ClockedEdge> {
        self.clocked.iter().find(|edge| edge.table_rising == table_rising)
    }

    /// The input's direction on a table edge.
    pub fn input_rises(&self, table_rising: bool) -> bool {
        self.clocked_edge(table_rising).map_or(table_rising, |edge| edge.input_rising)
    }

    /// Output level after the measured edge of a table edge.
    pub fn output_after(&self, rising: bool) -> bool {
        if let Some(edge) = self.clocked_edge(rising) {
            return edge.output_after;
        }
        match (&self.sense, self.output_when_still) {
            (Some(Sense::Positive), _) => rising,
            (Some(Sense::Negative), _) => !rising,
            (None, Some(level)) => level,
            (Some(Sense::NonUnate), _) | (None, None) => unreachable!("a combinational arc is unate or holds its output"),
        }
    }
}

impl Cell {
    /// A function of the inputs, which must name no other pin.
    fn input_function(&self, what: &str, text: &str) -> Result<Expr> {
        let expr = parse(text)?;
        let mut used = Vec::new();
        expr.pins(&mut used);
        for pin in &used {
            if !self.inputs.contains(pin) {
                bail!("cell {}: the {what} names {pin}, which is not an input", self.name);
            }
        }
        Ok(expr)
    }

    /// The output's function of a combinational cell, or the checked `ff` group of a
    /// sequential one, whose output's function is the group's state.
    pub fn expr(&self) -> Result<Expr> {
        match (self.class.as_str(), &self.ff) {
            ("combinational", None) => self.input_function("function", &self.function),
            ("sequential", Some(ff)) => {
                if self.function != ff.state {
                    bail!("cell {}: the output's function {} is not the ff's state {}", self.name, self.function, ff.state);
                }
                for (what, text) in [("clocked_on", &ff.clocked_on), ("next_state", &ff.next_state), ("clear", &ff.clear)] {
                    self.input_function(what, text)?;
                }
                Ok(Expr::Pin(ff.state.clone()))
            }
            ("sequential", None) => bail!("cell {}: a sequential cell needs its ff group", self.name),
            ("combinational", Some(_)) => bail!("cell {}: a combinational cell has no ff group", self.name),
            (other, _) => bail!("cell {}: class {other} is neither combinational nor sequential", self.name),
        }
    }

    /// Every input in every side state, in the order of the inputs.
    pub fn arcs(&self) -> Result<Vec<Arc>> {
        if self.class == "sequential" {
            return self.clocked_arcs();
        }
        let expr = self.expr()?;
        let mut arcs = Vec::new();
        for input in &self.inputs {
            let others: Vec<&String> = self.inputs.iter().filter(|pin| *pin != input).collect();
            for code in 0..(1u32 << others.len()) {
                let side: Vec<(String, bool)> = others
                    .iter()
                    .enumerate()
                    .map(|(bit, pin)| ((*pin).clone(), code >> (others.len() - 1 - bit) & 1 == 1))
                    .collect();
                let mut state: BTreeMap<String, bool> = side.iter().cloned().collect();
                state.insert(input.clone(), false);
                let low = expr.eval(&state)?;
                state.insert(input.clone(), true);
                let high = expr.eval(&state)?;
                let (sense, still) = match (low, high) {
                    (false, true) => (Some(Sense::Positive), None),
                    (true, false) => (Some(Sense::Negative), None),
                    (level, _) => (None, Some(level)),
                };
                arcs.push(Arc {
                    input: input.clone(),
                    output: self.output.clone(),
                    side: SideState(side),
                    sense,
                    output_when_still: still,
                    timing_type: TimingType::Combinational,
                    clocked: Vec::new(),
                });
            }
        }
        Ok(arcs)
    }

    /// A flip-flop's arcs, from its ff group. Every edge of every input is taken in every
    /// state of the other inputs and the output that the cell can hold. An edge that moves
    /// the output is timed: a clock edge books on the output's rising_edge arc, and an
    /// edge that asserts the clear on a clear arc of its side state. An edge that leaves
    /// the output still is hidden power of its input. Where an input switches the output
    /// in some state of a side state, its hidden groups there name the output's prior
    /// state, so that no group holds an edge that can also move the output. A group whose
    /// side state leaves the output free is measured with the output low.
    fn clocked_arcs(&self) -> Result<Vec<Arc>> {
        self.expr()?;
        let ff = self.ff.as_ref().context("a sequential cell has its ff group")?;
        let clocked_on = parse(&ff.clocked_on)?;
        let next_state = parse(&ff.next_state)?;
        let clear = parse(&ff.clear)?;
        let output = &self.output;
        let holds = |state: &BTreeMap<String, bool>| -> Result<bool> { Ok(!(clear.eval(state)? && state[output])) };

        let mut arcs = Vec::new();
        for input in &self.inputs {
            let others: Vec<&String> = self.inputs.iter().filter(|pin| *pin != input).collect();
            let mut clock_edges: Vec<ClockedEdge> = Vec::new();
            for code in 0..(1u32 << others.len()) {
                let side: Vec<(String, bool)> = others
                    .iter()
                    .enumerate()
                    .map(|(bit, pin)| ((*pin).clone(), code >> (others.len() - 1 - bit) & 1 == 1))
                    .collect();

                // each edge the cell can take here, by the output's prior level
                let mut edges = Vec::new();
                for prior in [false, true] {
                    for rising in [true, false] {
                        let mut before: BTreeMap<String, bool> = side.iter().cloned().collect();
                        before.insert(input.clone(), !rising);
                        before.insert(output.clone(), prior);
                        if !holds(&before)? {
                            continue;
                        }
                        let mut after_edge = before.clone();
                        after_edge.insert(input.clone(), rising);
                        let clocked = !clocked_on.eval(&before)? && clocked_on.eval(&after_edge)?;
                        let cleared = clear.eval(&after_edge)?;
                        let after = if cleared {
                            false
                        } else if clocked {
                            next_state.eval(&before)?
                        } else {
                            prior
                        };
                        let clearing = cleared && !clear.eval(&before)?;
                        edges.push((prior, rising, before, after, clocked, clearing));
                    }
                }

                // timed edges
                for (prior, rising, before, after, clocked, clearing) in edges.iter().filter(|edge| edge.3 != edge.0) {
                    let edge = ClockedEdge { table_rising: *after, input_rising: *rising, before: before.clone(), output_after: *after };
                    if *clocked {
                        if clock_edges.iter().any(|other| other.table_rising == *after) {
                            bail!("cell {}: {input} moves {output} to {} in more than one state", self.name, u8::from(*after));
                        }
                        clock_edges.push(edge);
                    } else if *clearing {
                        arcs.push(Arc {
                            input: input.clone(),
                            output: output.clone(),
                            side: SideState(side.clone()),
                            sense: Some(if rising == after { Sense::Positive } else { Sense::Negative }),
                            output_when_still: None,
                            timing_type: TimingType::Clear,
                            clocked: vec![edge],
                        });
                    } else {
                        bail!("cell {}: {input} moves {output} from {} without a clock edge or a clear", self.name, u8::from(*prior));
                    }
                }

                // hidden groups, split by the output's prior level where it could move
                let moves = edges.iter().any(|edge| edge.3 != edge.0);
                let levels: Vec<Option<bool>> = if moves { vec![Some(true), Some(false)] } else { vec![None] };
                for level in levels {
                    let mut hidden = Vec::new();
                    for rising in [true, false] {
                        let found = edges.iter().filter(|edge| edge.1 == rising && edge.3 == edge.0 && level.is_none_or(|level| edge.0 == level));
                        let chosen = found.min_by_key(|edge| edge.0);
                        if let Some((prior, _, before, after, _, _)) = chosen {
                            hidden.push(ClockedEdge { table_rising: rising, input_rising: rising, before: before.clone(), output_after: *after });
                            debug_assert_eq!(prior, after);
                        }
                    }
                    if hidden.is_empty() {
                        continue;
                    }
                    let mut named = side.clone();
                    if let Some(level) = level {
                        named.push((output.clone(), level));
                    }
                    let still = hidden[0].output_after;
                    arcs.push(Arc {
                        input: input.clone(),
                        output: output.clone(),
                        side: SideState(named),
                        sense: None,
                        output_when_still: Some(still),
                        timing_type: TimingType::Combinational,
                        clocked: hidden,
                    });
                }
            }
            if !clock_edges.is_empty() {
                clock_edges.sort_by_key(|edge| !edge.table_rising);
                let sense = if clock_edges.len() == 2 { Sense::NonUnate } else if clock_edges[0].table_rising { Sense::Positive } else { Sense::Negative };
                arcs.push(Arc {
                    input: input.clone(),
                    output: output.clone(),
                    side: SideState(Vec::new()),
                    sense: Some(sense),
                    output_when_still: None,
                    timing_type: TimingType::RisingEdge,
                    clocked: clock_edges,
                });
            }
        }
        Ok(arcs)
    }
}

impl CellsFile {
    pub fn load(path: &Path) -> Result<CellsFile> {
        let named = || format!("cells file {}", crate::kits::sweep::in_working_folder(path));
        let text = std::fs::read_to_string(path).with_context(named)?;
        let mut file: CellsFile = toml::from_str(&text).with_context(named)?;
        for cell in &file.cell {
            cell.expr().with_context(named)?;
        }
        file.file = path.to_path_buf();
        Ok(file)
    }

    pub fn get(&self, name: &str) -> Result<&Cell> {
        self.cell.iter().find(|cell| cell.name == name).with_context(|| format!("{} has no cell {name}", self.file.display()))
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn cell(inputs: &[&str], function: &str) -> Cell {
        Cell {
            name: "case".into(),
            class: "combinational".into(),
            inputs: inputs.iter().map(|pin| pin.to_string()).collect(),
            output: "Y".into(),
            function: function.into(),
            ff: None,
        }
    }

    fn flip_flop() -> Cell {
        Cell {
            name: "dfrtp_1".into(),
            class: "sequential".into(),
            inputs: ["CLK", "D", "RESET_B"].map(String::from).to_vec(),
            output: "Q".into(),
            function: "IQ".into(),
            ff: Some(FlipFlop { state: "IQ".into(), clocked_on: "CLK".into(), next_state: "D".into(), clear: "!RESET_B".into() }),
        }
    }

    /// Each arc as its input, `when` and the table edges it holds.
    fn listed(arcs: &[Arc], hidden: bool) -> Vec<String> {
        arcs.iter()
            .filter(|arc| arc.is_hidden() == hidden)
            .map(|arc| {
                let edges: Vec<&str> = arc.edges().iter().map(|rising| if *rising { "rise" } else { "fall" }).collect();
                format!("{} {} {}", arc.input, arc.side.when(), edges.join("+"))
            })
            .collect()
    }

    #[test]
    fn inverter_has_one_negative_arc() {
        let arcs = cell(&["A"], "!A").arcs().unwrap();
        assert_eq!(arcs.len(), 1);
        assert_eq!(arcs[0].sense, Some(Sense::Negative));
        assert_eq!(arcs[0].side.when(), "");
        assert!(!arcs[0].output_after(true));
    }

    #[test]
    fn a21oi_states() {
        let arcs = cell(&["A1", "A2", "B1"], "!((A1&A2)|B1)").arcs().unwrap();
        let timed: Vec<String> = arcs.iter().filter(|arc| !arc.is_hidden()).map(|arc| format!("{} {}", arc.input, arc.side.when())).collect();
        assert_eq!(timed, ["A1 A2&!B1", "A2 A1&!B1", "B1 !A1&!A2", "B1 !A1&A2", "B1 A1&!A2"]);
        let hidden: Vec<String> = arcs.iter().filter(|arc| arc.is_hidden()).map(|arc| format!("{} {}", arc.input, arc.side.when())).collect();
        assert_eq!(hidden, ["A1 !A2&!B1", "A1 !A2&B1", "A1 A2&B1", "A2 !A1&!B1", "A2 !A1&B1", "A2 A1&B1", "B1 A1&A2"]);
        let held = arcs.iter().find(|arc| arc.name() == "B1:hidden:A1.1-A2.1").unwrap();
        assert_eq!(held.output_when_still, Some(false));
        let free = arcs.iter().find(|arc| arc.name() == "A1:hidden:A2.0-B1.0").unwrap();
        assert_eq!(free.output_when_still, Some(true));
        assert_eq!(arcs[0].side.sdf_cond(), "A2 == 1'b0 && B1 == 1'b0");
    }

    #[test]
    fn xor_is_positive_and_negative() {
        let arcs = cell(&["A", "B"], "A^B").arcs().unwrap();
        assert!(arcs.iter().all(|arc| !arc.is_hidden()));
        let found: Vec<(String, String, Sense)> = arcs.iter().map(|arc| (arc.input.clone(), arc.side.when(), arc.sense.clone().unwrap())).collect();
        assert_eq!(
            found,
            [
                ("A".into(), "!B".into(), Sense::Positive),
                ("A".into(), "B".into(), Sense::Negative),
                ("B".into(), "!A".into(), Sense::Positive),
                ("B".into(), "A".into(), Sense::Negative),
            ]
        );
        assert_eq!(arcs[1].side.sdf_cond(), "B == 1'b1");
        assert!(arcs[0].output_after(true) && !arcs[1].output_after(true));
    }

    #[test]
    fn mux_select_arcs_only_where_the_data_differ() {
        let arcs = cell(&["A0", "A1", "S"], "!((A0&!S)|(A1&S))").arcs().unwrap();
        let select: Vec<(String, Option<Sense>)> = arcs.iter().filter(|arc| arc.input == "S").map(|arc| (arc.side.when(), arc.sense.clone())).collect();
        assert_eq!(
            select,
            [("!A0&!A1".into(), None), ("!A0&A1".into(), Some(Sense::Negative)), ("A0&!A1".into(), Some(Sense::Positive)), ("A0&A1".into(), None)]
        );
        let held: Vec<Option<bool>> = arcs.iter().filter(|arc| arc.input == "S" && arc.is_hidden()).map(|arc| arc.output_when_still).collect();
        assert_eq!(held, [Some(true), Some(false)]);

        // each data input is timed where the select passes it, both levels of the other
        let data: Vec<String> = arcs.iter().filter(|arc| arc.input != "S" && !arc.is_hidden()).map(|arc| format!("{} {}", arc.input, arc.side.when())).collect();
        assert_eq!(data, ["A0 !A1&!S", "A0 A1&!S", "A1 !A0&S", "A1 A0&S"]);
    }

    #[test]
    fn missing_cell_names_the_cells_file() {
        let cells = CellsFile::load(Path::new("tests/cases/cells_inv_8.toml")).unwrap();
        assert!(cells.get("inv_8").is_ok());
        let error = cells.get("a21oi_2").unwrap_err().to_string();
        assert!(error.contains("tests/cases/cells_inv_8.toml has no cell a21oi_2"), "{error}");
    }

    #[test]
    fn flip_flop_hidden_states_follow_from_its_function() {
        let arcs = flip_flop().arcs().unwrap();
        assert_eq!(
            listed(&arcs, true),
            [
                // rising CLK is hidden where it leaves Q still, falling CLK in every state
                "CLK !D&!RESET_B rise+fall",
                "CLK !D&RESET_B&Q fall",
                "CLK !D&RESET_B&!Q rise+fall",
                "CLK D&!RESET_B rise+fall",
                "CLK D&RESET_B&Q rise+fall",
                "CLK D&RESET_B&!Q fall",
                // D never moves Q
                "D !CLK&!RESET_B rise+fall",
                "D !CLK&RESET_B rise+fall",
                "D CLK&!RESET_B rise+fall",
                "D CLK&RESET_B rise+fall",
                // RESET_B rising, and falling only with Q low
                "RESET_B !CLK&!D&!Q rise+fall",
                "RESET_B !CLK&D&!Q rise+fall",
                "RESET_B CLK&!D&!Q rise+fall",
                "RESET_B CLK&D&!Q rise+fall",
            ]
        );

        // a group that names no output level is measured with Q low
        let free = arcs.iter().find(|arc| arc.name() == "D:hidden:CLK.1-RESET_B.1").unwrap();
        for edge in &free.clocked {
            assert!(!edge.before["Q"] && !edge.output_after);
            assert_eq!(edge.before["D"], !edge.input_rising);
        }

        // no hidden group holds an edge that moves Q in the state its when names
        for arc in arcs.iter().filter(|arc| arc.is_hidden()) {
            for edge in &arc.clocked {
                assert_eq!(edge.before["Q"], edge.output_after, "{}", arc.name());
                for (pin, level) in &arc.side.0 {
                    assert_eq!(edge.before[pin], *level, "{}", arc.name());
                }
            }
        }
    }

    #[test]
    fn flip_flop_timed_arcs() {
        let arcs = flip_flop().arcs().unwrap();
        assert_eq!(
            listed(&arcs, false),
            ["CLK  rise+fall", "RESET_B !CLK&!D fall", "RESET_B !CLK&D fall", "RESET_B CLK&!D fall", "RESET_B CLK&D fall"]
        );
        let clock = arcs.iter().find(|arc| arc.timing_type == TimingType::RisingEdge).unwrap();
        assert_eq!((clock.name().as_str(), clock.sense.clone()), ("CLK:Q:-", Some(Sense::NonUnate)));
        let rise = clock.clocked_edge(true).unwrap();
        let state = |edge: &ClockedEdge| edge.before.iter().map(|(pin, level)| format!("{pin}={}", u8::from(*level))).collect::<Vec<_>>().join(" ");
        assert_eq!(state(rise), "CLK=0 D=1 Q=0 RESET_B=1");
        let fall = clock.clocked_edge(false).unwrap();
        assert_eq!(state(fall), "CLK=0 D=0 Q=1 RESET_B=1");
        assert!(clock.input_rises(true) && clock.input_rises(false));
        assert!(clock.output_after(true) && !clock.output_after(false));

        let clear = arcs.iter().find(|arc| arc.name() == "RESET_B:Q:CLK.1-D.0").unwrap();
        assert_eq!((clear.timing_type, clear.sense.clone(), clear.edges()), (TimingType::Clear, Some(Sense::Positive), vec![false]));
        assert_eq!(state(&clear.clocked[0]), "CLK=1 D=0 Q=1 RESET_B=1");
        assert!(!clear.input_rises(false) && !clear.output_after(false));
    }

    #[test]
    fn garbled_flip_flops_fail() {
        let mut wrong_state = flip_flop();
        wrong_state.function = "D".into();
        assert!(wrong_state.arcs().unwrap_err().to_string().contains("is not the ff's state IQ"));
        let mut stray = flip_flop();
        stray.ff.as_mut().unwrap().clear = "!RESET".into();
        assert!(stray.arcs().unwrap_err().to_string().contains("the clear names RESET, which is not an input"));
        let mut bare = flip_flop();
        bare.ff = None;
        assert!(bare.arcs().is_err());
        let mut both = cell(&["A"], "!A");
        both.ff = flip_flop().ff;
        assert!(both.arcs().is_err());
        let mut latch = flip_flop();
        latch.class = "latch".into();
        assert!(latch.arcs().unwrap_err().to_string().contains("class latch"));
    }

    #[test]
    fn garbled_functions_fail() {
        assert!(parse("!(A&").is_err());
        assert!(parse("A B").is_err());
        assert!(parse("A&&B").is_err());
        assert!(cell(&["A"], "!B").arcs().is_err());
    }
}
