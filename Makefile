# currentpreamp
PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/preamp.toml
JOBS ?= $(shell nproc)

.PHONY: all test unit signoff layout tmseq tmseq-sim tmseq-reset layout-picture crossings test-read-300 onset-300 model-sweep thd-range sort-read outref-acq channel overload stimulus pad-cap plots results tmseq-flow tmseq-picture clean

all: test

# the README's test command: the project's own tests, then the whole sign-off
test: unit signoff

unit:
	$(PYTHON) -m pytest -v tests

# every configuration runs, and any can fail the target
# The crossings run beside the main configuration, so that its short benches fill the cores
# while the main one's long transients finish; its report is printed after the main one's.
signoff: layout tmseq
	mkdir -p build
	status=0; \
	$(SIGNOFF) run signoff/tia_core.toml -j $(JOBS) || status=1; \
	$(SIGNOFF) run signoff/crossings.toml -j $(JOBS) > build/crossings.log 2>&1 & crossings=$$!; \
	$(SIGNOFF) run $(CONFIG) -j $(JOBS) || status=1; \
	wait $$crossings || status=1; \
	cat build/crossings.log; \
	exit $$status

# crossings of supply, temperature and passives, recorded in runs/crossings.md
crossings:
	bash scripts/record.sh runs/crossings.md "make crossings" --attach build/crossings/spec/table.md --attach build/crossings/spec/values.csv -- \
	  $(SIGNOFF) run signoff/crossings.toml -j $(JOBS) --out build/crossings -v

# a bench with 300 mismatch samples at each corner, recorded in runs/
# $(1) bench, $(2) record and build folder name, $(3) make target
define mismatch_300
	bash scripts/record.sh runs/$(2).md "make $(3)" \
	  --attach build/$(2)/tt/spec/table.md --attach build/$(2)/ss_hot/spec/table.md \
	  --attach build/$(2)/ss_cold/spec/table.md --attach build/$(2)/ff_cold/spec/table.md -- \
	  bash -c 'status=0; for corner in tt ss_hot ss_cold ff_cold; do \
	    $(SIGNOFF) sim $(CONFIG) $(1) --corner $$corner --samples 300 -j $(JOBS) \
	      --out build/$(2)/$$corner || status=1; done; exit $$status'
endef

# the test read, recorded in runs/test_read_300.md
test-read-300: layout
	$(call mismatch_300,testmode,test_read_300,test-read-300)

# the AGC onset, recorded in runs/onset_300.md
onset-300: layout
	$(call mismatch_300,onset,onset_300,onset-300)

# the model over 48 AGC states at every corner, recorded in runs/model_sweep.md
model-sweep: layout
	bash scripts/record.sh runs/model_sweep.md "make model-sweep" \
	  --attach build/model_sweep/tt/spec/model/tt/model_agc.csv \
	  --attach build/model_sweep/ss_hot/spec/model/ss_hot/model_agc.csv \
	  --attach build/model_sweep/ss_cold/spec/model/ss_cold/model_agc.csv \
	  --attach build/model_sweep/ff_cold/spec/model/ff_cold/model_agc.csv -- \
	  bash -c 'status=0; for corner in tt ss_hot ss_cold ff_cold; do \
	    MODEL_STATES=sweep $(SIGNOFF) sim $(CONFIG) model --corner $$corner -j 1 \
	      --out build/model_sweep/$$corner || status=1; done; exit $$status'

