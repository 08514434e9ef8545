use std::collections::BTreeSet;
use std::path::Path;

use anyhow::{bail, Context, Result};

/// Subcircuits of the sky130 models that a CDL device model names.
pub const MODEL_PREFIX: &str = "sky130_fd_pr__";

/// CDL parameters that the models' subcircuits do not take. Every other one is kept,
/// because m, mult, sa, sb and sd move the drain current. ngspice takes m on an X line as
/// a multiplier of the whole instance, although the subcircuits do not declare it.
pub const DROPPED: [&str; 3] = ["topography", "area", "perim"];

#[derive(Clone, Debug, PartialEq)]
pub struct Device {
    pub name: String,
    pub nodes: Vec<String>,
    pub model: String,
    pub parameters: Vec<(String, String)>,
}

#[derive(Clone, Debug, PartialEq)]
pub struct Subckt {
    pub name: String,
    pub ports: Vec<String>,
    pub devices: Vec<Device>,
}

#[derive(Clone, Copy)]
struct Word<'a> {
    text: &'a str,
    line: usize,
}

fn split(text: &str, line: usize) -> Vec<Word<'_>> {
    text.split_whitespace().map(|word| Word { text: word, line }).collect()
}

struct Reader<'a> {
    file: &'a Path,
}

impl Reader<'_> {
    fn fail<T>(&self, line: usize, message: impl std::fmt::Display) -> Result<T> {
        bail!("{}:{line}: {message}", self.file.display())
    }

    fn device(&self, words: &[Word]) -> Result<Device> {
        let first = words[0];
        let positional = words.iter().position(|word| word.text.contains('=')).unwrap_or(words.len());
        if positional != 6 {
            return self.fail(first.line, format!("device {} needs four nodes and a model before its parameters", first.text));
        }
        let name = format!("X{}", &first.text[1..]);
        let nodes = words[1..5].iter().map(|word| word.text.to_string()).collect();
        let model = format!("{MODEL_PREFIX}{}", words[5].text);

        let mut parameters = Vec::new();
        let mut keys = BTreeSet::new();
        for word in &words[6..] {
            let Some((key, value)) = word.text.split_once('=') else {
                return self.fail(word.line, format!("{} of device {} is no parameter", word.text, first.text));
            };
            if key.is_empty() {
                return self.fail(word.line, format!("{} of device {} has no parameter name", word.text, first.text));
            }
            if value.is_empty() {
                return self.fail(word.line, format!("parameter {key} of device {} has no value", first.text));
            }
            if !keys.insert(key.to_lowercase()) {
                return self.fail(word.line, format!("parameter {key} of device {} is given twice", first.text));
            }
            if DROPPED.iter().any(|dropped| key.eq_ignore_ascii_case(dropped)) {
                continue;
            }

            // a unit suffix would be taken in metres, and the models want microns
            if value.parse::<f64>().map_or(true, |number| !number.is_finite()) {
                return self.fail(word.line, format!("parameter {key}={value} of device {} is not a plain number", first.text));
            }
            parameters.push((key.to_string(), value.to_string()));
        }
        Ok(Device { name, nodes, model, parameters })
    }

    fn pin_info(&self, words: &[Word], pins: &mut Vec<(String, usize)>) -> Result<()> {
        for word in words {
            let Some((pin, direction)) = word.text.split_once(':') else {
                return self.fail(word.line, format!("*.PININFO entry {} is not PIN:DIRECTION", word.text));
            };
            if pin.is_empty() || !["I", "O", "B"].iter().any(|known| direction.eq_ignore_ascii_case(known)) {
                return self.fail(word.line, format!("*.PININFO entry {} is not PIN:DIRECTION", word.text));
            }
            pins.push((pin.to_string(), word.line));
        }
        Ok(())
    }

    fn subckt(&self, text: &str, cell: &str) -> Result<Subckt> {
        let lines: Vec<(usize, &str)> = text.lines().enumerate().map(|(index, line)| (index + 1, line)).collect();

        // the one definition
        let starts: Vec<usize> = lines
            .iter()
            .enumerate()
            .filter(|(_, (_, line))| {
                let mut words = line.split_whitespace();
                words.next().is_some_and(|word| word.eq_ignore_ascii_case(".subckt")) && words.next() == Some(cell)
            })
            .map(|(index, _)| index)
            .collect();
        let start = match starts.as_slice() {
            [] => bail!("{} has no subcircuit {cell}", self.file.display()),
            [start] => *start,
            [first, second, ..] => return self.fail(lines[*second].0, format!("subcircuit {cell} is defined again (first at line {})", lines[*first].0)),
        };

        // statements with their continuation lines, up to .ENDS
        let mut statements: Vec<Vec<Word>> = Vec::new();
        let mut pins: Vec<(String, usize)> = Vec::new();
        let mut open = false;
        let mut ended = false;
        for &(number, line) in &lines[start..] {
            let trimmed = line.trim_start();
            if trimmed.is_empty() {
                open = false;
            } else if let Some(rest) = trimmed.strip_prefix('+') {
                if !open {
                    return self.fail(number, "a continuation line follows no statement");
                }
                statements.last_mut().expect("an open statement").extend(split(rest, number));
            } else if trimmed.starts_with('*') {
                open = false;
                let head = trimmed.split_whitespace().next().unwrap_or_default();
                if head.eq_ignore_ascii_case("*.pininfo") {
                    self.pin_info(&split(trimmed, number)[1..], &mut pins)?;
                }
            } else {
                let head = trimmed.split_whitespace().next().unwrap_or_default();
                if head.eq_ignore_ascii_case(".ends") {
                    match trimmed.split_whitespace().nth(1) {
                        Some(name) if name != cell => return self.fail(number, format!(".ENDS {name} closes subcircuit {cell}")),
                        _ => {}
                    }
                    ended = true;
                    break;
                }
                statements.push(split(trimmed, number));
                open = true;
            }
        }
        if !ended {
            return self.fail(lines[start].0, format!("subcircuit {cell} has no .ENDS"));
        }

        // ports
        let header = &statements[0];
        if let Some(word) = header.iter().find(|word| word.text.contains('=')) {
            return self.fail(word.line, format!("subcircuit parameter {} is not read", word.text));
        }
        let ports: Vec<String> = header[2..].iter().map(|word| word.text.to_string()).collect();
        if ports.is_empty() {
            return self.fail(header[0].line, format!("subcircuit {cell} has no ports"));
        }
        let port_set: BTreeSet<&str> = ports.iter().map(String::as_str).collect();
        if port_set.len() != ports.len() {
            return self.fail(header[0].line, format!("subcircuit {cell} names a port twice"));
        }
        for (pin, line) in &pins {
            if !port_set.contains(pin.as_str()) {
                return self.fail(*line, format!("*.PININFO names {pin}, which is no port of {cell}"));
            }
        }
        if !pins.is_empty() {
            if let Some(port) = ports.iter().find(|port| !pins.iter().any(|(pin, _)| pin == *port)) {
                return self.fail(header[0].line, format!("port {port} of {cell} has no *.PININFO entry"));
            }
        }

        // devices
        let mut devices = Vec::new();
        let mut names = BTreeSet::new();
        for statement in &statements[1..] {
            let first = statement[0];
            let letter = first.text.chars().next().expect("a word");
            if letter == '.' {
                return self.fail(first.line, format!("{} inside subcircuit {cell} is not read", first.text));
            }
            if !letter.eq_ignore_ascii_case(&'m') {
                return self.fail(first.line, format!("device {} has the letter {letter}, and only M devices are read", first.text));
            }
            if first.text.len() < 2 {
                return self.fail(first.line, format!("device {} has no name after its letter", first.text));
            }
            let device = self.device(statement)?;
            if !names.insert(device.name.to_lowercase()) {
                return self.fail(first.line, format!("device {} is given twice", first.text));
            }
            devices.push(device);
        }
        if devices.is_empty() {
            return self.fail(lines[start].0, format!("subcircuit {cell} has no devices"));
        }
        Ok(Subckt { name: cell.to_string(), ports, devices })
    }
}

