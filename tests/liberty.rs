mod common;

use std::path::{Path, PathBuf};
use std::process::Command;

use pirb::kits::sweep::Plan;
use pirb::simulation::cases::Setup;
use pirb::simulation::measure::Raw;
use pirb::simulation::store::{Grid, Store};
use pirb::tables::{grid, table};

const PLAN: &str = "tests/cases/plan_liberty.toml";

/// A temporary folder with a copy of the plan whose output folder lies inside it.
fn plan_in(name: &str) -> (PathBuf, PathBuf, Plan) {
    let folder = std::env::temp_dir().join(format!("pirb-liberty-{name}-{}", std::process::id()));
    let _ = std::fs::remove_dir_all(&folder);
    std::fs::create_dir_all(&folder).unwrap();
    let text = std::fs::read_to_string(PLAN).unwrap();
    let output = folder.join("out");
    let text = text.replacen("cells = ", &format!("output = \"{}\"\ncells = ", output.display()), 1);
    let path = folder.join("plan.toml");
    std::fs::write(&path, text).unwrap();
    let plan = Plan::load(&path).unwrap();
    (folder, path, plan)
}

fn pirb(args: &[&str], paths: &[&Path]) -> (bool, String) {
    let output = Command::new(env!("CARGO_BIN_EXE_pirb")).args(args).args(paths).output().unwrap();
    (output.status.success(), format!("{}{}", String::from_utf8_lossy(&output.stdout), String::from_utf8_lossy(&output.stderr)))
}

/// A result of inv_8 written by hand: the output crosses 0.9 V 30 ps after the input,
/// with 40 ps between its slew thresholds.
fn raw(rising_input: bool) -> Raw {
    let (supply, load) = if rising_input { (2e-15, -20e-15) } else { (30e-15, 20e-15) };
    common::raw(rising_input, 30e-12, 40e-12, supply, load, 16e-15)
}

/// A store with one run of `plan_name` at `axis_points`, which saved the plan's grids,
/// and, when asked, a hand result at every grid point.
fn store(path: &Path, plan_path: &Path, plan: &Plan, plan_name: &str, axis_points: usize, results: bool) -> Vec<Setup> {
    let simulator = pirb::simulation::ngspice::library_identity().unwrap();
    let setups = pirb::flow::setups(plan, &simulator).unwrap();
    let mut store = Store::open(path).unwrap();
    let digest = pirb::flow::plan_digest(plan).unwrap();
    let run = store.begin_plan_run(plan_name, &plan_path.display().to_string(), "default", &simulator, &digest).unwrap();
    store.record_axis_points(run, axis_points).unwrap();
    let grid = Grid { slews: vec![10e-12, 100e-12], loads: vec![5e-15, 20e-15] };
    for setup in &setups {
        for arc in &setup.arcs {
            store.save_grid(run, &setup.job, &arc.name(), &grid, None).unwrap();
            if results {
                for point in table::grid_points(arc, &grid, grid::expected(&grid, arc)) {
                    let (_, row) = setup.case(&point).unwrap();
                    store.record(&row, run, &Ok(raw(point.rising)), 0.1).unwrap();
                }
            }
        }
    }
    setups
}

#[test]
fn a_failed_liberty_leaves_no_library() {
    let (folder, plan_path, plan) = plan_in("stale");
    let store_path = folder.join("pirb.sqlite");
    store(&store_path, &plan_path, &plan, "liberty", 16, false);
    let library = pirb::flow::library_path(&plan, "nokit", "tt");
    std::fs::create_dir_all(library.parent().unwrap()).unwrap();
    std::fs::write(&library, "a stale library\n").unwrap();

    let (passed, text) = pirb(&["liberty"], &[&plan_path, Path::new("--store"), &store_path]);
    let wanted = format!("the store {} has no result for inv_8 A:Y:- ", store_path.display());
    assert!(!passed && text.contains(&wanted) && text.contains(&format!("of plan liberty ({}), so run pirb run first", plan_path.display())), "{text}");
    assert!(!library.exists(), "the stale library was kept:\n{text}");
    std::fs::remove_dir_all(&folder).unwrap();
}

