# ALMA-TIA build and checks

PDK_ROOT ?= /opt/pdk
export PDK_ROOT
FLOW_HOME ?= /opt/orfs/flow
export FLOW_HOME
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LEAVES := ota cmfb bias_bank vcm_ref bias_bank_iq vcm_ref_iq fb_net wake_sw out_boost
NETLISTS := $(LEAVES:%=build/netlist/%.spice)
BENCHES := ac loop noise im3 offset recover wake model model_loop gain_change
JOBS ?= $(shell nproc)
CROSSINGS := ff_hot_low,ss_cold_high,ff_cold_bcs,ss_hot_bcs,ff_cold_wcs
PYTHON ?= python3

.PHONY: all netlists layout layout-rules layout-png sequencer flow sequencer-bench typical test pytest signoff plots results crossings model blockers dynamic-range clean

all: netlists layout sequencer typical

netlists: $(NETLISTS)

# xschem exits 1 without a netlist where HOME has no .xschem folder
build/netlist/%.spice: design/%.sch
	@mkdir -p build/netlist $(HOME)/.xschem
	PDK=ihp-sg13g2 xschem --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
		-n -s -q -x -o build/netlist $< > build/netlist/$*.log 2>&1
	@grep -qi '^\.subckt $* ' $@ || { echo "no .subckt $* in $@"; exit 1; }

# the drawn core, and its two leaves
layout: build/layout/ota_cmfb.gds

build/layout/ota_cmfb.gds: layout/ota_cmfb.tcl layout/finish_gds.py
	@mkdir -p build/layout
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/ota_cmfb.tcl < /dev/null > build/layout/magic.log 2>&1
	$(PYTHON) layout/finish_gds.py $@

# the project's own LU.b and wide-line spacing checks on the drawn core
layout-rules: layout
	$(PYTHON) layout/rule_checks.py build/layout/ota_cmfb.gds --cell ota_cmfb

# the layout picture of the datasheet
layout-png: layout
	$(PYTHON) doc/layout_png.py build/layout/ota_cmfb.gds doc/layout.png

# the sequencer through the kit's stock OpenROAD flow; its routed netlist is the one the benches simulate
sequencer flow: build/netlist/seq.spice

build/netlist/seq.spice: rtl/seq.sv flow/run_flow.sh flow/config.mk flow/constraint.sdc flow/corner_reports.tcl \
		flow/cdl_to_spice.py flow/flow_figures.py
	bash flow/run_flow.sh

# the sequencer's Icarus benches on the RTL and the gate netlist, with the kit's cells in place of
# the ones that signoff supplies
sequencer-bench: sequencer
	$(PYTHON) tb/sequencer.py --netlist $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

# Every bench once at the typical corner, side by side; the rows set at other GAIN steps
# run there too. The wake bench is the longest and sets the time.
typical: netlists layout sequencer
	signoff sim signoff/alma_tia.toml $(BENCHES) --corner tt -j $(JOBS) --out build/typical

test: netlists layout sequencer pytest layout-rules signoff

pytest:
	$(PYTHON) -m pytest -q tests

# Every configuration whole, side by side, each into its own log; then each log with its
# bench and fault times, and the open list.
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
signoff:
	@mkdir -p build; for config in $(CONFIGS); do \
		name=$$(basename $$config .toml); rm -f build/signoff-$$name.status; \
		{ signoff run $$config > build/signoff-$$name.log 2>&1; echo $$? > build/signoff-$$name.status; } & \
	done; wait; \
	status=0; for config in $(CONFIGS); do \
		name=$$(basename $$config .toml); \
		echo "== signoff run $$config"; cat build/signoff-$$name.log; \
		test "$$(cat build/signoff-$$name.status 2>/dev/null)" = 0 || status=1; \
		$(PYTHON) tb/bench_times.py build/signoff/$$name || status=1; \
	done; \
	echo "== signoff/pending"; cat signoff/pending; exit $$status

# Block benches at the crossings of the specification's ranges, outside CI, the step rows at
# their own GAIN steps; misses are recorded in the table, then fail the target.
crossings: netlists layout sequencer
	@status=0; signoff sim tb/crossings.toml ac loop noise im3 recover --corner $(CROSSINGS) -j 4 \
		--out build/crossings || status=1; \
	$(PYTHON) tb/crossings_table.py build/crossings/spec/values.csv > doc/crossings.rst || exit 1; \
	if grep -q "(missed)\|not run" doc/crossings.rst; then status=1; fi; \
	cat doc/crossings.rst; exit $$status

# the behavioural model: one fit at tt and its figures
model: netlists layout
	signoff sim signoff/alma_tia.toml model --corner tt --out build/model

# records from fresh model fits, outside CI; each writes its table and plot to doc/
blockers: netlists layout
	$(PYTHON) model/records.py blockers

dynamic-range: netlists layout
	$(PYTHON) model/records.py dynamic-range

# results tables of the datasheet and the README from the last `make signoff`; RUN names that run
results:
	@test -n "$(RUN)" || { echo "results: give RUN, the run that made the values (e.g. a commit)"; exit 1; }
	$(PYTHON) doc/results_table.py --run "$(RUN)" --rst doc/results.rst --readme README.md \
		--steps build/signoff/alma_tia/spec \
		--values signoff/alma_tia.toml=build/signoff/alma_tia/spec/values.csv \
		signoff/ota_cmfb.toml=build/signoff/ota_cmfb/spec/values.csv \
		--pair signoff/alma_tia_iq.toml=build/signoff/alma_tia_iq/spec/values.csv

# datasheet curves from the tt runs of `make typical`, or of RUNS (a spec folder of `signoff run`;
# needs matplotlib); PAIR_RUNS, the I/Q pair's spec folder, adds its image-rejection plot
RUNS ?= build/typical/spec
PAIR_RUNS ?=
plots:
	$(PYTHON) doc/plots.py $(RUNS) $(PAIR_RUNS)

clean:
	rm -rf build
