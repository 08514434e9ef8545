library ("paths_garbled") {
    time_unit : "1ns";
    cell ("sky130_fd_sc_hd__inv_8") {
        pin ("A" {
            direction : "input";
    }
