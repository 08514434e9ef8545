mod common;

use std::collections::BTreeMap;
use std::path::{Path, PathBuf};
use std::process::Command;

use pirb::simulation::cases::Setup;
use pirb::kits::cells::CellsFile;
use pirb::reports::diff::{self, Row};
use pirb::tables::grid;
use pirb::simulation::measure::Raw;
use pirb::simulation::store::{Grid, Store};
use pirb::kits::sweep::{Job, Plan};
use pirb::tables::table;

use common::raw;

const PLAN: &str = "tests/cases/plan_diff_only.toml";
const ARC: &str = "A:Y:-";

fn folder(name: &str) -> PathBuf {
    let folder = std::env::temp_dir().join(format!("pirb-diff-{name}-{}", std::process::id()));
    let _ = std::fs::remove_dir_all(&folder);
    std::fs::create_dir_all(&folder).unwrap();
    folder
}

fn baseline_job() -> Job {
    Job {
        kit: "nokit".into(),
        corner: "tt".into(),
        options: "default".into(),
        models: "default".into(),
        cell: "inv_8".into(),
        tag: "tt".into(),
        library: true,
    }
}

/// The plan's setups, its baseline's setup, and a two-slew grid at 5 fF.
fn parts() -> (Plan, Vec<Setup>, Setup, Grid) {
    let plan = Plan::load(Path::new(PLAN)).unwrap();
    let setups = pirb::flow::setups(&plan, "simulator").unwrap();
    let cells = CellsFile::load(Path::new(&plan.file.cells)).unwrap();
    let baseline = Setup::new(&plan, &baseline_job(), &cells, "simulator").unwrap();
    let grid = Grid { slews: vec![10e-12, 100e-12], loads: vec![5e-15] };
    (plan, setups, baseline, grid)
}

/// Records a result under the key of a job's case at a grid point.
fn record(store: &mut Store, setup: &Setup, grid: &Grid, rising: bool, slew: f64, result: Raw) {
    let point = table::grid_points(&setup.arcs[0], grid, grid::expected(grid, &setup.arcs[0]))
        .into_iter()
        .find(|point| point.rising == rising && point.slew == slew)
        .unwrap();
    let (_, row) = setup.case(&point).unwrap();
    store.record(&row, 1, &Ok(result), 0.1).unwrap();
}

/// The baseline and, unless left out, every partner of a store with the hand results.
fn hand_store(path: &Path, leave_out: Option<(bool, f64)>) -> (Vec<Setup>, Vec<diff::Link>, Store) {
    let (plan, setups, baseline, grid) = parts();
    let mut store = Store::open(path).unwrap();
    let run = store.begin_run("diff", PLAN, "default gear", "simulator").unwrap();
    store.save_grid(run, &baseline.job, ARC, &grid, None).unwrap();
    let changed = &setups[0];
    assert_eq!(changed.job.tag, "tt-gear");

    // at 10 ps both tags agree; at 100 ps the changed tag moves
    for rising in [true, false] {
        let same = if rising { raw(true, 20e-12, 30e-12, 2e-15, -20e-15, 16e-15) } else { raw(false, 25e-12, 35e-12, 30e-15, 20e-15, 15e-15) };
        record(&mut store, &baseline, &grid, rising, 10e-12, same.clone());
        if leave_out != Some((rising, 10e-12)) {
            record(&mut store, changed, &grid, rising, 10e-12, same);
        }
    }

    // rising A, falling Y: 2.0 fC against 2.5 fC from VPWR, the load gives back 20 fC
    record(&mut store, &baseline, &grid, true, 100e-12, raw(true, 40e-12, 50e-12, 2.0e-15, -20e-15, 16e-15));
    if leave_out != Some((true, 100e-12)) {
        record(&mut store, changed, &grid, true, 100e-12, raw(true, 43e-12, 50e-12, 2.5e-15, -20e-15, 16e-15));
    }
    // falling A, rising Y: 30 fC against 31 fC from VPWR, 20 fC of it into the load
    record(&mut store, &baseline, &grid, false, 100e-12, raw(false, 60e-12, 70e-12, 30e-15, 20e-15, 15e-15));
    if leave_out != Some((false, 100e-12)) {
        record(&mut store, changed, &grid, false, 100e-12, raw(false, 61e-12, 70e-12, 31e-15, 20e-15, 15e-15));
    }

    let links = diff::links(&plan, &setups, &store, "simulator").unwrap();
    (setups, links, store)
}

