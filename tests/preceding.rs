mod common;

use std::path::{Path, PathBuf};
use std::process::Command;

use pirb::checks::preceding;
use pirb::kits::sweep::Plan;
use pirb::simulation::store::{Grid, Store};
use pirb::tables::{grid, table};

const PLAN: &str = "tests/cases/preceding/plan.toml";
const PENDING: &str = "tests/cases/preceding/pending";
const LEFT_OUT: &str = "buf_1 A:X:-: rise delay misses by 1.40";

/// A temporary folder with a copy of the plan whose output folder lies inside it, and
/// the pending file given.
fn plan_in(name: &str, pending: &str) -> (PathBuf, PathBuf, Plan) {
    plan_of(name, pending, &["inv_8", "buf_1"])
}

/// The same with the cells given.
fn plan_of(name: &str, pending: &str, cells: &[&str]) -> (PathBuf, PathBuf, Plan) {
    let folder = std::env::temp_dir().join(format!("pirb-preceding-{name}-{}", std::process::id()));
    let _ = std::fs::remove_dir_all(&folder);
    std::fs::create_dir_all(&folder).unwrap();
    let text = std::fs::read_to_string(PLAN).unwrap();
    assert_eq!(text.matches("cell = [\"inv_8\", \"buf_1\"]").count(), 1);
    let cells: Vec<String> = cells.iter().map(|cell| format!("\"{cell}\"")).collect();
    let text = text
        .replace("cell = [\"inv_8\", \"buf_1\"]", &format!("cell = [{}]", cells.join(", ")))
        .replace(&format!("pending = \"{PENDING}\""), &format!("output = \"{}\"\npending = \"{pending}\"", folder.join("out").display()));
    let path = folder.join("plan.toml");
    std::fs::write(&path, text).unwrap();
    let plan = Plan::load(&path).unwrap();
    (folder, path, plan)
}

/// A store of one run of a plan by name, which saved a grid of 2 slews by 2 loads for every
/// arc, with hand results of inv_8 after the opposite edge. The cells named are left out.
fn store(path: &Path, plan_path: &Path, plan: &Plan, plan_name: &str, left_out: &[&str]) -> Vec<pirb::simulation::cases::Setup> {
    let simulator = pirb::simulation::ngspice::library_identity().unwrap();
    let setups = pirb::flow::setups(plan, &simulator).unwrap();
    let mut store = Store::open(path).unwrap();
    let digest = pirb::flow::plan_digest(plan).unwrap();
    let run = store.begin_plan_run(plan_name, &plan_path.display().to_string(), "nonconvergent", &simulator, &digest).unwrap();
    store.record_limits(run, &plan.file.limits).unwrap();
    let grid = Grid { slews: vec![10e-12, 100e-12], loads: vec![5e-15, 20e-15] };
    for setup in &setups {
        for arc in &setup.arcs {
            let reason = left_out.contains(&setup.job.cell.as_str()).then_some(LEFT_OUT);
            store.save_grid(run, &setup.job, &arc.name(), &grid, reason).unwrap();
            if setup.job.cell == "inv_8" {
                for point in table::grid_points(arc, &grid, grid::expected(&grid, arc)) {
                    let (_, row) = setup.case(&point).unwrap();
                    let raw = common::raw(point.rising, 30e-12, 40e-12, 2e-15, 20e-15, 16e-15);
                    store.record(&row, run, &Ok(raw), 0.1).unwrap();
                }
            }
        }
    }
    setups
}

/// Hand results from the operating point at every point of inv_8 but the first, 1 ps
/// slower than after the opposite edge, so that only the first is simulated.
fn answer_all_but_one(store_path: &Path, plan_path: &Path, setups: &[pirb::simulation::cases::Setup]) {
    answer_from(store_path, plan_path, setups, 1);
}