#[test]
fn grids_of_another_plan_are_refused() {
    let (folder, plan_path, plan) = plan_in("foreign");
    let store_path = folder.join("other.sqlite");
    store(&store_path, Path::new("plans/other.toml"), &plan, "other", 16, true);
    let (passed, text) = pirb(&["liberty"], &[&plan_path, Path::new("--store"), &store_path]);
    let wanted = format!("the store {} does not hold the grids of plan liberty ({}) with 16 points per axis", store_path.display(), plan_path.display());
    assert!(!passed && text.contains(&wanted), "{text}");
    assert!(text.contains("run 1 of plan other (plans/other.toml) made the grid of nokit tt inv_8 A:Y:- with 16 points per axis"), "{text}");
    assert!(!pirb::flow::library_path(&plan, "nokit", "tt").exists());
    std::fs::remove_dir_all(&folder).unwrap();
}

#[test]
fn grids_made_under_other_limits_are_refused() {
    let (folder, plan_path, plan) = plan_in("limits");
    let store_path = folder.join("pirb.sqlite");
    store(&store_path, &plan_path, &plan, "liberty", 5, true);
    let (passed, text) = pirb(&["liberty"], &[&plan_path, Path::new("--store"), &store_path]);
    let wanted = format!("the store {} does not hold the grids of plan liberty ({}) with 16 points per axis", store_path.display(), plan_path.display());
    assert!(!passed && text.contains(&wanted), "{text}");
    assert!(text.contains(&format!("run 1 of plan liberty ({}) made the grid of nokit tt inv_8 A:Y:- with 5 points per axis", plan_path.display())), "{text}");

    // a run that recorded more rounds than the plan has
    let connection = rusqlite::Connection::open(&store_path).unwrap();
    connection.execute("update run_limits set axis_points = 16, refine_rounds = 7", []).unwrap();
    let (passed, text) = pirb(&["liberty"], &[&plan_path, Path::new("--store"), &store_path]);
    assert!(!passed && text.contains("with 16 points per axis and 7 refine rounds where the plan has 6"), "{text}");
    connection.execute("update run_limits set refine_rounds = 6", []).unwrap();
    let (passed, text) = pirb(&["liberty"], &[&plan_path, Path::new("--store"), &store_path]);
    assert!(passed, "{text}");
    drop(connection);
    std::fs::remove_dir_all(&folder).unwrap();
}

#[test]
fn a_store_of_the_plan_is_accepted() {
    let (folder, plan_path, plan) = plan_in("own");
    let store_path = folder.join("pirb.sqlite");
    let library = pirb::flow::library_path(&plan, "nokit", "tt");
    store(&store_path, &plan_path, &plan, "liberty", 16, true);
    let (passed, text) = pirb(&["liberty"], &[&plan_path, Path::new("--store"), &store_path]);
    assert!(passed && text.contains(&format!("wrote {}", library.display())), "{text}");
    assert!(std::fs::read_to_string(&library).unwrap().contains("cell (sky130_fd_sc_hd__inv_8)"));

    // grids saved by an earlier pirb name no run, and their cases' runs are judged
    let connection = rusqlite::Connection::open(&store_path).unwrap();
    connection.execute("update grids set run = null", []).unwrap();
    let (passed, text) = pirb(&["liberty"], &[&plan_path, Path::new("--store"), &store_path]);
    assert!(passed, "{text}");
    connection.execute("insert into runs (tag, plan, options, simulator, started) values ('other', 'plans/other.toml', 'default', 'none', '0s')", []).unwrap();
    connection.execute("insert into run_limits (run, axis_points) values (2, 16)", []).unwrap();
    connection.execute("update cases set run = 2 where rowid = (select min(rowid) from cases)", []).unwrap();
    let (passed, text) = pirb(&["liberty"], &[&plan_path, Path::new("--store"), &store_path]);
    assert!(!passed && text.contains("run 2 of plan other (plans/other.toml) made the grid of nokit tt inv_8 A:Y:- with 16 points per axis"), "{text}");
    assert!(!library.exists());
    connection.execute("update cases set run = null", []).unwrap();
    let (passed, text) = pirb(&["liberty"], &[&plan_path, Path::new("--store"), &store_path]);
    assert!(!passed && text.contains("the store records no run for the grid of nokit tt inv_8 A:Y:-, nor for each of the cases read from it"), "{text}");
    drop(connection);
    std::fs::remove_dir_all(&folder).unwrap();
}

