name = "nokit"
prefix = "sky130_fd_sc_hd__"
models = "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice"
netlist = "build/extracted/{cell}.spice"
lef = "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef"
power = ["VPWR", "VPB"]
ground = ["VGND", "VNB"]
pg_types = { VPWR = "primary_power", VGND = "primary_ground", VPB = "nwell", VNB = "pwell" }

[model_sets]
older-models = "$PDK_ROOT/sky130A/libs.tech/ngspice/sky130.lib.spice"

[corner.tt]
section = "tt"
vdd = 1.8
temp = 25
header = "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"
