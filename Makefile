# Gratingtap build and checks

XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CONFIG   := signoff/gratingtap.toml
CORNER   ?= tt
JOBS     ?= 8
PYTHON   ?= python3

CELLS    := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(CELLS:%=build/cells/%.spice)

CONFIGS  := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: build netlists rtl test signoff check sim-% lock-point crossed powerup-lock clean

build: netlists rtl

netlists: $(NETLISTS)

# xschem exits 1 with no netlist where HOME has no .xschem folder, and
# parallel starts need the undo buffer in memory.
build/cells/%.spice: cells/%.sch
	@mkdir -p build/cells "$(HOME)/.xschem"
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o build/cells $<
	@test -s $@

rtl: build/rtl/gt_decoder_cosim.vvp

# Decoder core for ngspice's d_cosim
build/rtl/gt_decoder_cosim.vvp: rtl/gt_decoder.sv rtl/gt_decoder_cosim.sv
	@mkdir -p build/rtl
	iverilog -g2012 -o $@ -s gt_decoder_cosim rtl/gt_decoder_cosim.sv rtl/gt_decoder.sv

test:
	$(PYTHON) -m pytest -q tests

# Every configuration, whole; only SIGNOFF PASS is signed off, and OPEN exits 0
signoff: build
	@status=0; for config in $(CONFIGS); do signoff run $$config -j $(JOBS) || status=1; done; exit $$status

check: build test signoff

# One bench at one corner, for example: make sim-conversion CORNER=tt
sim-%: build
	signoff sim $(CONFIG) $* --corner $(CORNER) -j 1

# Lock state for the benches that begin in lock, from lock runs at the three corners.
# signoff sim exits non-zero on a missed row; lock_point.py judges each run itself.
lock-point: build
	-signoff sim $(CONFIG) lock_min_delay -j 3 --out build/lock_point
	$(PYTHON) bench/lib/lock_point.py build/lock_point > bench/lib/lock_point.spice.new
	mv bench/lib/lock_point.spice.new bench/lib/lock_point.spice

# Each block's shortest bench at the crossed corners, outside CI; see doc/crossed_corners.md
CROSSED := ss_hot_supply_cold,ff_low_supply_hot,ss_passives_low,ff_passives_high,tt_low_supply,tt_high_supply
CROSSED_BENCHES ?= range cp_trim startup
crossed: build
	signoff sim bench/crossed_corners.toml $(CROSSED_BENCHES) --corner $(CROSSED) -j $(JOBS) --out build/crossed

# Lock from a supply ramp at typical, outside CI; see doc/crossed_corners.md
powerup-lock: build
	signoff sim bench/crossed_corners.toml powerup_lock --corner tt -j 1 --out build/powerup_lock

clean:
	rm -rf build
