use std::collections::BTreeMap;
use std::io::Read;
use std::path::{Path, PathBuf};
use std::sync::atomic::{AtomicUsize, Ordering};

use anyhow::{bail, Context, Result};
use liberty_io::Group;
use serde::Deserialize;

/// The model set that stands for a kit's `models`.
pub const DEFAULT_MODELS: &str = "default";

/// Where the netlists that Pirb converts from a kit's CDL are written, by kit.
pub const CONVERTED: &str = "build/netlists";

/// A kit file: the facts that the deck templates need, nothing measured.
#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Kit {
    pub name: String,
    pub prefix: String,
    /// The baseline model library, and other model libraries of the same process by
    /// the name that a plan's `models` variable gives.
    pub models: String,
    #[serde(default)]
    pub model_sets: BTreeMap<String, String>,
    pub netlist: String,
    pub lef: String,
    pub power: Vec<String>,
    pub ground: Vec<String>,
    pub pg_types: BTreeMap<String, String>,
    pub corner: BTreeMap<String, Corner>,
    /// The netlist files the kit ships, SPICE or CDL, and its Liberty files of every
    /// corner it ships (a path may hold `*`), for `pirb kits`.
    #[serde(default)]
    pub sources: Vec<String>,
    #[serde(default)]
    pub libraries: Vec<String>,
    /// The kit's CDL file, and the cells characterised from it rather than from an
    /// extraction of their layout.
    #[serde(default)]
    pub cdl: Option<String>,
    #[serde(default)]
    pub plain: Vec<String>,
    #[serde(skip)]
    pub file: PathBuf,
    /// Folder of the converted netlists, one folder a kit beneath it.
    #[serde(skip)]
    pub converted: PathBuf,
}

#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Corner {
    pub section: String,
    pub vdd: f64,
    pub temp: f64,
    pub header: String,
}

/// Library-level attributes read from the kit's Liberty header at run time.
#[derive(Clone, Debug, PartialEq)]
pub struct Header {
    pub input_rise: f64,
    pub input_fall: f64,
    pub output_rise: f64,
    pub output_fall: f64,
    pub slew_lower_rise: f64,
    pub slew_upper_rise: f64,
    pub slew_lower_fall: f64,
    pub slew_upper_fall: f64,
    pub slew_derate: f64,
    pub time_unit: String,
    pub time_seconds: f64,
    pub capacitive_load_unit: (f64, String),
    pub capacitance_farads: f64,
    pub voltage_unit: String,
    pub voltage_volts: f64,
    pub leakage_power_unit: String,
    pub current_unit: Option<String>,
}

