name = "liberty"
cells = "cells.toml"
kits = "tests/cases/kits_diff"

# The tests give this plan an output folder of their own under the temporary folder.
[sweep]
new = { kit = ["nokit"], corner = ["tt"], options = ["default"], cell = ["inv_8"] }

[options.default]
init = ["set ngbehavior=hsa", "set ng_nomodcheck", "set num_threads=1"]

[limits]
max_points = 50000
load_search_rounds = 8
refine_rounds = 6
axis_points = 16
chunk_seconds = 60