/// One cell's subcircuit of a CDL file, in the models' form.
pub fn read(file: &Path, cell: &str) -> Result<Subckt> {
    let text = std::fs::read_to_string(file).with_context(|| format!("CDL file {}", file.display()))?;
    Reader { file }.subckt(&text, cell)
}

impl Subckt {
    /// The netlist text, whose first line names the CDL file as the kit file gives it.
    pub fn spice(&self, source: &str) -> String {
        let mut text = format!("* generated by pirb from {source}, subcircuit {}\n", self.name);
        text.push_str(&format!(".subckt {} {}\n", self.name, self.ports.join(" ")));
        for device in &self.devices {
            let parameters: Vec<String> = device.parameters.iter().map(|(key, value)| format!("{key}={value}")).collect();
            text.push_str(&format!("{} {} {} {}\n", device.name, device.nodes.join(" "), device.model, parameters.join(" ")));
        }
        text.push_str(&format!(".ends {}\n", self.name));
        text
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    const FIXTURE: &str = "tests/fixtures/sky130_fd_sc_hdll__a21oi_2.cdl";
    const FAULTS: &str = "tests/cases/cdl_faults.cdl";

    fn error(cell: &str) -> String {
        match read(Path::new(FAULTS), cell) {
            Ok(subckt) => panic!("{cell} was read: {subckt:?}"),
            Err(error) => format!("{error:#}"),
        }
    }

    #[test]
    fn a21oi_2_of_hdll_by_hand() {
        let subckt = read(Path::new(FIXTURE), "sky130_fd_sc_hdll__a21oi_2").unwrap();
        assert_eq!(subckt.ports, ["A1", "A2", "B1", "VGND", "VNB", "VPB", "VPWR", "Y"]);

        let kept = |w: &str, l: &str| -> Vec<(String, String)> {
            [("m", "2"), ("w", w), ("l", l), ("mult", "1"), ("sa", "0.265"), ("sb", "0.265"), ("sd", "0.28")]
                .iter()
                .map(|(key, value)| (key.to_string(), value.to_string()))
                .collect()
        };
        let pfet = "sky130_fd_pr__pfet_01v8_hvt";
        let nfet = "sky130_fd_pr__nfet_01v8";
        let expected = [
            ("XMPA0", ["pndA", "A1", "VPWR", "VPB"], pfet, kept("1.0", "0.18")),
            ("XMPA1", ["pndA", "A2", "VPWR", "VPB"], pfet, kept("1.0", "0.18")),
            ("XMPB0", ["Y", "B1", "pndA", "VPB"], pfet, kept("1.0", "0.18")),
            ("XMNA0", ["Y", "A1", "sndA1", "VNB"], nfet, kept("0.65", "0.15")),
            ("XMNA1", ["sndA1", "A2", "VGND", "VNB"], nfet, kept("0.65", "0.15")),
            ("XMNB0", ["Y", "B1", "VGND", "VNB"], nfet, kept("0.65", "0.15")),
        ];
        assert_eq!(subckt.devices.len(), expected.len());
        for (device, (name, nodes, model, parameters)) in subckt.devices.iter().zip(&expected) {
            assert_eq!(device.name, *name);
            assert_eq!(device.nodes, *nodes, "{name}");
            assert_eq!(device.model, *model, "{name}");
            assert_eq!(device.parameters, *parameters, "{name}");
        }

        let text = subckt.spice("$PDK_ROOT/sky130_fd_sc_hdll/cdl/sky130_fd_sc_hdll.cdl");
        let lines: Vec<&str> = text.lines().collect();
        let written = [
            "* generated by pirb from $PDK_ROOT/sky130_fd_sc_hdll/cdl/sky130_fd_sc_hdll.cdl, subcircuit sky130_fd_sc_hdll__a21oi_2",
            ".subckt sky130_fd_sc_hdll__a21oi_2 A1 A2 B1 VGND VNB VPB VPWR Y",
            "XMPA0 pndA A1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt m=2 w=1.0 l=0.18 mult=1 sa=0.265 sb=0.265 sd=0.28",
            "XMPA1 pndA A2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt m=2 w=1.0 l=0.18 mult=1 sa=0.265 sb=0.265 sd=0.28",
            "XMPB0 Y B1 pndA VPB sky130_fd_pr__pfet_01v8_hvt m=2 w=1.0 l=0.18 mult=1 sa=0.265 sb=0.265 sd=0.28",
            "XMNA0 Y A1 sndA1 VNB sky130_fd_pr__nfet_01v8 m=2 w=0.65 l=0.15 mult=1 sa=0.265 sb=0.265 sd=0.28",
            "XMNA1 sndA1 A2 VGND VNB sky130_fd_pr__nfet_01v8 m=2 w=0.65 l=0.15 mult=1 sa=0.265 sb=0.265 sd=0.28",
            "XMNB0 Y B1 VGND VNB sky130_fd_pr__nfet_01v8 m=2 w=0.65 l=0.15 mult=1 sa=0.265 sb=0.265 sd=0.28",
            ".ends sky130_fd_sc_hdll__a21oi_2",
        ];
        assert_eq!(lines.len(), written.len(), "{text}");
        for (line, want) in lines.iter().zip(written) {
            assert_eq!(*line, want);
        }
        for dropped in ["topography", "area", "perim"] {
            assert!(!text.contains(dropped), "{text}");
        }
    }

    #[test]
    fn ports_and_pins_across_continuations() {
        let subckt = read(Path::new(FAULTS), "case_continued").unwrap();
        assert_eq!(subckt.ports, ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]);
        assert_eq!(subckt.devices.len(), 2);
        assert_eq!(subckt.devices[1].parameters, [("w".to_string(), "0.65".to_string()), ("l".to_string(), "0.15".to_string())]);
    }