impl Header {
    /// The threshold attributes by their Liberty names, in percent of the supply.
    pub fn thresholds(&self) -> [(&'static str, f64); 8] {
        [
            ("input_threshold_pct_rise", self.input_rise),
            ("input_threshold_pct_fall", self.input_fall),
            ("output_threshold_pct_rise", self.output_rise),
            ("output_threshold_pct_fall", self.output_fall),
            ("slew_lower_threshold_pct_rise", self.slew_lower_rise),
            ("slew_upper_threshold_pct_rise", self.slew_upper_rise),
            ("slew_lower_threshold_pct_fall", self.slew_lower_fall),
            ("slew_upper_threshold_pct_fall", self.slew_upper_fall),
        ]
    }

    /// Energy unit of internal power tables: capacitance unit times voltage unit squared.
    pub fn energy_joules(&self) -> f64 {
        self.capacitance_farads * self.voltage_volts * self.voltage_volts
    }

    /// Rail-to-rail duration of a linear ramp whose table slew is `slew` seconds.
    pub fn ramp(&self, slew: f64, rising: bool) -> f64 {
        let (lower, upper) = if rising {
            (self.slew_lower_rise, self.slew_upper_rise)
        } else {
            (self.slew_lower_fall, self.slew_upper_fall)
        };
        slew * self.slew_derate / ((upper - lower) / 100.0)
    }
}

pub fn expand(text: &str) -> Result<String> {
    let mut out = String::new();
    let mut rest = text;
    while let Some(start) = rest.find('$') {
        out.push_str(&rest[..start]);
        let tail = &rest[start + 1..];
        let (name, after) = if let Some(inner) = tail.strip_prefix('{') {
            let end = inner.find('}').context("unclosed ${ in a path")?;
            (&inner[..end], &inner[end + 1..])
        } else {
            let end = tail.find(|c: char| !(c.is_ascii_alphanumeric() || c == '_')).unwrap_or(tail.len());
            (&tail[..end], &tail[end..])
        };
        let value = std::env::var(name).with_context(|| format!("${name} is not set"))?;
        out.push_str(&value);
        rest = after;
    }
    out.push_str(rest);
    Ok(out)
}

impl Kit {
    pub fn load(path: &Path) -> Result<Kit> {
        let named = || format!("kit file {}", crate::kits::sweep::in_working_folder(path));
        let text = std::fs::read_to_string(path).with_context(named)?;
        let mut kit: Kit = toml::from_str(&text).with_context(named)?;
        kit.file = path.to_path_buf();
        kit.converted = PathBuf::from(CONVERTED);
        if !kit.plain.is_empty() && kit.cdl.is_none() {
            bail!("kit file {}: plain cells need a cdl file", path.display());
        }
        if kit.model_sets.contains_key(DEFAULT_MODELS) {
            bail!("kit file {}: a model set may not be named {DEFAULT_MODELS}, which stands for models", path.display());
        }
        for kind in ["primary_power", "primary_ground"] {
            if !kit.pg_types.values().any(|value| value == kind) {
                bail!("kit file {}: pg_types names no {kind} pin", path.display());
            }
        }
        Ok(kit)
    }

    /// A value of the kit file with its variables expanded.
    fn expand(&self, key: &str, text: &str) -> Result<String> {
        expand(text).with_context(|| format!("kit file {}, key {key}", self.file.display()))
    }

    pub fn corner(&self, name: &str) -> Result<&Corner> {
        self.corner.get(name).with_context(|| format!("kit file {} has no corner {name}", self.file.display()))
    }

    pub fn models(&self) -> Result<PathBuf> {
        Ok(PathBuf::from(self.expand("models", &self.models)?))
    }

    /// The kit with a model set in place of its baseline models, so that every deck
    /// rendered from it reads that set.
    pub fn with_models(&self, set: &str) -> Result<Kit> {
        if set == DEFAULT_MODELS {
            return Ok(self.clone());
        }
        let Some(models) = self.model_sets.get(set) else {
            let known: Vec<&str> = self.model_sets.keys().map(String::as_str).collect();
            bail!(
                "kit file {} has no model set {set} (its model_sets: {})",
                self.file.display(),
                if known.is_empty() { "none".to_string() } else { known.join(", ") }
            );
        };
        let mut kit = self.clone();
        kit.models = models.clone();
        Ok(kit)
    }

    pub fn cell_name(&self, cell: &str) -> String {
        format!("{}{}", self.prefix, cell)
    }

    pub fn is_plain(&self, cell: &str) -> bool {
        self.plain.iter().any(|name| name == cell)
    }

    /// The netlist that characterises a cell: the one converted from the kit's CDL for a
    /// plain cell, else the kit file's `netlist`.
    pub fn netlist(&self, cell: &str) -> Result<PathBuf> {
        if self.is_plain(cell) {
            return Ok(self.converted.join(&self.name).join(format!("{}.spice", self.cell_name(cell))));
        }
        Ok(PathBuf::from(self.expand("netlist", &self.netlist.replace("{cell}", &self.cell_name(cell)))?))
    }

