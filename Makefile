# ---------------------------------------------------------------------------
# Makefile      build and test targets of the column
# ---------------------------------------------------------------------------

PYTHON   ?= python3
IVERILOG ?= iverilog
VVP      ?= vvp
YOSYS    ?= yosys

.PHONY: all deps budget test signoff phases rtl test-rtl synth-rtl

TOOLS    := ngspice iverilog vvp yosys signoff patch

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

signoff: all
	signoff run signoff/ruttrimsense.toml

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
