# ============================================================================
# Makefile      Builds netlists and logic, runs the tests
# ============================================================================

XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
LEAVES   := pair varactors band_bank tail bias lo_buffer \
            div_input cml_div2 cml2cmos cmos_div2 peak_detector
NETLISTS := $(LEAVES:%=build/netlist/%.spice)

MAGICRC  := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

.PHONY: all netlist schematics logic layout extracted test signoff typical clean

all: netlist logic layout extracted

# ----------------------------------------------------------------------------
# Leaf schematics, written from their generators
# ----------------------------------------------------------------------------
schematics:
	cd xschem/gen && python3 vdd_leaves.py && python3 divider_leaves.py && python3 peak_leaf.py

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
	signoff extract signoff/core.toml core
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

# ----------------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------------
test: all build/selftest_tb.vvp
	vvp -n build/selftest_tb.vvp
	tclsh tests/all.tcl

signoff: all
	signoff run signoff/drumlo.toml

clean:
	rm -rf build
