use std::path::{Path, PathBuf};

use pirb::kits::sweep::Plan;
use pirb::simulation::cases::LAST_SLEW;
use pirb::simulation::run::Runner;
use pirb::simulation::store::Store;
use pirb::tables::grid;

#[test]
fn a_capped_job_is_judged_on_its_first_grid_alone() {
    let folder = std::env::temp_dir().join(format!("pirb-grids-capped-{}", std::process::id()));
    let _ = std::fs::remove_dir_all(&folder);
    let mut plan = Plan::load(Path::new("tests/cases/plan_capped.toml")).unwrap();
    plan.converted = folder.join("netlists");
    let simulator = pirb::simulation::ngspice::library_identity().unwrap();
    let setups = pirb::flow::setups(&plan, &simulator).unwrap();
    let store_path = folder.join("pirb.sqlite");
    let store = Store::open(&store_path).unwrap();
    let run = store.begin_run("capped", "tests/cases/plan_capped.toml", "default", &simulator).unwrap();
    let mut runner = Runner::new(store, run, 2, folder.join("runs")).unwrap();
    runner.executable = PathBuf::from(env!("CARGO_BIN_EXE_pirb"));
    let done = grid::characterise(&mut runner, &setups).unwrap();

    // three slews from 10 ps to 1.5 ns and three loads up to the load limit, never split
    let [job] = done.as_slice() else { panic!("{} jobs characterised", done.len()) };
    let slews = grid::first_slews(3);
    assert!((slews[1] - (10e-12f64 * 1.5e-9).sqrt()).abs() < 1e-21, "{slews:?}");
    let loads = [0.5e-15, (0.5e-15 * job.load_limit).sqrt(), job.load_limit];
    assert_eq!(job.tables.len(), 1);
    let tables = &job.tables[0];
    assert_eq!(tables.grid.slews, slews);
    assert_eq!(tables.grid.loads.len(), 3);
    for (load, want) in tables.grid.loads.iter().zip(loads) {
        assert!((load / want - 1.0).abs() < 1e-12, "{:?} against {loads:?}", tables.grid.loads);
    }
    let (stored, reason) = runner.store.grid("sky130hd", "tt", "buf_1", &tables.arc.name()).unwrap().unwrap();
    assert_eq!(stored, tables.grid);

    // the centres were judged, and only a miss past the specification's bound leaves the table out
    let [(arc, share, _)] = job.midpoints.as_slice() else { panic!("{:?}", job.midpoints) };
    assert_eq!(*arc, tables.arc.name());
    assert_eq!(reason.is_some(), *share > 1.0, "{share} {reason:?}");
    assert_eq!(job.left_out.len(), usize::from(*share > 1.0), "{:?}", job.left_out);
    if let Some(reason) = reason {
        assert!(reason.contains("after the cell's 0 rounds of splitting"), "{reason}");
    }

    // every case lies on the grid, at a centre or in the load search, and none at an edge midpoint
    let connection = rusqlite::Connection::open(&store_path).unwrap();
    let mut statement = connection.prepare("select slew, load from cases where run = ?1").unwrap();
    let points: Vec<(f64, f64)> = statement.query_map([run], |row| Ok((row.get(0)?, row.get(1)?))).unwrap().map(Result::unwrap).collect();
    let grid = &tables.grid;
    let centres: Vec<(f64, f64)> =
        (0..2).flat_map(|i| (0..2).map(move |j| (0.5 * (grid.slews[i] + grid.slews[i + 1]), 0.5 * (grid.loads[j] + grid.loads[j + 1])))).collect();
    let (mut corners, mut judged) = (0, 0);
    for (slew, load) in &points {
        let corner = grid.slews.contains(slew) && grid.loads.contains(load);
        let centre = centres.contains(&(*slew, *load));
        assert!(corner || centre || *slew == LAST_SLEW, "a case at slew {slew:e} load {load:e}");
        corners += usize::from(corner);
        judged += usize::from(centre);
    }
    assert_eq!((corners, judged), (2 * 9, 2 * 4), "{points:?}");
    drop(statement);
    drop(connection);
    std::fs::remove_dir_all(&folder).unwrap();
}