#[test]
fn a_missing_store_is_refused_and_not_made() {
    let (folder, plan_path, plan) = plan_in("missing");
    let missing = folder.join("none").join("pirb.sqlite");
    let plan_store = pirb::flow::store_path(&plan);
    let signoff = folder.join("signoff");
    let page = folder.join("page.rst");
    let bench = folder.join("bench");
    let store = Path::new("--store");
    let commands: [(&[&str], Vec<&Path>, &Path); 7] = [
        (&["liberty"], vec![&plan_path, store, &missing], &missing),
        (&["diff", "tests/cases/plan_diff_only.toml"], vec![store, &missing], &missing),
        (&["check", "unseen"], vec![&plan_path], &plan_store),
        (&["check", "shipped"], vec![&plan_path], &plan_store),
        (&["check", "mapping"], vec![&plan_path], &plan_store),
        (&["report"], vec![&plan_path, Path::new("--signoff"), &signoff, Path::new("--report"), &page, store, &missing], &missing),
        (&["bench"], vec![&plan_path, Path::new("--report"), &page, Path::new("--folder"), &bench, store, &missing], &missing),
    ];
    for (args, paths, absent) in commands {
        let (passed, text) = pirb(args, &paths);
        assert!(!passed && text.contains(&format!("there is no store at {}", absent.display())), "pirb {args:?}: {text}");
        let mut left: Vec<String> = std::fs::read_dir(&folder).unwrap().map(|entry| entry.unwrap().file_name().to_string_lossy().into_owned()).collect();
        left.sort();
        assert_eq!(left, ["plan.toml"], "pirb {args:?}");
    }
    std::fs::remove_dir_all(&folder).unwrap();
}

/// A copy of the plan in the folder under another file name, with one change.
fn edited(folder: &Path, name: &str, from: &str, to: &str) -> PathBuf {
    let text = std::fs::read_to_string(folder.join("plan.toml")).unwrap();
    assert!(text.contains(from), "{from}");
    let path = folder.join(name);
    std::fs::write(&path, text.replace(from, to)).unwrap();
    path
}

