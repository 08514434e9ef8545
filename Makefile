PLAN ?= plans/ci.toml
DIFF_PLAN ?= plans/diff.toml
JOBS ?= $(shell nproc)
PIRB = build/target/release/pirb
CELLS = sky130_fd_sc_hd__inv_8 sky130_fd_sc_hd__a21oi_2 sky130_fd_sc_hd__nand2_1 sky130_fd_sc_hd__buf_1
HDLL_CELLS = sky130_fd_sc_hdll__inv_8 sky130_fd_sc_hdll__nand2_1 sky130_fd_sc_hdll__buf_1

.PHONY: build test extract run diff liberty check-unseen check-shipped check-paths check-mapping checks signoff check bench kits

build:
	cargo build --release --locked

test: extract
	cargo test --release --locked

extract:
	signoff extract signoff/hd.toml $(CELLS)
	signoff extract signoff/hdll.toml $(HDLL_CELLS)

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

bench: build extract
	$(PIRB) bench $(PLAN) --report doc/bench.rst

kits: build
	$(PIRB) kits --report doc/kits.rst