    /// Converts a plain cell's subcircuit from the kit's CDL to the path that `netlist`
    /// gives. Other cells are left alone.
    pub fn write_netlist(&self, cell: &str) -> Result<()> {
        if !self.is_plain(cell) {
            return Ok(());
        }
        let source = self.cdl.as_deref().with_context(|| format!("kit file {} has no cdl", self.file.display()))?;
        let cdl = PathBuf::from(self.expand("cdl", source)?);
        let text = crate::kits::cdl::read(&cdl, &self.cell_name(cell))?.spice(source);
        let path = self.netlist(cell)?;
        if std::fs::read_to_string(&path).is_ok_and(|old| old == text) {
            return Ok(());
        }

        // a whole file is renamed into place, because another process may be reading it
        let folder = path.parent().context("a netlist path without a folder")?;
        std::fs::create_dir_all(folder).with_context(|| format!("netlist folder {}", folder.display()))?;
        static WRITES: AtomicUsize = AtomicUsize::new(0);
        let partial = path.with_extension(format!("spice.{}.{}", std::process::id(), WRITES.fetch_add(1, Ordering::Relaxed)));
        std::fs::write(&partial, text).with_context(|| format!("writing {}", partial.display()))?;
        std::fs::rename(&partial, &path).with_context(|| format!("writing {}", path.display()))?;
        Ok(())
    }

    pub fn header_path(&self, corner: &str) -> Result<PathBuf> {
        Ok(PathBuf::from(self.expand(&format!("corner.{corner}.header"), &self.corner(corner)?.header)?))
    }

    pub fn header(&self, corner: &str) -> Result<Header> {
        read_header(&self.header_path(corner)?)
    }

