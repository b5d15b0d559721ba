# Haulshield build: netlists, controller views, benches

PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2
export TMPDIR := /tmp

BUILD := build
LEAVES := $(patsubst xschem/%.sch,%,$(wildcard xschem/*.sch))
NETLISTS := $(patsubst %,$(BUILD)/xschem/%.spice,$(LEAVES))
XSCHEM := xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set undo_type memory; set top_is_subckt 1'

.PHONY: all netlists layouts words sim check plots clean

all: netlists ctrl words layouts

include ctrl.mk
include $(wildcard layout/*.mk)

# Drawn blocks: each layout/CELL.mk adds its GDS to LAYOUT_GDS
layouts: $(LAYOUT_GDS)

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

# Datasheet plot: the regulate stimulus at tt, run by hand with its waveforms kept (about 40 CPU-minutes)
PLOTS := $(BUILD)/plots
plots: doc/wakeup_tt.png
doc/wakeup_tt.png: bench/wakeup_plot.sp bench/harness.spice scripts/plot_wakeup.py | all
	rm -rf $(PLOTS) && mkdir -p $(PLOTS)
	cp $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit $(PLOTS)/
	sed -e 's#$$ROOT/build/ctrl/hs_ctrl_cosim.vvp#./hs_ctrl_cosim.vvp#' -e 's#^\.include \.\./#.include $(CURDIR)/#' \
	    -e 's#^\.include hs_load#.include $(CURDIR)/bench/hs_load#' bench/harness.spice > $(PLOTS)/harness.spice
	cp bench/wakeup_plot.sp $(PLOTS)/
	ln -s $(CURDIR)/$(BUILD)/ctrl/hs_ctrl_cosim.vvp $(PLOTS)/hs_ctrl_cosim.vvp
	cd $(PLOTS) && ngspice -b wakeup_plot.sp > wakeup_plot.log 2>&1
	python3 scripts/plot_wakeup.py $(PLOTS)/wakeup_tt.txt $@

clean:
	rm -rf $(BUILD)
