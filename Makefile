PYTHON ?= python3
# an interpreter with the klayout module
PYTHON_EXE ?= python3
CONFIG ?= signoff/budrx.toml
export PDK_ROOT ?= /opt/pdk

CORNER ?= tt
TEMP ?=
VDD ?=

# the specification's ranges: 0 to 100 C, 1.08 to 1.32 V
ifneq ($(TEMP),)
ifneq ($(shell echo '$(TEMP)' | grep -Eq '^-?[0-9]+([.][0-9]+)?$$' && echo '$(TEMP)' | awk '{exit !($$1 >= 0 && $$1 <= 100)}' && echo ok),ok)
$(error TEMP=$(TEMP) is not a temperature from 0 to 100 C)
endif
endif
ifneq ($(VDD),)
ifneq ($(shell echo '$(VDD)' | grep -Eq '^[0-9]+([.][0-9]+)?$$' && echo '$(VDD)' | awk '{exit !($$1 >= 1.08 && $$1 <= 1.32)}' && echo ok),ok)
$(error VDD=$(VDD) is not a supply from 1.08 to 1.32 V)
endif
endif
ifeq ($(filter tt ss ff ss_cold ss_hot ff_cold ff_hot,$(CORNER)),)
$(error CORNER=$(CORNER) is not one of tt, ss, ff, ss_cold, ss_hot, ff_cold, ff_hot)
endif
ifeq ($(CORNER),tt)
corner_name := tt
else ifneq ($(filter ss ff,$(CORNER)),)
corner_name := $(CORNER)_$(if $(TEMP),$(shell echo '$(TEMP)' | awk '{print ($$1 < 50 ? "cold" : "hot")}'),$(if $(filter ss,$(CORNER)),hot,cold))
else
corner_name := $(CORNER)
endif
at := $(if $(VDD),--at vdd=$(VDD)) $(if $(TEMP),--at temp=$(TEMP))
simulate = signoff sim $(CONFIG) $(1) --corner $(corner_name) $(at) && $(PYTHON) scripts/netlists.py $(CONFIG)

.PHONY: all sim noise stab eye rx wake settle psrr offset ladder stimuli test signoff pending layout views docs drc lvs pex logic crossings

all: sequencer stimuli

include mk/sequencer.mk mk/model.mk mk/flow.mk mk/compare.mk

stimuli: benches/stimuli/prbs7.inc

benches/stimuli/prbs7.inc: scripts/prbs7_stimulus.py budrx/measure.py budrx/stimulus.py
	$(PYTHON) scripts/prbs7_stimulus.py $@

sim: sequencer layout
	$(call simulate,ac)

noise: sequencer layout
	$(call simulate,noise)

stab: sequencer layout
	$(call simulate,stab)

eye: sequencer layout stimuli
	$(call simulate,eye)

rx: sequencer layout stimuli
	$(call simulate,rx)

wake: sequencer layout
	$(call simulate,wake)

settle: sequencer layout
	$(call simulate,settle)

psrr: sequencer layout
	$(call simulate,psrr)

offset: sequencer layout
	$(call simulate,offset)

ladder: sequencer layout
	$(call simulate,ladder)

test: sequencer layout logic-bench logic-reset
	$(PYTHON) -m pytest -q tests

signoff: sequencer stimuli layout
	signoff run $(CONFIG)

pending:
	@cat signoff/pending

logic: logic-bench logic-reset flow

layout: build/layout/tia.gds

# Magic exits with 0 after an error in its script, so the log and the GDS are checked too
build/layout/tia.gds: $(sort layout/tia.tcl $(wildcard layout/*.tcl))
	@mkdir -p build/layout
	rm -f $@
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/tia.tcl \
		< /dev/null > build/layout/tia.log 2>&1 || { cat build/layout/tia.log; exit 1; }
	@if grep -i '^error' build/layout/tia.log; then rm -f $@; echo "make layout: Magic failed, see build/layout/tia.log" >&2; exit 1; fi
	@test -s $@ || { echo "make layout: Magic wrote no $@, see build/layout/tia.log" >&2; exit 1; }

views: build/layout/tia.gds
	$(PYTHON_EXE) scripts/layout_png.py build/layout/tia.gds doc/layout.png --width 1400

# tables and plots of the documents from a whole sign-off run and a compare run
SPEC ?= build/signoff/budrx/spec
COMPARE ?= build/compare/spec/compare
docs:
	$(PYTHON) scripts/results.py $(SPEC) README.md doc/datasheet.md
	$(PYTHON) scripts/plots.py $(SPEC) doc --compare $(COMPARE)

drc lvs pex: build/layout/tia.gds
	signoff run signoff/tia.toml --only $@ --out build/signoff/tia.$@


# crossings of the ranges, outside CI; the table is recorded in runs/crossings.md
crossings: sequencer stimuli
	signoff run runs/crossings.toml --only spec -j 4 || true
	cp build/signoff/crossings/spec/table.md runs/crossings.md
