SIGNOFF ?= signoff
CONFIG := signoff/wakquad.toml
JOBS ?= $(shell nproc)
TCLSH ?= tclsh
KLAYOUT ?= klayout
PDK_ROOT ?= /opt/pdk
# The tools read the kit's path from the environment
export PDK_ROOT
KIT := $(PDK_ROOT)/ihp-sg13g2
BENCHES := sparam quadrature drive p1db powerup model
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: check-kit all generated check-generated test unit tt blocks review supply-sweep forced-states powerup-mismatch crossings noise clean layout layout-report picture model datasheet-tables \
	model-fits sweep-frequency sweep-drive sweep-compare sweep-plots

all: generated

# A missing kit stops the build here, with the path that was looked for
check-kit:
	@test -d $(KIT)/libs.tech/ngspice/models || { echo "the IHP SG13G2 kit is not at $(KIT): set PDK_ROOT to the folder that holds ihp-sg13g2"; exit 1; }

# GENERATED FILES
generated: check-kit benches/hbt_probes.inc benches/nodeset.inc

benches/hbt_probes.inc: tools/probes.tcl $(wildcard circuits/*.sp)
	$(TCLSH) tools/probes.tcl $@

benches/nodeset.inc: tools/nodeset.tcl tools/corners.tcl benches/blocks/nodeset_op.sp benches/dut.inc $(wildcard circuits/*.sp)
	$(TCLSH) tools/nodeset.tcl $@

# Both files are rebuilt from source and must equal the committed ones
check-generated: check-kit
	@mkdir -p build
	$(TCLSH) tools/probes.tcl build/hbt_probes.inc
	@cmp -s build/hbt_probes.inc benches/hbt_probes.inc || { echo "benches/hbt_probes.inc is stale: run make generated"; exit 1; }
	$(TCLSH) tools/nodeset.tcl build/nodeset.inc
	@cmp -s build/nodeset.inc benches/nodeset.inc || { echo "benches/nodeset.inc is stale: run make generated"; exit 1; }

# MODEL
# The Verilog-A model of the whole IP, compiled by OpenVAF; the model bench loads it
OPENVAF ?= openvaf
model: build/wakquad.osdi

build/wakquad.osdi: model/wakquad.va
	@mkdir -p build
	rm -f $@
	$(OPENVAF) model/wakquad.va -o $@
	@test -s $@ || { echo "model: $@ was not written"; exit 1; }

# DATASHEET
# The datasheet's tables come from one sign-off run of both configurations in a clean clone
# (RUN is its folder, after signoff run of each configuration there)
datasheet-tables:
	@test -n "$(RUN)" || { echo "datasheet-tables: give RUN=FOLDER, a clean clone with build/signoff of a whole run"; exit 1; }
	$(TCLSH) tools/datasheet.tcl $(RUN) doc/datasheet_tables.rst

# DRAWN CORE
layout: check-kit build/gds/quad_core.gds

# The GDS is removed first, so that a failed script leaves none behind
build/gds/quad_core.gds: layout/quad_core.py
	@mkdir -p build/gds
	rm -f $@
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout $(KLAYOUT) -zz -r layout/quad_core.py -rd out=$@
	@test -s $@ || { echo "layout: $@ was not written"; exit 1; }

layout-report: layout
	$(SIGNOFF) extract signoff/quad_core.toml
	$(TCLSH) layout/report.tcl build/extracted/quad_core.spice

picture: layout
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout $(KLAYOUT) -zz -r layout/picture.py -rd gds=build/gds/quad_core.gds -rd png=doc/quad_core.png

# TESTS (CI runs this)
test: check-generated layout model
	@status=0; for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		$(SIGNOFF) run $$config -j $(JOBS) || status=1; \
	done; exit $$status
	@echo "Open items (signoff/pending):"
	@cat signoff/pending
	$(TCLSH) tests/run.tcl

unit:
	$(TCLSH) tests/run.tcl

# THE IP AT THE TYPICAL CORNER
tt: check-generated layout model
	$(SIGNOFF) sim $(CONFIG) $(BENCHES) --corner tt --samples 0 -j $(JOBS) --out build/tt
	@cat build/tt/spec/table.md

# BLOCK BENCHES AND REVIEW RUNS, OUTSIDE CI
BLOCKRUN := $(TCLSH) tools/blockrun.tcl
CORNERS := tt ss_cold ss_hot ff_cold ff_hot

review:
	$(BLOCKRUN) benches/blocks/buffer_compression.sp tt build/blocks/review
	$(BLOCKRUN) benches/blocks/buffer_compression.sp ss_cold build/blocks/review
	$(BLOCKRUN) benches/blocks/buffer_compression.sp ff_cold build/blocks/review
	$(BLOCKRUN) benches/blocks/buffer_pair_ac.sp ff_hot build/blocks/review
	$(BLOCKRUN) benches/blocks/ppf_ac.sp tt build/blocks/review

# The whole circuit, 0 to 1.95 V and back at each corner: every snap of the supply
# current must lie below 1.71 V, and both ways must agree over the supply range
supply-sweep: layout-report
	$(BLOCKRUN) benches/blocks/bias_supply_sweep.sp ss_cold build/blocks/sweep
	$(BLOCKRUN) benches/blocks/bias_supply_sweep.sp ff_cold build/blocks/sweep
	@status=0; for corner in $(CORNERS); do \
	    $(BLOCKRUN) -extracted benches/blocks/bias_sweep_updown.sp $$corner build/blocks/sweep/$$corner \
	        > build/blocks/sweep/$$corner.log 2>&1 || { echo "$$corner: the sweep failed"; status=1; continue; }; \
	    $(TCLSH) measure/sweep.tcl build/blocks/sweep/$$corner/sweep.dat $$corner || status=1; \
	done; exit $$status

# Starts from a dead base line and from the helper held off, at 1.71 and 1.89 V at each
# corner: each must end within 5 % of the live op point
forced-states: layout-report
	@mkdir -p build/blocks/forced
	@status=0; for corner in $(CORNERS); do for state in mirror helper; do \
	    $(BLOCKRUN) -extracted benches/blocks/bias_forced_$$state.sp $$corner build/blocks/forced/$$corner \
	        > build/blocks/forced/$$corner.$$state.log 2>&1 || { echo "$$corner $$state: the run failed"; status=1; }; \
	    grep '^forced' build/blocks/forced/$$corner.$$state.log | sed "s/^/$$corner /"; \
	    [ "$$(grep -c 'within 5 % = 1,' build/blocks/forced/$$corner.$$state.log)" = 2 ] || status=1; \
	done; done; exit $$status

# Configurations that include signoff/wakquad.toml and add rows or corners, run outside CI:
# both supply ramps with every power-up row held in each mismatch sample at ss_cold, and the
# whole IP at the crossings that the signed-off corners leave out
powerup-mismatch: check-generated layout model
	$(SIGNOFF) run extra/wakquad-powerup-mismatch.toml --only spec -j $(JOBS)

crossings: check-generated layout model
	$(SIGNOFF) run extra/wakquad-crossings.toml --only spec -j $(JOBS)

# Additive noise at 3 GHz from .noise at the op point, against the carrier at a 0 dBm LO,
# at each corner; the figures go to doc/noise.csv
noise: layout-report
	@mkdir -p build/blocks/noise
	@status=0; for corner in $(CORNERS); do \
	    $(BLOCKRUN) -extracted benches/blocks/noise.sp $$corner build/blocks/noise/$$corner \
	        > build/blocks/noise/$$corner.log 2>&1 || { echo "$$corner: the noise run failed"; status=1; }; \
	done; [ $$status = 0 ] || exit 1
	$(TCLSH) measure/noise.tcl -csv doc/noise.csv build/blocks/noise $(CORNERS)

# MODEL SWEEPS, OUTSIDE CI
# Each target writes its results into doc/sweeps with the commit that it ran on, and a
# failed run is written down there as well before the target fails.
FITS := build/model-fits/spec/model
SWEEP_JOBS ?= 2
comma := ,
empty :=
space := $(empty) $(empty)
SWEEP_CORNERS = $(subst $(space),$(comma),$(CORNERS))
LO_FREQUENCIES := 1.5e9 2e9 2.5e9 3e9 3.5e9 4e9 4.5e9 5e9 5.5e9 6e9
LO_LEVELS := $(shell seq -20 10)
SWEEPRUN := $(TCLSH) tools/sweeprun.tcl -jobs $(SWEEP_JOBS)

model-fits: layout model
	@mkdir -p doc/sweeps
	@status=0; \
	$(SIGNOFF) sim $(CONFIG) model --corner $(SWEEP_CORNERS) --samples 0 -j $(SWEEP_JOBS) --out build/model-fits || status=1; \
	$(TCLSH) measure/model_fits.tcl $(FITS) doc/sweeps $(CORNERS) || status=1; \
	exit $$status

sweep-frequency: model-fits
	@status=0; \
	$(SWEEPRUN) benches/sweeps/frequency.sp $(FITS) build/sweeps/frequency $(CORNERS) || status=1; \
	$(TCLSH) measure/frequency_sweep.tcl build/sweeps/frequency $(FITS) doc/sweeps $(CORNERS) || status=1; \
	exit $$status

sweep-drive: model-fits
	@status=0; \
	$(SWEEPRUN) -frequencies "$(LO_FREQUENCIES)" -levels "$(LO_LEVELS)" benches/sweeps/drive.sp $(FITS) build/sweeps/drive $(CORNERS) || status=1; \
	$(TCLSH) measure/drive_sweep.tcl build/sweeps/drive doc/sweeps "$(LO_FREQUENCIES)" "$(LO_LEVELS)" $(CORNERS) || status=1; \
	exit $$status

# The transistors' p1db and drive benches beside the model's drive sweep
sweep-compare: sweep-drive
	@status=0; \
	$(SIGNOFF) sim $(CONFIG) p1db drive --corner $(SWEEP_CORNERS) --samples 0 -j $(SWEEP_JOBS) --out build/sweep-transistors || status=1; \
	$(TCLSH) measure/transistor_compare.tcl build/sweep-transistors/spec build/sweeps/drive doc/sweeps $(CORNERS) || status=1; \
	exit $$status

sweep-plots:
	gnuplot tools/sweep_plots.gp

clean:
	rm -rf build