/// The same from the point given on, so that the points before it are simulated.
fn answer_from(store_path: &Path, plan_path: &Path, setups: &[pirb::simulation::cases::Setup], first: usize) {
    let inv_8 = setups.iter().find(|setup| setup.job.cell == "inv_8").unwrap();
    let arc = &inv_8.arcs[0];
    let grid = Grid { slews: vec![10e-12, 100e-12], loads: vec![5e-15, 20e-15] };
    let points = table::grid_points(arc, &grid, grid::expected(&grid, arc));
    let mut own = Store::open(&preceding::store_path(store_path)).unwrap();
    let run = own.begin_run("preceding-preceding", &plan_path.display().to_string(), "default", "hand").unwrap();
    for point in &points[first..] {
        let (_, row) = inv_8.case_with(point, false).unwrap();
        own.record(&row, run, &Ok(common::raw(point.rising, 31e-12, 40e-12, 2e-15, 20e-15, 16e-15)), 0.1).unwrap();
    }
}

fn pirb(args: &[&str], paths: &[&Path]) -> (bool, String) {
    let output = Command::new(env!("CARGO_BIN_EXE_pirb")).args(args).args(paths).output().unwrap();
    (output.status.success(), format!("{}{}", String::from_utf8_lossy(&output.stdout), String::from_utf8_lossy(&output.stderr)))
}

fn refused(plan_path: &Path, store_path: &Path) -> String {
    let error = preceding::compare(plan_path, store_path, 1, "pirb preceding").err().expect("the comparison ran");
    assert!(!preceding::store_path(store_path).exists(), "the operating-point store was made for {error:#}");
    format!("{error:#}")
}

#[test]
fn a_garbled_result_or_grid_fails_with_its_cause() {
    let (folder, plan_path, plan) = plan_in("garbled", PENDING);
    let store_path = folder.join("pirb.sqlite");
    let setups = store(&store_path, &plan_path, &plan, "preceding", &["buf_1"]);
    let inv_8 = setups.iter().find(|setup| setup.job.cell == "inv_8").unwrap();
    let arc = &inv_8.arcs[0];
    let grid = Grid { slews: vec![10e-12, 100e-12], loads: vec![5e-15, 20e-15] };
    let point = &table::grid_points(arc, &grid, grid::expected(&grid, arc))[0];
    let key = inv_8.case(point).unwrap().0.key;
    let connection = rusqlite::Connection::open(&store_path).unwrap();

    // a result that is not JSON
    connection.execute("update results set raw = '{\"window\":' where key = ?1", [&key]).unwrap();
    let error = refused(&plan_path, &store_path);
    assert!(error.contains(&format!("garbled result of case {key}")) && !error.contains("has no result"), "{error}");
    connection.execute("delete from results where key = ?1", [&key]).unwrap();
    let error = refused(&plan_path, &store_path);
    assert!(error.contains(&format!("{} has no result for inv_8 A:Y:-", store_path.display())), "{error}");

    // a grid that is not JSON, and one whose slews are a blob
    connection.execute("update grids set slews = '[1e-11,' where cell = 'inv_8'", []).unwrap();
    let error = refused(&plan_path, &store_path);
    assert!(error.contains("the stored grid of sky130hd tt-nonconvergent inv_8 A:Y:- is garbled") && !error.contains("has no grid"), "{error}");
    connection.execute("update grids set slews = x'5b312c325d' where cell = 'inv_8'", []).unwrap();
    let error = refused(&plan_path, &store_path);
    let named = error.contains("slews") || error.contains("the stored grid of sky130hd tt-nonconvergent inv_8 A:Y:-");
    assert!(error.contains(&store_path.display().to_string()) && named && !error.contains("has no grid"), "{error}");
    drop(connection);
    std::fs::remove_dir_all(&folder).unwrap();
}

#[test]
fn a_store_of_another_plan_is_refused() {
    let (folder, plan_path, plan) = plan_in("foreign", PENDING);
    let store_path = folder.join("pirb.sqlite");
    store(&store_path, Path::new("plans/other.toml"), &plan, "other", &["buf_1"]);
    let error = refused(&plan_path, &store_path);
    let wanted = format!("the store {} does not hold the grids of plan preceding ({}) with 16 points per axis", store_path.display(), plan_path.display());
    assert!(error.contains(&wanted) && error.contains("run 1 of plan other (plans/other.toml) made the grids of sky130hd tt-nonconvergent inv_8 A:Y:-"), "{error}");
    std::fs::remove_dir_all(&folder).unwrap();
}

