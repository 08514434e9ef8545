use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

use anyhow::{bail, Context, Result};
use serde::{Deserialize, Serialize};

/// A sweep set: named variables and the rows of their values.
#[derive(Clone, Debug, PartialEq)]
pub struct Sweep {
    pub variables: Vec<String>,
    pub rows: Vec<Vec<String>>,
}

fn product(values: &[(String, Vec<String>)]) -> Vec<Vec<String>> {
    let mut rows = vec![Vec::new()];
    for (_, choices) in values {
        let mut next = Vec::new();
        for choice in choices {
            for row in &rows {
                let mut extended: Vec<String> = row.clone();
                extended.push(choice.clone());
                next.push(extended);
            }
        }
        rows = next;
    }
    rows
}

impl Sweep {
    /// Every combination of the variables' values.
    pub fn new(values: &[(String, Vec<String>)]) -> Result<Sweep> {
        let variables: Vec<String> = values.iter().map(|(name, _)| name.clone()).collect();
        for (index, name) in variables.iter().enumerate() {
            if variables[..index].contains(name) {
                bail!("sweep variable {name} is given twice");
            }
        }
        if let Some((name, _)) = values.iter().find(|(_, choices)| choices.is_empty()) {
            bail!("sweep variable {name} has no values");
        }
        Ok(Sweep { variables, rows: product(values) })
    }

    /// Crosses the set with variables that it does not have yet.
    pub fn multiply(&mut self, values: &[(String, Vec<String>)]) -> Result<()> {
        let other = Sweep::new(values)?;
        if let Some(name) = other.variables.iter().find(|name| self.variables.contains(name)) {
            bail!("multiply needs new variables, and {name} is already swept");
        }
        let mut rows = Vec::new();
        for extra in &other.rows {
            for row in &self.rows {
                let mut joined = row.clone();
                joined.extend(extra.iter().cloned());
                rows.push(joined);
            }
        }
        self.variables.extend(other.variables);
        self.rows = rows;
        Ok(())
    }

    /// Appends the combinations of values for exactly the variables the set has.
    pub fn add(&mut self, values: &[(String, Vec<String>)]) -> Result<()> {
        let other = Sweep::new(values)?;
        let mut names = other.variables.clone();
        names.sort();
        let mut mine = self.variables.clone();
        mine.sort();
        if names != mine {
            bail!("add needs exactly the variables {}, not {}", self.variables.join(" "), other.variables.join(" "));
        }
        for row in &other.rows {
            let ordered = self
                .variables
                .iter()
                .map(|name| row[other.variables.iter().position(|other_name| other_name == name).unwrap()].clone())
                .collect();
            self.rows.push(ordered);
        }
        Ok(())
    }

    pub fn value<'a>(&self, row: &'a [String], name: &str) -> Result<&'a str> {
        let index = self.variables.iter().position(|variable| variable == name).with_context(|| format!("the sweep has no {name}"))?;
        Ok(&row[index])
    }

    pub fn tags(&self, tag: impl Fn(&BTreeMap<String, String>) -> String) -> Vec<String> {
        self.rows
            .iter()
            .map(|row| tag(&self.variables.iter().cloned().zip(row.iter().cloned()).collect()))
            .collect()
    }
}

#[derive(Clone, Debug, Deserialize, Serialize)]
#[serde(deny_unknown_fields)]
pub struct OptionSet {
    /// Lines of the worker's .spiceinit.
    pub init: Vec<String>,
    /// Simulator option commands run after the session deck is loaded.
    #[serde(default)]
    pub commands: Vec<String>,
}

#[derive(Clone, Debug, Deserialize, Serialize)]
#[serde(deny_unknown_fields)]
pub struct Limits {
    pub max_points: usize,
    pub load_search_rounds: usize,
    pub refine_rounds: usize,
    pub axis_points: usize,
    pub chunk_seconds: f64,
    /// Points per axis of the first grid, which only a cell's own limits change.
    #[serde(skip, default = "default_first_points")]
    pub first_points: usize,
    /// Whether the job runs under its cell's own limits, whose grid is judged after its
    /// last round of splitting as well.
    #[serde(skip)]
    pub capped: bool,
}

fn default_first_points() -> usize {
    crate::tables::grid::FIRST_POINTS
}

