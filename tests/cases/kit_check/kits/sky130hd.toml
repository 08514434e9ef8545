# a stand-in for the sky130hd kit whose ss Liberty lacks a21oi_2
name = "sky130hd"
prefix = "sky130_fd_sc_hd__"
models = "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice"
netlist = "build/extracted/{cell}.spice"
lef = "tests/cases/kit_check/cells.lef"
power = ["VPWR", "VPB"]
ground = ["VGND", "VNB"]
pg_types = { VPWR = "primary_power", VGND = "primary_ground", VPB = "nwell", VNB = "pwell" }
sources = ["tests/cases/kit_check/cells.spice", "tests/cases/kit_check/cells.cdl"]
libraries = ["tests/cases/kit_check/cells_*.lib"]

[corner.tt]
section = "tt"
vdd = 1.8
temp = 25
header = "tests/cases/header_hd.lib"
