# Under the deck of nonconvergent.toml every case of inv_8 fails, from the operating
# point too. The tests write a store by hand in which buf_1 is left out of its library,
# and give the plan an output folder of their own.
name = "preceding"
cells = "cells.toml"
deck = "tests/cases/nonconvergent.sp"
pending = "tests/cases/preceding/pending"

[sweep]
new = { kit = ["sky130hd"], corner = ["tt"], options = ["nonconvergent"], cell = ["inv_8", "buf_1"] }

[options.nonconvergent]
init = ["set ngbehavior=hsa", "set ng_nomodcheck", "set num_threads=1"]

[limits]
max_points = 50000
load_search_rounds = 8
refine_rounds = 6
axis_points = 16
chunk_seconds = 60