# OUTREF's acquisition after power-up, onto 2 mA pp and back, and after light appears from
# darkness, recorded in runs/outref_acq.md. Each bench runs at the four corners at once, one
# bench after the other (about 6 and 3.5 minutes of CPU a corner).
outref-acq: layout
	mkdir -p build/outref_acq/outref_acq build/outref_acq/outref_dark
	bash scripts/record.sh runs/outref_acq.md "make outref-acq" \
	  --attach build/outref_acq/outref_acq/tt/spec/table.md --attach build/outref_acq/outref_acq/ss_hot/spec/table.md \
	  --attach build/outref_acq/outref_acq/ss_cold/spec/table.md --attach build/outref_acq/outref_acq/ff_cold/spec/table.md \
	  --attach build/outref_acq/outref_dark/tt/spec/table.md --attach build/outref_acq/outref_dark/ss_hot/spec/table.md \
	  --attach build/outref_acq/outref_dark/ss_cold/spec/table.md --attach build/outref_acq/outref_dark/ff_cold/spec/table.md -- \
	  bash -c 'status=0; for bench in outref_acq outref_dark; do \
	    pids=""; for corner in tt ss_hot ss_cold ff_cold; do \
	      $(SIGNOFF) sim runs/outref_acq.toml $$bench --corner $$corner \
	        --out build/outref_acq/$$bench/$$corner > build/outref_acq/$$bench/$$corner.log 2>&1 & pids="$$pids $$!"; done; \
	    for pid in $$pids; do wait $$pid || status=1; done; \
	    for corner in tt ss_hot ss_cold ff_cold; do cat build/outref_acq/$$bench/$$corner.log; done; done; \
	    exit $$status'

# the two runs below keep to two simulations at once
RUN_JOBS ?= 2

# THD over the AGC range (runs/thd_range.toml), recorded in runs/thd_range.md
thd-range: layout
	mkdir -p build/thd_range
	bash scripts/record.sh runs/thd_range.md "make thd-range" --attach build/thd_range/points.md \
	  --attach build/thd_range/spec/table.md -- \
	  bash -c 'status=0; $(SIGNOFF) run runs/thd_range.toml -j $(RUN_JOBS) --out build/thd_range -v || status=1; \
	    $(PYTHON) scripts/range_table.py build/thd_range/spec/values.csv --param amp \
	      --column thd_range --column vctl --column out_swing --column tia_swing --column error --column regulated \
	      --aim "thd_range<=5" --aim "thd_2m_aim<=3" --aim "regulated>=1" > build/thd_range/points.md || status=1; \
	    cat build/thd_range/points.md; exit $$status'

# the test read at sort conditions (runs/sort_read.toml), recorded in runs/sort_read.md, and
# the datasheet's sort limits derived from that record
sort-read: layout
	mkdir -p build/sort_read
	status=0; \
	bash scripts/record.sh runs/sort_read.md "make sort-read" --attach build/sort_read/stats.md \
	  --attach build/sort_read/spec/table.md --attach build/sort_read/spec/values.csv -- \
	  bash -c 'status=0; $(SIGNOFF) run runs/sort_read.toml -j $(RUN_JOBS) --out build/sort_read -v || status=1; \
	    $(PYTHON) scripts/sort_limits.py build/sort_read/spec/values.csv --stats > build/sort_read/stats.md || status=1; \
	    exit $$status' || status=1; \
	$(PYTHON) scripts/sort_limits.py runs/sort_read.md --datasheet doc/datasheet.md || status=1; \
	exit $$status

# the core's layout, drawn by a klayout.db script
layout:
	mkdir -p build/layout
	$(PYTHON) layout/core.py build/layout/tia_core.gds

# the test-mode sequencer on the kit's standard cells: gate netlist and its SPICE
tmseq:
	mkdir -p build/tmseq
	SOURCE=rtl/tmseq.sv OUT=build/tmseq yosys -q -l build/tmseq/synth.log -c scripts/tmseq_synth.tcl
	$(PYTHON) scripts/netlist_spice.py build/tmseq/tmseq.json $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice build/tmseq/tmseq.sp --top tmseq --source rtl/tmseq.sv

# the sequencer's testbench and reset test in Icarus, on the RTL and on the gate netlist
tmseq-sim: tmseq
	$(PYTHON) scripts/icarus_run.py tmseq_sim --figure failures --rtl rtl/tmseq.sv --gates build/tmseq/tmseq.v \
	  --bench-files tb/channel_model.sv tb/tmseq_sim.sv --out build/tmseq/sim