#[test]
fn a_left_out_cell_needs_a_pending_row() {
    let (folder, plan_path, plan) = plan_in("unnamed", "signoff/pending");
    let store_path = folder.join("pirb.sqlite");
    store(&store_path, &plan_path, &plan, "preceding", &["buf_1"]);
    let error = refused(&plan_path, &store_path);
    assert!(error.contains("sky130hd tt-nonconvergent buf_1 is left out of its library, and no row of signoff/pending names it") && error.contains(LEFT_OUT), "{error}");
    std::fs::remove_dir_all(&folder).unwrap();

    // a row of an arc that buf_1 does not have excuses nothing
    let (folder, plan_path, plan) = plan_in("stray", "tests/cases/preceding/pending_no_such_arc");
    let store_path = folder.join("pirb.sqlite");
    store(&store_path, &plan_path, &plan, "preceding", &["buf_1"]);
    let error = refused(&plan_path, &store_path);
    assert!(error.contains("pirb:left_out:sky130hd/tt-nonconvergent/buf_1/no_such_arc"), "{error}");
    std::fs::remove_dir_all(&folder).unwrap();

    // every cell left out leaves nothing to compare
    let (folder, plan_path, plan) = plan_in("every", PENDING);
    let store_path = folder.join("pirb.sqlite");
    store(&store_path, &plan_path, &plan, "preceding", &["buf_1", "inv_8"]);
    let error = refused(&plan_path, &store_path);
    assert!(error.contains(&format!("every cell of plan {} is left out, so no point was compared", plan_path.display())), "{error}");
    std::fs::remove_dir_all(&folder).unwrap();
}

#[test]
fn a_page_that_cannot_be_written_fails_before_any_case() {
    let (folder, plan_path, plan) = plan_in("page", PENDING);
    let store_path = folder.join("pirb.sqlite");
    store(&store_path, &plan_path, &plan, "preceding", &["buf_1"]);
    std::fs::write(folder.join("file"), "").unwrap();
    let page = folder.join("file").join("page.rst");
    let (passed, text) = pirb(&["preceding"], &[&plan_path, Path::new("--report"), &page, Path::new("--jobs"), Path::new("2"), Path::new("--store"), &store_path]);
    assert!(!passed && text.contains(&format!("cannot write the page {}: {} is not a folder", page.display(), folder.join("file").display())), "{text}");
    assert!(!text.contains("cases in") && !preceding::store_path(&store_path).exists(), "{text}");
    std::fs::remove_dir_all(&folder).unwrap();
}

#[test]
fn a_point_that_fails_from_the_operating_point_is_listed_with_its_error() {
    let (folder, plan_path, plan) = plan_in("failing", PENDING);
    let store_path = folder.join("pirb.sqlite");
    let setups = store(&store_path, &plan_path, &plan, "preceding", &["buf_1"]);
    answer_all_but_one(&store_path, &plan_path, &setups);

    let page = folder.join("page.rst");
    let (passed, text) = pirb(&["preceding"], &[&plan_path, Path::new("--report"), &page, Path::new("--jobs"), Path::new("2"), Path::new("--store"), &store_path]);
    assert!(!passed && text.contains(&format!("1 of 8 points failed from the operating point, listed in {}", page.display())), "{text}");
    assert!(text.contains("pirb: 1 cases in 1 transients to simulate"), "{text}");

    // the point with ngspice's error, on the page and in the printout, and the rest compared
    let written = std::fs::read_to_string(&page).unwrap();
    let failed: Vec<&str> = written.lines().filter(|line| line.starts_with("- sky130hd inv_8 ")).collect();
    assert!(failed.len() == 1 && failed[0].starts_with("- sky130hd inv_8 A:Y:- rise edge, slew 10.0 ps, load 5.00 fF: "), "{written}");
    assert!(failed[0].to_lowercase().contains("timestep too small") && text.contains(failed[0]), "{written}\n{text}");
    assert!(written.contains("sky130hd  inv_8  7       -1.00 ps (30.0 against 31.0)"), "{written}");

    // buf_1 is passed over with its reason
    let skipped = format!("- sky130hd tt-nonconvergent buf_1 ({LEFT_OUT}), pending as ``pirb:left_out:sky130hd/tt-nonconvergent/buf_1``");
    assert!(written.contains(&skipped) && text.contains(&skipped), "{written}");
    let own = rusqlite::Connection::open(preceding::store_path(&store_path)).unwrap();
    let count = |cell: &str, status: &str| -> i64 {
        own.query_row("select count(*) from cases where cell = ?1 and status = ?2", [cell, status], |row| row.get(0)).unwrap()
    };
    assert_eq!((count("inv_8", "failed"), count("inv_8", "ok"), count("buf_1", "failed") + count("buf_1", "ok")), (1, 7, 0));
    drop(own);
    std::fs::remove_dir_all(&folder).unwrap();
}

