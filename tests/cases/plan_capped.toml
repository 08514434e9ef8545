# hd buf_1 on a grid of three points per axis that is judged but never split
name = "capped"
cells = "cells.toml"

[sweep]
new = { kit = ["sky130hd"], corner = ["tt"], options = ["default"], cell = ["buf_1"] }

[options.default]
init = ["set ngbehavior=hsa", "set ng_nomodcheck", "set num_threads=1"]

[limits]
max_points = 50000
load_search_rounds = 8
refine_rounds = 6
axis_points = 16
chunk_seconds = 60

[cell_limits.buf_1]
first_points = 3
axis_points = 3
refine_rounds = 0
