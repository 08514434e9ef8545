/* a stand-in for a written library: the report reads only its SHA-256 */
library (pirb_sky130hd_tt) {
}
