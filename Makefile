# ---------------------------------------------------------------------------
# Makefile      build and test targets of the column
# ---------------------------------------------------------------------------

PYTHON   ?= python3
IVERILOG ?= iverilog
VVP      ?= vvp
YOSYS    ?= yosys
MAGIC    ?= magic

.PHONY: all deps budget test signoff crossings phases rtl test-rtl logic-figures synth-rtl model-rtl \
        flow layout model-params ber plots latch-share

TOOLS    := ngspice iverilog vvp yosys magic signoff patch

# ---------------------------------------------------------------------------
# top level
# ---------------------------------------------------------------------------
all: rtl budget

deps:
	@for tool in $(TOOLS); do \
	    command -v $$tool > /dev/null || { echo "missing tool: $$tool"; exit 1; }; \
	done
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

budget:
	$(PYTHON) -m ruttrimsense.budget

test: rtl
	$(PYTHON) -m pytest -q tests

# the drawn blocks first, since the column benches simulate their extractions
signoff: all layout
	signoff run signoff/sense_core.toml
	signoff run signoff/bitcell.toml
	signoff run signoff/ruttrimsense.toml

# ---------------------------------------------------------------------------
# range crossings
# ---------------------------------------------------------------------------
# Run by hand, never in CI. The result file is written from whatever the run
# left, and the target still fails with the run.
CROSSINGS_JOBS ?= 2
CROSSINGS_OUT  := build/crossings
CROSSINGS_LOG  := build/crossings.log
CROSSINGS_RUN  := signoff run crossings/crossings.toml -j $(CROSSINGS_JOBS) --out $(CROSSINGS_OUT)

crossings: rtl
	@mkdir -p build
	$(CROSSINGS_RUN) > $(CROSSINGS_LOG) 2>&1; status=$$?; \
	    cat $(CROSSINGS_LOG); \
	    $(PYTHON) crossings/record.py --out $(CROSSINGS_OUT) --log $(CROSSINGS_LOG) \
	        --command "$(CROSSINGS_RUN)" --status $$status --result crossings/results.md \
	        && test $$status -eq 0

# ---------------------------------------------------------------------------
# phase table
# ---------------------------------------------------------------------------
phases:
	$(PYTHON) -m ruttrimsense.phases --root .

rtl/phases.svh benches/phases.inc: ruttrimsense/phases.py
	$(PYTHON) -m ruttrimsense.phases --root .

# ---------------------------------------------------------------------------
# sequencer
# ---------------------------------------------------------------------------
# sequencer.vvp is loaded by ngspice's d_cosim (ivlng), which takes the one
# root module of the file as the digital instance, so it holds nothing else.
RTL_BUILD  := build/rtl
SEQUENCER  := rtl/sequencer.sv
RTL_FLAGS  := -g2012 -Wall -Wno-timescale -I rtl

# The column model reads its parameters at run time (+model_params=PATH).
MODEL        := model/column_model.sv
MODEL_PARAMS ?= model/params/tt.txt

rtl: $(RTL_BUILD)/sequencer.vvp

$(RTL_BUILD)/sequencer.vvp: $(SEQUENCER) rtl/phases.svh
	@mkdir -p $(RTL_BUILD)
	$(IVERILOG) $(RTL_FLAGS) -s sequencer -o $@ $(SEQUENCER)

$(RTL_BUILD)/sequencer_reset_tb.vvp: $(SEQUENCER) rtl/phases.svh tests/rtl/sequencer_reset_tb.sv \
                                      tests/rtl/expected_levels.svh
	@mkdir -p $(RTL_BUILD)
	$(IVERILOG) $(RTL_FLAGS) -I tests/rtl -s sequencer_reset_tb -o $@ $(SEQUENCER) tests/rtl/sequencer_reset_tb.sv

$(RTL_BUILD)/sequencer_bench_tb.vvp: $(SEQUENCER) rtl/phases.svh $(MODEL) tests/rtl/sequencer_bench_tb.sv \
                                      tests/rtl/expected_levels.svh
	@mkdir -p $(RTL_BUILD)
	$(IVERILOG) $(RTL_FLAGS) -I tests/rtl -s sequencer_bench_tb -o $@ $(SEQUENCER) $(MODEL) \
	    tests/rtl/sequencer_bench_tb.sv