/// A cell's own caps on its grids, each in place of the plan's limit of the same name.
#[derive(Clone, Debug, Deserialize, Serialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct CellLimits {
    pub first_points: Option<usize>,
    pub axis_points: Option<usize>,
    pub refine_rounds: Option<usize>,
}

#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct SweepSteps {
    pub new: BTreeMap<String, Vec<String>>,
    #[serde(default)]
    pub multiply: Vec<BTreeMap<String, Vec<String>>>,
    #[serde(default)]
    pub add: Vec<BTreeMap<String, Vec<String>>>,
}

#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct PlanFile {
    pub name: String,
    pub cells: String,
    #[serde(default = "default_deck")]
    pub deck: String,
    /// The session deck of a sequential cell.
    #[serde(default = "default_clocked_deck")]
    pub clocked_deck: String,
    #[serde(default = "default_kits")]
    pub kits: String,
    /// Folder of the plan's store, libraries, reports and check runs.
    #[serde(default = "default_output")]
    pub output: String,
    /// Rows that may stand open, among them the cells left out of a library.
    #[serde(default = "default_pending")]
    pub pending: String,
    pub sweep: SweepSteps,
    pub options: BTreeMap<String, OptionSet>,
    pub limits: Limits,
    #[serde(default)]
    pub cell_limits: BTreeMap<String, CellLimits>,
    #[serde(default, rename = "pair")]
    pub pairs: Vec<Pair>,
}

impl PlanFile {
    /// The limits of a cell's jobs: the plan's own, with the cell's caps in their place.
    pub fn limits_of(&self, cell: &str) -> Limits {
        let mut limits = self.limits.clone();
        if let Some(own) = self.cell_limits.get(cell) {
            limits.first_points = own.first_points.unwrap_or(limits.first_points);
            limits.axis_points = own.axis_points.unwrap_or(limits.axis_points);
            limits.refine_rounds = own.refine_rounds.unwrap_or(limits.refine_rounds);
            limits.capped = true;
        }
        limits
    }
}

/// A changed tag and the baseline tag that the diff compares it with. A changed tag
/// without a library of its own is simulated on the baseline's grid points alone.
#[derive(Clone, Debug, Deserialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct Pair {
    pub baseline: String,
    pub changed: String,
    pub library: bool,
}

fn default_kits() -> String {
    "kits".to_string()
}

fn default_output() -> String {
    "build".to_string()
}

fn default_pending() -> String {
    "signoff/pending".to_string()
}

fn default_deck() -> String {
    "decks/arc.sp".to_string()
}

fn default_clocked_deck() -> String {
    "decks/clocked.sp".to_string()
}

/// One session's worth of work: a cell of a kit at a corner under an option set and a
/// model set.
#[derive(Clone, Debug, PartialEq, Eq, PartialOrd, Ord)]
pub struct Job {
    pub kit: String,
    pub corner: String,
    pub options: String,
    pub models: String,
    pub cell: String,
    pub tag: String,
    /// Whether the job gets its own load search and refinement and goes into its tag's
    /// library, which every job does but those of a changed tag without a library.
    pub library: bool,
}

pub struct Plan {
    pub file: PlanFile,
    pub sweep: Sweep,
    pub jobs: Vec<Job>,
    /// Folder that the kits' plain cells are converted into, which a test moves to its own.
    pub converted: PathBuf,
}

pub const VARIABLES: [&str; 4] = ["kit", "corner", "options", "cell"];
/// Sweep variables that a plan may leave out, and the value each then takes.
pub const OPTIONAL: [(&str, &str); 1] = [("models", crate::kits::kit::DEFAULT_MODELS)];

fn pairs(map: &BTreeMap<String, Vec<String>>) -> Vec<(String, Vec<String>)> {
    map.iter().map(|(name, values)| (name.clone(), values.clone())).collect()
}

/// Readable tag of a row: the corner, then the option set and the model set where
/// they are not the default.
pub fn tag(row: &BTreeMap<String, String>) -> String {
    let Some(corner) = row.get("corner") else { return "untagged".to_string() };
    let mut words = vec![corner.as_str()];
    for variable in ["options", "models"] {
        match row.get(variable).map(String::as_str) {
            Some("default") | None => {}
            Some(value) => words.push(value),
        }
    }
    words.join("-")
}

