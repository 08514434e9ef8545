use std::path::{Path, PathBuf};

use pirb::kits::sweep::Plan;
use pirb::simulation::cases::Point;
use pirb::simulation::run::{Request, Runner};
use pirb::simulation::store::{Grid, Store};
use pirb::tables::grid::{expected, SPEC_SHARE, SPEC_TIME};
use pirb::tables::libread;

// The geometric middles of the last slew interval of the first 5-point grid, 428.6 ps
// to 1.5 ns, and of its load interval from 8.41 fF to 34.49 fF, where the clear delay
// bends in both axes and bilinear interpolation of that grid is off by about 5 %. The
// refined grid splits both there, so the second point takes the middles of its last
// slew interval and of its load interval from 8.41 fF to 17.03 fF.
const POINTS: [(f64, f64); 2] = [(801.8e-12, 17.03e-15), (1096.7e-12, 11.97e-15)];

#[test]
fn the_committed_clear_table_holds_between_its_grid_points() {
    let library = std::fs::read_to_string("lib/sky130hd/tt.lib").unwrap();
    let library = liberty_io::read_liberty_chars(library.chars()).unwrap();
    let cell = libread::cell(&library, "sky130_fd_sc_hd__dfrtp_1").unwrap();
    let clear = libread::timing_groups(cell).unwrap().into_iter().find(|group| group.pin == "Q" && group.related_pin == "RESET_B").unwrap();
    let table = clear.cell_fall.unwrap();

    // CLK low and Q high when RESET_B falls, as ci.toml's job runs it
    let folder = std::env::temp_dir().join(format!("pirb-clear-table-{}", std::process::id()));
    let _ = std::fs::remove_dir_all(&folder);
    let mut plan = Plan::load(Path::new("plans/ci.toml")).unwrap();
    plan.converted = folder.join("netlists");
    let simulator = pirb::simulation::ngspice::library_identity().unwrap();
    let setups: Vec<_> = pirb::flow::setups(&plan, &simulator).unwrap().into_iter().filter(|setup| setup.job.kit == "sky130hd" && setup.job.cell == "dfrtp_1").collect();
    assert_eq!(setups.len(), 1);
    let setup = &setups[0];
    let arc = setup.arc("RESET_B:Q:CLK.0-D.1").unwrap();
    let grid = Grid { slews: table.index_1.iter().map(|slew| slew * 1e-9).collect(), loads: table.index_2.iter().map(|load| load * 1e-12).collect() };
    let mut requests = Vec::new();
    for (slew, load) in POINTS {
        let point = Point { arc: arc.name(), rising: false, slew, load, expected: expected(&grid, arc)(slew, load) };
        let (spec, row) = setup.case(&point).unwrap();
        requests.push(Request { setup: 0, spec, row });
    }
    let keys: Vec<String> = requests.iter().map(|request| request.spec.key.clone()).collect();

    let store = Store::open(&folder.join("pirb.sqlite")).unwrap();
    let run = store.begin_run("clear-table", "plans/ci.toml", "default", &simulator).unwrap();
    let mut runner = Runner::new(store, run, 1, folder.join("runs")).unwrap();
    runner.executable = PathBuf::from(env!("CARGO_BIN_EXE_pirb"));
    let answers = runner.execute(&setups, requests).unwrap();

    let mut misses = Vec::new();
    for ((slew, load), key) in POINTS.iter().zip(&keys) {
        let simulated = pirb::tables::table::figures(setup, arc, false, &answers[key]).unwrap().delay.unwrap();
        let written = table.at(slew * 1e9, load * 1e12).unwrap() * 1e-9;
        let bound = (SPEC_SHARE * simulated).max(SPEC_TIME);
        let place = format!("clear at {:.1} ps, {:.2} fF", slew * 1e12, load * 1e15);
        println!("{place}: simulated {:.2} ps, written {:.2} ps, {:+.2} %, {:.3} of the bound", simulated * 1e12, written * 1e12, (written / simulated - 1.0) * 100.0, (written - simulated).abs() / bound);
        if (written - simulated).abs() > bound {
            misses.push(format!("{place}: the table gives {:.2} ps where ngspice gives {:.2} ps", written * 1e12, simulated * 1e12));
        }
    }
    assert!(misses.is_empty(), "{}", misses.join("\n"));
    std::fs::remove_dir_all(&folder).unwrap();
}
