PYTHON ?= python3
CORNER ?= tt
LIBDIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
TT_LIB := $(LIBDIR)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
export TMPDIR := /tmp

RTL := rtl/prism_sar.sv
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CONVERT_LOG = build/convert/spec/convert_circuit/$(1)/command.log

.PHONY: all build deps test unit signoff typical convert calibrate model layout views comparator plots review mismatch hold crosstalk clean

all: build

# BUILD FROM SOURCE
DRAWN := prism_cdac prism_cs prism_comparator
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

build: build/rtl/prism_sar_cosim.vvp build/rtl/prism_sar_gates.spice layout views

build/rtl/prism_sar_cosim.vvp: $(RTL) rtl/prism_sar_cosim.sv
	mkdir -p $(@D)
	iverilog -g2012 -Wall -o $@ $^

build/rtl/prism_sar.json: $(RTL) scripts/synth.tcl
	mkdir -p $(@D)
	LIB=$(TT_LIB) RTL=$(RTL) OUT=$@ STAT=build/rtl/synth_stat.txt yosys -q -c scripts/synth.tcl

build/rtl/prism_sar_gates.spice: build/rtl/prism_sar.json scripts/gates_to_spice.py
	$(PYTHON) scripts/gates_to_spice.py $< $(LIBDIR)/spice/sky130_fd_sc_hd.spice prism_sar $@

# TESTS AND SIGN-OFF
deps:
	$(PYTHON) -c "import pytest, numpy" 2>/dev/null || $(PYTHON) -m pip install -q pytest numpy

test: deps build unit signoff

unit: deps
	$(PYTHON) -m pytest -q

# SIGN-OFF: JOBS BENCH RUNS AT A TIME
# A bench run keeps at most two cores busy (PRISM_BENCH_CORES=2, the flow on NUM_CORES=1). With two, the convert
# bench's pass at nominal trims runs beside its block runs and its test pass, which halves the sign-off's long path.
# prism.toml is the long path and starts first on every core; the drawn blocks' configurations run beside it,
# one after another, on two.
JOBS ?= $(shell nproc)
OTHER_CONFIGS := $(filter-out signoff/prism.toml,$(CONFIGS))

signoff: build
	@export PRISM_BENCH_CORES=2 NUM_CORES=1; status=0; \
	signoff run signoff/prism.toml -j $(JOBS) > build/signoff_prism.log 2>&1 & main=$$!; \
	for config in $(OTHER_CONFIGS); do \
	    signoff run $$config -j 2 > build/signoff_$$(basename $$config .toml).log 2>&1 || status=1; \
	done; \
	wait $$main || status=1; \
	for config in $(OTHER_CONFIGS) signoff/prism.toml; do \
	    echo "=== signoff run $$config"; cat build/signoff_$$(basename $$config .toml).log; \
	done; \
	echo "--- signoff/pending ---"; cat signoff/pending; exit $$status

# USER TARGETS
# make typical and make convert calibrate on the circuit itself, three passes in turn before the test pass
typical: build
	signoff sim review/circuit.toml convert_circuit --corner tt --out build/convert || true
	@grep -E "^(input|raw_|vrefm_trim|rcal_trim|code_span|transfer_error)" $(call CONVERT_LOG,tt)

convert: build
	signoff sim review/circuit.toml convert_circuit --corner $(CORNER) --out build/convert || true
	@grep -E "^(input|raw_|vrefm_trim|rcal_trim|code_span|transfer_error)" $(call CONVERT_LOG,$(CORNER))

# the model on this corner's block runs: SNDR, DNL and INL, each met by 99 of 100 seeds of unit mismatch
model: build
	signoff sim signoff/prism.toml model --corner $(CORNER) --out build/model || true
	@grep -E "^(nominal|DR-|calibrated trims|dnl_lsb|inl_lsb|sndr_db|hd2_nominal_dbc|hd3_nominal_dbc|noise_nominal_lsb_rms|cmp_noise_uv)" \
	    build/model/spec/model/$(CORNER)/command.log

