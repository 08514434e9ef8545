name = "nonconvergent"
cells = "cells.toml"
deck = "tests/cases/nonconvergent.sp"

# An option set of its own gives the run the tag tt-nonconvergent. A run removes the
# libraries of its tags before it starts, and under tt it would remove build/lib/sky130hd/tt.lib.
[sweep]
new = { kit = ["sky130hd"], corner = ["tt"], options = ["nonconvergent"], cell = ["inv_8"] }

[options.nonconvergent]
init = ["set ngbehavior=hsa", "set ng_nomodcheck", "set num_threads=1"]

[limits]
max_points = 50000
load_search_rounds = 8
refine_rounds = 6
axis_points = 16
chunk_seconds = 60