#[test]
fn an_edited_plan_under_the_same_name_is_refused() {
    let (folder, plan_path, plan) = plan_in("edited");
    let store_path = pirb::flow::store_path(&plan);
    store(&store_path, &plan_path, &plan, "liberty", 16, true);
    let (passed, text) = pirb(&["liberty"], &[&plan_path]);
    assert!(passed, "{text}");

    // other option lines under the same name and limits
    let init = edited(&folder, "init.toml", "\"set num_threads=1\"]", "\"set num_threads=1\", \"set rndseed=2\"]");
    let wanted = format!("does not hold the grids of plan liberty ({}) with 16 points per axis and contents sha256 ", init.display());
    let made = format!("run 1 of plan liberty ({}) made the grid of nokit tt inv_8 A:Y:- with 16 points per axis from plan contents sha256 ", plan_path.display());
    let hint = format!(
        "The contents of a run's plan (its jobs, limits, option sets and model sets) differ from those of the plan given. pirb run {} characterises the plan as it stands",
        init.display()
    );
    for args in [&["liberty"][..], &["check", "shipped"], &["check", "unseen"], &["check", "paths"], &["check", "mapping"]] {
        let (passed, text) = pirb(args, &[&init]);
        assert!(!passed && text.contains(&wanted) && text.contains(&made) && text.contains(&hint), "{args:?}: {text}");
    }

    // other limits, as the fourth review ran them
    let limits = edited(&folder, "limits.toml", "axis_points = 16", "axis_points = 7");
    let made = format!("run 1 of plan liberty ({}) made the grid of nokit tt inv_8 A:Y:- with 16 points per axis from plan contents", plan_path.display());
    for args in [&["check", "shipped"][..], &["check", "unseen"]] {
        let (passed, text) = pirb(args, &[&limits]);
        assert!(!passed && text.contains(&made), "{args:?}: {text}");
    }

    // a cell that the store has no grid of, under contents that its latest run did not run
    let other = edited(&folder, "other.toml", "cell = [\"inv_8\"]", "cell = [\"buf_1\"]");
    let (passed, text) = pirb(&["liberty"], &[&other]);
    let wanted = format!(
        "the store {} has no grid for nokit tt buf_1 A:X:- of plan liberty ({}), and the plan's latest run 1 there ran other contents of it (jobs, limits, option sets or model sets), so run pirb run first",
        store_path.display(),
        other.display()
    );
    assert!(!passed && text.contains(&wanted), "{text}");

    // a later run of the plan's name under other contents, and one of an earlier pirb
    let connection = rusqlite::Connection::open(&store_path).unwrap();
    connection.execute("insert into runs (tag, plan, options, simulator, started, digest) values ('liberty', 'init.toml', 'default', 'none', '1s', 'other')", []).unwrap();
    let (passed, text) = pirb(&["liberty"], &[&plan_path]);
    let wanted = format!("the latest run 2 of plan liberty in the store {} ran plan contents sha256 other, where {} has ", store_path.display(), plan_path.display());
    assert!(!passed && text.contains(&wanted), "{text}");
    connection.execute("update runs set digest = null where id = 2", []).unwrap();
    let (passed, text) = pirb(&["liberty"], &[&plan_path]);
    let wanted = format!("the latest run 2 of plan liberty in the store {} recorded no digest of its plan's contents, as runs of an earlier pirb do", store_path.display());
    assert!(!passed && text.contains(&wanted), "{text}");

    // grids of a run of an earlier pirb
    connection.execute("delete from runs where id = 2", []).unwrap();
    connection.execute("update runs set digest = null", []).unwrap();
    let (passed, text) = pirb(&["check", "shipped"], &[&plan_path]);
    assert!(!passed && text.contains("with 16 points per axis and recorded no digest of its plan's contents"), "{text}");
    assert!(text.contains("A run without a digest was made by an earlier pirb, so whether it ran the plan as it stands is not known."), "{text}");
    drop(connection);
    std::fs::remove_dir_all(&folder).unwrap();
}

#[test]
fn a_store_that_cannot_be_read_keeps_the_libraries() {
    let (folder, plan_path, plan) = plan_in("kept");
    let store_path = folder.join("pirb.sqlite");
    store(&store_path, &plan_path, &plan, "liberty", 16, true);
    let library = pirb::flow::library_path(&plan, "nokit", "tt");
    std::fs::create_dir_all(library.parent().unwrap()).unwrap();
    std::fs::write(&library, "a kept library\n").unwrap();
    let mistyped = folder.join("pirb.sqlit");
    let garbled = folder.join("garbled.sqlite");
    std::fs::write(&garbled, "not a store\n".repeat(100)).unwrap();

    let refused = |store: &Path, wanted: &str| {
        let (passed, text) = pirb(&["liberty"], &[&plan_path, Path::new("--store"), store]);
        assert!(!passed && text.contains(wanted), "{text}");
        assert_eq!(std::fs::read_to_string(&library).unwrap(), "a kept library\n", "{text}");
    };
    refused(&mistyped, &format!("there is no store at {}", mistyped.display()));
    refused(&garbled, &format!("the store {}", garbled.display()));
    let held = pirb::simulation::store::lock(&store_path).unwrap();
    refused(&store_path, &format!("the store {} is held by another pirb command", store_path.display()));
    drop(held);

    // the store once free replaces the library
    let (passed, text) = pirb(&["liberty"], &[&plan_path, Path::new("--store"), &store_path]);
    assert!(passed && std::fs::read_to_string(&library).unwrap().contains("cell (sky130_fd_sc_hd__inv_8)"), "{text}");
    std::fs::remove_dir_all(&folder).unwrap();
}

