# plan.toml by its name without the diff's job, whose grids the bench can't sample
name = "read_only"
cells = "cells.toml"
output = "build/read_only"

[sweep]
new = { kit = ["sky130hdll"], corner = ["tt"], options = ["default"], cell = ["buf_1"] }

[options.default]
init = ["set ngbehavior=hsa", "set ng_nomodcheck", "set num_threads=1"]

[limits]
max_points = 50000
load_search_rounds = 8
refine_rounds = 1
axis_points = 7
chunk_seconds = 60
