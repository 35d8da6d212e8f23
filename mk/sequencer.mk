PYTHON ?= python3
SEQUENCER_CELLS ?= $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.PHONY: sequencer logic-bench logic-reset logic-figures

sequencer: build/sequencer.spice

build/sequencer.json: rtl/sequencer.sv scripts/synth_sequencer.tcl
	@mkdir -p build
	TMPDIR=/tmp yosys -q -l build/sequencer_synth.log -c scripts/synth_sequencer.tcl

build/sequencer.spice: build/sequencer.json scripts/sequencer_spice.py
	$(PYTHON) scripts/sequencer_spice.py build/sequencer.json $(SEQUENCER_CELLS) $@

# kit cell models, which the RTL bench needs too for the clock gates and the latch
SEQUENCER_MODELS ?= $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog/sg13g2_stdcell.v
SEQUENCER_PRIMITIVES ?= $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog/sg13g2_udp.v

# the analog's wake-up as the model fits it, slowest corner
WAKE_PARAMS ?= model/params.csv

build/wake_model.svh: $(WAKE_PARAMS) scripts/wake_model.py
	@mkdir -p build
	$(PYTHON) scripts/wake_model.py $(WAKE_PARAMS) $@

build/sequencer_tb.vvp: rtl/sequencer.sv rtl/sequencer_tb.sv build/wake_model.svh
	@mkdir -p build
	iverilog -g2012 -Wall -Wno-timescale -DFUNCTIONAL -I build -o $@ rtl/sequencer.sv rtl/sequencer_tb.sv $(SEQUENCER_MODELS) $(SEQUENCER_PRIMITIVES)

# the count must be zero, and the grep also catches a run that ends early
logic-bench: build/sequencer_tb.vvp
	vvp -n build/sequencer_tb.vvp > build/sequencer_tb.log; status=$$?; cat build/sequencer_tb.log; \
	  test $$status -eq 0 && grep -q '^failures = 0$$' build/sequencer_tb.log

# reset test on the synthesised netlist
build/sequencer_reset_tb.vvp: build/sequencer.json rtl/sequencer_reset_tb.sv
	iverilog -g2012 -o $@ -DFUNCTIONAL build/sequencer_netlist.v $(SEQUENCER_MODELS) $(SEQUENCER_PRIMITIVES) rtl/sequencer_reset_tb.sv

logic-reset: build/sequencer_reset_tb.vvp
	vvp -n build/sequencer_reset_tb.vvp > build/sequencer_reset_tb.log; status=$$?; cat build/sequencer_reset_tb.log; \
	  test $$status -eq 0 && grep -q '^reset_unknowns = 0$$' build/sequencer_reset_tb.log

# the sign-off bench, whose counts are figures for signoff to judge. A run that ends with its
# count exits 0 whatever the count, and one that stops early exits 1.
figure = status=$$?; cat $(2); test $$status -eq 0 && grep -Eq '^$(1) = [0-9]+$$' $(2)

# The RTL bench does not wait for synthesis, because a slip that fails the synthesis script's
# own checks would otherwise hide the bench's count. Such a stop adds one to the failures and
# leaves the reset test out, so its row has no figure. Yosys's message is printed without its
# prefix, because signoff voids a run that prints FATAL and may read an ERROR the same way.
logic-figures: build/sequencer_tb.vvp
	$(MAKE) -s build/sequencer.json > build/sequencer_figures.log 2>&1; stopped=$$?; \
	if [ $$stopped -ne 0 ]; then \
	  stopped=1; \
	  echo "synthesis stopped, counted as one failure (build/sequencer_figures.log)"; \
	  sed -n 's/^ERROR: \(Assertion failed: \)\{0,1\}/  /p' build/sequencer_figures.log; \
	fi; \
	vvp -n build/sequencer_tb.vvp > build/sequencer_tb.log; status=$$?; \
	awk -v stopped=$$stopped '/^failures = [0-9]+$$/ { $$3 += stopped } 1' build/sequencer_tb.log; \
	test $$status -eq 0 && grep -Eq '^failures = [0-9]+$$' build/sequencer_tb.log || exit 1; \
	test $$stopped -eq 0 || exit 0; \
	$(MAKE) -s build/sequencer_reset_tb.vvp || exit 1; \
	vvp -n build/sequencer_reset_tb.vvp > build/sequencer_reset_tb.log; $(call figure,reset_unknowns,build/sequencer_reset_tb.log)
