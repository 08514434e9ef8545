# Pirb

Pirb is a power regression bench for standard cells. It characterises cells of sky130_fd_sc_hd and sky130_fd_sc_hdll with ngspice, driven through the libngspice shared API from Rust, and writes Liberty with timing, pin capacitance, internal power and hidden power that OpenSTA and Yosys read. A foundation IP team reruns it when a model drop, a simulator option or a corner changes, and reads which cells, arcs and tags moved.

The CI sample holds inv_8, nand2_1 and buf_1 of both kits, a21oi_2 of sky130hdll and the flip-flop dfrtp_1 of sky130hd, at tt (1.80 V, 25 C). The reference manual is in `doc/`, starting at `doc/index.rst`.

## Setting up

The machine needs Rust (cargo), ngspice 45 with libngspice and its `ngspice.pc`, OpenSTA (`sta`), Yosys, `pkg-config`, the DejaVu fonts and the sky130A PDK under `$PDK_ROOT`. It also needs `signoff`, the project's sign-off command: the libraries are signed off only when its last line reads SIGNOFF PASS.

Three commands cover normal work:

| command | what it does |
|---|---|
| `make run` | builds the crate, extracts the cells' netlists with `signoff extract`, and characterises the CI plan (`plans/ci.toml`) |
| `make check` | the test command: unit and integration tests, the characterisation, the diff of `plans/diff.toml`, Pirb's own checks and `signoff run` of `signoff/hd.toml` and `signoff/hdll.toml` |
| `make release` | extracts every cell of the release, characterises `plans/release.toml` (seven cells of each kit at tt), runs Pirb's own checks and `signoff run` of `signoff/hd-release.toml` and `signoff/hdll-release.toml`, and writes the release report `doc/release.rst` with `pirb report` |

`make run JOBS=N` sets the number of workers (default: one per core). `doc/release.rst` is the report of the last release run. `.ci/run` installs the Debian packages it uses and calls `make check`, then prints `signoff/pending` and fails if a row there names an accuracy check.

The liberty-io crate reads both kits' Liberty headers (the hdll files after gzip decompression), and libngspice is reached through a thin FFI of Pirb's own (`src/simulation/ngspice.rs`), linked with the flags that `pkg-config ngspice` gives.

## What a run leaves

| path | contents |
|---|---|
| `build/target/` | the crate's build |
| `build/extracted/` | C-only extracted netlists from `signoff extract` |
| `build/netlists/KIT/` | netlists of the kit's plain cells, converted by Pirb from the kit's CDL |
| `build/pirb.sqlite` | the store: runs, grids, cases with their raw crossings and charges, batch outputs |
| `build/runs/RUN/wN/` | each worker's run folder: session deck, `.spiceinit`, ngspice log (a store elsewhere keeps its run folders in `runs/` beside it) |
| `build/lib/KIT/TAG.lib` | the written Liberty, for example `build/lib/sky130hd/tt.lib` |
| `build/lib/KIT/CHANGED.diff.csv` | the diff of a changed tag against its baseline, for example `build/lib/sky130hd/tt-older-models.diff.csv` |
| `build/runs/batch/` | the unseen-point batch decks and their ngspice logs |
| `build/runs/paths/` | the timed-path decks, OpenSTA and ngspice logs |
| `build/runs/mapping/` | the mapped design, its SDF, and the Yosys and OpenSTA logs of the mapping check |
| `build/reports/` | reports of Pirb's checks (CSV, PNG) |
| `build/reports/unseen_KIT_TAG.csv`, `build/reports/shipped_KIT_TAG_cells.csv` | each cell's worst unseen-point share and shipped-table medians, which `pirb report` reads |
| `build/release/` | the same files for `plans/release.toml`, whose output folder it is: its store, run folders, libraries and reports |
| `build/release/preceding.sqlite` | the operating-point cases of `make release-preceding`, which writes `doc/preceding_edge.rst` |
| `build/signoff/NAME/` | signoff's report and logs of `signoff/NAME.toml` |

A committed sample of the written library is kept in `lib/sky130hd/tt.lib`, and signoff's rebuilt check compares it with the one that CI writes. The release libraries are bulk results and are not committed.
