# plan.toml with nand2_1 alone, whose library would hold no cell
name = "left_out"
cells = "cells.toml"
output = "build/left_out"
pending = "tests/cases/left_out/pending"

[sweep]
new = { kit = ["sky130hdll"], corner = ["tt"], options = ["default"], cell = ["nand2_1"] }

[options.default]
init = ["set ngbehavior=hsa", "set ng_nomodcheck", "set num_threads=1"]

[limits]
max_points = 50000
load_search_rounds = 8
refine_rounds = 1
axis_points = 7
chunk_seconds = 60
