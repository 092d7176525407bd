SIGNOFF ?= signoff
CONFIG := signoff/wakquad.toml
JOBS ?= $(shell nproc)
TCLSH ?= tclsh
BENCHES := sparam quadrature drive p1db powerup

.PHONY: all generated check-generated test unit tt blocks review supply-sweep crossings clean

all: generated

# GENERATED FILES
generated: benches/hbt_probes.inc benches/nodeset.inc

benches/hbt_probes.inc: tools/probes.tcl $(wildcard circuits/*.sp)
	$(TCLSH) tools/probes.tcl $@

benches/nodeset.inc: tools/nodeset.tcl tools/corners.tcl benches/blocks/nodeset_op.sp benches/dut.inc $(wildcard circuits/*.sp)
	$(TCLSH) tools/nodeset.tcl $@

# Both files are rebuilt from source and must equal the committed ones
check-generated:
	@mkdir -p build
	$(TCLSH) tools/probes.tcl build/hbt_probes.inc
	@cmp -s build/hbt_probes.inc benches/hbt_probes.inc || { echo "benches/hbt_probes.inc is stale: run make generated"; exit 1; }
	$(TCLSH) tools/nodeset.tcl build/nodeset.inc
	@cmp -s build/nodeset.inc benches/nodeset.inc || { echo "benches/nodeset.inc is stale: run make generated"; exit 1; }

# TESTS (CI runs this)
test: check-generated
	$(SIGNOFF) run $(CONFIG) -j $(JOBS)
	@echo "Open items (signoff/pending):"
	@cat signoff/pending
	$(TCLSH) tests/run.tcl

unit:
	$(TCLSH) tests/run.tcl

# THE IP AT THE TYPICAL CORNER
tt: check-generated
	$(SIGNOFF) sim $(CONFIG) $(BENCHES) --corner tt --samples 0 -j $(JOBS) --out build/tt
	@cat build/tt/spec/table.md

# BLOCK BENCHES AND REVIEW RUNS, OUTSIDE CI
BLOCKRUN := $(TCLSH) tools/blockrun.tcl

review:
	$(BLOCKRUN) benches/blocks/buffer_compression.sp tt build/blocks/review
	$(BLOCKRUN) benches/blocks/buffer_compression.sp ss_cold build/blocks/review
	$(BLOCKRUN) benches/blocks/buffer_compression.sp ff_cold build/blocks/review
	$(BLOCKRUN) benches/blocks/buffer_pair_ac.sp ff_hot build/blocks/review
	$(BLOCKRUN) benches/blocks/ppf_ac.sp tt build/blocks/review

supply-sweep:
	$(BLOCKRUN) benches/blocks/bias_supply_sweep.sp ss_cold build/blocks/sweep
	$(BLOCKRUN) benches/blocks/bias_supply_sweep.sp ff_cold build/blocks/sweep

# The four crossings that the signed-off corners leave out, whole circuit and input buffer
crossings:
	$(TCLSH) tools/crossings.tcl

clean:
	rm -rf build