#[test]
fn a_store_that_fails_during_the_round_ends_the_command_with_its_error() {
    let (folder, plan_path, plan) = plan_in("store", PENDING);
    let store_path = folder.join("pirb.sqlite");
    let setups = store(&store_path, &plan_path, &plan, "preceding", &["buf_1"]);
    answer_all_but_one(&store_path, &plan_path, &setups);

    // the model load of the one session is refused, as on a full disk
    let own = rusqlite::Connection::open(preceding::store_path(&store_path)).unwrap();
    own.execute_batch("create trigger refuse before insert on sessions begin select raise(abort, 'no room for the session'); end;").unwrap();
    drop(own);
    let page = folder.join("page.rst");
    let (passed, text) = pirb(&["preceding"], &[&plan_path, Path::new("--report"), &page, Path::new("--jobs"), Path::new("2"), Path::new("--store"), &store_path]);
    assert!(!passed && text.contains("simulating from the operating point") && text.contains("no room for the session"), "{text}");
    assert!(!page.exists() && !text.contains("points failed"), "{text}");
    std::fs::remove_dir_all(&folder).unwrap();
}

#[test]
fn a_flip_flop_is_passed_over_with_its_reason() {
    let (folder, plan_path, plan) = plan_of("flip-flop", PENDING, &["inv_8", "buf_1", "dfrtp_1"]);
    let store_path = folder.join("pirb.sqlite");
    let setups = store(&store_path, &plan_path, &plan, "preceding", &["buf_1"]);
    answer_from(&store_path, &plan_path, &setups, 0);

    // inv_8 is compared from the stored results alone, and dfrtp_1 is listed with the reason
    let page = folder.join("page.rst");
    let (passed, text) = pirb(&["preceding"], &[&plan_path, Path::new("--report"), &page, Path::new("--jobs"), Path::new("2"), Path::new("--store"), &store_path]);
    assert!(passed, "{text}");
    let written = std::fs::read_to_string(&page).unwrap();
    let listed = "These flip-flops were not simulated, because a flip-flop's edges are never measured from the operating point, \
                  which can settle in either state:\n\n- sky130hd tt-nonconvergent dfrtp_1\n";
    assert!(written.contains(listed) && text.contains(listed), "{written}");
    assert!(written.contains("sky130hd  inv_8  8       -1.00 ps (30.0 against 31.0)") && !written.contains("  dfrtp_1  "), "{written}");
    let own = rusqlite::Connection::open(preceding::store_path(&store_path)).unwrap();
    let count: i64 = own.query_row("select count(*) from cases where cell = 'dfrtp_1'", [], |row| row.get(0)).unwrap();
    assert_eq!(count, 0);
    drop(own);
    std::fs::remove_dir_all(&folder).unwrap();

    // a plan whose only cell left to compare is a flip-flop compares nothing, and fails
    let (folder, plan_path, plan) = plan_of("flip-flop-alone", PENDING, &["inv_8", "buf_1", "dfrtp_1"]);
    let store_path = folder.join("pirb.sqlite");
    store(&store_path, &plan_path, &plan, "preceding", &["buf_1", "inv_8"]);
    let error = refused(&plan_path, &store_path);
    let wanted = format!("plan {} has no cell to compare, since every cell that is not left out is a flip-flop (sky130hd tt-nonconvergent dfrtp_1)", plan_path.display());
    assert!(error.contains(&wanted), "{error}");
    std::fs::remove_dir_all(&folder).unwrap();
}