/// A path for a message, with the working folder that a relative path is taken from, as
/// are those of a plan's `cells`, `deck`, `kits`, `output` and `pending`.
pub fn in_working_folder(path: &Path) -> String {
    if path.is_absolute() {
        return path.display().to_string();
    }
    match std::env::current_dir() {
        Ok(folder) => format!("{} (relative to the working folder {})", path.display(), folder.display()),
        Err(error) => format!("{} (relative to the working folder, which cannot be read: {error})", path.display()),
    }
}

impl Plan {
    pub fn load(path: &Path) -> Result<Plan> {
        let text = std::fs::read_to_string(path).with_context(|| format!("plan {}", path.display()))?;
        let file: PlanFile = toml::from_str(&text).with_context(|| format!("plan {}", path.display()))?;
        check_values(&file).with_context(|| format!("plan {}", path.display()))?;
        let mut sweep = Sweep::new(&pairs(&file.sweep.new)).with_context(|| format!("plan {}, sweep.new", path.display()))?;
        for (index, step) in file.sweep.multiply.iter().enumerate() {
            sweep.multiply(&pairs(step)).with_context(|| format!("plan {}, sweep.multiply step {}", path.display(), index + 1))?;
        }
        for (index, step) in file.sweep.add.iter().enumerate() {
            sweep.add(&pairs(step)).with_context(|| format!("plan {}, sweep.add step {}", path.display(), index + 1))?;
        }
        for name in VARIABLES {
            if !sweep.variables.iter().any(|variable| variable == name) {
                bail!("plan {}: the sweep must name {name}", path.display());
            }
        }
        let known = |name: &str| VARIABLES.contains(&name) || OPTIONAL.iter().any(|(optional, _)| *optional == name);
        if let Some(name) = sweep.variables.iter().find(|name| !known(name)) {
            bail!("plan {}: unknown sweep variable {name}", path.display());
        }
        let tags = sweep.tags(tag);
        let mut jobs: Vec<Job> = Vec::new();
        for (row, tag) in sweep.rows.iter().zip(tags) {
            let models = if sweep.variables.iter().any(|name| name == "models") { sweep.value(row, "models")? } else { OPTIONAL[0].1 };
            let job = Job {
                kit: sweep.value(row, "kit")?.to_string(),
                corner: sweep.value(row, "corner")?.to_string(),
                options: sweep.value(row, "options")?.to_string(),
                models: models.to_string(),
                cell: sweep.value(row, "cell")?.to_string(),
                library: !file.pairs.iter().any(|pair| pair.changed == tag && !pair.library),
                tag,
            };
            if !file.options.contains_key(&job.options) {
                bail!("plan {}: option set {} is not defined", path.display(), job.options);
            }
            if !jobs.contains(&job) {
                jobs.push(job);
            }
        }
        check_pairs(&file.pairs, &jobs).with_context(|| format!("plan {}", path.display()))?;
        check_cell_limits(&file, &jobs).with_context(|| format!("plan {}", path.display()))?;
        Ok(Plan { file, sweep, jobs, converted: PathBuf::from(crate::kits::kit::CONVERTED) })
    }

    /// The pair whose changed tag this is.
    pub fn pair_of(&self, tag: &str) -> Option<&Pair> {
        self.file.pairs.iter().find(|pair| pair.changed == tag)
    }
}

fn check_values(file: &PlanFile) -> Result<()> {
    if file.name.trim().is_empty() {
        bail!("name is empty");
    }
    let first = crate::tables::grid::FIRST_POINTS;
    if file.limits.axis_points < first {
        bail!("limits.axis_points is {}, below the {first} points of the first grid", file.limits.axis_points);
    }
    if !(file.limits.chunk_seconds > 0.0) {
        bail!("limits.chunk_seconds is {}, and must be above zero", file.limits.chunk_seconds);
    }
    Ok(())
}

fn check_cell_limits(file: &PlanFile, jobs: &[Job]) -> Result<()> {
    for (cell, own) in &file.cell_limits {
        if !jobs.iter().any(|job| job.cell == *cell) {
            bail!("cell_limits.{cell} names no cell of the sweep");
        }
        let limits = file.limits_of(cell);
        if limits.first_points < 2 {
            bail!("cell_limits.{cell}.first_points is {}, below the 2 points that an axis needs", limits.first_points);
        }
        if limits.axis_points < limits.first_points {
            let axis = if own.axis_points.is_some() { format!("cell_limits.{cell}.axis_points") } else { "limits.axis_points".to_string() };
            let first = match own.first_points {
                Some(points) => format!("cell_limits.{cell}.first_points of {points}"),
                None => format!("the {} points of the first grid", limits.first_points),
            };
            bail!("{axis} is {}, below {first}", limits.axis_points);
        }
    }
    Ok(())
}