# Both tests run and print their figures before either can fail the target.
test-rtl: $(RTL_BUILD)/sequencer_reset_tb.vvp $(RTL_BUILD)/sequencer_bench_tb.vvp
	$(VVP) -n $(RTL_BUILD)/sequencer_reset_tb.vvp > $(RTL_BUILD)/sequencer_reset.log; reset=$$?; \
	    $(VVP) -n $(RTL_BUILD)/sequencer_bench_tb.vvp +model_params=$(MODEL_PARAMS) \
	        > $(RTL_BUILD)/sequencer_bench.log; bench=$$?; \
	    cat $(RTL_BUILD)/sequencer_reset.log $(RTL_BUILD)/sequencer_bench.log; \
	    test $$reset -eq 0 && test $$bench -eq 0
	@! grep -q '^FAIL' $(RTL_BUILD)/sequencer_reset.log $(RTL_BUILD)/sequencer_bench.log
	@grep -q '^[0-9]* passed, 0 failed$$' $(RTL_BUILD)/sequencer_reset.log
	@grep -q '^reset_unknown_outputs = 0$$' $(RTL_BUILD)/sequencer_reset.log
	@grep -q '^bench_failures = 0$$' $(RTL_BUILD)/sequencer_bench.log

# The logic bench's command. Both tests run and print their figures, which
# signoff judges, so the target fails only when a figure is missing.
logic-figures: $(RTL_BUILD)/sequencer_reset_tb.vvp $(RTL_BUILD)/sequencer_bench_tb.vvp
	-@$(VVP) -n $(RTL_BUILD)/sequencer_reset_tb.vvp > $(RTL_BUILD)/logic_reset.log
	-@$(VVP) -n $(RTL_BUILD)/sequencer_bench_tb.vvp +model_params=$(MODEL_PARAMS) \
	    > $(RTL_BUILD)/logic_bench.log
	@cat $(RTL_BUILD)/logic_reset.log $(RTL_BUILD)/logic_bench.log
	@grep -q '^reset_unknown_outputs = [0-9][0-9]*$$' $(RTL_BUILD)/logic_reset.log
	@grep -q '^bench_failures = [0-9][0-9]*$$' $(RTL_BUILD)/logic_bench.log

synth-rtl: $(SEQUENCER) rtl/phases.svh
	@mkdir -p $(RTL_BUILD)
	$(YOSYS) -q -l $(RTL_BUILD)/sequencer_synth.log \
	    -p 'read_slang -I rtl $(SEQUENCER); synth -top sequencer; check -assert; stat' \
	    -p 'select -assert-none t:$$dlatch t:$$_DLATCH_*'

# ---------------------------------------------------------------------------
# column model
# ---------------------------------------------------------------------------
model-rtl: $(RTL_BUILD)/model_sense_tb.vvp $(RTL_BUILD)/model_ber_tb.vvp

$(RTL_BUILD)/model_sense_tb.vvp: $(SEQUENCER) rtl/phases.svh $(MODEL) model/sense_tb.sv
	@mkdir -p $(RTL_BUILD)
	$(IVERILOG) $(RTL_FLAGS) -s sense_tb -o $@ $(SEQUENCER) $(MODEL) model/sense_tb.sv

$(RTL_BUILD)/model_ber_tb.vvp: $(SEQUENCER) rtl/phases.svh $(MODEL) model/ber_tb.sv
	@mkdir -p $(RTL_BUILD)
	$(IVERILOG) $(RTL_FLAGS) -s ber_tb -o $@ $(SEQUENCER) $(MODEL) model/ber_tb.sv

# ---------------------------------------------------------------------------
# sequencer flow
# ---------------------------------------------------------------------------
# The kit's stock OpenROAD flow, run afresh in build/flow from synthesis to
# the routed design. It prints the slack and routing figures.
flow: rtl/phases.svh
	bash flow/run.sh

