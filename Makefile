PLAN ?= plans/ci.toml
DIFF_PLAN ?= plans/diff.toml
JOBS ?= $(shell nproc)
PIRB = build/target/release/pirb
CELLS = sky130_fd_sc_hd__inv_8 sky130_fd_sc_hd__a21oi_2 sky130_fd_sc_hd__nand2_1 sky130_fd_sc_hd__buf_1 sky130_fd_sc_hd__dfrtp_1
HDLL_CELLS = sky130_fd_sc_hdll__inv_8 sky130_fd_sc_hdll__nand2_1 sky130_fd_sc_hdll__buf_1
RELEASE_PLAN = plans/release.toml
RELEASE_REPORT = doc/release.rst
RELEASE_HD_CELLS = $(addprefix sky130_fd_sc_hd__,inv_8 a21oi_2 nand4_1 mux2i_1 xor2_1 nand2_1 buf_1 dfrtp_1)
# signoff refuses the hdll a21oi_2 layout, and that cell is read from the kit's CDL instead
RELEASE_HDLL_CELLS = $(addprefix sky130_fd_sc_hdll__,inv_8 nand4_1 mux2i_1 xor2_1 nand2_1 buf_1 dfrtp_1)

.PHONY: build test extract extract-release run diff liberty check-unseen check-shipped check-paths check-mapping checks signoff check release release-older bench kits release-preceding

build:
	cargo build --release --locked

test: extract
	cargo test --release --locked

extract:
	signoff extract signoff/hd.toml $(CELLS)
	signoff extract signoff/hdll.toml $(HDLL_CELLS)

extract-release:
	signoff extract signoff/hd-release.toml $(RELEASE_HD_CELLS)
	signoff extract signoff/hdll-release.toml $(RELEASE_HDLL_CELLS)

run: build extract
	$(PIRB) run $(PLAN) --jobs $(JOBS)

diff: build extract
	$(PIRB) run $(DIFF_PLAN) --jobs $(JOBS)

liberty: build
	$(PIRB) liberty $(PLAN)

check-unseen: build
	$(PIRB) check unseen $(PLAN)

check-shipped: build
	$(PIRB) check shipped $(PLAN)

check-paths: build
	$(PIRB) check paths $(PLAN)

check-mapping: build
	$(PIRB) check mapping $(PLAN)

checks: check-unseen check-shipped check-paths check-mapping

signoff:
	status=0; for name in hd hdll; do signoff run signoff/$$name.toml || status=1; done; exit $$status

check: extract test run diff checks signoff

# a failed run leaves no library to judge, so it stops here; past it every step runs and
# the report shows what failed, and the target fails if any step did
release: build extract-release
	$(PIRB) run $(RELEASE_PLAN) --jobs $(JOBS)
	status=0; \
	for name in unseen shipped paths mapping; do $(PIRB) check $$name $(RELEASE_PLAN) || status=1; done; \
	for name in hd hdll; do signoff run signoff/$$name-release.toml || status=1; done; \
	$(PIRB) report $(RELEASE_PLAN) --signoff build/signoff/hd-release --signoff build/signoff/hdll-release --report $(RELEASE_REPORT) || status=1; \
	exit $$status

# the older model set on the release plan's grid points, after make release
release-older: build
	$(PIRB) run plans/release-older.toml --jobs $(JOBS)
	$(PIRB) diff plans/release-older.toml --report doc/older_models.rst

bench: build extract
	$(PIRB) bench $(PLAN) --report doc/bench.rst

kits: build
	$(PIRB) kits --report doc/kits.rst

# every timed grid point of the release libraries from the operating point, after make release
release-preceding: build
	$(PIRB) preceding $(RELEASE_PLAN) --jobs $(JOBS) --report doc/preceding_edge.rst
