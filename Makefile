# ossa-spread: build, benches and tests

SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
SIM := build/signoff/pll.sim

.PHONY: all measure model unit test lock ring slotline plots clean

all: measure cosim cosim-logic model

include tb/Makefile.inc

measure:
	$(MAKE) -C measure measure

# Loop model and logic bench around the Verilated logic
model:
	$(MAKE) -C model model

# Unit tests: measurement code, loop model and the logic testbench, one closing line for all
unit: all
	@set -e; mkdir -p build; \
	$(MAKE) --no-print-directory -C measure unit > build/unit_measure.log 2>&1 || true; \
	$(MAKE) --no-print-directory -C model unit > build/unit_model.log 2>&1 || true; \
	$(MAKE) --no-print-directory logic-tb > build/unit_logic.log 2>&1 || true; \
	cat build/unit_measure.log build/unit_model.log build/unit_logic.log; \
	tools/tally build/unit_measure.log build/unit_model.log build/unit_logic.log

test: unit
	@for config in $(CONFIGS); do \
	  echo "== $(SIGNOFF) run $$config"; \
	  $(SIGNOFF) run $$config || exit 1; \
	done

# Closed loop on transistors at the typical corner, with its plot
lock: all
	$(SIGNOFF) sim signoff/pll.toml loop --corner tt
	gnuplot -e "trace='$(SIM).loop/spec/loop/tt/loop_trace.csv'; label='loop bench settling run, tt, schematic'" doc/plots/lock.gp

ring: all
	$(SIGNOFF) sim signoff/pll.toml ring --corner tt

slotline: all
	$(SIGNOFF) sim signoff/pll.toml slotline --corner tt

plots:
	gnuplot -e "trace='$(SIM).loop/spec/loop/tt/loop_trace.csv'; label='loop bench settling run, tt, schematic'" doc/plots/lock.gp
	gnuplot -e "curves='$(SIM).ring/spec/ring/tt_temp_-40/ring_curves.csv'; label='ring bench, tt 1.8 V -40 C, schematic'" doc/plots/tuning.gp

clean:
	rm -rf build
