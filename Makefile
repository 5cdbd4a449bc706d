XSCHEMRC ?= $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS := bq_bias bq_clkgen bq_ota bq_cmfb bq_swsplit bq_swsingle
NETLISTS := $(CELLS:%=build/xschem/%.spice)
CONFIG := signoff/bluquad.toml
JOBS ?= 4

.PHONY: tools netlist typ corners mc crossings powerup sweep test layout extracted drc lvs pex wiring compare model model-binary datasheet

netlist: $(NETLISTS)

# schematics typed out from device lists, committed beside their generators
xschem/bq_ota.sch xschem/bq_bias.sch xschem/bq_cmfb.sch: xschem/%.sch: xschem/gen/%.txt xschem/gen/cells.tcl xschem/gen/fet.tcl
	tclsh xschem/gen/cells.tcl $< $@

xschem/bq_clkgen.sch: xschem/gen/bq_clkgen.tcl xschem/gen/clkgen.tcl xschem/gen/fet.tcl
	tclsh xschem/gen/clkgen.tcl $< $@

# xschem wants a writable ~/.xschem, so it gets its own home under build/
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem build/home/.xschem
	HOME=$(CURDIR)/build/home xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' -o build/xschem $<
	@grep -q '^\.subckt $* ' $@ || { echo "no subcircuit $* in $@"; rm -f $@; exit 1; }

# the main testbenches at tt, each under the configuration that holds it, side by side
TYP := bluquad:tones bluquad:hd3 bluquad:settle bluquad:offset bluquad:power bluquad:ota_window \
  bluquad:loop bluquad:noise bq_clkgen:clocks bq_bias:startup

tools:
	sh tools/setup.sh

typ: tools netlist layout extracted
	@mkdir -p build/signoff/typ
	@echo $(TYP) | tr ' ' '\n' | xargs -P $(JOBS) -n 1 sh benches/typ.sh

