# WIGSA build and checks

IVERILOG ?= iverilog
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
BENCH ?= wake
CORNER ?= tt

.PHONY: all sim test unit signoff clean

all: build/wigsa_seq.vvp

# Compile the sequencer for d_cosim
build/wigsa_seq.vvp: rtl/wigsa_seq.sv
	mkdir -p build
	$(IVERILOG) -g2012 -o $@ $<

# Run one bench at one corner
sim: all
	signoff sim signoff/wigsa.toml $(BENCH) --corner $(CORNER)

# Run the project's own tests
unit:
	tclsh tests/all.tcl

# Run the whole sign-off on every configuration
signoff: all
	@for config in $(CONFIGS); do \
		echo "signoff: $$config"; \
		signoff run $$config || exit 1; \
	done
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

test: unit signoff

clean:
	rm -rf build