tmseq-reset: tmseq
	$(PYTHON) scripts/icarus_run.py tmseq_reset --figure unknown_outputs --rtl rtl/tmseq.sv --gates build/tmseq/tmseq.v \
	  --bench-files tb/tmseq_reset.sv --out build/tmseq/reset

# the layout's picture in doc/
layout-picture: layout
	$(PYTHON) layout/picture.py build/layout/tia_core.gds doc/layout.png --layers $(PDK_ROOT)/sky130A/libs.tech/klayout/tech/sky130A.lyp

# the test-mode sequencer through the kit's stock flow
tmseq-flow:
	bash scripts/tmseq_flow.sh build/tmseq_flow

# the sequencer's routed layout in doc/, with the cells' own labels hidden
tmseq-picture: tmseq-flow
	$(PYTHON) layout/picture.py build/tmseq_flow/results/sky130hd/tmseq/base/6_final.gds doc/tmseq_layout.png \
	  --layers $(PDK_ROOT)/sky130A/libs.tech/klayout/tech/sky130A.lyp --width 700 \
	  --hide 67/5 64/59 64/5 68/5 83/44 81/4 122/16 64/16

# the channel doing its job at the typical corner
channel:
	$(SIGNOFF) sim $(CONFIG) chan --corner tt

overload:
	$(SIGNOFF) sim $(CONFIG) chan_ovl --corner tt

# regenerate the committed PRBS7 stimuli
stimulus:
	$(PYTHON) scripts/prbs_pwl.py tests/cases/prbs7_func.inc --high 20u --start 4u
	$(PYTHON) scripts/prbs_pwl.py tests/cases/prbs7_overload.inc --high 2m --start 1.5u --repeats 12
	$(PYTHON) scripts/prbs_pwl.py tests/cases/prbs7_li_func.inc --high 20u --start 50n --repeats 3
	$(PYTHON) scripts/prbs_pwl.py tests/cases/prbs7_li_overload.inc --high 2m --start 50n --repeats 7 --run 72 --run-at 762
	$(PYTHON) scripts/prbs_pwl.py tests/cases/prbs7_cid_func.inc --high 20u --start 50n --repeats 4 --run 72 --run-at 381
	$(PYTHON) scripts/prbs_pwl.py tests/cases/prbs7_li_100u.inc --high 100u --start 50n --repeats 6
	$(PYTHON) scripts/prbs_pwl.py tests/cases/prbs7_li_300u.inc --high 300u --start 50n --repeats 6
	$(PYTHON) scripts/prbs_pwl.py tests/cases/prbs7_li_1m.inc --high 1m --start 50n --repeats 6
	$(PYTHON) scripts/prbs_pwl.py tests/cases/prbs7_acq_small.inc --high 20u --start 50n --repeats 116 --name Ismall
	$(PYTHON) scripts/prbs_pwl.py tests/cases/prbs7_acq_overload.inc --high 1.98m --start 10.05353652u --repeats 25 --name Ibig
	$(PYTHON) scripts/prbs_pwl.py tests/cases/prbs7_acq_dark.inc --high 20u --start 10u --repeats 35 --name Idark

# capacitance of the kit's analog pad from Magic
pad-cap:
	bash scripts/pad_cap.sh

# figures for the README, from the tt runs of the last whole sign-off
plots:
	$(PYTHON) scripts/plots.py build/signoff/preamp/spec doc

# the README's and the datasheet's tables, from the last whole sign-off
results:
	$(PYTHON) scripts/results.py $(CONFIG) build/signoff/preamp --readme README.md --datasheet doc/datasheet.md \
	  --command "signoff run $(CONFIG) -j $(JOBS)"

clean:
	rm -rf build .pytest_cache
