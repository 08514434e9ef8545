# hdll buf_1, and buf_1 again under Gear integration on its grid points for the diff.
# With 7 points per axis, the first grid's count, no interval is split, and buf_1's worst
# centre is at 0.66 of the bound. Tests run a copy with an output folder of their own.
name = "read_only"
cells = "cells.toml"
output = "build/read_only"

[sweep]
new = { kit = ["sky130hdll"], corner = ["tt"], options = ["default"], cell = ["buf_1"] }
add = [{ kit = ["sky130hdll"], corner = ["tt"], options = ["gear"], cell = ["buf_1"] }]

[options.default]
init = ["set ngbehavior=hsa", "set ng_nomodcheck", "set num_threads=1"]

[options.gear]
init = ["set ngbehavior=hsa", "set ng_nomodcheck", "set num_threads=1"]
commands = ["option method=gear"]

[[pair]]
baseline = "tt"
changed = "tt-gear"
library = false

[limits]
max_points = 50000
load_search_rounds = 8
refine_rounds = 1
axis_points = 7
chunk_seconds = 60
