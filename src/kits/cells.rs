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
}

/// An input edge in one side state: an arc where the output follows, hidden power otherwise.
#[derive(Clone, Debug, PartialEq)]
pub struct Arc {
    pub input: String,
    pub output: String,
    pub side: SideState,
    pub sense: Option<Sense>,
    pub output_when_still: Option<bool>,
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

    /// Output level after an input edge, `rising` being the input's direction.
    pub fn output_after(&self, rising: bool) -> bool {
        match (&self.sense, self.output_when_still) {
            (Some(Sense::Positive), _) => rising,
            (Some(Sense::Negative), _) => !rising,
            (None, Some(level)) => level,
            (None, None) => unreachable!("a hidden arc always holds its output level"),
        }
    }
}

impl Cell {
    pub fn expr(&self) -> Result<Expr> {
        let expr = parse(&self.function)?;
        let mut used = Vec::new();
        expr.pins(&mut used);
        for pin in &used {
            if !self.inputs.contains(pin) {
                bail!("cell {}: the function names {pin}, which is not an input", self.name);
            }
        }
        Ok(expr)
    }

    /// Every input in every side state, in the order of the inputs.
    pub fn arcs(&self) -> Result<Vec<Arc>> {
        if self.class != "combinational" {
            bail!("cell {}: class {} has no arc enumeration yet", self.name, self.class);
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
                arcs.push(Arc { input: input.clone(), output: self.output.clone(), side: SideState(side), sense, output_when_still: still });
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
        }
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
    fn garbled_functions_fail() {
        assert!(parse("!(A&").is_err());
        assert!(parse("A B").is_err());
        assert!(parse("A&&B").is_err());
        assert!(cell(&["A"], "!B").arcs().is_err());
    }
}
