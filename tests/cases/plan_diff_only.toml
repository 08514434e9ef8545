name = "diff-only"
cells = "cells.toml"
kits = "tests/cases/kits_diff"

# The kit nokit is sky130hd under a made-up name, so that the libraries and diffs of
# this plan go to build/lib/nokit/ and never touch the ones of the project's plans.
[sweep]
new = { kit = ["nokit"], corner = ["tt"], options = ["gear"], cell = ["inv_8"] }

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
refine_rounds = 6
axis_points = 16
chunk_seconds = 60