    /// Cell area from the kit's LEF, width times height of its SIZE. A LEF without the
    /// cell's macro means that the kit has no such cell.
    pub fn area(&self, cell: &str) -> Result<f64> {
        let path = self.expand("lef", &self.lef)?;
        let text = std::fs::read_to_string(&path).with_context(|| format!("LEF {path}"))?;
        let name = self.cell_name(cell);
        let mut found = false;
        let mut inside = false;
        for line in text.lines() {
            let words: Vec<&str> = line.split_whitespace().collect();
            match words.as_slice() {
                ["MACRO", macro_name] => {
                    inside = *macro_name == name;
                    found |= inside;
                }
                ["SIZE", width, "BY", height, ..] if inside => {
                    let width: f64 = width.parse().with_context(|| format!("SIZE of {name} in {path}"))?;
                    let height: f64 = height.parse().with_context(|| format!("SIZE of {name} in {path}"))?;
                    return Ok(width * height);
                }
                _ => {}
            }
        }
        if !found {
            bail!("kit {} has no cell {cell}: its LEF {path} has no MACRO {name}", self.name);
        }
        bail!("{path}: MACRO {name} has no SIZE")
    }
}

/// Reads a Liberty file, gzip or plain.
pub fn read_liberty(path: &Path) -> Result<Group> {
    let mut bytes = Vec::new();
    let file = std::fs::File::open(path).with_context(|| format!("Liberty file {}", path.display()))?;
    if path.extension().is_some_and(|extension| extension == "gz") {
        flate2::read::GzDecoder::new(file).read_to_end(&mut bytes).with_context(|| format!("decompressing {}", path.display()))?;
    } else {
        std::io::BufReader::new(file).read_to_end(&mut bytes).with_context(|| format!("reading {}", path.display()))?;
    }

    // The reader stops just past the token it cannot take, so the fault is on the line
    // of the last visible character it read. The reader itself does not say.
    let place = std::cell::Cell::new((1, 1));
    let chars = bytes.iter().map(|byte| *byte as char).inspect(|character| {
        let (line, visible) = place.get();
        match character {
            '\n' => place.set((line + 1, visible)),
            other if other.is_whitespace() => {}
            _ => place.set((line, line)),
        }
    });
    let read = liberty_io::read_liberty_chars(chars);
    let group = read.map_err(|error| {
        let line = place.get().1;
        let text = String::from_utf8_lossy(bytes.split(|byte| *byte == b'\n').nth(line - 1).unwrap_or_default());
        anyhow::anyhow!("cannot read {} at line {line} ({}): {}", path.display(), text.trim(), readable(&format!("{error:?}")))
    })?;
    if group.name != "library" {
        bail!("{} does not hold a library group", path.display());
    }
    Ok(group)
}

/// The reader's error with its tokens, which it prints as lists of characters
/// (`['p', 'f']`), written as words (`'pf'`).
fn readable(debug: &str) -> String {
    let mut out = String::new();
    let mut rest = debug;
    while let Some(start) = rest.find("['") {
        let list = &rest[start + 1..];
        let Some(end) = list.find("']") else { break };
        out.push_str(&rest[..start]);
        let items: Vec<&str> = list[..end + 1].split(", ").collect();
        if items.iter().all(|item| item.chars().count() == 3 && item.starts_with('\'') && item.ends_with('\'')) {
            out.push('\'');
            out.extend(items.iter().filter_map(|item| item.chars().nth(1)));
            out.push('\'');
        } else {
            out.push_str(&rest[start..start + 1 + end + 2]);
        }
        rest = &list[end + 2..];
    }
    out.push_str(rest);
    out
}

fn number(group: &Group, name: &str) -> Result<f64> {
    let values = group.attributes.get(name).with_context(|| format!("the header has no {name}"))?;
    let value = values.first().and_then(|row| row.first()).with_context(|| format!("{name} is empty"))?;
    if let Some(number) = value.as_float() {
        return Ok(number);
    }
    if let Some(number) = value.as_integer() {
        return Ok(number as f64);
    }
    bail!("{name} is not a number: {value:?}")
}

fn word(group: &Group, name: &str) -> Result<String> {
    let values = group.attributes.get(name).with_context(|| format!("the header has no {name}"))?;
    let value = values.first().and_then(|row| row.first()).with_context(|| format!("{name} is empty"))?;
    value.as_str().map(str::to_string).with_context(|| format!("{name} is not a string: {value:?}"))
}

/// The scale of a unit such as "1ns", "1V" or "pf" in SI units.
pub fn unit_scale(text: &str, base: &str) -> Result<f64> {
    let lower = text.trim().to_lowercase();
    let base = base.to_lowercase();
    let digits: String = lower.chars().take_while(|c| c.is_ascii_digit() || *c == '.').collect();
    let factor: f64 = if digits.is_empty() { 1.0 } else { digits.parse().with_context(|| format!("unit {text}"))? };
    let prefix = lower[digits.len()..].strip_suffix(&base).with_context(|| format!("unit {text} is not in {base}"))?;
    let scale = match prefix {
        "" => 1.0,
        "m" => 1e-3,
        "u" => 1e-6,
        "n" => 1e-9,
        "p" => 1e-12,
        "f" => 1e-15,
        "k" => 1e3,
        _ => bail!("unit {text} has an unknown prefix"),
    };
    Ok(factor * scale)
}

pub fn header_of(group: &Group) -> Result<Header> {
    let capacitive = group.attributes.get("capacitive_load_unit").context("the header has no capacitive_load_unit")?;
    let row = capacitive.first().context("capacitive_load_unit is empty")?;
    let factor = row.first().and_then(|value| value.as_float().or(value.as_integer().map(f64::from)));
    let name = row.get(1).and_then(|value| value.as_str());
    let (factor, name) = match (factor, name) {
        (Some(factor), Some(name)) => (factor, name.to_string()),
        _ => bail!("capacitive_load_unit is not (number, unit): {row:?}"),
    };
    let time_unit = word(group, "time_unit")?;
    let voltage_unit = word(group, "voltage_unit")?;
    let header = Header {
        input_rise: number(group, "input_threshold_pct_rise")?,
        input_fall: number(group, "input_threshold_pct_fall")?,
        output_rise: number(group, "output_threshold_pct_rise")?,
        output_fall: number(group, "output_threshold_pct_fall")?,
        slew_lower_rise: number(group, "slew_lower_threshold_pct_rise")?,
        slew_upper_rise: number(group, "slew_upper_threshold_pct_rise")?,
        slew_lower_fall: number(group, "slew_lower_threshold_pct_fall")?,
        slew_upper_fall: number(group, "slew_upper_threshold_pct_fall")?,
        slew_derate: number(group, "slew_derate_from_library")?,
        time_seconds: unit_scale(&time_unit, "s")?,
        time_unit,
        capacitance_farads: factor * unit_scale(&name, "f")?,
        capacitive_load_unit: (factor, name),
        voltage_volts: unit_scale(&voltage_unit, "v")?,
        voltage_unit,
        leakage_power_unit: word(group, "leakage_power_unit")?,
        current_unit: word(group, "current_unit").ok(),
    };
    for (name, value) in header.thresholds() {
        if !(0.0..=100.0).contains(&value) {
            bail!("{name} is {value}, outside 0 to 100");
        }
    }
    if header.slew_upper_rise <= header.slew_lower_rise || header.slew_upper_fall <= header.slew_lower_fall {
        bail!("the upper slew thresholds must lie above the lower ones");
    }
    if !(header.slew_derate > 0.0 && header.slew_derate <= 1.0) {
        bail!("slew_derate_from_library is {}, outside (0, 1]", header.slew_derate);
    }
    Ok(header)
}

pub fn read_header(path: &Path) -> Result<Header> {
    let group = read_liberty(path)?;
    header_of(&group).with_context(|| format!("Liberty header {}", path.display()))
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn units() {
        assert_eq!(unit_scale("1ns", "s").unwrap(), 1e-9);
        assert_eq!(unit_scale("pf", "f").unwrap(), 1e-12);
        assert_eq!(unit_scale("1V", "v").unwrap(), 1.0);
        assert!(unit_scale("1nW", "s").is_err());
        assert!(unit_scale("1xs", "s").is_err());
    }

    #[test]
    fn ramp_follows_thresholds_and_derate() {
        let mut header = read_header(Path::new("tests/cases/header_hd.lib")).unwrap();
        assert!((header.ramp(0.6e-9, true) - 1e-9).abs() < 1e-18);
        header.slew_derate = 0.75;
        assert!((header.ramp(0.8e-9, false) - 1e-9).abs() < 1e-18);
    }

    #[test]
    fn garbled_header_fails() {
        let garbled = Path::new("tests/cases/header_garbled.lib");
        let error = format!("{:#}", read_header(garbled).unwrap_err());
        assert!(error.contains(&format!("cannot read {} at line 8 (input_threshold_pct_fall : 50.000000000;)", garbled.display())), "{error}");
        assert!(error.contains("'input_threshold_pct_fall'"), "{error}");
        assert_eq!(readable("UnexpectedToken([','], ['p', 'f'])"), "UnexpectedToken(',', 'pf')");
        assert_eq!(readable("InvalidLiteral(['1', '\\n'])"), "InvalidLiteral(['1', '\\n'])");
        assert_eq!(readable("UnexpectedEndOfFile"), "UnexpectedEndOfFile");
        assert_eq!(readable("UnknownToken(['a'], ['b'"), "UnknownToken('a', ['b'");
        assert!(read_header(Path::new("tests/cases/no_such_header.lib")).is_err());
        let error = format!("{:#}", read_header(Path::new("tests/cases/header_no_derate.lib")).unwrap_err());
        assert!(error.contains("tests/cases/header_no_derate.lib") && error.contains("slew_derate_from_library"), "{error}");
    }

    #[test]
    fn hdll_header_from_the_kit_file() {
        let kit = Kit::load(Path::new("kits/sky130hdll.toml")).unwrap();
        assert!(kit.header_path("tt").unwrap().to_string_lossy().ends_with("sky130_fd_sc_hdll__tt_025C_1v80.lib.gz"));
        let header = kit.header("tt").unwrap();
        assert_eq!(header.slew_derate, 0.75);
        assert_eq!((header.slew_lower_rise, header.slew_upper_rise, header.slew_lower_fall, header.slew_upper_fall), (20.0, 80.0, 20.0, 80.0));
        assert_eq!((header.input_rise, header.input_fall, header.output_rise, header.output_fall), (50.0, 50.0, 50.0, 50.0));
        assert_eq!((header.time_seconds, header.capacitance_farads), (1e-9, 1e-12));

        // 10 ps between 20 % and 80 %, derated by 0.75, is a 12.5 ps ramp
        for rising in [true, false] {
            let ramp = header.ramp(10e-12, rising);
            assert!((ramp - 10e-12 * 0.75 / 0.6).abs() < 1e-21, "{ramp:e}");
        }
    }

    #[test]
    fn broken_gzip_header_fails_with_its_name() {
        use std::io::Write;

        let folder = std::env::temp_dir().join(format!("pirb-kit-gzip-{}", std::process::id()));
        let _ = std::fs::remove_dir_all(&folder);
        std::fs::create_dir_all(&folder).unwrap();
        let pack = |name: &str, bytes: &[u8]| -> PathBuf {
            let mut encoder = flate2::write::GzEncoder::new(Vec::new(), flate2::Compression::default());
            encoder.write_all(bytes).unwrap();
            let path = folder.join(name);
            std::fs::write(&path, encoder.finish().unwrap()).unwrap();
            path
        };

        // the packed case reads as the plain one
        let plain = std::fs::read("tests/cases/header_hd.lib").unwrap();
        let whole = pack("whole.lib.gz", &plain);
        assert_eq!(read_header(&whole).unwrap(), read_header(Path::new("tests/cases/header_hd.lib")).unwrap());
        let packed = std::fs::read(&whole).unwrap();

        // cut short, a flipped byte inside the stream, a file that is no gzip at all,
        // and a whole gzip of a garbled header
        let short = folder.join("short.lib.gz");
        std::fs::write(&short, &packed[..packed.len() / 2]).unwrap();
        let flipped = folder.join("flipped.lib.gz");
        let mut bytes = packed.clone();
        bytes[packed.len() / 2] ^= 0xff;
        std::fs::write(&flipped, bytes).unwrap();
        let unpacked = folder.join("unpacked.lib.gz");
        std::fs::write(&unpacked, &plain).unwrap();
        let garbled = pack("garbled.lib.gz", &std::fs::read("tests/cases/header_garbled.lib").unwrap());
        let mut unnamed = Vec::new();
        for path in [&short, &flipped, &unpacked, &garbled] {
            match read_header(path) {
                Ok(header) => unnamed.push(format!("{} was read: {header:?}", path.display())),
                Err(error) if !format!("{error:#}").contains(&path.display().to_string()) => {
                    unnamed.push(format!("{}: {error:#}", path.display()));
                }
                Err(_) => {}
            }
        }
        std::fs::remove_dir_all(&folder).unwrap();
        assert!(unnamed.is_empty(), "{}", unnamed.join("\n"));
    }

    #[test]
    fn unset_variable_names_kit_file_and_key() {
        let kit = Kit::load(Path::new("tests/cases/kit_unset_variable.toml")).unwrap();
        let models = format!("{:#}", kit.models().unwrap_err());
        assert!(models.contains("tests/cases/kit_unset_variable.toml"), "{models}");
        assert!(models.contains("key models") && models.contains("$PIRB_UNSET_ROOT is not set"), "{models}");
        let header = format!("{:#}", kit.header("tt").unwrap_err());
        assert!(header.contains("tests/cases/kit_unset_variable.toml") && header.contains("key corner.tt.header"), "{header}");
    }

    #[test]
    fn model_sets_by_name() {
        let kit = Kit::load(Path::new("kits/sky130hd.toml")).unwrap();
        assert_eq!(kit.with_models("default").unwrap().models, kit.models);
        let older = kit.with_models("older-models").unwrap();
        assert_eq!(older.models, "$PDK_ROOT/sky130A/libs.tech/ngspice/sky130.lib.spice");
        assert_eq!(older.model_sets, kit.model_sets);
        let error = format!("{:#}", kit.with_models("newer-models").unwrap_err());
        assert!(error.contains("kit file kits/sky130hd.toml has no model set newer-models (its model_sets: older-models)"), "{error}");
    }

    #[test]
    fn kit_without_primary_ground_fails() {
        let error = format!("{:#}", Kit::load(Path::new("tests/cases/kit_no_ground.toml")).unwrap_err());
        assert!(error.contains("tests/cases/kit_no_ground.toml") && error.contains("primary_ground"), "{error}");
    }

    #[test]
    fn plain_cells_take_the_converted_netlist() {
        let kit = Kit::load(Path::new("kits/sky130hdll.toml")).unwrap();
        assert_eq!(kit.netlist("a21oi_2").unwrap(), Path::new("build/netlists/sky130hdll/sky130_fd_sc_hdll__a21oi_2.spice"));
        assert_eq!(kit.netlist("inv_8").unwrap(), Path::new("build/extracted/sky130_fd_sc_hdll__inv_8.spice"));
        let hd = Kit::load(Path::new("kits/sky130hd.toml")).unwrap();
        assert_eq!(hd.netlist("a21oi_2").unwrap(), Path::new("build/extracted/sky130_fd_sc_hd__a21oi_2.spice"));
    }

    #[test]
    fn converted_netlist_is_written_for_plain_cells_alone() {
        let mut kit = Kit::load(Path::new("kits/sky130hdll.toml")).unwrap();
        assert_eq!(kit.converted, Path::new(CONVERTED));
        let converted = std::env::temp_dir().join(format!("pirb-kit-converted-{}", std::process::id()));
        let _ = std::fs::remove_dir_all(&converted);
        kit.converted = converted.clone();
        let folder = converted.join("sky130hdll");
        kit.write_netlist("inv_8").unwrap();
        assert!(!folder.exists());
        kit.write_netlist("a21oi_2").unwrap();
        let text = std::fs::read_to_string(kit.netlist("a21oi_2").unwrap()).unwrap();
        assert!(text.starts_with("* generated by pirb from $PDK_ROOT/sky130_fd_sc_hdll/cdl/sky130_fd_sc_hdll.cdl, subcircuit sky130_fd_sc_hdll__a21oi_2\n"), "{text}");
        assert!(text.contains("\nXMNB0 Y B1 VGND VNB sky130_fd_pr__nfet_01v8 m=2 w=0.65 l=0.15 mult=1 sa=0.265 sb=0.265 sd=0.28\n"), "{text}");
        assert_eq!(std::fs::read_dir(&folder).unwrap().count(), 1);
        std::fs::remove_dir_all(&converted).unwrap();
    }

    #[test]
    fn plain_cells_without_a_cdl_fail() {
        let error = format!("{:#}", Kit::load(Path::new("tests/cases/kit_plain_without_cdl.toml")).unwrap_err());
        assert!(error.contains("tests/cases/kit_plain_without_cdl.toml") && error.contains("plain cells need a cdl file"), "{error}");
        let mut kit = Kit::load(Path::new("kits/sky130hdll.toml")).unwrap();
        kit.cdl = Some("tests/cases/cdl_faults.cdl".into());
        let error = format!("{:#}", kit.write_netlist("a21oi_2").unwrap_err());
        assert!(error.contains("tests/cases/cdl_faults.cdl has no subcircuit sky130_fd_sc_hdll__a21oi_2"), "{error}");
    }

    #[test]
    fn area_needs_the_macro_and_its_size() {
        let mut kit = Kit::load(Path::new("kits/sky130hd.toml")).unwrap();
        kit.lef = "tests/cases/lef_without_inv_8.lef".into();
        assert!((kit.area("a21oi_2").unwrap() - 3.22 * 2.72).abs() < 1e-9);
        let missing = format!("{:#}", kit.area("inv_8").unwrap_err());
        assert!(missing.contains("kit sky130hd has no cell inv_8") && missing.contains("lef_without_inv_8.lef"), "{missing}");
        let no_size = format!("{:#}", kit.area("a21oi_1").unwrap_err());
        assert!(no_size.contains("MACRO sky130_fd_sc_hd__a21oi_1 has no SIZE"), "{no_size}");
    }

    #[test]
    fn hdll_area_from_the_merged_lef() {
        let kit = Kit::load(Path::new("kits/sky130hdll.toml")).unwrap();
        assert!((kit.area("inv_8").unwrap() - 4.6 * 2.72).abs() < 1e-9);
        assert!((kit.area("a21oi_2").unwrap() - 3.68 * 2.72).abs() < 1e-9);

        // a cell of hd that hdll does not ship
        let missing = format!("{:#}", kit.area("a2111o_1").unwrap_err());
        assert!(missing.contains("kit sky130hdll has no cell a2111o_1"), "{missing}");
        assert!(missing.contains("sky130_fd_sc_hdll_merged.lef has no MACRO sky130_fd_sc_hdll__a2111o_1"), "{missing}");
    }
}