corners: netlist layout extracted
	@for corner in tt ss_cold ff_hot; do for run in $(TYP); do \
	  signoff sim signoff/$${run%%:*}.toml $${run#*:} --corner $$corner || exit 1; done; done

# outside CI: the offset row's bench over 100 fixed seeds
mc: netlist layout extracted
	signoff sim $(CONFIG) offset --corner tt --samples 100 -j $(JOBS) --out build/signoff/mc
	{ echo "# recorded from make mc, run on commit $$(git rev-parse --short HEAD) (the offset testbench over 100 fixed seeds at tt, every block extracted)"; \
	  cat build/signoff/mc/spec/values.csv; } > doc/runs/mc.csv

# outside CI: each block's shortest bench where the specification's ranges cross
CROSSINGS := ss_cold_hv,ff_hot_lv,ss_cold_rc_low,ff_hot_rc_high
# a known miss at a crossing must not stop the record, but a testbench that gave no figure does
crossings: netlist layout extracted
	@mkdir -p build/signoff
	signoff sim benches/crossings.toml startup ota_window loop settle hd3 --corner $(CROSSINGS) \
	  -j $(JOBS) --out build/signoff/crossings 2>&1 | tee build/signoff/crossings.log
	@! grep "not measured" build/signoff/crossings.log
	{ echo "# recorded from make crossings, run on commit $$(git rev-parse --short HEAD)"; \
	  cat build/signoff/crossings/spec/values.csv; } > doc/runs/crossings.csv

# outside CI: the powerup testbench at the four crossings with rst_n held as documented, and at
# ss_cold with rst_n released 1, 6 and 8 us after the supply ramp (the filter latches at 1 and 6);
# a miss does not stop the record, but a testbench that gave no figure does
POWERUP := build/signoff/powerup
powerup: netlist layout extracted
	@mkdir -p build/signoff
	signoff sim benches/crossings.toml powerup --corner $(CROSSINGS) -j $(JOBS) \
	  --out $(POWERUP)_crossings >$(POWERUP)_crossings.log 2>&1 & \
	signoff sim $(CONFIG) powerup --corner ss_cold --at thold=1u,6u,8u -j 3 \
	  --out $(POWERUP)_early >$(POWERUP)_early.log 2>&1 & wait
	@cat $(POWERUP)_crossings.log $(POWERUP)_early.log
	@! grep -h "not measured" $(POWERUP)_crossings.log $(POWERUP)_early.log
	{ echo "# recorded from make powerup, run on commit $$(git rev-parse --short HEAD) (every block extracted)"; \
	  echo "where,figure,value"; \
	  for run in $(POWERUP)_crossings/spec/powerup/* $(POWERUP)_early/spec/powerup/*; do \
	    sed -n "s/^\([a-z0-9_]*\) = \(.*\)$$/$$(basename $$run),\1,\2/p" $$run/post.log; done; } \
	  > doc/runs/powerup.csv

# outside CI: the switch testbench at every gap code and four split ratios, at tt
sweep: tools netlist
	signoff sim model/gap_sweep.toml gap_sweep --corner tt --out build/signoff/sweep
	gnuplot model/gap_sweep.gp

# the filter's configuration in one job, the four blocks' one after another in a second beside it;
# the blocks' log is printed once both are done
BLOCKS := bq_int1 bq_int2 bq_bias bq_clkgen
test: tools netlist layout extracted model-binary
	tclsh tests/all.tcl
	signoff lock
	@mkdir -p build/signoff
	@{ status=0; for block in $(BLOCKS); do echo "signoff run signoff/$$block.toml:"; \
	  signoff run signoff/$$block.toml || status=1; done; exit $$status; } >build/signoff/blocks_run.log 2>&1 & \
	  blocks=$$!; \
	  signoff run $(CONFIG); filter=$$?; \
	  wait $$blocks; block_status=$$?; \
	  cat build/signoff/blocks_run.log; \
	  test $$filter -eq 0 -a $$block_status -eq 0

MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
INT1 := signoff/bq_int1.toml

layout: build/layout/bq_int1.gds

# the scripts create their cells afresh, so stale ones are removed first; bq_ota.tcl draws the
# OTA cell that bq_int1.tcl places
build/layout/bq_int1.gds: layout/bq_int1.tcl layout/bq_ota.tcl layout/draw.tcl
	@mkdir -p build/layout
	rm -f build/layout/*.mag build/layout/bq_int1.gds build/layout/bq_ota_pins.tcl
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/bq_ota.tcl </dev/null >ota.log 2>&1
	@tail -1 build/layout/ota.log
	@test -s build/layout/bq_ota_pins.tcl
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/bq_int1.tcl </dev/null >magic.log 2>&1
	@tail -1 build/layout/magic.log
	@test -s $@

drc: layout
	signoff run $(INT1) --only drc

lvs: layout netlist
	signoff run $(INT1) --only lvs

pex: layout netlist extracted
	signoff run $(INT1) --only pex

# the benches simulate Magic's extraction with each transistor's fingers merged into one device
extracted: build/extracted/bq_int1_merged.spice

build/extracted/bq_int1_merged.spice: build/layout/bq_int1.gds layout/merge_fingers.tcl $(NETLISTS) \
  spice/bq_int1.spice spice/bq_sc1.spice
	signoff extract layout/bq_int1_magic.toml bq_int1
	tclsh layout/merge_fingers.tcl build/extracted/bq_int1.spice $@

# the wiring budgets of the drawn first integrator, from Magic's own extraction
wiring: extracted
	tclsh layout/wiring.tcl build/extracted/bq_int1.spice

doc/bq_int1_layout.png: build/layout/bq_int1.gds layout/plot.py
	$(PYTHON_EXE) layout/plot.py $< $@

# the behavioural model, in Verilator
model-binary: build/model/obj/bq_model

build/model/obj/bq_model: model/bq_model.sv model/main.cpp
	@mkdir -p build/model
	cd build/model && verilator --cc --exe --build -O2 -Wall --top-module bq_model -Mdir obj \
	  -o bq_model ../../model/bq_model.sv ../../model/main.cpp >verilator.log 2>&1 \
	  || { tail -20 verilator.log; exit 1; }

# fit and model at the three corners, recorded in doc/runs/ for the README and the datasheet
MODEL_RUN := build/signoff/model
# the rows are judged at tt alone, so a miss at another corner must not stop the record; a run
# that made no figures stops it there
model: netlist layout extracted model-binary
	-signoff sim $(CONFIG) model --corner tt,ss_cold,ff_hot -j 3 --out $(MODEL_RUN)
	tclsh model/record.tcl $(MODEL_RUN) doc/runs/model.csv "$$(git rev-parse --short HEAD)"
	tclsh model/response.tcl $(MODEL_RUN)/spec/model/tt/model_hd3.params doc/runs/model_response.csv \
	  "the make model run at tt, commit $$(git rev-parse --short HEAD)"

# from the last signoff run of the filter's and the four blocks' configurations and the records in doc/runs
datasheet: tools
	tclsh doc/gen/datasheet.tcl doc/gen/datasheet_text.md doc/datasheet.md

# settle and hd3 at tt with one switch of the summed width in place of every split switch
# a missed row does not stop the target, but the record step fails on any figure that is missing
COMPARE := build/compare
compare: tools netlist layout extracted
	rm -rf $(COMPARE)
	tclsh doc/gen/compare.tcl prepare $(COMPARE)
	git describe --always --dirty >$(COMPARE)/commit
	for variant in split single; do \
	  signoff sim $(COMPARE)/$$variant.toml hd3 settle --corner tt -j 1 \
	    --out build/signoff/compare_$$variant >$(COMPARE)/$$variant.log 2>&1 & \
	done; wait
	tclsh doc/gen/compare.tcl record build/signoff/compare_split build/signoff/compare_single \
	  doc/runs/compare.csv $$(cat $(COMPARE)/commit)
	gnuplot -c doc/gen/compare.gp doc/runs/compare.csv doc/compare.png

# the second integrator, drawn after bq_int1's rule, which also draws the OTA cell that it places
INT2 := signoff/bq_int2.toml
MAGIC_INT2 := layout/bq_int2_magic.toml
.PHONY: drc-int2 lvs-int2 pex-int2 wiring-int2
layout: build/layout/bq_int2.gds
extracted: build/extracted/bq_int2_merged.spice
drc: drc-int2
lvs: lvs-int2
pex: pex-int2
wiring: wiring-int2

build/layout/bq_int2.gds: layout/bq_int2.tcl layout/draw.tcl build/layout/bq_int1.gds
	rm -f build/layout/bq_int2*.mag $@
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/bq_int2.tcl </dev/null >magic_int2.log 2>&1
	@tail -1 build/layout/magic_int2.log
	@test -s $@

build/extracted/bq_int2_merged.spice: build/layout/bq_int2.gds layout/merge_fingers.tcl $(NETLISTS) \
  spice/bq_int2.spice spice/bq_sc2.spice
	signoff extract $(MAGIC_INT2) bq_int2
	tclsh layout/merge_fingers.tcl build/extracted/bq_int2.spice $@

drc-int2: layout
	signoff run $(INT2) --only drc

lvs-int2: layout netlist
	signoff run $(INT2) --only lvs

pex-int2: layout netlist extracted
	signoff run $(INT2) --only pex

wiring-int2: extracted
	tclsh layout/wiring.tcl build/extracted/bq_int2.spice bq_int2

doc/bq_int2_layout.png: build/layout/bq_int2.gds layout/plot.py
	$(PYTHON_EXE) layout/plot.py $< $@

# the bias: drawn by its own script, checked and extracted through its own configurations
BIAS := signoff/bq_bias.toml
MAGIC_BIAS := layout/bq_bias_magic.toml
.PHONY: drc-bias lvs-bias pex-bias
layout: build/layout/bq_bias.gds
extracted: build/extracted/bq_bias.spice build/extracted/bias_loads.spice
drc: drc-bias
lvs: lvs-bias
pex: pex-bias

build/layout/bq_bias.gds: layout/bq_bias.tcl layout/draw.tcl
	@mkdir -p build/layout
	rm -f build/layout/bq_bias*.mag $@
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/bq_bias.tcl </dev/null >magic_bias.log 2>&1
	@tail -1 build/layout/magic_bias.log
	@test -s $@

build/extracted/bq_bias.spice: build/layout/bq_bias.gds build/xschem/bq_bias.spice
	signoff extract $(MAGIC_BIAS) bq_bias

# both integrators' wiring on the bias lines, for the startup testbench
build/extracted/bias_loads.spice: layout/bias_loads.tcl build/extracted/bq_int1_merged.spice \
  build/extracted/bq_int2_merged.spice
	tclsh layout/bias_loads.tcl $@ build/extracted/bq_int1.spice build/extracted/bq_int2.spice

drc-bias: layout
	signoff run $(BIAS) --only drc

lvs-bias: layout netlist
	signoff run $(BIAS) --only lvs

pex-bias: layout netlist extracted
	signoff run $(BIAS) --only pex

doc/bq_bias_layout.png: build/layout/bq_bias.gds layout/plot.py
	$(PYTHON_EXE) layout/plot.py $< $@

# the clock generator, drawn on its own
CLKGEN := signoff/bq_clkgen.toml
MAGIC_CLKGEN := layout/bq_clkgen_magic.toml
.PHONY: drc-clkgen lvs-clkgen pex-clkgen
layout: build/layout/bq_clkgen.gds
extracted: build/extracted/bq_clkgen_merged.spice
drc: drc-clkgen
lvs: lvs-clkgen
pex: pex-clkgen

build/layout/bq_clkgen.gds: layout/bq_clkgen.tcl layout/draw.tcl
	@mkdir -p build/layout
	rm -f build/layout/bq_clkgen*.mag $@
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/bq_clkgen.tcl </dev/null >magic_clkgen.log 2>&1
	@tail -1 build/layout/magic_clkgen.log
	@test -s $@

build/extracted/bq_clkgen_merged.spice: build/layout/bq_clkgen.gds layout/merge_fingers.tcl build/xschem/bq_clkgen.spice
	signoff extract $(MAGIC_CLKGEN) bq_clkgen
	tclsh layout/merge_fingers.tcl build/extracted/bq_clkgen.spice $@

drc-clkgen: layout
	signoff run $(CLKGEN) --only drc

lvs-clkgen: layout netlist
	signoff run $(CLKGEN) --only lvs

pex-clkgen: layout netlist extracted
	signoff run $(CLKGEN) --only pex

doc/bq_clkgen_layout.png: build/layout/bq_clkgen.gds layout/plot.py
	$(PYTHON_EXE) layout/plot.py $< $@

# outside CI: the clocks testbench where the specification's ranges cross
crossings: crossings-clkgen
.PHONY: crossings-clkgen
crossings-clkgen: netlist layout extracted
	@mkdir -p build/signoff
	signoff sim benches/crossings_clkgen.toml clocks --corner $(CROSSINGS) \
	  -j $(JOBS) --out build/signoff/crossings_clkgen 2>&1 | tee build/signoff/crossings_clkgen.log
	@! grep "not measured" build/signoff/crossings_clkgen.log
	{ echo "# recorded from make crossings, run on commit $$(git rev-parse --short HEAD)"; \
	  cat build/signoff/crossings_clkgen/spec/values.csv; } > doc/runs/crossings_clkgen.csv