#[test]
fn a_library_from_another_store_run_or_pirb_is_refused() {
    let (folder, plan_path, plan) = plan_in("identity");
    let own = pirb::flow::store_path(&plan);
    let other = folder.join("other.sqlite");
    store(&own, &plan_path, &plan, "liberty", 16, true);
    store(&other, &plan_path, &plan, "liberty", 16, true);
    let library = pirb::flow::library_path(&plan, "nokit", "tt");
    let named = |path: &Path| format!("{} ({})", Store::open_read_only(path).unwrap().id().unwrap().unwrap(), path.canonicalize().unwrap().display());
    let (own_named, other_named) = (named(&own), named(&other));
    assert_ne!(own_named[..32], other_named[..32], "two stores were made with one identifier");
    let reading = format!("and the plan read is liberty ({}, contents sha256 ", plan_path.display());

    // the library of another store, left in place
    let (passed, text) = pirb(&["liberty"], &[&plan_path, Path::new("--store"), &other]);
    assert!(passed, "{text}");
    let head: Vec<String> = std::fs::read_to_string(&library).unwrap().lines().take(6).map(str::to_string).collect();
    let store_lines = [format!("/* store: {} */", &other_named[..32]), format!("/* store path: {} */", other.canonicalize().unwrap().display())];
    assert_eq!(head[1..], ["/* plan: liberty */".to_string(), head[2].clone(), store_lines[0].clone(), store_lines[1].clone(), "/* run: 1 */".to_string()]);
    assert!(head[2].starts_with("/* plan contents: sha256 "), "{head:?}");
    let written = format!("the library {} was written from run 1 of plan liberty (contents sha256 ", library.display());
    for check in ["unseen", "shipped", "paths", "mapping"] {
        let (passed, text) = pirb(&["check", check], &[&plan_path]);
        assert!(!passed && text.contains(&written) && text.contains(&format!(") in the store {other_named}, ")), "{check}: {text}");
        assert!(text.contains(&reading) && text.contains(&format!("with the store {own_named}, whose latest run of it is 1, so they differ in the store")), "{check}: {text}");
    }

    // written again from the plan's own store, it passes this stage
    let (passed, text) = pirb(&["liberty"], &[&plan_path]);
    assert!(passed, "{text}");
    let (_, text) = pirb(&["check", "shipped"], &[&plan_path]);
    assert!(!text.contains("so they differ"), "{text}");

    // and so does a copy of the output folder, store and library together, in another
    // folder, as signoff's planted-fault check makes one
    let copied = folder.join("copied");
    assert!(Command::new("cp").arg("-a").arg(folder.join("out")).arg(&copied).status().unwrap().success());
    let copied_plan = folder.join("copied.toml");
    let plan_text = std::fs::read_to_string(&plan_path).unwrap();
    std::fs::write(&copied_plan, plan_text.replace(&folder.join("out").display().to_string(), &copied.display().to_string())).unwrap();
    let (_, text) = pirb(&["check", "shipped"], &[&copied_plan]);
    assert!(text.contains("median |error|") && !text.contains("so they differ"), "{text}");

    // the plan's later run, and a library of an earlier pirb
    let store = Store::open(&own).unwrap();
    let digest = pirb::flow::plan_digest(&plan).unwrap();
    store.begin_plan_run("liberty", &plan_path.display().to_string(), "default", "none", &digest).unwrap();
    let (passed, text) = pirb(&["check", "mapping"], &[&plan_path]);
    assert!(!passed && text.contains("whose latest run of it is 2, so they differ in the run"), "{text}");
    let text = std::fs::read_to_string(&library).unwrap();
    let bare: Vec<&str> = text.lines().filter(|line| !line.starts_with("/* plan") && !line.starts_with("/* store") && !line.starts_with("/* run")).collect();
    std::fs::write(&library, bare.join("\n")).unwrap();
    let (passed, text) = pirb(&["check", "shipped"], &[&plan_path]);
    let wanted = format!("the library {} names no plan, store or run, as the libraries of an earlier pirb do, and the plan read is liberty", library.display());
    assert!(!passed && text.contains(&wanted) && text.contains(&format!("pirb liberty {} writes it again", plan_path.display())), "{text}");
    drop(store);
    std::fs::remove_dir_all(&folder).unwrap();
}

