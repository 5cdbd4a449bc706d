XSCHEMRC ?= $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS := bq_bias bq_clkgen bq_ota bq_cmfb bq_swsplit bq_swsingle
SCHEMATICS := $(wildcard $(CELLS:%=xschem/%.sch))
NETLISTS := $(SCHEMATICS:xschem/%.sch=build/xschem/%.spice)
CONFIG := signoff/bluquad.toml

.PHONY: netlist typ test

netlist: $(NETLISTS)

# xschem wants a writable ~/.xschem, so it gets its own home under build/
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem build/home/.xschem
	HOME=$(CURDIR)/build/home xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' -o build/xschem $<
	@grep -q '^\.subckt $*' $@ || { echo "no subcircuit in $@"; rm -f $@; exit 1; }
