use pirb::simulation::measure::{Crossing, Raw};

/// A result of inv_8 written by hand: the input crosses 0.9 V at 50 ns, the output
/// crosses 0.9 V `delay` later and the slew thresholds (0.36 V and 1.44 V) `slew` apart
/// around it. VPWR delivers `supply`, the load takes `load` and A delivers `input`.
pub fn raw(rising_input: bool, delay: f64, slew: f64, supply: f64, load: f64, input: f64) -> Raw {
    let start = 50e-9;
    let output_rises = !rising_input;
    let (first, second) = if output_rises { (0.36, 1.44) } else { (1.44, 0.36) };
    let crossing = |signal: &str, volts: f64, rising: bool, time: f64| Crossing { signal: signal.into(), volts, rising, time };
    let mut raw = Raw {
        crossings: vec![
            crossing("input", 0.9, rising_input, start),
            crossing("output", first, output_rises, start + delay - slew / 2.0),
            crossing("output", 0.9, output_rises, start + delay),
            crossing("output", second, output_rises, start + delay + slew / 2.0),
        ],
        window: 2e-9,
        ..Raw::default()
    };
    for (source, charge) in [("v_vpwr", -supply), ("v_vpb", 0.0), ("v_vgnd", supply - load), ("v_vnb", 0.0), ("v_load", load), ("v_a", -input)] {
        raw.charges.insert(source.into(), charge);
    }
    for source in ["v_vpwr", "v_vpb"] {
        raw.static_before.insert(source.into(), 0.0);
        raw.static_after.insert(source.into(), 0.0);
    }
    raw
}
