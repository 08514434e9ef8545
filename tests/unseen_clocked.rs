use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

use pirb::checks::unseen::clocked::{self, Pins};
use pirb::checks::unseen::{parse, simulate, within};
use pirb::kits::sweep::Plan;
use pirb::simulation::cases::{Point, Setup};
use pirb::simulation::run::{Request, Runner};
use pirb::simulation::store::Store;
use pirb::tables::grid::FIRST_LOAD;

fn setup(folder: &Path) -> Setup {
    let mut plan = Plan::load(Path::new("tests/cases/plan_clocked.toml")).unwrap();
    plan.converted = folder.join("netlists");
    pirb::flow::setups(&plan, "simulator").unwrap().remove(0)
}

#[test]
fn every_table_edge_reads_its_state_in_the_batch() {
    let folder = std::env::temp_dir().join(format!("pirb-unseen-clocked-states-{}", std::process::id()));
    let _ = std::fs::remove_dir_all(&folder);
    let setup = setup(&folder);
    let pins = Pins::of(&setup.cell).unwrap();
    let mut points = Vec::new();
    for arc in &setup.arcs {
        for edges in clocked::transients(arc) {
            let name = format!("s{}", points.len());
            points.push(clocked::point(&setup, &pins, arc, &edges, 20e-12, FIRST_LOAD, &name).unwrap());
        }
    }

    // falling CLK in D&RESET_B&!Q with D raised before the clock rise instead of after it,
    // so that the rise captures it and Q is high when CLK falls
    let arc = setup.arc("CLK:hidden:D.1-RESET_B.1-Q.0").unwrap();
    let mut spoiled = clocked::point(&setup, &pins, arc, &[false], 20e-12, FIRST_LOAD, "spoiled").unwrap();
    let data = spoiled.alter.iter().position(|line| line.starts_with("alter @v_d[pwl] = [ 0e0 0e0 ")).unwrap();
    spoiled.alter[data] = "alter @v_d[pwl] = [ 0 0 5e-10 0 5.5e-10 1.8 ]".to_string();

    let mut all = points.clone();
    all.push(spoiled.clone());
    let deck = clocked::render(&setup, &all).unwrap();
    let output = simulate(&deck, &setup.options.init, &folder.join("batch")).unwrap();
    let figures = parse(&output).unwrap();

    // each of the 32 table edges printed the four levels it was built for
    let windows: Vec<clocked::Window> = points.iter().flat_map(|point| point.edges.clone()).collect();
    assert_eq!(windows.len(), 32);
    let mut levels: BTreeMap<String, f64> = BTreeMap::new();
    for window in &windows {
        for (pin, high) in &window.built {
            let volts = figures[&format!("state_{}_{}", window.name, pin.to_lowercase())];
            assert!((volts - if *high { 1.8 } else { 0.0 }).abs() < 0.18, "{} {pin} at {volts} V", window.label);
            levels.insert(format!("{} {pin}", window.name), volts);
        }
        assert!(figures[&format!("energy_{}", window.name)].is_finite());
    }
    assert_eq!(levels.len(), 4 * 32);
    clocked::check_states(&figures, &windows, 1.8).unwrap();

    let error = clocked::check_states(&figures, &spoiled.edges, 1.8).unwrap_err().to_string();
    assert_eq!(
        error,
        "the state before the fall edge of dfrtp_1 CLK:hidden:D.1-RESET_B.1-Q.0 at slew 2.0000e-11 load 5.0000e-16 was CLK=1 D=1 Q=1 RESET_B=1 \
         where the point was built for CLK=1 D=1 Q=0 RESET_B=1"
    );
    std::fs::remove_dir_all(&folder).unwrap();
}

