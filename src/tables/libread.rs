use anyhow::{bail, Context, Result};
use liberty_io::Group;

use crate::tables::interp::Table;

/// An internal_power group with the pin that holds it.
#[derive(Clone, Debug)]
pub struct PowerGroup {
    pub pin: String,
    pub related_pin: Option<String>,
    pub when: Option<String>,
    pub related_pg_pin: Option<String>,
    pub rise: Option<Table>,
    pub fall: Option<Table>,
}

#[derive(Clone, Debug)]
pub struct TimingGroup {
    pub pin: String,
    pub related_pin: String,
    pub when: Option<String>,
    pub timing_sense: Option<String>,
    pub cell_rise: Option<Table>,
    pub cell_fall: Option<Table>,
    pub rise_transition: Option<Table>,
    pub fall_transition: Option<Table>,
}

#[derive(Clone, Debug, PartialEq)]
pub struct PinCapacitance {
    pub capacitance: f64,
    pub rise: Option<f64>,
    pub fall: Option<f64>,
}

pub fn name_of(group: &Group) -> Option<String> {
    group.arguments.first().map(|argument| argument.as_str().map(str::to_string).unwrap_or_else(|| argument.to_string()))
}

pub fn cell<'a>(library: &'a Group, name: &str) -> Result<&'a Group> {
    library
        .groups
        .iter()
        .find(|group| group.name == "cell" && name_of(group).as_deref() == Some(name))
        .with_context(|| format!("the library has no cell {name}"))
}

pub fn pins(cell: &Group) -> impl Iterator<Item = &Group> {
    cell.groups.iter().filter(|group| group.name == "pin")
}

pub fn pin<'a>(cell: &'a Group, name: &str) -> Result<&'a Group> {
    pins(cell).find(|group| name_of(group).as_deref() == Some(name)).with_context(|| format!("no pin {name}"))
}

pub fn text(group: &Group, name: &str) -> Option<String> {
    let value = group.attributes.get(name)?.first()?.first()?;
    Some(value.as_str().map(str::to_string).unwrap_or_else(|| value.to_string()))
}

pub fn number(group: &Group, name: &str) -> Result<Option<f64>> {
    let Some(value) = group.attributes.get(name).and_then(|values| values.first()).and_then(|row| row.first()) else {
        return Ok(None);
    };
    if let Some(number) = value.as_float() {
        return Ok(Some(number));
    }
    if let Some(number) = value.as_integer() {
        return Ok(Some(number as f64));
    }
    let text = value.as_str().map(str::to_string).unwrap_or_else(|| value.to_string());
    Ok(Some(text.trim().parse().with_context(|| format!("{name} is not a number: {text}"))?))
}

fn numbers(text: &str) -> Result<Vec<f64>> {
    text.split(',')
        .map(|part| part.trim().parse::<f64>().with_context(|| format!("'{}' is not a number", part.trim())))
        .collect()
}

fn list(group: &Group, name: &str) -> Result<Option<Vec<Vec<f64>>>> {
    let Some(values) = group.attributes.get(name) else {
        return Ok(None);
    };
    let row = values.first().with_context(|| format!("{name} is empty"))?;
    let mut rows = Vec::new();
    for value in row {
        if let Some(array) = value.as_float_array() {
            rows.push(array.clone());
        } else if let Some(text) = value.as_str() {
            rows.push(numbers(text)?);
        } else if let Some(number) = value.as_float() {
            rows.push(vec![number]);
        } else {
            bail!("{name} holds {value:?}");
        }
    }
    Ok(Some(rows))
}

