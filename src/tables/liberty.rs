use std::collections::BTreeMap;
use std::fmt::Write as _;
use std::io::BufRead;
use std::path::{Path, PathBuf};

use anyhow::{bail, Context, Result};

use crate::kits::cells::Sense;
use crate::tables::interp::Table;
use crate::kits::kit::Header;
use crate::tables::table::{ArcTables, Quantity};

/// What the writer needs of one characterised cell.
pub struct CellModel {
    pub name: String,
    pub area: f64,
    pub function: String,
    pub inputs: Vec<String>,
    pub output: String,
    pub capacitance: BTreeMap<String, (f64, f64)>,
    pub max_capacitance: f64,
    pub max_transition: f64,
    pub tables: Vec<ArcTables>,
}

pub struct LibraryModel {
    pub name: String,
    pub header: Header,
    pub vdd: f64,
    pub temp: f64,
    pub corner: String,
    pub pg_pins: Vec<(String, String)>,
    pub primary_power: String,
    pub cells: Vec<CellModel>,
    pub generator: String,
    pub identity: Option<Identity>,
}

/// What a written library was made from: the plan by name and by the digest of its
/// contents, the store by the identifier that it keeps, and the plan's run in it. The
/// store's path with every link resolved is given for the reader alone, because a copy
/// of the project and its store in another folder holds the same results.
#[derive(Clone, Debug, PartialEq)]
pub struct Identity {
    pub plan: String,
    pub digest: String,
    pub store: String,
    pub store_path: PathBuf,
    pub run: i64,
}

const IDENTITY_KEYS: [&str; 5] = ["plan", "plan contents", "store", "store path", "run"];

impl Identity {
    pub fn lines(&self) -> Result<Vec<String>> {
        let store_path = self.store_path.display().to_string();
        for (key, value) in [("plan", &self.plan), ("store", &self.store), ("store path", &store_path)] {
            if value.contains("*/") || value.contains('\n') {
                bail!("the {key} {value:?} cannot be named in a Liberty comment");
            }
        }
        Ok(vec![
            format!("/* plan: {} */", self.plan),
            format!("/* plan contents: sha256 {} */", self.digest),
            format!("/* store: {} */", self.store),
            format!("/* store path: {store_path} */"),
            format!("/* run: {} */", self.run),
        ])
    }
}

/// The identity in the comments at the head of a written library, or None for a library
/// without one, such as those of an earlier pirb. Part of an identity fails.
pub fn read_identity(path: &Path) -> Result<Option<Identity>> {
    let file = std::fs::File::open(path).with_context(|| format!("cannot read the library {}", path.display()))?;
    let mut fields: BTreeMap<&str, String> = BTreeMap::new();
    for line in std::io::BufReader::new(file).lines() {
        let line = line.with_context(|| format!("cannot read the library {}", path.display()))?;
        let Some(inner) = line.trim().strip_prefix("/*").and_then(|rest| rest.strip_suffix("*/")) else { break };
        let Some((key, value)) = inner.trim().split_once(": ") else { continue };
        if let Some(key) = IDENTITY_KEYS.iter().find(|known| **known == key) {
            if fields.insert(key, value.to_string()).is_some() {
                bail!("the library {} gives its {key} twice", path.display());
            }
        }
    }
    if fields.is_empty() {
        return Ok(None);
    }
    if let Some(key) = IDENTITY_KEYS.iter().find(|key| !fields.contains_key(*key)) {
        bail!("the identity at the head of the library {} has no {key}", path.display());
    }
    let digest = fields["plan contents"].strip_prefix("sha256 ").filter(|hex| hex.len() == 64 && hex.chars().all(|c| c.is_ascii_hexdigit()));
    let digest = digest.with_context(|| format!("the library {} gives the plan contents {:?}, not a SHA-256 digest", path.display(), fields["plan contents"]))?;
    let store = Some(fields["store"].as_str()).filter(|hex| hex.len() == 32 && hex.chars().all(|c| c.is_ascii_hexdigit()));
    let store = store.with_context(|| format!("the library {} gives the store {:?}, not a store's identifier", path.display(), fields["store"]))?;
    let run = fields["run"].parse().with_context(|| format!("the library {} gives the run {:?}, not a run number", path.display(), fields["run"]))?;
    Ok(Some(Identity {
        plan: fields["plan"].clone(),
        digest: digest.to_string(),
        store: store.to_string(),
        store_path: PathBuf::from(&fields["store path"]),
        run,
    }))
}