fn find<'a>(rows: &'a [Row], figure: &str) -> &'a Row {
    rows.iter().find(|row| row.figure == figure).unwrap_or_else(|| panic!("no {figure} in {rows:?}"))
}

#[test]
fn a_diff_figure_by_hand() {
    let folder = folder("hand");
    let (setups, links, store) = hand_store(&folder.join("pirb.sqlite"), None);
    assert_eq!(links.len(), 1);
    assert_eq!(links[0].baseline.job, baseline_job());
    let rows = diff::compare(&store, &links, &setups).unwrap();

    // fall_power comes from the rising input edge, where Y falls and the load gives its
    // charge back, so nothing is subtracted:
    //   baseline 1.8 V * 2.0 fC = 3.6 fJ, changed 1.8 V * 2.5 fC = 4.5 fJ
    //   change +0.9 fJ over max(3.6 fJ, 1 fJ) = +25%
    // A factor of 2 gives 50%, baseline less changed gives -20% (over 4.5 fJ), and the
    // other edge gives +10% (18 fJ to 19.8 fJ).
    let fall = find(&rows, "fall_power");
    assert!((fall.summary.worst - 0.25).abs() < 1e-9, "{fall:?}");
    assert!((fall.summary.worst_absolute - 0.9e-15).abs() < 1e-24, "{fall:?}");
    let place = fall.summary.at.place.as_ref().unwrap();
    assert!(place.rising && place.slew == 100e-12 && place.load == 5e-15, "{place:?}");
    assert!((fall.summary.at.baseline - 3.6e-15).abs() < 1e-24 && (fall.summary.at.changed - 4.5e-15).abs() < 1e-24, "{fall:?}");
    // the median of +25% and the unchanged point at 10 ps
    assert!((fall.summary.median - 0.125).abs() < 1e-9, "{fall:?}");

    // rise_power from the falling input edge: 1.8 V * (30 - 20) fC = 18 fJ against
    // 1.8 V * (31 - 20) fC = 19.8 fJ, +1.8 fJ or +10%
    let rise = find(&rows, "rise_power");
    assert!((rise.summary.worst - 0.10).abs() < 1e-9 && (rise.summary.worst_absolute - 1.8e-15).abs() < 1e-24, "{rise:?}");
    assert!(!rise.summary.at.place.as_ref().unwrap().rising);

    // cell_fall: 40 ps to 43 ps is +7.5%, cell_rise: 60 ps to 61 ps is +1.67%
    let delay = find(&rows, "cell_fall");
    assert!((delay.summary.worst - 0.075).abs() < 1e-9 && (delay.summary.worst_absolute - 3e-12).abs() < 1e-21, "{delay:?}");
    assert!((find(&rows, "cell_rise").summary.worst - 1.0 / 60.0).abs() < 1e-9);
    assert_eq!(find(&rows, "fall_transition").summary.worst, 0.0);

    // the pin's charge is the same in both tags
    let capacitance = find(&rows, "rise_capacitance");
    assert_eq!((capacitance.arc.as_str(), capacitance.summary.points), ("pin A", 2));
    assert_eq!(capacitance.summary.worst, 0.0);
    assert!((capacitance.summary.at.baseline - 16e-15 / 1.8).abs() < 1e-24, "{capacitance:?}");
    assert_eq!(rows.len(), 8);

    // row order in the printout, the CSV and the page
    let order = ["rise_power", "fall_power", "cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_capacitance", "fall_capacitance"];
    let printed = diff::print(&rows);
    let header = printed.lines().find(|line| line.trim_start().starts_with("kit ")).unwrap_or_else(|| panic!("no header in {printed}"));
    assert_eq!(header, "  kit   cell  arc   figure           points median                 worst                  at the worst");
    let figures: Vec<&str> = printed.lines().filter(|line| line.starts_with("  nokit ")).filter_map(|line| line.split_whitespace().find(|word| order.contains(word))).collect();
    assert_eq!(figures, order, "{printed}");
    let csv = diff::csv(&rows.iter().collect::<Vec<&Row>>());
    let figures: Vec<&str> = csv.lines().skip(1).map(|line| line.split(',').nth(5).unwrap()).collect();
    assert_eq!(figures, order, "{csv}");
    let page = diff::report("diff-only", "pirb diff tests/cases/plan_diff_only.toml", 1, &rows);
    let figures: Vec<&str> = page.lines().filter(|line| line.starts_with("nokit ")).map(|line| line.split_whitespace().nth(2).unwrap()).collect();
    assert_eq!(figures, order, "{page}");

    assert!(printed.contains("worst change of tt-gear: +25.00% (+0.900 fJ) in fall_power of nokit inv_8 A:Y:-, at A rise, slew 100.0 ps, load 5.00 fF"), "{printed}");
    drop(store);
    std::fs::remove_dir_all(folder).unwrap();
}

