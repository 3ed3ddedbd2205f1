# ============================================================================
# Makefile      Builds netlists and logic, runs the tests
# ============================================================================

XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
LEAVES   := pair varactors band_bank tail bias lo_buffer \
            div_input cml_div2 cml2cmos cmos_div2 peak_detector
NETLISTS := $(LEAVES:%=build/netlist/%.spice)

MAGICRC  := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

.PHONY: all netlist logic layout extracted flow test signoff params crossings split clean

all: netlist logic layout extracted

# ----------------------------------------------------------------------------
# Leaf netlists
# ----------------------------------------------------------------------------
netlist: $(NETLISTS)

build/netlist/%.spice: xschem/%.sch
	@mkdir -p $(HOME)/.xschem build/netlist
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set undo_type memory; set top_is_subckt 1' \
	  -o build/netlist -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "no subckt $* in $@"; rm -f $@; exit 1; }

# ----------------------------------------------------------------------------
# Drawn core
# ----------------------------------------------------------------------------
layout: build/layout/core.gds

build/layout/core.gds: layout/core.tcl layout/pcells.py
	@mkdir -p build/layout
	@rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/core.tcl < /dev/null > build/layout/magic.log 2>&1
	@test -s $@ || { tail -20 build/layout/magic.log; exit 1; }

# Magic's extraction through signoff, then its fingers merged for the benches
extracted: build/extracted/core_merged.spice

build/extracted/core_merged.spice: build/layout/core.gds layout/merge.tcl $(NETLISTS) spice/core.sp
	@rm -f $@
	signoff extract layout/extract.toml core
	tclsh layout/merge.tcl build/extracted/core.spice $@

# ----------------------------------------------------------------------------
# Self-test logic
# ----------------------------------------------------------------------------
logic: build/selftest.vvp

build/selftest.vvp: rtl/selftest.sv
	@mkdir -p build
	iverilog -g2012 -o $@ $<

build/selftest_tb.vvp: rtl/selftest.sv tests/selftest_tb.sv
	@mkdir -p build
	iverilog -g2012 -Wall -o $@ $^

# The stock flow, for work on the flow itself. Sign-off runs the same script
# through the flow bench. The folder is cleared first, because the flow's own
# make does not rebuild after a change of its settings.
flow:
	rm -rf build/flow
	flow/run.sh build/flow

# ----------------------------------------------------------------------------
# Model parameters at the typical corner, read by the logic bench
# ----------------------------------------------------------------------------
# The model bench writes them from its block runs; this target keeps the
# typical corner's set in rtl/, where the logic bench finds it.

MODEL_RUN := build/signoff/drumlo.sim.model/spec/model/tt

params: all
	signoff sim signoff/drumlo.toml model --corner tt
	{ echo "# copied from the model bench's run folder by make params"; \
	  cat $(MODEL_RUN)/drumlo_model.params; } > rtl/drumlo_model_tt.params

# ----------------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------------
test: all build/selftest_tb.vvp
	vvp -n build/selftest_tb.vvp
	tclsh tests/all.tcl

signoff: all
	signoff run signoff/drumlo.toml

# ----------------------------------------------------------------------------
# Crossings, run once outside CI and recorded in doc/crossings.rst
# ----------------------------------------------------------------------------
# One bench never runs at two corners at once, because signoff sim empties
# the bench's run folder at each start. make -j2 runs two benches side by
# side. The LO swing is read at 61 GHz, and the divider runs at 63 GHz only,
# its hardest and shortest point.

CROSSINGS           := fast_hot_low slow_fast_passives fast_slow_passives
CROSSING_BENCH      := tuning startup supply ampok lo divider
CROSSING_CONFIG     := signoff/crossings/crossings.toml
CROSSING_AT_lo      := --at fosc=61e9
CROSSING_AT_divider := --at fosc=63e9

crossings: $(CROSSING_BENCH:%=build/crossings/%.log)
	@grep -h -v '^Not a sign-off' $^ || true

# Each corner's run folder is kept under build/crossings, since the next
# corner's run empties it.
build/crossings/%.log: $(NETLISTS) $(CROSSING_CONFIG)
	@mkdir -p build/crossings
	@rm -f $@ $@.part
	@for corner in $(CROSSINGS); do \
	  echo "bench $* at $$corner" >> $@.part; \
	  signoff sim $(CROSSING_CONFIG) $* --corner $$corner \
	    $(CROSSING_AT_$*) >> $@.part 2>&1; \
	  echo "bench $* at $$corner: exit $$?" >> $@.part; \
	  rm -rf build/crossings/$*.$$corner; \
	  cp -r build/signoff/crossings.sim.$*/spec build/crossings/$*.$$corner; \
	done
	@mv $@.part $@

# ----------------------------------------------------------------------------
# Pushing split by supply path, run outside CI and recorded in doc/split.rst
# ----------------------------------------------------------------------------
# Each corner has its own run folder, so make -j2 runs both side by side.
# The table of each corner is cut from the bench's own log into
# build/split/CORNER.txt, since signoff sim prints only the figures.

SPLIT_CORNERS := tt slow_cold
SPLIT_CONFIG  := signoff/split/split.toml

split: $(SPLIT_CORNERS:%=build/split/%.txt)
	@cat $^

build/split/%.txt: all $(SPLIT_CONFIG) benches/split.tcl
	@mkdir -p build/split
	@rm -f $@ build/split/$*.log
	signoff sim $(SPLIT_CONFIG) split --corner $* --out build/split/$* \
	  > build/split/$*.log 2>&1 || { tail -20 build/split/$*.log; exit 1; }
	@sed -n '/^Pushing split at/,/^static residue/p' \
	  build/split/$*/spec/split/$*/command.log > $@.part
	@test -s $@.part || { echo "no split table for $*"; rm -f $@.part; exit 1; }
	@mv $@.part $@

clean:
	rm -rf build