fn check_pairs(pairs: &[Pair], jobs: &[Job]) -> Result<()> {
    for (index, pair) in pairs.iter().enumerate() {
        if !jobs.iter().any(|job| job.tag == pair.changed) {
            bail!("the changed tag {} of a pair is not a tag of the sweep", pair.changed);
        }
        if pair.baseline == pair.changed {
            bail!("the pair of {} names it as its own baseline", pair.changed);
        }
        if pairs[..index].iter().any(|other| other.changed == pair.changed) {
            bail!("the changed tag {} is in two pairs", pair.changed);
        }
        if let Some(other) = pairs.iter().find(|other| other.changed == pair.baseline && !other.library) {
            bail!("the baseline {} of {} has no grids of its own, since it is a changed tag without a library against {}", pair.baseline, pair.changed, other.baseline);
        }
    }
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;

    fn values(name: &str, list: &[&str]) -> (String, Vec<String>) {
        (name.to_string(), list.iter().map(|value| value.to_string()).collect())
    }

    #[test]
    fn new_multiply_add() {
        let mut sweep = Sweep::new(&[values("corner", &["tt", "ss"])]).unwrap();
        sweep.multiply(&[values("cell", &["inv_8", "a21oi_2"])]).unwrap();
        assert_eq!(sweep.rows.len(), 4);
        assert_eq!(sweep.rows[1], ["ss", "inv_8"]);
        sweep.add(&[values("cell", &["xor2_1"]), values("corner", &["ff"])]).unwrap();
        assert_eq!(sweep.rows.last().unwrap(), &["ff", "xor2_1"]);
        assert!(sweep.multiply(&[values("corner", &["ff"])]).is_err());
        assert!(sweep.add(&[values("corner", &["ff"])]).is_err());
        assert!(Sweep::new(&[values("corner", &[])]).is_err());
    }

    #[test]
    fn tags_name_the_option_set() {
        let mut sweep = Sweep::new(&[values("corner", &["tt"]), values("options", &["default", "gear"])]).unwrap();
        sweep.multiply(&[values("kit", &["sky130hd"])]).unwrap();
        assert_eq!(sweep.tags(tag), ["tt", "tt-gear"]);
    }

    #[test]
    fn tags_name_the_model_set_last() {
        let mut sweep = Sweep::new(&[values("models", &["default", "older-models"]), values("corner", &["tt"])]).unwrap();
        sweep.multiply(&[values("options", &["default", "gear"])]).unwrap();
        assert_eq!(sweep.tags(tag), ["tt", "tt-older-models", "tt-gear", "tt-gear-older-models"]);
    }

    #[test]
    fn a_diff_plan_pairs_its_tags() {
        let plan = Plan::load(Path::new("plans/diff.toml")).unwrap();
        let tags: Vec<(&str, &str, &str, bool)> =
            plan.jobs.iter().map(|job| (job.tag.as_str(), job.options.as_str(), job.models.as_str(), job.library)).collect();
        assert_eq!(tags, [("tt-gear", "gear", "default", false), ("tt-older-models", "default", "older-models", false)]);
        assert_eq!(plan.pair_of("tt-gear").unwrap().baseline, "tt");
        assert!(plan.pair_of("tt").is_none());

        // every job of a plan without pairs is built in full, with the kit's own models
        let ci = Plan::load(Path::new("plans/ci.toml")).unwrap();
        assert!(ci.jobs.iter().all(|job| job.library && job.models == "default" && job.tag == "tt"));
    }

    #[test]
    fn the_release_plan_covers_every_built_cell_of_both_kits() {
        let release = Plan::load(Path::new("plans/release.toml")).unwrap();
        let ci = Plan::load(Path::new("plans/ci.toml")).unwrap();
        let cells = crate::kits::cells::CellsFile::load(Path::new(&release.file.cells)).unwrap();
        let built: Vec<&str> = cells.cell.iter().map(|cell| cell.name.as_str()).collect();
        assert_eq!(built.len(), 8);
        for kit in ["sky130hd", "sky130hdll"] {
            let mut planned: Vec<&str> = release.jobs.iter().filter(|job| job.kit == kit).map(|job| job.cell.as_str()).collect();
            planned.sort();
            let mut wanted = built.clone();
            wanted.sort();
            assert_eq!(planned, wanted, "{kit}");
        }
        assert_eq!(release.jobs.len(), 16);
        assert!(release.jobs.iter().all(|job| job.library && job.tag == "tt" && job.models == "default"));
        assert_eq!(format!("{:?}", release.file.limits), format!("{:?}", ci.file.limits));
        assert_eq!(release.file.output, "build/release");
        assert_eq!(ci.file.output, "build");
    }

    /// Loads a copy of plan_two_kits.toml with one line replaced, and the copy's path.
    fn load_changed(folder: &Path, name: &str, from: &str, to: &str) -> (PathBuf, Result<Plan>) {
        let text = std::fs::read_to_string("tests/cases/plan_two_kits.toml").unwrap();
        assert_eq!(text.matches(from).count(), 1, "{from}");
        let path = folder.join(format!("{name}.toml"));
        std::fs::write(&path, text.replace(from, to)).unwrap();
        let plan = Plan::load(&path);
        (path, plan)
    }

    fn refusal(folder: &Path, name: &str, from: &str, to: &str) -> String {
        let (path, plan) = load_changed(folder, name, from, to);
        let error = format!("{:#}", plan.err().unwrap_or_else(|| panic!("{to} was accepted")));
        assert!(error.contains(&format!("plan {}", path.display())), "{error}");
        error
    }

    #[test]
    fn values_past_their_limits_are_refused() {
        let folder = std::env::temp_dir().join(format!("pirb-plan-values-{}", std::process::id()));
        let _ = std::fs::remove_dir_all(&folder);
        std::fs::create_dir_all(&folder).unwrap();

        // the first grid has 7 points per axis
        let error = refusal(&folder, "axis_6", "axis_points = 16", "axis_points = 6");
        assert!(error.ends_with(": limits.axis_points is 6, below the 7 points of the first grid"), "{error}");
        assert!(load_changed(&folder, "axis_7", "axis_points = 16", "axis_points = 7").1.is_ok());

        for (name, value) in [("chunk_zero", "0"), ("chunk_negative", "-1"), ("chunk_nan", "nan")] {
            let error = refusal(&folder, name, "chunk_seconds = 60", &format!("chunk_seconds = {value}"));
            assert!(error.contains("limits.chunk_seconds is ") && error.ends_with(", and must be above zero"), "{error}");
        }
        assert!(load_changed(&folder, "chunk_small", "chunk_seconds = 60", "chunk_seconds = 0.001").1.is_ok());

        for (name, value) in [("name_empty", "\"\""), ("name_blank", "\" \"")] {
            let error = refusal(&folder, name, "name = \"two_kits\"", &format!("name = {value}"));
            assert!(error.ends_with(": name is empty"), "{error}");
        }

        let error = refusal(&folder, "no_cells", "cell = [\"inv_8\", \"a21oi_2\"]", "cell = []");
        assert!(error.ends_with(", sweep.new: sweep variable cell has no values"), "{error}");
        std::fs::remove_dir_all(&folder).unwrap();
    }

    /// A copy of plan_two_kits.toml with a table of a cell's own limits after its limits.
    fn with_cell_limits(folder: &Path, name: &str, table: &str) -> (PathBuf, Result<Plan>) {
        load_changed(folder, name, "chunk_seconds = 60", &format!("chunk_seconds = 60\n\n{table}"))
    }

    #[test]
    fn cell_limits_past_their_limits_are_refused() {
        let folder = std::env::temp_dir().join(format!("pirb-plan-cell-limits-{}", std::process::id()));
        let _ = std::fs::remove_dir_all(&folder);
        std::fs::create_dir_all(&folder).unwrap();
        let refused = |name: &str, table: &str| {
            let (path, plan) = with_cell_limits(&folder, name, table);
            let error = format!("{:#}", plan.err().unwrap_or_else(|| panic!("{table} was accepted")));
            assert!(error.starts_with(&format!("plan {}", path.display())), "{error}");
            error
        };
        let accepted = |name: &str, table: &str| with_cell_limits(&folder, name, table).1.unwrap_or_else(|error| panic!("{table}: {error:#}"));

        // an axis needs two points
        let error = refused("first_1", "[cell_limits.inv_8]\nfirst_points = 1\naxis_points = 2");
        assert!(error.ends_with(": cell_limits.inv_8.first_points is 1, below the 2 points that an axis needs"), "{error}");
        accepted("first_2", "[cell_limits.inv_8]\nfirst_points = 2\naxis_points = 2");

        // the cap on an axis is no smaller than its first grid, whichever limit sets each
        let error = refused("axis_4", "[cell_limits.inv_8]\nfirst_points = 5\naxis_points = 4");
        assert!(error.ends_with(": cell_limits.inv_8.axis_points is 4, below cell_limits.inv_8.first_points of 5"), "{error}");
        accepted("axis_5", "[cell_limits.inv_8]\nfirst_points = 5\naxis_points = 5");
        let error = refused("axis_6", "[cell_limits.inv_8]\naxis_points = 6");
        assert!(error.ends_with(": cell_limits.inv_8.axis_points is 6, below the 7 points of the first grid"), "{error}");
        accepted("axis_7", "[cell_limits.inv_8]\naxis_points = 7");
        let error = refused("first_17", "[cell_limits.inv_8]\nfirst_points = 17");
        assert!(error.ends_with(": limits.axis_points is 16, below cell_limits.inv_8.first_points of 17"), "{error}");
        accepted("first_16", "[cell_limits.inv_8]\nfirst_points = 16");

        // a cell that no job has, a key of no limit and a value that is no count
        let error = refused("no_cell", "[cell_limits.dfrtp_1]\nrefine_rounds = 0");
        assert!(error.ends_with(": cell_limits.dfrtp_1 names no cell of the sweep"), "{error}");
        let error = refused("no_key", "[cell_limits.inv_8]\nfirst_point = 5");
        assert!(error.contains("unknown field `first_point`"), "{error}");
        let error = refused("negative", "[cell_limits.inv_8]\nrefine_rounds = -1");
        assert!(error.contains("refine_rounds"), "{error}");
        std::fs::remove_dir_all(&folder).unwrap();
    }

    #[test]
    fn a_cell_limit_replaces_the_plan_limit_for_that_cell_alone() {
        let folder = std::env::temp_dir().join(format!("pirb-plan-cell-caps-{}", std::process::id()));
        let _ = std::fs::remove_dir_all(&folder);
        std::fs::create_dir_all(&folder).unwrap();
        let (_, plan) = with_cell_limits(&folder, "capped", "[cell_limits.inv_8]\nfirst_points = 5\naxis_points = 5\nrefine_rounds = 0");
        let plan = plan.unwrap();
        let inv_8 = plan.file.limits_of("inv_8");
        assert_eq!((inv_8.first_points, inv_8.axis_points, inv_8.refine_rounds, inv_8.capped), (5, 5, 0, true));
        assert_eq!((inv_8.max_points, inv_8.load_search_rounds, inv_8.chunk_seconds), (50000, 8, 60.0));
        let other = plan.file.limits_of("a21oi_2");
        assert_eq!((other.first_points, other.axis_points, other.refine_rounds, other.capped), (7, 16, 6, false));

        // a cap on one limit leaves the others to the plan
        let (_, plan) = with_cell_limits(&folder, "rounds", "[cell_limits.inv_8]\nrefine_rounds = 2");
        let inv_8 = plan.unwrap().file.limits_of("inv_8");
        assert_eq!((inv_8.first_points, inv_8.axis_points, inv_8.refine_rounds, inv_8.capped), (7, 16, 2, true));
        std::fs::remove_dir_all(&folder).unwrap();
    }

    #[test]
    fn a_plan_without_cell_limits_is_read_as_before() {
        let plan = Plan::load(Path::new("tests/cases/plan_two_kits.toml")).unwrap();
        assert!(plan.file.cell_limits.is_empty());
        for job in &plan.jobs {
            let limits = plan.file.limits_of(&job.cell);
            assert_eq!(format!("{limits:?}"), format!("{:?}", plan.file.limits));
            assert_eq!((limits.first_points, limits.capped), (crate::tables::grid::FIRST_POINTS, false));
        }

        // the limits enter the plan's digest as they always have, the digest is the one
        // that pirb gave this plan before cells had limits of their own, and a first_points
        // of the plan's own is no key
        let text = serde_json::to_string(&plan.file.limits).unwrap();
        assert_eq!(text, r#"{"max_points":50000,"load_search_rounds":8,"refine_rounds":6,"axis_points":16,"chunk_seconds":60.0}"#);
        assert_eq!(crate::flow::plan_digest(&plan).unwrap(), "42fb6d977ea5db407b59594b2e415f96d96a204ad5b60b71419771d293d613c8");
        let folder = std::env::temp_dir().join(format!("pirb-plan-no-caps-{}", std::process::id()));
        let _ = std::fs::remove_dir_all(&folder);
        std::fs::create_dir_all(&folder).unwrap();
        let error = format!("{:#}", load_changed(&folder, "plan_first", "axis_points = 16", "axis_points = 16\nfirst_points = 5").1.err().unwrap());
        assert!(error.contains("unknown field `first_points`"), "{error}");
        std::fs::remove_dir_all(&folder).unwrap();
    }

    #[test]
    fn a_relative_path_names_the_working_folder() {
        let folder = std::env::current_dir().unwrap();
        let relative = |path: &str| format!("{path} (relative to the working folder {})", folder.display());
        assert_eq!(in_working_folder(Path::new("build/pirb.sqlite")), relative("build/pirb.sqlite"));
        assert_eq!(in_working_folder(Path::new("/tmp/pirb.sqlite")), "/tmp/pirb.sqlite");

        // a missing file of each key of a plan that names one
        let errors = [
            ("cells", format!("{:#}", crate::kits::cells::CellsFile::load(Path::new("no_such_cells.toml")).err().unwrap())),
            ("kits", format!("{:#}", crate::kits::kit::Kit::load(Path::new("tests/cases/no_such_kits/nokit.toml")).unwrap_err())),
            ("deck", format!("{:#}", crate::simulation::deck::render(Path::new("decks/no_such_deck.sp"), minijinja::context! {}).unwrap_err())),
            ("output", format!("{:#}", crate::simulation::store::check_exists(Path::new("build/no_such_output/pirb.sqlite")).unwrap_err())),
            ("pending", format!("{:#}", crate::checks::left_out::read_pending(Path::new("signoff/no_such_pending")).unwrap_err())),
        ];
        let paths = ["no_such_cells.toml", "tests/cases/no_such_kits/nokit.toml", "decks/no_such_deck.sp", "build/no_such_output/pirb.sqlite", "signoff/no_such_pending"];
        let unnamed: Vec<String> = errors.iter().zip(paths).filter(|((_, error), path)| !error.contains(&relative(path))).map(|((key, error), _)| format!("{key}: {error}")).collect();
        assert!(unnamed.is_empty(), "{}", unnamed.join("\n"));
    }

    #[test]
    fn pairs_that_cannot_be_diffed_fail() {
        let jobs = |tags: &[&str]| -> Vec<Job> {
            tags.iter()
                .map(|tag| Job {
                    kit: "sky130hd".into(),
                    corner: "tt".into(),
                    options: "default".into(),
                    models: "default".into(),
                    cell: "inv_8".into(),
                    tag: tag.to_string(),
                    library: true,
                })
                .collect()
        };
        let pair = |baseline: &str, changed: &str, library: bool| Pair { baseline: baseline.into(), changed: changed.into(), library };
        assert!(check_pairs(&[pair("tt", "tt-gear", false)], &jobs(&["tt-gear"])).is_ok());
        let error = check_pairs(&[pair("tt", "tt-gear", false)], &jobs(&["tt"])).unwrap_err().to_string();
        assert!(error.contains("tt-gear of a pair is not a tag of the sweep"), "{error}");
        assert!(check_pairs(&[pair("tt", "tt", true)], &jobs(&["tt"])).is_err());
        assert!(check_pairs(&[pair("tt", "tt-gear", false), pair("ff", "tt-gear", false)], &jobs(&["tt-gear"])).is_err());
        let error = check_pairs(&[pair("tt", "tt-gear", false), pair("tt-gear", "tt-older-models", true)], &jobs(&["tt-gear", "tt-older-models"]))
            .unwrap_err()
            .to_string();
        assert!(error.contains("the baseline tt-gear of tt-older-models has no grids of its own"), "{error}");
    }
}