pub fn number(value: f64) -> String {
    if value == 0.0 {
        return "0".to_string();
    }
    let text = format!("{value:.9e}");
    let (mantissa, exponent) = text.split_once('e').expect("exponent");
    let mantissa = mantissa.trim_end_matches('0').trim_end_matches('.');
    let exponent: i32 = exponent.parse().expect("exponent");
    if (-4..6).contains(&exponent) {
        let plain = format!("{:.*}", (9 - exponent).max(0) as usize, value);
        let plain = if plain.contains('.') { plain.trim_end_matches('0').trim_end_matches('.').to_string() } else { plain };
        return plain;
    }
    format!("{mantissa}e{exponent}")
}

fn list(values: &[f64], scale: f64) -> String {
    values.iter().map(|value| number(value / scale)).collect::<Vec<_>>().join(", ")
}

struct Scales {
    time: f64,
    capacitance: f64,
    energy: f64,
}

fn table_group(out: &mut String, indent: &str, name: &str, template: &str, table: &Table, scales: &Scales, value_scale: f64) {
    let _ = writeln!(out, "{indent}{name} ({template}) {{");
    let _ = writeln!(out, "{indent}    index_1 (\"{}\");", list(&table.index_1, scales.time));
    if !table.index_2.is_empty() {
        let _ = writeln!(out, "{indent}    index_2 (\"{}\");", list(&table.index_2, scales.capacitance));
    }
    let rows: Vec<String> = if table.index_2.is_empty() {
        vec![format!("\"{}\"", list(&table.values.iter().map(|row| row[0]).collect::<Vec<_>>(), value_scale))]
    } else {
        table.values.iter().map(|row| format!("\"{}\"", list(row, value_scale))).collect()
    };
    let separator = format!(", \\\n{indent}            ");
    let _ = writeln!(out, "{indent}    values ({});", rows.join(&separator));
    let _ = writeln!(out, "{indent}}}");
}

fn delay_template(table: &Table) -> String {
    format!("pirb_delay_{}x{}", table.index_1.len(), table.index_2.len())
}

fn power_template(table: &Table) -> String {
    if table.index_2.is_empty() {
        format!("pirb_power_{}", table.index_1.len())
    } else {
        format!("pirb_power_{}x{}", table.index_1.len(), table.index_2.len())
    }
}

fn ordinal(count: usize) -> String {
    (1..=count).map(|index| index.to_string()).collect::<Vec<_>>().join(", ")
}

fn when_lines(out: &mut String, indent: &str, tables: &ArcTables) {
    let when = tables.arc.side.when();
    if !when.is_empty() {
        let _ = writeln!(out, "{indent}when : \"{when}\";");
        let _ = writeln!(out, "{indent}sdf_cond : \"{}\";", tables.arc.side.sdf_cond());
    }
}

/// Energy values in the library's unit, the capacitance unit times the voltage unit squared.
fn energy_scale(header: &Header) -> f64 {
    header.energy_joules()
}

