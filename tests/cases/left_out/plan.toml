# hdll buf_1 is kept and nand2_1 left out of the library. With 7 points per axis, the
# first grid's count, no interval can be split, and nand2_1's rise delay at slow input
# edges into light loads misses the bound at the centres (1.26 and 1.15 of it), where
# buf_1's worst centre is at 0.66. Tests run a copy with an output folder of their own.
name = "left_out"
cells = "cells.toml"
output = "build/left_out"
pending = "tests/cases/left_out/pending"

[sweep]
new = { kit = ["sky130hdll"], corner = ["tt"], options = ["default"], cell = ["buf_1", "nand2_1"] }

[options.default]
init = ["set ngbehavior=hsa", "set ng_nomodcheck", "set num_threads=1"]

[limits]
max_points = 50000
load_search_rounds = 8
refine_rounds = 1
axis_points = 7
chunk_seconds = 60