# ---------------------------------------------------------------------------
# drawn blocks
# ---------------------------------------------------------------------------
# Magic writes into the folder it starts in, so the scripts run from there.
# The layout target then extracts the core and prints its pair-net table.
LAYOUT_BUILD := build/layout
MAGICRC      := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

layout: $(LAYOUT_BUILD)/sense_core.gds $(LAYOUT_BUILD)/bitcell.gds
	signoff extract signoff/sense_core.toml
	$(PYTHON) -m ruttrimsense.pair_nets build/extracted/sense_core.spice

$(LAYOUT_BUILD)/%.gds: layout/%.tcl
	@mkdir -p $(LAYOUT_BUILD)
	rm -f $@
	cd $(LAYOUT_BUILD) && $(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) \
	    ../../layout/$*.tcl > $*.log 2>&1
	@test -f $@ || { cat $(LAYOUT_BUILD)/$*.log; exit 1; }
	@grep '^$*:' $(LAYOUT_BUILD)/$*.log

# ---------------------------------------------------------------------------
# model parameters and bit-error rate
# ---------------------------------------------------------------------------
# Run by hand, never in CI. model-params simulates the model bench and the
# offset bench (mismatch samples) at each corner and writes model/params/,
# which is committed; ber runs the long random pattern on the model at the
# corner with the least read margin and records model/ber_results.md, a
# failed run too. The offset run's own rows may miss (the nominal offset at
# ss_cold is a listed miss), so its exit status is printed, and the
# parameter writer fails on any sample that gave no figure.
MODEL_CORNERS ?= tt ss_cold ff_hot sf_cold fs_hot
MODEL_JOBS    ?= 4
MODEL_SAMPLES ?= 30
MODEL_BUILD   := build/model
BER_ACCESSES  ?= 1000000

model-params: rtl
	@for corner in $(MODEL_CORNERS); do \
	    signoff sim signoff/ruttrimsense.toml model --corner $$corner \
	        --out $(MODEL_BUILD)/$$corner/model || exit 1; \
	    signoff sim signoff/ruttrimsense.toml offset --corner $$corner --samples $(MODEL_SAMPLES) \
	        -j $(MODEL_JOBS) --out $(MODEL_BUILD)/$$corner/offset \
	        || echo "offset rows at $$corner not all met, exit $$?"; \
	    $(PYTHON) -m ruttrimsense.model_params --corner $$corner --model-run $(MODEL_BUILD)/$$corner/model \
	        --offset-run $(MODEL_BUILD)/$$corner/offset --out model/params/$$corner.txt || exit 1; \
	done

ber: $(RTL_BUILD)/model_ber_tb.vvp
	$(PYTHON) -m ruttrimsense.ber --binary $(RTL_BUILD)/model_ber_tb.vvp --params model/params \
	    --accesses $(BER_ACCESSES) --result model/ber_results.md

# ---------------------------------------------------------------------------
# restore latch's share of the offset
# ---------------------------------------------------------------------------
# Run by hand, never in CI. The offset bench at ss_cold, 30 samples each with
# the kit's mismatch on every device, on the restore latch's devices alone and
# on every device but the latch's (mm_ok=0 on the others); the table is in
# build/latch_share/spec/table.md.
LATCH_SHARE_JOBS ?= 2
LATCH_SHARE_OUT  := build/latch_share

latch-share: layout
	signoff sim benches/latch_share.toml offset_all offset_latch offset_others \
	    -j $(LATCH_SHARE_JOBS) --out $(LATCH_SHARE_OUT)

# ---------------------------------------------------------------------------
# datasheet plots
# ---------------------------------------------------------------------------
# The offset and read plots need a whole sign-off run of the column.
PLOTS_RUN   ?= build/signoff/ruttrimsense
PLOTS_LABEL ?= run $(PLOTS_RUN)

plots: layout
	$(PYTHON) doc/plots/make_plots.py --run $(PLOTS_RUN) --label "$(PLOTS_LABEL)"