pub fn render(library: &LibraryModel) -> Result<String> {
    let header = &library.header;
    let scales = Scales { time: header.time_seconds, capacitance: header.capacitance_farads, energy: energy_scale(header) };
    let mut out = String::new();
    let _ = writeln!(out, "/* {} */", library.generator);
    if let Some(identity) = &library.identity {
        for line in identity.lines()? {
            let _ = writeln!(out, "{line}");
        }
    }
    let _ = writeln!(out, "library ({}) {{", library.name);
    let _ = writeln!(out, "    technology (cmos);");
    let _ = writeln!(out, "    delay_model : table_lookup;");
    let _ = writeln!(out, "    time_unit : \"{}\";", header.time_unit);
    let _ = writeln!(out, "    voltage_unit : \"{}\";", header.voltage_unit);
    if let Some(current) = &header.current_unit {
        let _ = writeln!(out, "    current_unit : \"{current}\";");
    }
    let _ = writeln!(out, "    leakage_power_unit : \"{}\";", header.leakage_power_unit);
    let _ = writeln!(out, "    capacitive_load_unit ({}, {});", number(header.capacitive_load_unit.0), header.capacitive_load_unit.1);
    for (name, value) in header.thresholds().into_iter().chain([("slew_derate_from_library", header.slew_derate)]) {
        let _ = writeln!(out, "    {name} : {};", number(value));
    }
    let _ = writeln!(out, "    nom_process : 1;");
    let _ = writeln!(out, "    nom_temperature : {};", number(library.temp));
    let _ = writeln!(out, "    nom_voltage : {};", number(library.vdd));
    let _ = writeln!(out, "    operating_conditions ({}) {{", library.corner);
    let _ = writeln!(out, "        process : 1;");
    let _ = writeln!(out, "        temperature : {};", number(library.temp));
    let _ = writeln!(out, "        voltage : {};", number(library.vdd));
    let _ = writeln!(out, "    }}");
    let _ = writeln!(out, "    default_operating_conditions : {};", library.corner);
    for (pin, kind) in &library.pg_pins {
        let volts = if kind.contains("power") || kind == "nwell" { library.vdd } else { 0.0 };
        let _ = writeln!(out, "    voltage_map ({pin}, {});", number(volts));
    }

    // templates
    let mut delay = BTreeMap::new();
    let mut power = BTreeMap::new();
    for cell in &library.cells {
        for tables in &cell.tables {
            let table = tables.power(true)?;
            power.insert(power_template(&table), (table.index_1.len(), table.index_2.len()));
            if !tables.arc.is_hidden() {
                delay.insert(delay_template(&table), (table.index_1.len(), table.index_2.len()));
            }
        }
    }
    for (name, (rows, columns)) in &delay {
        let _ = writeln!(out, "    lu_table_template ({name}) {{");
        let _ = writeln!(out, "        variable_1 : input_net_transition;");
        let _ = writeln!(out, "        variable_2 : total_output_net_capacitance;");
        let _ = writeln!(out, "        index_1 (\"{}\");", ordinal(*rows));
        let _ = writeln!(out, "        index_2 (\"{}\");", ordinal(*columns));
        let _ = writeln!(out, "    }}");
    }
    for (name, (rows, columns)) in &power {
        let _ = writeln!(out, "    power_lut_template ({name}) {{");
        let _ = writeln!(out, "        variable_1 : input_transition_time;");
        if *columns > 0 {
            let _ = writeln!(out, "        variable_2 : total_output_net_capacitance;");
        }
        let _ = writeln!(out, "        index_1 (\"{}\");", ordinal(*rows));
        if *columns > 0 {
            let _ = writeln!(out, "        index_2 (\"{}\");", ordinal(*columns));
        }
        let _ = writeln!(out, "    }}");
    }

    for cell in &library.cells {
        write_cell(&mut out, library, cell, &scales).with_context(|| format!("writing {}", cell.name))?;
    }
    let _ = writeln!(out, "}}");
    Ok(out)
}

fn internal_power(out: &mut String, tables: &ArcTables, related_pin: Option<&str>, power_pin: &str, scales: &Scales) -> Result<()> {
    let _ = writeln!(out, "            internal_power () {{");
    if let Some(pin) = related_pin {
        let _ = writeln!(out, "                related_pin : \"{pin}\";");
    }
    when_lines(out, "                ", tables);
    let _ = writeln!(out, "                related_pg_pin : {power_pin};");
    for (name, rises) in [("rise_power", true), ("fall_power", false)] {
        let table = tables.power(rises)?;
        table_group(out, "                ", name, &power_template(&table), &table, scales, scales.energy);
    }
    let _ = writeln!(out, "            }}");
    Ok(())
}