#[test]
fn every_baseline_point_is_asked_of_the_changed_tag() {
    let folder = folder("requests");
    let (setups, links, store) = hand_store(&folder.join("pirb.sqlite"), None);
    let requests = diff::requests(&links, &setups, &store).unwrap();
    assert_eq!(requests.len(), 4);
    for request in &requests {
        assert_eq!((request.setup, request.row.tag.as_str(), request.row.options.as_str()), (0, "tt-gear", "gear"));
        assert!(store.result(&request.spec.key).unwrap().is_some(), "{:?}", request.row);
        // the case follows the opposite edge of its input, as every case of a run does
        assert!(request.spec.watch.prior.is_some());
    }
    drop(store);
    std::fs::remove_dir_all(folder).unwrap();
}

#[test]
fn an_unpaired_baseline_point_fails() {
    let folder = folder("unpaired");
    let (setups, links, store) = hand_store(&folder.join("pirb.sqlite"), Some((false, 100e-12)));
    let error = format!("{:#}", diff::compare(&store, &links, &setups).unwrap_err());
    assert!(error.contains("1 of 4 baseline points have no partner"), "{error}");
    assert!(error.contains("nokit tt-gear inv_8 A:Y:- fall edge, slew 100.0 ps, load 5.00 fF"), "{error}");
    drop(store);
    std::fs::remove_dir_all(folder).unwrap();
}

#[test]
fn a_tag_the_store_does_not_hold_fails() {
    let folder = folder("no-tag");
    let (plan, setups, _, _) = parts();
    let store = Store::open(&folder.join("pirb.sqlite")).unwrap();
    let error = format!("{:#}", diff::links(&plan, &setups, &store, "simulator").err().expect("a link without a baseline"));
    assert!(error.contains("the store holds no grids of nokit tt inv_8, the baseline of tt-gear"), "{error}");

    // the same by the command, which also refuses a store that is not there
    let output = Command::new(env!("CARGO_BIN_EXE_pirb")).args(["diff", PLAN, "--store"]).arg(folder.join("pirb.sqlite")).output().unwrap();
    let text = String::from_utf8_lossy(&output.stderr).into_owned();
    assert!(!output.status.success() && text.contains("the store holds no grids of nokit tt inv_8"), "{text}");
    let missing = folder.join("missing.sqlite");
    let output = Command::new(env!("CARGO_BIN_EXE_pirb")).args(["diff", PLAN, "--store"]).arg(&missing).output().unwrap();
    let text = String::from_utf8_lossy(&output.stderr).into_owned();
    assert!(!output.status.success() && text.contains(&format!("there is no store at {}", missing.display())), "{text}");
    assert!(!missing.exists());
    drop(store);
    std::fs::remove_dir_all(folder).unwrap();
}

