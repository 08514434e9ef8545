use sha2::{Digest, Sha256};
use std::process::Command;

fn main() {
    // Measurement version, from the code without its tests and use lines. A module that
    // moves changes the use lines, and would otherwise change every case key.
    let source = std::fs::read_to_string("src/simulation/measure.rs").expect("src/simulation/measure.rs is missing");
    let code = source.split("#[cfg(test)]").next().unwrap_or_default();
    let code: String = code.lines().filter(|line| !line.starts_with("use ")).map(|line| format!("{line}\n")).collect();
    let digest = Sha256::digest(code.as_bytes());
    let version: String = digest.iter().map(|byte| format!("{byte:02x}")).collect();
    println!("cargo:rustc-env=PIRB_MEASURE_VERSION={version}");
    println!("cargo:rerun-if-changed=src/simulation/measure.rs");

    // libngspice through pkg-config
    let output = Command::new("pkg-config")
        .args(["--libs-only-L", "ngspice"])
        .output()
        .expect("pkg-config is needed to find libngspice");
    if !output.status.success() {
        panic!("pkg-config does not know ngspice; install libngspice and its ngspice.pc");
    }
    for flag in String::from_utf8_lossy(&output.stdout).split_whitespace() {
        if let Some(dir) = flag.strip_prefix("-L") {
            println!("cargo:rustc-link-search=native={dir}");
            println!("cargo:rustc-link-arg=-Wl,-rpath,{dir}");
        }
    }
    println!("cargo:rustc-link-lib=dylib=ngspice");
}