fn write_cell(out: &mut String, library: &LibraryModel, cell: &CellModel, scales: &Scales) -> Result<()> {
    let _ = writeln!(out, "    cell ({}) {{", cell.name);
    let _ = writeln!(out, "        area : {};", number(cell.area));
    for (pin, kind) in &library.pg_pins {
        let _ = writeln!(out, "        pg_pin ({pin}) {{");
        let _ = writeln!(out, "            pg_type : {kind};");
        if kind.contains("well") {
            let _ = writeln!(out, "            physical_connection : device_layer;");
        }
        let _ = writeln!(out, "            voltage_name : {pin};");
        let _ = writeln!(out, "        }}");
    }
    let ground = library.pg_pins.iter().find(|(_, kind)| kind == "primary_ground").map(|(pin, _)| pin.clone()).context("no primary ground pin")?;
    let power_pin = &library.primary_power;

    // inputs with their hidden power
    for input in &cell.inputs {
        let (rise, fall) = cell.capacitance.get(input).with_context(|| format!("pin {input} has no capacitance"))?;
        let _ = writeln!(out, "        pin ({input}) {{");
        let _ = writeln!(out, "            direction : input;");
        let _ = writeln!(out, "            related_power_pin : {power_pin};");
        let _ = writeln!(out, "            related_ground_pin : {ground};");
        let _ = writeln!(out, "            capacitance : {};", number(0.5 * (rise + fall) / scales.capacitance));
        let _ = writeln!(out, "            rise_capacitance : {};", number(rise / scales.capacitance));
        let _ = writeln!(out, "            fall_capacitance : {};", number(fall / scales.capacitance));
        let _ = writeln!(out, "            max_transition : {};", number(cell.max_transition / scales.time));
        for tables in cell.tables.iter().filter(|tables| tables.arc.is_hidden() && tables.arc.input == *input) {
            internal_power(out, tables, None, power_pin, scales)?;
        }
        let _ = writeln!(out, "        }}");
    }

    // output with its arcs
    let _ = writeln!(out, "        pin ({}) {{", cell.output);
    let _ = writeln!(out, "            direction : output;");
    let _ = writeln!(out, "            function : \"{}\";", cell.function);
    let _ = writeln!(out, "            related_power_pin : {power_pin};");
    let _ = writeln!(out, "            related_ground_pin : {ground};");
    let _ = writeln!(out, "            max_capacitance : {};", number(cell.max_capacitance / scales.capacitance));
    let _ = writeln!(out, "            max_transition : {};", number(cell.max_transition / scales.time));
    for tables in cell.tables.iter().filter(|tables| !tables.arc.is_hidden()) {
        let sense = match tables.arc.sense {
            Some(Sense::Positive) => "positive_unate",
            Some(Sense::Negative) => "negative_unate",
            Some(Sense::NonUnate) => "non_unate",
            None => unreachable!("hidden arcs are filtered out"),
        };
        let _ = writeln!(out, "            timing () {{");
        let _ = writeln!(out, "                related_pin : \"{}\";", tables.arc.input);
        let _ = writeln!(out, "                timing_sense : {sense};");
        let _ = writeln!(out, "                timing_type : combinational;");
        when_lines(out, "                ", tables);
        for (name, quantity, rises) in [
            ("cell_rise", Quantity::Delay, true),
            ("rise_transition", Quantity::Transition, true),
            ("cell_fall", Quantity::Delay, false),
            ("fall_transition", Quantity::Transition, false),
        ] {
            let table = tables.timing(quantity, rises)?;
            table_group(out, "                ", name, &delay_template(&table), &table, scales, scales.time);
        }
        let _ = writeln!(out, "            }}");
        internal_power(out, tables, Some(&tables.arc.input), power_pin, scales)?;
    }
    let _ = writeln!(out, "        }}");
    let _ = writeln!(out, "    }}");
    Ok(())
}