/// A table group with its own index_1 (and index_2 for two dimensions). A table of
/// Liberty's `scalar` template has no index and one value, and is returned with empty
/// indexes, which interpolation refuses.
pub fn table(group: &Group) -> Result<Table> {
    if name_of(group).as_deref() == Some("scalar") {
        if group.attributes.contains_key("index_1") || group.attributes.contains_key("index_2") {
            bail!("a scalar table has an index");
        }
        let values = list(group, "values")?.context("the table has no values")?.concat();
        let [value] = values[..] else {
            bail!("a scalar table holds {} values where one is needed", values.len());
        };
        if !value.is_finite() {
            bail!("the table holds a value that is not finite");
        }
        return Ok(Table { index_1: Vec::new(), index_2: Vec::new(), values: vec![vec![value]] });
    }
    let index_1 = list(group, "index_1")?.context("the table has no index_1")?.concat();
    let index_2 = list(group, "index_2")?.map(|rows| rows.concat()).unwrap_or_default();
    let mut values = list(group, "values")?.context("the table has no values")?;
    if index_2.is_empty() && values.len() == 1 && index_1.len() > 1 {
        values = values[0].iter().map(|value| vec![*value]).collect();
    }
    let table = Table { index_1, index_2, values };
    table.check()?;
    Ok(table)
}

fn sub_table(group: &Group, name: &str) -> Result<Option<Table>> {
    match group.groups.iter().find(|sub| sub.name == name) {
        Some(sub) => Ok(Some(table(sub).with_context(|| format!("{name} table"))?)),
        None => Ok(None),
    }
}

pub fn power_groups(cell: &Group) -> Result<Vec<PowerGroup>> {
    let mut found = Vec::new();
    for pin in pins(cell) {
        let pin_name = name_of(pin).context("a pin without a name")?;
        for group in pin.groups.iter().filter(|group| group.name == "internal_power") {
            found.push(PowerGroup {
                pin: pin_name.clone(),
                related_pin: text(group, "related_pin"),
                when: text(group, "when"),
                related_pg_pin: text(group, "related_pg_pin"),
                rise: sub_table(group, "rise_power").with_context(|| format!("pin {pin_name}"))?,
                fall: sub_table(group, "fall_power").with_context(|| format!("pin {pin_name}"))?,
            });
        }
    }
    Ok(found)
}

pub fn timing_groups(cell: &Group) -> Result<Vec<TimingGroup>> {
    let mut found = Vec::new();
    for pin in pins(cell) {
        let pin_name = name_of(pin).context("a pin without a name")?;
        for group in pin.groups.iter().filter(|group| group.name == "timing") {
            found.push(TimingGroup {
                pin: pin_name.clone(),
                related_pin: text(group, "related_pin").with_context(|| format!("a timing group of {pin_name} has no related_pin"))?,
                when: text(group, "when"),
                timing_sense: text(group, "timing_sense"),
                cell_rise: sub_table(group, "cell_rise")?,
                cell_fall: sub_table(group, "cell_fall")?,
                rise_transition: sub_table(group, "rise_transition")?,
                fall_transition: sub_table(group, "fall_transition")?,
            });
        }
    }
    Ok(found)
}

pub fn pin_capacitance(cell: &Group, name: &str) -> Result<PinCapacitance> {
    let pin = pin(cell, name)?;
    Ok(PinCapacitance {
        capacitance: number(pin, "capacitance")?.with_context(|| format!("pin {name} has no capacitance"))?,
        rise: number(pin, "rise_capacitance")?,
        fall: number(pin, "fall_capacitance")?,
    })
}

#[cfg(test)]
mod tests {
    use super::*;

    fn table_of(text: &str) -> Result<Table> {
        let library = liberty_io::read_liberty_chars(format!("library (l) {{ {text} }}").chars()).unwrap();
        table(&library.groups[0])
    }

    #[test]
    fn scalar_tables_hold_one_value() {
        let scalar = table_of("rise_power (\"scalar\") { values (\"0.25\"); }").unwrap();
        assert_eq!(scalar, Table { index_1: vec![], index_2: vec![], values: vec![vec![0.25]] });
        assert!(scalar.at(0.1, 0.0).is_err());

        // the same group under a template of its own still needs an index
        assert!(table_of("rise_power (\"power_inputs_1\") { values (\"0.25\"); }").is_err());
        assert!(table_of("rise_power (\"scalar\") { index_1 (\"0.1\"); values (\"0.25\"); }").is_err());
        assert!(table_of("rise_power (\"scalar\") { values (\"0.25, 0.5\"); }").is_err());
        assert!(table_of("rise_power (\"scalar\") { }").is_err());
        assert!(table_of("rise_power (\"scalar\") { values (\"x\"); }").is_err());
    }
}