# the two calibration inputs converted on the model, and the trims that they give
calibrate: build
	signoff sim review/model.toml calibrate --corner $(CORNER) --out build/calibrate || true
	@sed -nE "s/^calibrated trims: vrefm ([0-9]+) rcal ([0-9]+)$$/vrefm=\1 rcal=\2/p" build/calibrate/spec/calibrate/$(CORNER)/command.log | grep . \
	    || { echo "make calibrate: no trims in build/calibrate/spec/calibrate/$(CORNER)/command.log" >&2; exit 1; }

layout: $(DRAWN:%=build/layout/%.gds)

# LEF abstracts of the drawn blocks, which each configuration lists
views: $(DRAWN:%=build/views/%.lef)

build/views/%.lef: build/layout/%.gds layout/views.tcl
	CELL=$* $(MAGIC) layout/views.tcl > build/views_$*.log 2>&1 || { cat build/views_$*.log; exit 1; }
	@test -s $@ || { echo "make views: Magic wrote no $@" >&2; exit 1; }

# the datasheet's curves, from a finished sign-off run; RUN names that run in each plot
SPEC ?= build/signoff/prism/spec
plots:
	@test -n "$(RUN)" || { echo "make plots: name the run, as RUN='CI run of commit ...'" >&2; exit 1; }
	$(PYTHON) scripts/plots.py --spec $(SPEC) --run "$(RUN)"

# each script also redraws its cell's committed picture, layout/prism_cdac.png or layout/prism_cs.png
build/layout/prism_cdac.gds: layout/prism_cdac.py layout/mim_unit.py
	$${PYTHON_EXE:-python3} layout/prism_cdac.py

build/layout/prism_cs.gds: layout/prism_cs.py layout/mim_unit.py
	$${PYTHON_EXE:-python3} layout/prism_cs.py

# the comparator's two parts are drawn by the kit's device generators in Magic; the picture is redrawn with it
build/layout/prism_comparator.gds: layout/prism_comparator.tcl layout/prism_comparator_pre.tcl layout/prism_comparator_latch.tcl
	mkdir -p $(@D)
	$(MAGIC) layout/prism_comparator.tcl > build/layout/prism_comparator.log 2>&1 || { cat build/layout/prism_comparator.log; exit 1; }
	@test -s $@ || { echo "make layout: Magic wrote no $@" >&2; cat build/layout/prism_comparator.log; exit 1; }
	$${PYTHON_EXE:-python3} layout/picture.py $@ prism_comparator layout/prism_comparator.png 500 600

# DESIGN-REVIEW RUNS, LONGER THAN CI; EACH LOG IS KEPT UNDER build/review
REVIEW_RUNS := channel:tt,ss_m20,ss_85,sf_m20,ff_85 startup:tt,sf_m20,ff_85 rail_z:tt,ss_m20,ff_85 \
	switch_ron:tt,ss_m20,ss_85 msb_step:tt,ss_m20,ff_85 first_settle:tt,ss_m20,ss_85,ff_85 midscale:tt \
	cmp_noise:tt,ss_m20,ss_85,sf_m20,ff_85

