PYTHON ?= python3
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
ifeq ($(CORNER),tt)
corner_name := tt
else ifneq ($(filter ss ff,$(CORNER)),)
corner_name := $(CORNER)_$(if $(TEMP),$(shell echo '$(TEMP)' | awk '{print ($$1 < 50 ? "cold" : "hot")}'),$(if $(filter ss,$(CORNER)),hot,cold))
else
corner_name := $(CORNER)
endif
at := $(if $(VDD),--at vdd=$(VDD)) $(if $(TEMP),--at temp=$(TEMP))
simulate = signoff sim $(CONFIG) $(1) --corner $(corner_name) $(at)

.PHONY: all sim noise stab eye rx wake settle psrr offset ladder stimuli test signoff pending layout drc lvs pex model logic compare crossings

all: sequencer stimuli

include mk/sequencer.mk

stimuli: benches/stimuli/prbs7.inc

benches/stimuli/prbs7.inc: scripts/prbs7_stimulus.py budrx/measure.py budrx/stimulus.py
	$(PYTHON) scripts/prbs7_stimulus.py $@

sim: sequencer
	$(call simulate,ac)

noise: sequencer
	$(call simulate,noise)

stab: sequencer
	$(call simulate,stab)

eye: sequencer stimuli
	$(call simulate,eye)

rx: sequencer stimuli
	$(call simulate,rx)

wake: sequencer
	$(call simulate,wake)

settle: sequencer
	$(call simulate,settle)

psrr: sequencer
	$(call simulate,psrr)

offset: sequencer
	$(call simulate,offset)

ladder: sequencer
	$(call simulate,ladder)

test: sequencer logic-bench logic-reset
	$(PYTHON) -m pytest -q tests

signoff: sequencer stimuli
	signoff run $(CONFIG)

pending:
	@cat signoff/pending

logic: logic-bench logic-reset
	@echo "make logic: the OpenROAD run of the sequencer is not built yet, see signoff/pending" >&2; exit 1

layout drc lvs pex model compare:
	@echo "make $@: not built yet, see signoff/pending" >&2; exit 1

# crossings of the ranges, outside CI; the table is recorded in runs/crossings.md
crossings: sequencer stimuli
	signoff run runs/crossings.toml --only spec -j 4 || true
	cp build/signoff/crossings/spec/table.md runs/crossings.md