#[test]
fn a_garbled_store_fails() {
    let folder = folder("garbled");

    // a file that is no database
    let garbage = folder.join("garbage.sqlite");
    std::fs::write(&garbage, "not a store\n".repeat(100)).unwrap();
    let output = Command::new(env!("CARGO_BIN_EXE_pirb")).args(["diff", PLAN, "--store"]).arg(&garbage).output().unwrap();
    let text = String::from_utf8_lossy(&output.stderr).into_owned();
    assert!(!output.status.success() && text.contains(&garbage.display().to_string()), "{text}");

    // a garbled result and a garbled grid
    let path = folder.join("pirb.sqlite");
    let (setups, links, store) = hand_store(&path, None);
    drop(store);
    let connection = rusqlite::Connection::open(&path).unwrap();
    connection.execute("update results set raw = '{\"crossings\": [' where rowid = (select min(rowid) from results)", []).unwrap();
    let store = Store::open(&path).unwrap();
    let error = format!("{:#}", diff::compare(&store, &links, &setups).unwrap_err());
    assert!(error.contains("garbled result of case"), "{error}");
    connection.execute("update grids set slews = 'ten' where tag = 'tt'", []).unwrap();
    let error = format!("{:#}", diff::compare(&store, &links, &setups).unwrap_err());
    assert!(error.contains("the stored grid of nokit tt inv_8 A:Y:- is garbled"), "{error}");
    drop(store);
    drop(connection);
    std::fs::remove_dir_all(folder).unwrap();
}

#[test]
fn an_unknown_model_set_names_the_kit_file() {
    let plan = Plan::load(Path::new("tests/cases/plan_unknown_models.toml")).unwrap();
    assert_eq!(plan.jobs[0].tag, "tt-newer-models");
    let error = format!("{:#}", pirb::flow::setups(&plan, "simulator").err().expect("a job of an unknown model set was set up"));
    assert!(error.contains("kit file tests/cases/kits_diff/nokit.toml has no model set newer-models"), "{error}");
}

#[test]
fn the_older_models_are_read_for_their_tag() {
    let plan = Plan::load(Path::new(PLAN)).unwrap();
    let cells = CellsFile::load(Path::new(&plan.file.cells)).unwrap();
    let older = Job { models: "older-models".into(), tag: "tt-older-models".into(), ..baseline_job() };
    let older = Setup::new(&plan, &older, &cells, "simulator").unwrap();
    let baseline = Setup::new(&plan, &baseline_job(), &cells, "simulator").unwrap();
    assert!(older.deck_text.contains("/libs.tech/ngspice/sky130.lib.spice"), "{}", older.deck_text);
    assert!(baseline.deck_text.contains("/libs.tech/combined/sky130.lib.spice"), "{}", baseline.deck_text);
    assert_ne!(older.session.files, baseline.session.files);
    let grid = Grid { slews: vec![10e-12, 100e-12], loads: vec![5e-15] };
    let point = &table::grid_points(&older.arcs[0], &grid, grid::expected(&grid, &older.arcs[0]))[0];
    let (older_case, older_row) = older.case(point).unwrap();
    let (baseline_case, _) = baseline.case(point).unwrap();
    assert_ne!(older_case.key, baseline_case.key);
    assert_eq!((older_row.tag.as_str(), older_row.models.as_str()), ("tt-older-models", "older-models"));
}

