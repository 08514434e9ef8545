library ("cells_ss") {
    /* cell ("sky130_fd_sc_hd__a21oi_2") is left out of this file */
    cell ("sky130_fd_sc_hd__inv_8") {
        cell_footprint : "sky130_fd_sc_hd__inv";
        timing () {
            cell_rise ("del_1_7_7") {
                values ("0.1, 0.2");
            }
        }
    }
    cell ( "sky130_fd_sc_hd__dfrtp_1" ) {
        cell_footprint : "sky130_fd_sc_hd__dfrtp";
    }
}