#[test]
fn batch_energy_against_the_products_own_case() {
    let folder = std::env::temp_dir().join(format!("pirb-unseen-clocked-product-{}", std::process::id()));
    let _ = std::fs::remove_dir_all(&folder);
    let mut plan = Plan::load(Path::new("tests/cases/plan_clocked.toml")).unwrap();
    plan.converted = folder.join("netlists");
    let simulator = pirb::simulation::ngspice::library_identity().unwrap();
    let setups = pirb::flow::setups(&plan, &simulator).unwrap();
    let setup = &setups[0];

    // the clock arc at 500 ps and 50 fF, whose Q edges differ by about 2 fJ, and the
    // hidden CLK group in !D&RESET_B&!Q at 500 ps
    let slew = 500e-12;
    let cases = [("CLK:Q:-", true, 50e-15, Some(0.5e-9)), ("CLK:Q:-", false, 50e-15, Some(0.5e-9)), ("CLK:hidden:D.0-RESET_B.1-Q.0", true, FIRST_LOAD, None), ("CLK:hidden:D.0-RESET_B.1-Q.0", false, FIRST_LOAD, None)];
    let mut requests = Vec::new();
    for (arc, rising, load, expected) in cases {
        let (spec, row) = setup.case(&Point { arc: arc.into(), rising, slew, load, expected }).unwrap();
        requests.push(Request { setup: 0, spec, row });
    }
    let keys: Vec<String> = requests.iter().map(|request| request.spec.key.clone()).collect();
    let store = Store::open(&folder.join("pirb.sqlite")).unwrap();
    let run = store.begin_run("unseen-clocked", "tests/cases/plan_clocked.toml", "default", &simulator).unwrap();
    let mut runner = Runner::new(store, run, 2, folder.join("runs")).unwrap();
    runner.executable = PathBuf::from(env!("CARGO_BIN_EXE_pirb"));
    let answers = runner.execute(&setups, requests).unwrap();
    let mut product = Vec::new();
    for ((arc, rising, _, _), key) in cases.iter().zip(&keys) {
        let arc = setup.arc(arc).unwrap();
        product.push(pirb::tables::table::figures(setup, arc, *rising, &answers[key]).unwrap().energy);
    }

    // the batch's own points: the clock arc's edges one by one, the hidden group's in one transient
    let pins = Pins::of(&setup.cell).unwrap();
    let clock = setup.arc("CLK:Q:-").unwrap();
    let hidden = setup.arc("CLK:hidden:D.0-RESET_B.1-Q.0").unwrap();
    assert_eq!(clocked::transients(hidden), [vec![true, false]]);
    let points = [
        clocked::point(setup, &pins, clock, &[true], slew, 50e-15, "p0").unwrap(),
        clocked::point(setup, &pins, clock, &[false], slew, 50e-15, "p1").unwrap(),
        clocked::point(setup, &pins, hidden, &[true, false], slew, FIRST_LOAD, "p2").unwrap(),
    ];
    let output = simulate(&clocked::render(setup, &points).unwrap(), &setup.options.init, &folder.join("batch")).unwrap();
    let figures = parse(&output).unwrap();
    let windows: Vec<clocked::Window> = points.iter().flat_map(|point| point.edges.clone()).collect();
    clocked::check_states(&figures, &windows, 1.8).unwrap();
    let batch: Vec<f64> = windows.iter().map(|window| figures[&format!("energy_{}", window.name)]).collect();

    // each within the unseen bound, and neither a doubled figure nor the other edge's
    for (index, (ours, theirs)) in product.iter().zip(&batch).enumerate() {
        let other = product[index ^ 1];
        println!("{} {}: product {:.4} fJ, batch {:.4} fJ, other edge {:.4} fJ", cases[index].0, cases[index].1, ours * 1e15, theirs * 1e15, other * 1e15);
        assert!(within(*ours, *theirs), "{index}: {ours:e} against {theirs:e}");
        assert!(!within(2.0 * ours, *theirs) && !within(other, *theirs), "{index}: {ours:e} and {other:e} against {theirs:e}");
    }
    std::fs::remove_dir_all(&folder).unwrap();
}
