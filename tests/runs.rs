use std::process::Command;

#[test]
fn a_case_that_cannot_converge_fails_the_run() {
    let folder = std::env::temp_dir().join(format!("pirb-runs-{}", std::process::id()));
    let _ = std::fs::remove_dir_all(&folder);
    std::fs::create_dir_all(&folder).unwrap();
    let output = Command::new(env!("CARGO_BIN_EXE_pirb"))
        .args(["run", "tests/cases/nonconvergent.toml", "--jobs", "1", "--store"])
        .arg(folder.join("pirb.sqlite"))
        .output()
        .unwrap();
    let text = format!("{}{}", String::from_utf8_lossy(&output.stdout), String::from_utf8_lossy(&output.stderr));
    assert!(!output.status.success(), "the run passed: {text}");
    assert!(text.to_lowercase().contains("timestep too small"), "no error text: {text}");
    assert!(text.contains("cases failed"), "no count of failures: {text}");
    std::fs::remove_dir_all(folder).unwrap();
}

#[test]
fn a_missing_netlist_fails_the_run() {
    let folder = std::env::temp_dir().join(format!("pirb-runs-netlist-{}", std::process::id()));
    let _ = std::fs::remove_dir_all(&folder);
    std::fs::create_dir_all(&folder).unwrap();
    let output = Command::new(env!("CARGO_BIN_EXE_pirb"))
        .args(["run", "tests/cases/missing_netlist.toml", "--jobs", "1", "--store"])
        .arg(folder.join("pirb.sqlite"))
        .output()
        .unwrap();
    let text = String::from_utf8_lossy(&output.stderr).into_owned();
    assert!(!output.status.success());
    assert!(text.contains("netlist"), "{text}");
    std::fs::remove_dir_all(folder).unwrap();
}