    #[test]
    fn garbled_lines_fail_with_file_and_line() {
        for (cell, line, says) in [
            ("case_resistor", 15, "device R1 has the letter R"),
            ("case_three_nodes", 19, "device MMN0 needs four nodes and a model"),
            ("case_no_value", 24, "parameter mult of device MMN0 has no value"),
            ("case_stray_word", 28, "sa of device MMN0 is no parameter"),
            ("case_unit", 32, "parameter w=0.65u of device MMN0 is not a plain number"),
            ("case_param", 36, ".PARAM inside subcircuit case_param is not read"),
            ("case_stray_continuation", 43, "a continuation line follows no statement"),
            ("case_pin_info", 47, "*.PININFO names Z, which is no port of case_pin_info"),
            ("case_pin_direction", 52, "*.PININFO entry Y is not PIN:DIRECTION"),
            ("case_pin_missing", 56, "port Y of case_pin_missing has no *.PININFO entry"),
            ("case_parameter_twice", 62, "parameter W of device MMN0 is given twice"),
            ("case_device_twice", 67, "device MMN0 is given twice"),
            ("case_subckt_parameter", 70, "subcircuit parameter width=0.65 is not read"),
            ("case_empty", 74, "subcircuit case_empty has no devices"),
            ("case_no_ports", 78, "subcircuit case_no_ports has no ports"),
            ("case_port_twice", 82, "subcircuit case_port_twice names a port twice"),
            ("case_no_key", 87, "=0.15 of device MMN0 has no parameter name"),
            ("case_bare_letter", 91, "device M has no name after its letter"),
            ("case_twice", 98, "subcircuit case_twice is defined again (first at line 94)"),
            ("case_wrong_end", 104, ".ENDS case_other closes subcircuit case_wrong_end"),
            ("case_unended", 106, "subcircuit case_unended has no .ENDS"),
        ] {
            let error = error(cell);
            assert!(error.contains(&format!("{FAULTS}:{line}: {says}")), "{cell}: {error}");
        }
    }

    #[test]
    fn a_missing_subcircuit_or_file_fails() {
        let error = error("case_absent");
        assert!(error.contains(&format!("{FAULTS} has no subcircuit case_absent")), "{error}");
        let error = format!("{:#}", read(Path::new("tests/cases/no_such_file.cdl"), "case_absent").unwrap_err());
        assert!(error.contains("CDL file tests/cases/no_such_file.cdl"), "{error}");
    }
}