#[test]
fn a_left_out_cell_in_the_library_is_refused() {
    let (folder, plan_path, plan) = plan_in("held");
    let own = pirb::flow::store_path(&plan);
    store(&own, &plan_path, &plan, "liberty", 16, true);
    let (passed, text) = pirb(&["liberty"], &[&plan_path]);
    assert!(passed, "{text}");

    // the store now leaves inv_8 out, and the library of the same run still holds it
    let connection = rusqlite::Connection::open(&own).unwrap();
    connection.execute("update grids set left_out = 'inv_8 A:Y:-: misses by 1.2'", []).unwrap();
    let library = pirb::flow::library_path(&plan, "nokit", "tt");
    let wanted = format!("nokit tt inv_8 is left out of its library by the store {}, but the library {} holds sky130_fd_sc_hd__inv_8", own.display(), library.display());
    for check in ["unseen", "shipped", "paths", "mapping"] {
        let (passed, text) = pirb(&["check", check], &[&plan_path]);
        assert!(!passed && text.contains(&wanted), "{check}: {text}");
    }
    drop(connection);
    std::fs::remove_dir_all(&folder).unwrap();
}

#[test]
fn a_grid_column_of_the_wrong_type_is_an_error() {
    let (folder, plan_path, plan) = plan_in("blob");
    let library = pirb::flow::library_path(&plan, "nokit", "tt");
    std::fs::create_dir_all(library.parent().unwrap()).unwrap();
    for column in ["slews", "run"] {
        let store_path = folder.join(format!("{column}.sqlite"));
        let setups = store(&store_path, &plan_path, &plan, "liberty", 16, true);
        let connection = rusqlite::Connection::open(&store_path).unwrap();
        connection.execute(&format!("update grids set {column} = x'5b5d' where arc = 'A:Y:-'"), []).unwrap();
        drop(connection);

        let wanted = |text: &str| {
            text.contains(&format!("the store {}", store_path.display()))
                && text.contains("grid of nokit tt inv_8 A:Y:-")
                && text.contains(&format!("Invalid column type Blob at index: 0, name: {column}"))
        };
        let store = Store::open_read_only(&store_path).unwrap();
        let error = format!("{:#}", pirb::flow::check_grid_runs(&plan, &plan_path, &store, &store_path, &setups).expect_err("a blob grid was passed over"));
        assert!(wanted(&error), "{error}");
        drop(store);

        // a row that can't be read keeps the library, as a store that can't be read does
        std::fs::write(&library, "a kept library\n").unwrap();
        let (passed, text) = pirb(&["liberty"], &[&plan_path, Path::new("--store"), &store_path]);
        assert!(!passed && wanted(&text), "{text}");
        assert_eq!(std::fs::read_to_string(&library).unwrap(), "a kept library\n", "{text}");
    }
    std::fs::remove_dir_all(&folder).unwrap();
}
