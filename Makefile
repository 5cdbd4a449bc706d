XSCHEMRC ?= $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS := bq_bias bq_clkgen bq_ota bq_cmfb bq_swsplit bq_swsingle
NETLISTS := $(CELLS:%=build/xschem/%.spice)
CONFIG := signoff/bluquad.toml
JOBS ?= 4
FILTER_BENCHES := tones hd3 settle offset power
BLOCK_BENCHES := clocks startup ota_window loop noise

.PHONY: netlist typ corners mc crossings sweep test layout extracted drc lvs pex wiring compare model model-binary datasheet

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

typ: netlist layout extracted
	@for bench in $(FILTER_BENCHES) $(BLOCK_BENCHES); do \
	  signoff sim $(CONFIG) $$bench --corner tt || exit 1; done

corners: netlist layout extracted
	@for corner in tt ss_cold ff_hot; do for bench in $(FILTER_BENCHES) $(BLOCK_BENCHES); do \
	  signoff sim $(CONFIG) $$bench --corner $$corner || exit 1; done; done

# outside CI: the offset row's bench over 100 fixed seeds
mc: netlist layout extracted
	signoff sim $(CONFIG) offset --corner tt --samples 100 -j $(JOBS) --out build/signoff/mc
	{ echo "# recorded from make mc, run on commit $$(git rev-parse --short HEAD) (the offset testbench over 100 fixed seeds at tt, bq_int1 extracted)"; \
	  cat build/signoff/mc/spec/values.csv; } > doc/runs/mc.csv

# outside CI: each block's shortest bench where the specification's ranges cross
CROSSINGS := ss_cold_hv,ff_hot_lv,ss_cold_rc_low,ff_hot_rc_high
# a known miss at a crossing must not stop the record, but a testbench that gave no figure does
crossings: netlist layout extracted
	@mkdir -p build/signoff
	signoff sim benches/crossings.toml startup clocks ota_window loop settle --corner $(CROSSINGS) \
	  -j $(JOBS) --out build/signoff/crossings 2>&1 | tee build/signoff/crossings.log
	@! grep "not measured" build/signoff/crossings.log
	{ echo "# recorded from make crossings, run on commit $$(git rev-parse --short HEAD)"; \
	  cat build/signoff/crossings/spec/values.csv; } > doc/runs/crossings.csv

# outside CI: the switch testbench at every gap code and four split ratios, at tt
sweep: netlist
	signoff sim model/gap_sweep.toml gap_sweep --corner tt --out build/signoff/sweep
	gnuplot model/gap_sweep.gp

# the block configuration runs beside the filter's, and its log is printed once both are done
test: netlist layout extracted model-binary
	tclsh tests/all.tcl
	signoff lock
	@mkdir -p build/signoff
	@signoff run $(INT1) >build/signoff/int1_run.log 2>&1 & block=$$!; \
	  signoff run $(CONFIG); filter=$$?; \
	  wait $$block; block_status=$$?; \
	  echo "signoff run $(INT1):"; cat build/signoff/int1_run.log; \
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

# from the last signoff run of both configurations and the records in doc/runs
datasheet:
	tclsh doc/gen/datasheet.tcl doc/gen/datasheet_text.md doc/datasheet.md

# settle and hd3 at tt with one switch of the summed width in place of every split switch
# a missed row does not stop the target, but the record step fails on any figure that is missing
COMPARE := build/compare
compare: netlist layout extracted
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
