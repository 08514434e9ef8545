name = "clocked"
cells = "cells.toml"

[sweep]
new = { kit = ["sky130hd"], corner = ["tt"], options = ["default"], cell = ["dfrtp_1"] }

[options.default]
init = ["set ngbehavior=hsa", "set ng_nomodcheck", "set num_threads=1"]

[limits]
max_points = 50000
load_search_rounds = 8
refine_rounds = 6
axis_points = 16
chunk_seconds = 60