/// Runs a diff-only plan against a baseline of eight simulated points, and checks that
/// the run writes the diff and leaves the baseline's library alone.
#[test]
fn a_diff_only_tag_leaves_the_baseline_library_alone() {
    use pirb::simulation::run::{Request, Runner};

    let folder = folder("run");
    let store_path = folder.join("pirb.sqlite");
    let (_, _, baseline, _) = parts();
    // the last load lies near inv_8's load limit, so that the expected output slews
    // that set each case's step and stop are those of a searched grid
    let grid = Grid { slews: vec![10e-12, 100e-12], loads: vec![0.5e-15, 1.1e-12] };
    let simulator = pirb::simulation::ngspice::library_identity().unwrap();
    let plan = Plan::load(Path::new(PLAN)).unwrap();
    let cells = CellsFile::load(Path::new(&plan.file.cells)).unwrap();
    let baseline = Setup::new(&plan, &baseline.job, &cells, &simulator).unwrap();

    // the baseline's points, simulated as a run of its own plan would
    {
        let store = Store::open(&store_path).unwrap();
        let run = store.begin_run("baseline", PLAN, "default", &simulator).unwrap();
        store.save_grid(run, &baseline.job, ARC, &grid, None).unwrap();
        let mut runner = Runner::new(store, run, 1, folder.join("runs/baseline")).unwrap();
        runner.executable = PathBuf::from(env!("CARGO_BIN_EXE_pirb"));
        let requests: Vec<Request> = table::grid_points(&baseline.arcs[0], &grid, grid::expected(&grid, &baseline.arcs[0]))
            .iter()
            .map(|point| {
                let (spec, row) = baseline.case(point).unwrap();
                Request { setup: 0, spec, row }
            })
            .collect();
        runner.execute(std::slice::from_ref(&baseline), requests).unwrap();
        assert_eq!(runner.simulated, 8);
    }

    // a copy of the plan that writes into the test's folder
    let text = std::fs::read_to_string(PLAN).unwrap();
    assert_eq!(text.matches("\n[sweep]\n").count(), 1, "{text}");
    let plan_copy = folder.join("plan.toml");
    std::fs::write(&plan_copy, text.replace("\n[sweep]\n", &format!("\noutput = \"{}\"\n\n[sweep]\n", folder.display()))).unwrap();
    let libraries = folder.join("lib/nokit");
    let library = libraries.join("tt.lib");
    std::fs::create_dir_all(&libraries).unwrap();
    std::fs::write(&library, "the baseline's library\n").unwrap();
    let run = |args: &[&str]| {
        let output = Command::new(env!("CARGO_BIN_EXE_pirb")).args(&args[..1]).arg(&plan_copy).args(&args[1..]).arg("--store").arg(&store_path).output().unwrap();
        let text = format!("{}{}", String::from_utf8_lossy(&output.stdout), String::from_utf8_lossy(&output.stderr));
        (output.status.success(), text)
    };
    let (passed, text) = run(&["run", "--jobs", "1"]);
    assert!(passed, "{text}");
    assert!(text.contains("8 cases simulated, 0 from the store"), "{text}");
    assert!(text.contains("diff of tt-gear against tt") && text.contains("cell_fall") && text.contains("pin A"), "{text}");
    assert_eq!(std::fs::read_to_string(&library).unwrap(), "the baseline's library\n");
    assert!(!libraries.join("tt-gear.lib").exists());
    let csv = std::fs::read_to_string(libraries.join("tt-gear.diff.csv")).unwrap();
    assert_eq!(csv.lines().count(), 9, "{csv}");

    // the diff again from the store, under a bound it keeps and one it passes
    let (passed, text) = run(&["diff", "--fail-above", "100"]);
    assert!(passed && text.contains("every figure's worst change is within 100%"), "{text}");
    let (passed, text) = run(&["diff", "--fail-above", "0"]);
    assert!(!passed && text.contains("changed by more than 0%"), "{text}");

    let values: BTreeMap<&str, &str> = csv.lines().skip(1).map(|line| (line.split(',').nth(5).unwrap(), line)).collect();
    assert_eq!(values.len(), 8, "{csv}");
    std::fs::remove_dir_all(folder).unwrap();
}

#[test]
fn a_changed_tag_with_a_library_is_built_in_full() {
    let plan = Plan::load(Path::new("tests/cases/plan_changed_library.toml")).unwrap();
    let jobs: Vec<(&str, bool)> = plan.jobs.iter().map(|job| (job.tag.as_str(), job.library)).collect();
    assert_eq!(jobs, [("tt", true), ("tt-gear", true)]);
    let outputs: Vec<String> = pirb::flow::outputs(&plan).iter().map(|path| path.display().to_string()).collect();
    assert_eq!(outputs, ["build/lib/nokit/tt-gear.diff.csv", "build/lib/nokit/tt-gear.lib", "build/lib/nokit/tt.lib"]);

    // the baseline is the plan's own job, which needs nothing from the store
    let folder = folder("changed-library");
    let store = Store::open(&folder.join("pirb.sqlite")).unwrap();
    let setups = pirb::flow::setups(&plan, "simulator").unwrap();
    let links = diff::links(&plan, &setups, &store, "simulator").unwrap();
    assert_eq!(links.len(), 1);
    assert_eq!((setups[links[0].changed].job.tag.as_str(), &links[0].baseline.job), ("tt-gear", &baseline_job()));
    drop(store);
    std::fs::remove_dir_all(folder).unwrap();
}
