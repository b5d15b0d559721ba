# Haulshield build: netlists, controller views, benches

PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2
export TMPDIR := /tmp

BUILD := build
LEAVES := $(patsubst xschem/%.sch,%,$(wildcard xschem/*.sch))
NETLISTS := $(patsubst %,$(BUILD)/xschem/%.spice,$(LEAVES))
XSCHEM := xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set undo_type memory; set top_is_subckt 1'

.PHONY: all netlists words sim check clean

all: netlists ctrl words

include ctrl.mk

netlists: $(NETLISTS)

# One leaf a run; the .end card is dropped so that the netlist can be included.
$(BUILD)/xschem/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	$(XSCHEM) -o $(abspath $(@D)) $<
	@sed -i '/^\.end$$/d' $@
	@test -s $@

# Bench load words, regenerated and compared with the committed copy
words: $(BUILD)/load_words.spice
$(BUILD)/load_words.spice: tests/cases/gen_load_words.tcl tests/cases/load_words.spice
	@mkdir -p $(@D)
	tclsh $< > $@
	cmp $@ tests/cases/load_words.spice

# Regulate bench at the typical corner
sim: all
	signoff sim signoff/haulshield.toml regulate --corner tt

# Everything, then every sign-off configuration whole
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
check: all verif
	@for config in $(CONFIGS); do echo "== signoff run $$config"; signoff run $$config || exit 1; done
	@echo "== signoff/pending"; grep -v '^#' signoff/pending

clean:
	rm -rf $(BUILD)
