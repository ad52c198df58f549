# WIGSA build and checks

IVERILOG ?= iverilog
MAGIC ?= magic
KLAYOUT ?= klayout
PYTHON_EXE ?= python3
PDK_ROOT ?= /opt/pdk
# The crossings run is left out of CI, because it repeats the whole sign-off at
# five more corners and would take CI far past its half hour.
CONFIGS := $(filter-out %.limits.toml signoff/crossings.toml,$(wildcard signoff/*.toml))
BENCH ?= wake
CORNER ?= tt
GNUPLOT ?= gnuplot
RUN_DIR ?= build/signoff/wigsa
STAGE1_RUN_DIR ?= build/signoff/wigsa_stage1
CROSSINGS_RUN_DIR ?= build/signoff/crossings
CHOP_SAMPLES_DIR ?= build/signoff/chop_samples
CHOP_CORNERS ?= tt

.PHONY: all layout layout-png sim unit lint wide-spacing signoff test crossings chop-samples clean

all: build/wigsa_seq.vvp build/seq_timing.inc layout

# Compile the sequencer for d_cosim
build/wigsa_seq.vvp: rtl/wigsa_seq.sv
	mkdir -p build
	$(IVERILOG) -g2012 -o $@ $<

# Write the sequencer's counts for the decks
build/seq_timing.inc: rtl/wigsa_seq.sv tcl/seq_timing.tcl
	mkdir -p build
	tclsh tcl/seq_timing.tcl $< $@

# Draw the first stage, add EXTBlock over its resistors and merge its extracted fingers
# Magic exits with 0 when its script stops, so the old GDS goes first and extblock.py
# fails if no new one was written.
layout:
	mkdir -p build/layout
	rm -f build/layout/wigsa_stage1.gds
	cd build/layout && $(MAGIC) -dnull -noconsole \
		-rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc \
		../../layout/wigsa_stage1.tcl < /dev/null > magic.log 2>&1
	$(PYTHON_EXE) layout/extblock.py build/layout/wigsa_stage1.gds
	signoff extract signoff/wigsa_stage1.toml wigsa_stage1 -D merged=
	tclsh layout/merge_fingers.tcl build/extracted/wigsa_stage1.spice build/extracted/wigsa_stage1_merged.spice

# Render the first stage for the documentation
layout-png: layout
	$(PYTHON_EXE) layout/render.py build/layout/wigsa_stage1.gds doc/wigsa_stage1_layout.png

# Run one bench at one corner
sim: all
	signoff sim signoff/wigsa.toml $(BENCH) --corner $(CORNER)

# Run the project's own tests
unit:
	tclsh tests/all.tcl

# Lint the model and the sequencer
lint:
	verilator --lint-only -Wall model/wigsa_model.sv
	verilator --lint-only -Wall rtl/wigsa_seq.sv

# Check the spacing between wide lines of the drawn first stage
wide-spacing: layout
	$(KLAYOUT) -b -r layout/wide_spacing.drc -rd input=build/layout/wigsa_stage1.gds \
		-rd report=build/layout/wide_spacing.lyrdb

# Run the whole sign-off on every configuration
# The configurations run at once, because the drawn cell's checks are light beside
# the macro's simulations. Each log is printed whole once both have ended.
signoff: all
	@mkdir -p build/signoff
	@status=0; pids=""; \
	for config in $(CONFIGS); do \
		echo "signoff: starting $$config"; \
		signoff run $$config > build/signoff/$$(basename $$config .toml).log 2>&1 & pids="$$pids $$!"; \
	done; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(CONFIGS); do \
		echo "signoff: $$config"; \
		cat build/signoff/$$(basename $$config .toml).log; \
	done; \
	echo "Open items (signoff/pending):"; \
	cat signoff/pending; \
	exit $$status

test: unit lint wide-spacing signoff

# Run the sign-off rows at the crossings and write doc/crossings.rst
# Only the spec check runs, which leaves out the planted faults. The page is
# written from a failed run too, and make then fails with the run's status.
crossings: all table-tool
	status=0; \
	signoff run signoff/crossings.toml --only spec --out $(CROSSINGS_RUN_DIR) || status=$$?; \
	tclsh tcl/tables.tcl -run $(CROSSINGS_RUN_DIR) -crossings doc/crossings.rst || exit 1; \
	exit $$status

# Run 30 mismatch samples of the chopped readings at every gain code
# Every run is printed, failures too. The target fails when the run fails, prints
# no chop_offset row, or misses a row.
chop-samples: all
	mkdir -p $(dir $(CHOP_SAMPLES_DIR))
	status=0; \
	signoff sim signoff/wigsa.toml chop --corner $(CHOP_CORNERS) --samples 30 \
		--at gain_code=0,1,2 --out $(CHOP_SAMPLES_DIR) > $(CHOP_SAMPLES_DIR).log 2>&1 || status=$$?; \
	cat $(CHOP_SAMPLES_DIR).log; \
	grep -q '^row chop_offset' $(CHOP_SAMPLES_DIR).log || exit 1; \
	if grep -q 'missed\|not measured' $(CHOP_SAMPLES_DIR).log; then exit 1; fi; \
	exit $$status

# Curves of the sign-off run for the datasheet
# The AC curves come from ss_cold, the corner of the bandwidth row, because the
# sign-off run has no unsampled AC run at tt.
SPEC_DIR = $(RUN_DIR)/spec
DC_DATA = $(SPEC_DIR)/dc/tt/dc_diff_low.txt $(SPEC_DIR)/dc/tt/dc_diff_high.txt
AC_DATA = $(addprefix $(SPEC_DIR)/ac/ss_cold/,ac_diff_low.txt ac_diff_high.txt ac_cm_low.txt ac_cm_high.txt)
NOISE_DATA = $(SPEC_DIR)/noise/tt/noise_low.txt $(SPEC_DIR)/noise/tt/noise_high.txt
WAKE_DATA = $(SPEC_DIR)/wake/tt/wake.txt $(SPEC_DIR)/wake/tt/run.log
CHOP_DATA = $(SPEC_DIR)/chop/tt_gain_code_2/chop_pos.txt $(SPEC_DIR)/chop/tt_gain_code_2/run.log
RELEASE_DIR = $(firstword $(wildcard $(SPEC_DIR)/release/tt_gain_code_0*_share_-0.9_vcm_0.8) $(SPEC_DIR)/release/tt_gain_code_0_share_-0.9_vcm_0.8)
RELEASE_DATA = $(RELEASE_DIR)/release.txt

.PHONY: plot-tool plots table-tool tables

# Install gnuplot when it is missing
plot-tool:
	@command -v $(GNUPLOT) >/dev/null || { \
		if [ "$$(id -u)" -eq 0 ]; then sudo=""; else sudo="sudo"; fi; \
		$$sudo apt-get update -q && \
		$$sudo env DEBIAN_FRONTEND=noninteractive apt-get install -y -q gnuplot-nox; }

# Plot the dc, ac, noise, wake, chopped and release curves into doc/
plots: plot-tool $(DC_DATA) $(AC_DATA) $(NOISE_DATA) $(WAKE_DATA) $(CHOP_DATA) $(RELEASE_DATA)
	$(GNUPLOT) -e "dir='$(SPEC_DIR)/dc/tt'; output='doc/wigsa_dc.png'" doc/plots/dc.gp
	$(GNUPLOT) -e "dir='$(SPEC_DIR)/ac/ss_cold'; output='doc/wigsa_ac.png'" doc/plots/ac.gp
	$(GNUPLOT) -e "dir='$(SPEC_DIR)/noise/tt'; output='doc/wigsa_noise.png'" doc/plots/noise.gp
	$(GNUPLOT) -e "dir='$(SPEC_DIR)/wake/tt'; output='doc/wigsa_wake.png'" doc/plots/wake.gp
	$(GNUPLOT) -e "dir='$(SPEC_DIR)/chop/tt_gain_code_2'; output='doc/wigsa_chop.png'" doc/plots/chop.gp
	$(GNUPLOT) -e "dir='$(RELEASE_DIR)'; output='doc/wigsa_release.png'" doc/plots/release.gp

# Install tcllib when its json package is missing
table-tool:
	@echo 'package require json' | tclsh >/dev/null 2>&1 || { \
		if [ "$$(id -u)" -eq 0 ]; then sudo=""; else sudo="sudo"; fi; \
		$$sudo apt-get update -q && \
		$$sudo env DEBIAN_FRONTEND=noninteractive apt-get install -y -q tcllib; }

# Write the electrical table and the README results from the sign-off run
tables: table-tool
	tclsh tcl/tables.tcl -run $(RUN_DIR) -run $(STAGE1_RUN_DIR) \
		-electrical doc/electrical.rst -readme README.md

clean:
	rm -rf build
