# names a netlist that is not there
name = "nokit"
prefix = "sky130_fd_sc_hd__"
models = "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice"
netlist = "build/extracted/nokit/{cell}.spice"
lef = "tests/cases/kit_check/cells.lef"
power = ["VPWR", "VPB"]
ground = ["VGND", "VNB"]
pg_types = { VPWR = "primary_power", VGND = "primary_ground", VPB = "nwell", VNB = "pwell" }
sources = ["tests/cases/kit_check/nokit.spice"]
libraries = ["tests/cases/kit_check/cells_*.lib"]

[corner.tt]
section = "tt"
vdd = 1.8
temp = 25
header = "tests/cases/header_hd.lib"
