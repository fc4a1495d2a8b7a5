SHELL := /bin/bash
export PDK := ihp-sg13g2
export PDK_ROOT ?= /opt/pdk
CONFIG := signoff/lilcap.toml
BENCH ?= function
CORNER ?= tt

SCHEMATICS := $(wildcard xschem/*.sch)
SYMBOLS := $(wildcard xschem/*.sym)
NETLISTS := $(patsubst xschem/%.sch,build/netlist/%.spice,$(SCHEMATICS))
RTL := $(wildcard rtl/*.sv)

XSCHEM := XSCHEM_USER_LIBRARY_PATH=$(CURDIR)/xschem xschem -n -s -q -x \
	--tcl 'set undo_type memory; set top_is_subckt 1' \
	--rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc

KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz

.PHONY: all netlist logic logic-bench layout plot loop-plot couplings main sim check test crossings flow records ramps \
	clean FORCE

all: netlist logic layout

netlist: $(NETLISTS)

# xschem can exit 0 with symbols missing, so the netlist is read back
build/netlist/%.spice: xschem/%.sch $(SYMBOLS) $(SCHEMATICS)
	@mkdir -p build/netlist $(HOME)/.xschem
	rm -f $@
	$(XSCHEM) -o build/netlist $<
	@if grep -q "IS MISSING" $@; then grep "IS MISSING" $@; rm -f $@; exit 1; fi
	@grep -qi '^\.subckt $* ' $@ || { echo "no .subckt $* in $@"; rm -f $@; exit 1; }

logic: build/lilcap_trim_cosim.vvp

build/lilcap_trim_cosim.vvp: $(RTL)
	@mkdir -p build
	iverilog -g2012 -o $@ -s lilcap_trim_cosim $(RTL)

# the comparator table comes from the model, which simulates its blocks at the typical corner through signoff
logic-bench: all
	signoff sim $(CONFIG) logic --corner tt --out build/logic-bench

layout: build/gds/lilcap_core.gds

build/gds/lilcap_core.gds: layout/lilcap_core.py
	@mkdir -p build/gds
	$(KLAYOUT) -r layout/lilcap_core.py
	@test -s $@

plot: doc/lilcap_core.png

doc/lilcap_core.png: layout/plot.py build/gds/lilcap_core.gds
	$(KLAYOUT) -r layout/plot.py

# the phase-4 loop gain of the last whole run, or of STABILITY_RUNS from signoff sim ... --out OUT
STABILITY_RUNS ?= build/signoff/lilcap/spec/stability

loop-plot:
	python3 -m scripts.loop_plot doc/loop_gain.png $(foreach corner,tt ss_cold ff_hot,$(STABILITY_RUNS)/$(corner))

# the extracted netlist comes from signoff extract signoff/lilcap_core.toml lilcap_core
couplings:
	python3 -m scripts.couplings build/extracted/lilcap_core.spice --max 6

main: all
	python3 scripts/main_job.py

# the trim logic through the kit's OpenROAD flow, timed at the slow and fast corners
flow:
	python3 scripts/flow.py build/flow

sim: all
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

# every configuration, whole; the pending list and the own tests run whatever the verdict
check: all
	@status=0; \
	for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	echo "signoff/pending:"; cat signoff/pending; \
	runs=$$(ls -d build/signoff/lilcap/spec/model/*/ 2>/dev/null); \
	if [ -z "$$runs" ]; then echo "no model bench runs under build/signoff/lilcap/spec/model"; status=1; \
	else python3 -m model.records build/records-check $$runs || status=1; fi; \
	python3 -m scripts.loop_plot build/loop_gain.png \
	  $(foreach corner,tt ss_cold ff_hot,build/signoff/lilcap/spec/stability/$(corner)) || status=1; \
	python3 -m unittest discover -s tests -t . -v || status=1; \
	exit $$status

# outside CI: the model of every corner, its long records, and the datasheet's plots of them
RECORD_CORNERS := tt ss_cold ff_hot ss_cold_mim_typ ff_hot_mim_typ

records: all
	@mkdir -p build/records; status=0; \
	for corner in $(RECORD_CORNERS); do \
	  signoff sim $(CONFIG) model --corner $$corner --out build/records/$$corner \
	    > build/records/$$corner.log 2>&1 || status=1; \
	  tail -n 4 build/records/$$corner.log; \
	done; \
	python3 -m model.records build/records/out $(foreach corner,$(RECORD_CORNERS),build/records/$(corner)/spec/model/$(corner)) \
	  || status=1; \
	cp build/records/out/records.rst build/records/out/*.png doc/ || status=1; \
	exit $$status

test: check

CROSSINGS := crossings/lilcap_crossings.toml
CROSSING_CORNERS := ss_cold_3v6 ff_hot_3v0 ss_cold_bcs ff_hot_wcs
BLOCK_BENCHES := tgate ota cmfb bias level_shifter drive_rail exc_driver trim_array comparator cosim
OFFSET_SAMPLES := 20

# outside CI: every block bench once at each crossing, one run at a time
crossings: all
	signoff validate $(CROSSINGS)
	@mkdir -p build/crossings; status=0; \
	for corner in $(CROSSING_CORNERS); do \
	  for bench in $(BLOCK_BENCHES); do \
	    signoff sim $(CROSSINGS) $$bench --corner $$corner --out build/crossings/$$bench.$$corner \
	      > build/crossings/$$bench.$$corner.log 2>&1 || status=1; \
	    cat build/crossings/$$bench.$$corner.log; \
	  done; \
	  signoff sim $(CROSSINGS) comparator_offset --corner $$corner --samples $(OFFSET_SAMPLES) -j 1 \
	    --out build/crossings/comparator_offset.$$corner > build/crossings/comparator_offset.$$corner.log 2>&1 || status=1; \
	  cat build/crossings/comparator_offset.$$corner.log; \
	done; \
	exit $$status

RAMP_CORNERS := tt ss_cold ff_hot
RAMP_RESULTS := $(patsubst %,build/ramps/%.txt,$(RAMP_CORNERS))

# outside CI: start-up from a 1 ms supply ramp at each corner, into build/ramps/results.txt; make -j2 ramps runs
# two corners at a time
ramps: $(RAMP_RESULTS)
	@cat $(RAMP_RESULTS) | tee build/ramps/results.txt; \
	! grep -qv settle_after_ramp_us build/ramps/results.txt

build/ramps/%.txt: all FORCE
	@mkdir -p build/ramps; rm -f $@
	-signoff sim $(CONFIG) powerup_ramp_1ms --corner $* --samples 0 --out build/ramps/$* > build/ramps/$*.log 2>&1
	@figures=$$(grep -h "^powerup_ramp_1ms $*:" build/ramps/$*.log); \
	seconds=$$(grep -hs "Total analysis time" build/ramps/$*/spec/powerup_ramp_1ms/$*/run.log | sed 's/.*= *//'); \
	echo "$${figures:-powerup_ramp_1ms $*: no result, see build/ramps/$*.log}; cpu_s=$${seconds:-none}" > $@

FORCE:

clean:
	rm -rf build