review: build
	mkdir -p build/review
	@for run in $(REVIEW_RUNS); do \
	    bench=$${run%%:*}; corners=$${run#*:}; \
	    echo "== $$bench at $$corners"; \
	    signoff sim signoff/prism.toml $$bench --corner $$corners 2>&1 | tee build/review/$$bench.log; \
	done

# MISMATCH: THE CONVERT BENCH AT TT OVER EIGHT FIXED SEEDS, EACH CALIBRATED ON ITS OWN CIRCUIT
# One core a seed, its passes and block runs in turn; each log is kept under build/mismatch
mismatch: build
	PRISM_BENCH_CORES=1 signoff sim review/mismatch.toml convert_circuit --corner tt -j $(JOBS) --out build/mismatch 2>&1 | tee build/mismatch.log
	@for seed in 1 2 3 4 5 6 7 8; do \
	    log=build/mismatch/spec/convert_circuit/tt_sample_$$seed/command.log; \
	    [ -s $$log ] || { echo "make mismatch: seed $$seed left no log ($$log)" >&2; exit 1; }; \
	    grep -q "^transfer_error_lsb" $$log || { echo "make mismatch: seed $$seed did not finish ($$log)" >&2; exit 1; }; \
	    printf "seed %s: " $$seed; \
	    grep -E "^(vrefm_trim|rcal_trim|raw_error_lsb|code_span|transfer_error_lsb) =" $$log | tr '\n' ' '; echo; \
	done

# THE DRAWN COMPARATOR BESIDE ITS SCHEMATIC, OUTSIDE CI: DECISION, OFFSET, NOISE ESTIMATE AND LOAD ON TOP
# Every bench runs on the extraction and again with --schematic; each log is kept under build/comparator.
CMP_CORNERS := tt,ss_m20,ss_85,sf_m20,ff_85

comparator: build
	@mkdir -p build/comparator; status=0; \
	for view in extracted schematic; do \
	    flag=; [ $$view = schematic ] && flag=--schematic; \
	    for run in prism_comparator:cmp_decision:--corner=$(CMP_CORNERS) prism_comparator:cmp_input:--corner=$(CMP_CORNERS) \
	               prism_comparator:cmp_offset:--samples=30 prism:cmp_noise:--corner=$(CMP_CORNERS); do \
	        config=$${run%%:*}; rest=$${run#*:}; bench=$${rest%%:*}; option=$$(echo $${rest#*:} | tr = ' '); \
	        log=build/comparator/$$bench.$$view.log; \
	        signoff sim signoff/$$config.toml $$bench $$option $$flag -j $(JOBS) --out build/comparator/$$bench.$$view > $$log 2>&1 || status=1; \
	        echo "== $$bench, $$view"; grep -E "^(row |$$bench )" $$log || { echo "make comparator: no figures in $$log" >&2; status=1; }; \
	    done; \
	done; exit $$status

# COLUMN SWEEPS, OUTSIDE CI: ROWS IN ROW SCAN AT NOMINAL TRIMS, ONE RUN A CORNER; LOGS UNDER build/column
# hold: channel 15 at 0.05 V and at 3.95 V, its pixel stepped by 4.0 V after the sample
# crosstalk: mid-scale channels between neighbours at 0.05 V and 3.95 V in turn
COLUMN_CORNERS ?= ss_85,ff_85

hold crosstalk: build
	signoff sim review/column.toml $@ --corner $(COLUMN_CORNERS) -j 2 --out build/column/$@ 2>&1 | tee build/column_$@.log
	@for corner in $$(echo $(COLUMN_CORNERS) | tr , ' '); do \
	    log=build/column/$@/spec/$@/$$corner/command.log; \
	    [ -s $$log ] || { echo "make $@: no log at $$corner ($$log)" >&2; exit 1; }; \
	    echo "== $@ at $$corner"; grep -E "^(channel 15|mid-scale|codes|hold_|crosstalk_)" $$log; \
	done

# CROSSED CORNERS, OUTSIDE CI: EACH BLOCK'S SHORTEST BENCH AT THE CROSSINGS OF review/crossed.toml
# A run that fails to simulate fails the target after the others have run; each log is kept under CROSSED_OUT.
CROSSED_RUNS := channel:ss_m20_h55,ff_85_l,ss_m20_rclow,ff_85_rchigh,sf_85,fs_m20,fs_85 \
	startup:ss_m20_h55,ff_85_l,ss_m20_rclow,ff_85_rchigh,sf_85,fs_m20,fs_85 \
	switch_ron:ff_85_l,ss_m20_rclow,ff_85_rchigh,sf_85,fs_m20,fs_85 \
	cmp_decision:ff_85_l,ss_m20_rclow,ff_85_rchigh refbuf_pm:ff_85_l,ss_m20_rclow,ff_85_rchigh \
	rail_z:ff_85_l,ss_m20_rclow,ff_85_rchigh
CROSSED_JOBS ?= 2
CROSSED_OUT ?= build/crossed

.PHONY: crossed
crossed:
	mkdir -p $(CROSSED_OUT)
	@status=0; for run in $(CROSSED_RUNS); do \
	    bench=$${run%%:*}; corners=$${run#*:}; \
	    echo "== $$bench at $$corners"; \
	    signoff sim review/crossed.toml $$bench --corner $$corners -j $(CROSSED_JOBS) \
	        --out $(CROSSED_OUT)/$$bench > $(CROSSED_OUT)/$$bench.log 2>&1 || status=1; \
	    cat $(CROSSED_OUT)/$$bench.log; \
	done; exit $$status

clean:
	rm -rf build
