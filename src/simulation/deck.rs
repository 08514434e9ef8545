use std::path::Path;

use anyhow::{bail, Context, Result};
use minijinja::{context, Environment};
use serde::Serialize;

#[derive(Clone, Debug, Serialize)]
pub struct Supply {
    pub pin: String,
    pub node: String,
    pub volts: f64,
}

#[derive(Clone, Debug, Serialize)]
pub struct InputPin {
    pub name: String,
    pub node: String,
}

/// The port order of a subcircuit, from its `.subckt` line.
pub fn subckt_ports(netlist: &Path, name: &str) -> Result<Vec<String>> {
    let text = std::fs::read_to_string(netlist).with_context(|| format!("netlist {}", netlist.display()))?;
    let mut lines = text.lines().peekable();
    while let Some(line) = lines.next() {
        let words: Vec<&str> = line.split_whitespace().collect();
        if words.len() >= 2 && words[0].eq_ignore_ascii_case(".subckt") && words[1] == name {
            let mut ports: Vec<String> = words[2..].iter().map(|word| word.to_string()).collect();
            while let Some(next) = lines.peek() {
                let Some(rest) = next.trim_start().strip_prefix('+') else { break };
                ports.extend(rest.split_whitespace().map(str::to_string));
                lines.next();
            }
            ports.retain(|port| !port.contains('='));
            if ports.is_empty() {
                bail!("subcircuit {name} in {} has no ports", netlist.display());
            }
            return Ok(ports);
        }
    }
    bail!("{} has no subcircuit {name}", netlist.display())
}

pub fn node(pin: &str) -> String {
    pin.to_lowercase()
}

pub fn source(pin: &str) -> String {
    format!("v_{}", pin.to_lowercase())
}

pub const LOAD_SOURCE: &str = "v_load";
pub const LOAD_CAPACITOR: &str = "c_load";

/// Renders a deck template with MiniJinja. Undefined fields are errors.
pub fn render(template_path: &Path, fields: minijinja::Value) -> Result<String> {
    let template = std::fs::read_to_string(template_path).with_context(|| format!("deck template {}", crate::kits::sweep::in_working_folder(template_path)))?;
    let mut environment = Environment::new();
    environment.set_undefined_behavior(minijinja::UndefinedBehavior::Strict);
    environment.set_keep_trailing_newline(true);
    environment.add_template("deck", &template).with_context(|| format!("deck template {}", template_path.display()))?;
    let text = environment
        .get_template("deck")?
        .render(fields)
        .with_context(|| format!("rendering {}", template_path.display()))?;
    if !text.starts_with('*') {
        bail!("{} must begin with a title line", template_path.display());
    }
    Ok(text)
}

#[allow(clippy::too_many_arguments)]
pub fn session_fields(
    kit: &str,
    corner: &str,
    cell: &str,
    models: &Path,
    section: &str,
    netlist: &Path,
    subckt: &str,
    ports: &[String],
    temp: f64,
    supplies: &[Supply],
    inputs: &[InputPin],
    output: &str,
    load: f64,
    sources: &[String],
) -> minijinja::Value {
    let nodes: Vec<String> = ports.iter().map(|port| node(port)).collect();
    context! {
        kit, corner, cell,
        models => models.display().to_string(),
        section,
        netlist => netlist.display().to_string(),
        subckt,
        ports => nodes,
        temp,
        supplies,
        inputs,
        output => node(output),
        load => format!("{load:e}"),
        sources,
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn ports_with_continuation() {
        let ports = subckt_ports(Path::new("tests/cases/subckt_ports.spice"), "case_cell").unwrap();
        assert_eq!(ports, ["A", "B", "VGND", "VNB", "VPB", "VPWR", "Y"]);
        assert!(subckt_ports(Path::new("tests/cases/subckt_ports.spice"), "nokit_cell").is_err());
        assert!(subckt_ports(Path::new("tests/cases/no_such_netlist.spice"), "case_cell").is_err());
    }
}