/// Writes the library to a temporary file beside `path` and renames it over `path`, so
/// that a reader sees either the old library or the whole new one.
pub fn write(path: &Path, library: &LibraryModel) -> Result<()> {
    let text = render(library)?;
    if let Some(folder) = path.parent() {
        std::fs::create_dir_all(folder).with_context(|| format!("cannot create the library folder {}", folder.display()))?;
    }
    let name = path.file_name().with_context(|| format!("{} has no file name", path.display()))?;
    let temporary = path.with_file_name(format!(".{}.{}.tmp", name.to_string_lossy(), std::process::id()));
    let written = std::fs::write(&temporary, text).and_then(|_| std::fs::rename(&temporary, path));
    if written.is_err() {
        let _ = std::fs::remove_file(&temporary);
    }
    written.with_context(|| format!("writing {}", path.display()))
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn numbers() {
        assert_eq!(number(0.0), "0");
        assert_eq!(number(1.5), "1.5");
        assert_eq!(number(0.0123456789012), "0.0123456789");
        assert_eq!(number(-0.25), "-0.25");
        assert_eq!(number(1.25e-7), "1.25e-7");
        assert_eq!(number(11.2608), "11.2608");
    }

    fn pin_model(capacitance: &[(&str, f64, f64)]) -> LibraryModel {
        let cell = CellModel {
            name: "cell_c".to_string(),
            area: 3.7536,
            function: "(!(A&B))".to_string(),
            inputs: capacitance.iter().map(|(pin, _, _)| pin.to_string()).collect(),
            output: "Y".to_string(),
            capacitance: capacitance.iter().map(|(pin, rise, fall)| (pin.to_string(), (*rise, *fall))).collect(),
            max_capacitance: 0.1e-12,
            max_transition: 1.5e-9,
            tables: Vec::new(),
        };
        LibraryModel {
            name: "pin_case".to_string(),
            header: crate::kits::kit::read_header(Path::new("tests/cases/header_hd.lib")).unwrap(),
            vdd: 1.8,
            temp: 25.0,
            corner: "tt".to_string(),
            pg_pins: vec![("VGND".to_string(), "primary_ground".to_string()), ("VPWR".to_string(), "primary_power".to_string())],
            primary_power: "VPWR".to_string(),
            cells: vec![cell],
            generator: "pirb liberty test".to_string(),
            identity: None,
        }
    }

    #[test]
    fn pin_capacitances_keep_their_own_edge() {
        // rise above fall on A and below it on B, each mean apart from both
        let pins = [("A", 2.5e-15, 1.5e-15), ("B", 1.2e-15, 2.0e-15)];
        let text = render(&pin_model(&pins)).unwrap();
        let library = liberty_io::read_liberty_bytes(&mut text.as_bytes()).unwrap();
        let header = crate::kits::kit::header_of(&library).unwrap();
        assert_eq!(header.capacitance_farads, 1e-12);
        let cell = crate::tables::libread::cell(&library, "cell_c").unwrap();

        let same = |read: f64, farads: f64| (read * header.capacitance_farads - farads).abs() < 1e-9 * farads;
        for (pin, rise, fall) in pins {
            let read = crate::tables::libread::pin_capacitance(cell, pin).unwrap();
            let (Some(read_rise), Some(read_fall)) = (read.rise, read.fall) else {
                panic!("pin {pin} lacks rise_capacitance or fall_capacitance: {text}");
            };
            assert!(same(read_rise, rise), "pin {pin} rise_capacitance {read_rise}");
            assert!(same(read_fall, fall), "pin {pin} fall_capacitance {read_fall}");
            assert!(same(read.capacitance, 0.5 * (rise + fall)), "pin {pin} capacitance {}", read.capacitance);
        }
    }

    #[test]
    fn hdll_header_is_written_back() {
        let kit = crate::kits::kit::Kit::load(Path::new("kits/sky130hdll.toml")).unwrap();
        let hdll = kit.header("tt").unwrap();
        let mut library = pin_model(&[("A", 2.5e-15, 1.5e-15)]);
        library.header = hdll.clone();
        let text = render(&library).unwrap();
        assert!(text.contains("\n    slew_derate_from_library : 0.75;\n"), "{text}");
        for name in ["slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall"] {
            assert!(text.contains(&format!("\n    {name} : 20;\n")), "{text}");
        }

        let folder = std::env::temp_dir().join(format!("pirb-liberty-hdll-{}", std::process::id()));
        let _ = std::fs::remove_dir_all(&folder);
        let path = folder.join("tt.lib");
        write(&path, &library).unwrap();
        let read = crate::kits::kit::read_header(&path).unwrap();
        std::fs::remove_dir_all(&folder).unwrap();
        assert_eq!(read, hdll);
        assert_ne!(read.slew_derate, crate::kits::kit::read_header(Path::new("tests/cases/header_hd.lib")).unwrap().slew_derate);
    }

    #[test]
    fn write_replaces_the_file() {
        let folder = std::env::temp_dir().join(format!("pirb-liberty-{}", std::process::id()));
        let _ = std::fs::remove_dir_all(&folder);
        std::fs::create_dir_all(&folder).unwrap();
        let path = folder.join("tt.lib");
        std::fs::write(&path, "old\n").unwrap();
        let held = folder.join("held.lib");
        std::fs::hard_link(&path, &held).unwrap();
        let library = LibraryModel {
            name: "pirb_case_tt".into(),
            header: crate::kits::kit::read_header(Path::new("tests/cases/header_hd.lib")).unwrap(),
            vdd: 1.8,
            temp: 25.0,
            corner: "tt".into(),
            pg_pins: vec![("VPWR".into(), "primary_power".into()), ("VGND".into(), "primary_ground".into())],
            primary_power: "VPWR".into(),
            cells: Vec::new(),
            generator: "case".into(),
            identity: None,
        };
        write(&path, &library).unwrap();
        assert!(std::fs::read_to_string(&path).unwrap().contains("library (pirb_case_tt)"));

        // the old file is swapped out whole, so a reader that opened it keeps it as it was
        assert_eq!(std::fs::read_to_string(&held).unwrap(), "old\n");
        let mut names: Vec<String> = std::fs::read_dir(&folder).unwrap().map(|entry| entry.unwrap().file_name().to_string_lossy().into_owned()).collect();
        names.sort();
        assert_eq!(names, ["held.lib", "tt.lib"]);

        // a regular file where the library's folder would go
        let blocked = folder.join("held.lib").join("sky130hd");
        let error = format!("{:#}", write(&blocked.join("tt.lib"), &library).unwrap_err());
        assert!(error.contains(&format!("cannot create the library folder {}", blocked.display())), "{error}");
        std::fs::remove_dir_all(&folder).unwrap();
    }

    #[test]
    fn the_identity_is_read_back_and_a_part_of_one_fails() {
        let folder = std::env::temp_dir().join(format!("pirb-liberty-identity-{}", std::process::id()));
        let _ = std::fs::remove_dir_all(&folder);
        let path = folder.join("tt.lib");
        let identity = Identity { plan: "ci: hd".into(), digest: "0a".repeat(32), store: "1f".repeat(16), store_path: folder.join("pirb.sqlite"), run: 12 };
        let mut library = pin_model(&[("A", 2.5e-15, 1.5e-15)]);
        library.identity = Some(identity.clone());
        write(&path, &library).unwrap();
        assert_eq!(read_identity(&path).unwrap(), Some(identity.clone()));
        let text = std::fs::read_to_string(&path).unwrap();
        assert!(text.starts_with("/* pirb liberty test */\n/* plan: ci: hd */\n"), "{text}");
        liberty_io::read_liberty_bytes(&mut text.as_bytes()).unwrap();

        // no identity, as an earlier pirb wrote, and a missing library
        library.identity = None;
        write(&path, &library).unwrap();
        assert_eq!(read_identity(&path).unwrap(), None);
        let error = format!("{:#}", read_identity(&folder.join("none.lib")).unwrap_err());
        assert!(error.contains("cannot read the library") && error.contains("none.lib"), "{error}");

        // a part left out, given twice or garbled
        let read = |text: String| {
            std::fs::write(&path, text).unwrap();
            format!("{:#}", read_identity(&path).unwrap_err())
        };
        let line = |key: &str| text.lines().find(|line| line.starts_with(&format!("/* {key}: "))).unwrap().to_string();
        assert!(read(text.replace(&format!("{}\n", line("store")), "")).contains("has no store"));
        assert!(read(text.replace(&format!("{}\n", line("store path")), "")).contains("has no store path"));
        let garbled = read(text.replace(&line("store"), &format!("/* store: {} */", "1f".repeat(15))));
        assert!(garbled.contains("not a store's identifier"), "{garbled}");
        assert!(read(text.replace(&line("run"), &format!("{}\n{}", line("run"), line("run")))).contains("gives its run twice"));
        assert!(read(text.replace(&line("run"), "/* run: 12a */")).contains("gives the run \"12a\", not a run number"));
        let short = read(text.replace(&line("plan contents"), &format!("/* plan contents: sha256 {} */", "0a".repeat(31))));
        assert!(short.contains("not a SHA-256 digest"), "{short}");
        assert!(read(text.replace(&line("plan contents"), &format!("/* plan contents: {} */", "0a".repeat(32)))).contains("not a SHA-256 digest"));

        // a value that would end the comment is refused
        library.identity = Some(Identity { plan: "ci */ x".into(), ..identity });
        let error = render(&library).unwrap_err().to_string();
        assert!(error.contains("the plan \"ci */ x\" cannot be named in a Liberty comment"), "{error}");
        std::fs::remove_dir_all(&folder).unwrap();
    }
}
