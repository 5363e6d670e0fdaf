# ---------------------------------------------------------------------------
# Makefile      build and test targets of the column
# ---------------------------------------------------------------------------

PYTHON   ?= python3
IVERILOG ?= iverilog
VVP      ?= vvp
YOSYS    ?= yosys
MAGIC    ?= magic

.PHONY: all deps budget test signoff crossings phases rtl test-rtl synth-rtl layout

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

# the drawn core first, since the column benches simulate its extraction
signoff: all layout
	signoff run signoff/sense_core.toml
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

rtl: $(RTL_BUILD)/sequencer.vvp

$(RTL_BUILD)/sequencer.vvp: $(SEQUENCER) rtl/phases.svh
	@mkdir -p $(RTL_BUILD)
	$(IVERILOG) $(RTL_FLAGS) -s sequencer -o $@ $(SEQUENCER)

$(RTL_BUILD)/sequencer_reset_tb.vvp: $(SEQUENCER) rtl/phases.svh tests/rtl/sequencer_reset_tb.sv
	@mkdir -p $(RTL_BUILD)
	$(IVERILOG) $(RTL_FLAGS) -s sequencer_reset_tb -o $@ $(SEQUENCER) tests/rtl/sequencer_reset_tb.sv

test-rtl: $(RTL_BUILD)/sequencer_reset_tb.vvp
	$(VVP) -n $< > $(RTL_BUILD)/sequencer_reset.log; status=$$?; \
	    cat $(RTL_BUILD)/sequencer_reset.log; test $$status -eq 0
	@! grep -q '^FAIL' $(RTL_BUILD)/sequencer_reset.log
	@grep -q '^[0-9]* passed, 0 failed$$' $(RTL_BUILD)/sequencer_reset.log
	@grep -q '^reset_unknown_outputs = 0$$' $(RTL_BUILD)/sequencer_reset.log

synth-rtl: $(SEQUENCER) rtl/phases.svh
	@mkdir -p $(RTL_BUILD)
	$(YOSYS) -q -l $(RTL_BUILD)/sequencer_synth.log \
	    -p 'read_slang -I rtl $(SEQUENCER); synth -top sequencer; check -assert; stat' \
	    -p 'select -assert-none t:$$dlatch t:$$_DLATCH_*'

# ---------------------------------------------------------------------------
# sense core layout
# ---------------------------------------------------------------------------
# Magic writes into the folder it starts in, so the script runs from there.
LAYOUT_BUILD := build/layout
MAGICRC      := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

layout: $(LAYOUT_BUILD)/sense_core.gds

$(LAYOUT_BUILD)/sense_core.gds: layout/sense_core.tcl
	@mkdir -p $(LAYOUT_BUILD)
	rm -f $@
	cd $(LAYOUT_BUILD) && $(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) \
	    ../../layout/sense_core.tcl > sense_core.log 2>&1
	@test -f $@ || { cat $(LAYOUT_BUILD)/sense_core.log; exit 1; }
	@grep '^sense_core:' $(LAYOUT_BUILD)/sense_core.log
