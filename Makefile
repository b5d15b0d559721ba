# Haulshield build: netlists, controller views, benches

PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2
export TMPDIR := /tmp

BUILD := build
LEAVES := $(patsubst xschem/%.sch,%,$(wildcard xschem/*.sch))
NETLISTS := $(patsubst %,$(BUILD)/xschem/%.spice,$(LEAVES))
XSCHEM := xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set undo_type memory; set top_is_subckt 1'

.PHONY: all netlists layouts words sim check plots plot_deps records xtrtol_check numerics_check vaes_mismatch_sweep load_stop load_step start_after_ready wake_0v95 wake_1v32 crossed loop_grid vdd_step_deep supply_ends clk_phase clk_late clk_quarter powerdown_controller clean

all: netlists ctrl words layouts

include ctrl.mk
include meas/meas.mk
include model/model.mk

# Drawn blocks: layout/CELL.tcl draws CELL into build/gds/CELL.gds, and layout/CELL.mk adds the GDS to
# LAYOUT_GDS with any further prerequisites or steps.
MAGIC ?= magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON_EXE ?= python3
include $(wildcard layout/*.mk)

# Magic keeps running after a script error, so the GDS is removed first and checked after.
build/gds/%.gds: layout/%.tcl layout/draw.tcl
	@mkdir -p $(@D)
	rm -f $@
	$(MAGIC) $< < /dev/null > build/gds/$*.log 2>&1
	@test -s $@ || { tail -20 build/gds/$*.log; exit 1; }

.PHONY: layout_plots
layout_plots: $(patsubst build/gds/%.gds,doc/%_layout.png,$(LAYOUT_GDS))
doc/%_layout.png: build/gds/%.gds layout/plot_layout.py
	$(PYTHON_EXE) layout/plot_layout.py $< $* $@

# Kit cells that the decks place around the analog blocks, extracted from the kit's own layout
# through the project configuration, with the cell's own entry emptied for the extraction
KIT_CELLS := sg13g2_inv_1 sg13g2_buf_1 sg13g2_buf_4 sg13g2_nand2b_1
KIT_PEX := $(patsubst %,build/pex/%.spice,$(KIT_CELLS))
build/pex/sg13g2_%.spice: signoff/haulshield.toml
	@mkdir -p $(@D)
	signoff extract -D sg13g2_$*= signoff/haulshield.toml sg13g2_$* > build/pex/sg13g2_$*.log 2>&1 || { cat build/pex/sg13g2_$*.log; exit 1; }
	cp build/extracted/sg13g2_$*.spice $@

# Magic's extraction of each drawn block, through signoff extract (which also runs the LVS match),
# is cut down to one device a transistor.
PEX := $(patsubst build/gds/%.gds,build/pex/%.spice,$(LAYOUT_GDS))
layouts: $(LAYOUT_GDS) $(PEX) $(KIT_PEX)

# The block's own configuration names this netlist through its [vars] entry extracted, which the
# extraction that makes it takes away.
build/pex/%.spice: build/gds/%.gds signoff/%.toml scripts/merge_fingers.tcl $(NETLISTS)
	@mkdir -p $(@D)
	signoff extract -D extracted= signoff/$*.toml $* > build/pex/$*.log 2>&1 || { cat build/pex/$*.log; exit 1; }
	tclsh scripts/merge_fingers.tcl build/extracted/$*.spice $@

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
check: all verif meas_test
	@for config in $(CONFIGS); do echo "== signoff run $$config"; signoff run $$config || exit 1; done
	@echo "== simulation CPU"; tclsh scripts/bench_cpu.tcl $(patsubst signoff/%.toml,build/signoff/%,$(CONFIGS))
	@echo "== signoff/pending"; grep -v '^#' signoff/pending

# Datasheet plots: the wake-up is the regulate stimulus at tt with its waveforms kept (about 20
# CPU-minutes, through signoff so that the drawn blocks are extracted), and the two layouts.
PLOTS := $(BUILD)/plots
PLOT_PYTHON ?= python3
plots: plot_deps doc/wakeup_tt.png doc/trip_tt.png doc/knee_model_tt.png doc/attenuation_ac_tt.png layout_plots
plot_deps:
	@$(PLOT_PYTHON) -c 'import matplotlib, numpy' 2>/dev/null || { \
	  echo "make plots: matplotlib or numpy is missing for $(PLOT_PYTHON); installing both from PyPI"; \
	  $(PLOT_PYTHON) -m pip install --quiet matplotlib numpy; }
	@$(PLOT_PYTHON) -c 'import matplotlib, numpy' || { \
	  echo "make plots: matplotlib and numpy are needed for the plots and could not be installed" >&2; exit 1; }
doc/wakeup_tt.png: bench/wakeup_plot.sp bench/harness.spice scripts/plot_wakeup.py | all plot_deps
	rm -rf $(PLOTS)/wakeup
	signoff sim $(SWEEPS) wakeup_plot --corner tt --out $(PLOTS)/wakeup
	$(PLOT_PYTHON) scripts/plot_wakeup.py $(PLOTS)/wakeup/spec/wakeup_plot/tt/wakeup_tt.txt $@

# The detector's trip over the 30 mismatch samples of the drawn core's own configuration, and the
# model's attenuation against VDD from the model bench (about 5 CPU-minutes each)
doc/trip_tt.png: bench/trip.sp scripts/plot_trip.py | all plot_deps
	rm -rf $(PLOTS)/trip
	signoff sim signoff/hs_sense.toml trip --corner tt --out $(PLOTS)/trip
	$(PLOT_PYTHON) scripts/plot_trip.py $(PLOTS)/trip/spec/trip $@
doc/knee_model_tt.png: bench/model.py model/haulshield.va scripts/plot_knee.py | all plot_deps
	rm -rf $(PLOTS)/model
	signoff sim signoff/haulshield.toml model --corner tt --out $(PLOTS)/model
	$(PLOT_PYTHON) scripts/plot_knee.py $(PLOTS)/model/spec/model/tt/command.log $@

doc/attenuation_ac_tt.png: bench/attenuation_ac.py bench/model.py model/haulshield.va scripts/plot_attenuation.py | all plot_deps
	rm -rf $(PLOTS)/ac
	signoff sim $(SWEEPS) attenuation_ac --corner tt --out $(PLOTS)/ac
	$(PLOT_PYTHON) scripts/plot_attenuation.py $(PLOTS)/ac/spec/attenuation_ac/tt/attenuation_ac.txt $@

# Recorded runs outside CI. Each keeps what signoff printed, a failed run too, in doc/records/NAME.txt.
comma := ,
RECORDS := doc/records
SWEEPS := sweeps/sweeps.toml
RECORD_RUNS := build/records
# $(call record,NAME,BENCH,CORNER[,--at NAME=VALUE]); each run's window lines follow a '# run' line
# that names its folder. A bench whose rows add other values of a parameter (the regulate rows add
# CLK's first edge 47 ns later) runs at each unless the call pins it.
define record
	@mkdir -p $(RECORDS) $(RECORD_RUNS)/$(1)
	{ echo "# make $@: signoff sim $(SWEEPS) $(2) --corner $(3) $(4)"; \
	  signoff sim $(SWEEPS) $(2) --corner $(3) $(4) --out $(RECORD_RUNS)/$(1) 2>&1; echo "# exit $$?"; \
	  for log in $(RECORD_RUNS)/$(1)/spec/$(2)/*/run.log; do echo "# run $$(basename $$(dirname $$log))"; \
	    grep -h -e '^window_' -e '^Total iterations' -e '^Total analysis time' $$log 2>/dev/null || true; done; } > $(RECORDS)/$(1).txt
	@cat $(RECORDS)/$(1).txt
	@! grep -q '^# exit [1-9]' $(RECORDS)/$(1).txt
endef

# XSPICE time-step tolerance: the settled macro at tt with and without xtrtol=7
build/sweeps/xtrtol_off.sp: bench/xtrtol_check.sp
	@mkdir -p $(@D)
	sed -e '/^set xtrtol=7$$/d' -e 's#^\.include \([a-z_]*\.spice\)#.include ../../bench/\1#' $< > $@
xtrtol_check: all build/sweeps/xtrtol_off.sp
	$(call record,xtrtol_on_tt,xtrtol_on,tt)
	$(call record,xtrtol_off_tt,xtrtol_off,tt)

# Integration settings: the same deck with Gear at reltol 1e-4 as the reference, and with the
# former settings (Gear, reltol 1e-3, 2 ns steps)
build/sweeps/numerics_ref.sp: bench/xtrtol_check.sp
	@mkdir -p $(@D)
	sed -e 's/^set xtrtol=7$$/set xtrtol=7\noption method=gear reltol=1e-4/' -e 's#^\.include \([a-z_]*\.spice\)#.include ../../bench/\1#' $< > $@
build/sweeps/numerics_former.sp: bench/xtrtol_check.sp
	@mkdir -p $(@D)
	sed -e 's/^set xtrtol=7$$/set xtrtol=7\noption method=gear/' -e 's/^\(tran .*\) 0 0\.5n$$/\1/' \
	    -e 's#^\.include \([a-z_]*\.spice\)#.include ../../bench/\1#' $< > $@
numerics_check: all build/sweeps/numerics_ref.sp build/sweeps/numerics_former.sp
	$(call record,numerics_now_tt,xtrtol_on,tt)
	$(call record,numerics_ref_tt,numerics_ref,tt)
	$(call record,numerics_former_tt,numerics_former,tt)

# The accelerator's clock bank stopping and restarting at ss_cold, settled at rated load
load_stop: all
	$(call record,load_stop_ss_cold,load_stop,ss_cold)

# The clock bank stopping for three windows and restarting, with READY held to the V_AES band, at
# tt and ff_hot as CI runs it at ss_cold
load_step: load_step_tt load_step_ff_hot
load_step_tt load_step_ff_hot: load_step_%: all
	$(call record,$@,load_step,$*)

# Wake-up with the clock bank held back until READY (tt), and into a 0.95 V supply (ss_cold)
start_after_ready: all
	$(call record,start_after_ready_tt,wake_events,tt,--at load_on=6.845e-6)
wake_0v95: all
	$(call record,wake_0v95_ss_cold,wake_events,ss_cold,--at vsup=0.95)

# VDD stepped from 1.20 V below the specified 0.85 V, to 0.75 and 0.65 V, at both extremes: how deep
# an attack still raises ALARM
DEEP_STEPS := 0v75_ss_cold 0v65_ss_cold 0v75_ff_hot 0v65_ff_hot
vdd_step_deep: $(addprefix vdd_step_,$(DEEP_STEPS))
vdd_step_0v%: all
	$(call record,$@,step,$(patsubst $(firstword $(subst _, ,$*))_%,%,$*),--at vsup_end=0.$(firstword $(subst _, ,$*)))

# The loop around the fitted model over VDD 1.14 to 1.32 V and five load cases, at each corner.
# The record keeps each case's line from the bench's own log, and fails where a case failed.
loop_grid: all
	@mkdir -p $(RECORDS) $(RECORD_RUNS)/loop_grid
	{ echo "# make $@: signoff sim $(SWEEPS) loop_grid --corner tt,ss_cold,ff_hot"; \
	  signoff sim $(SWEEPS) loop_grid --corner tt,ss_cold,ff_hot --out $(RECORD_RUNS)/loop_grid 2>&1; echo "# exit $$?"; \
	  for corner in tt ss_cold ff_hot; do \
	    grep -h -e '^grid' -e '^# loop target' $(RECORD_RUNS)/loop_grid/spec/loop_grid/$$corner/command.log 2>/dev/null \
	      || echo "# no cases from $$corner"; done; } > $(RECORDS)/loop_grid.txt
	@cat $(RECORDS)/loop_grid.txt
	@! grep -q -e '^# exit [1-9]' -e '^# no cases' $(RECORDS)/loop_grid.txt

# Wake-up at the top of the supply range with typical devices, which no locked corner has; CI runs
# it as the rows vaes_min_1v32 and the rest
wake_1v32: all
	$(call record,wake_1v32_tt,regulate,tt,--at vdd=1.32)

# Power-down with the controller as kit cells behind the header, against the header bound of the
# powerdown row (about 6 CPU-minutes)
powerdown_controller: all
	$(call record,powerdown_controller_ff_hot,powerdown_controller,ff_hot)

# $(call wake_record[,--at NAME=VALUE]): the regulate bench as the record $@, whose stem CORNER_1vNN
# names the corner and VDD (1.NN V)
wake_record = $(call record,$@,regulate,$(word 1,$(subst _1v, ,$*)),$(strip --at vdd=1.$(word 2,$(subst _1v, ,$*)) $(1)))

# Rated-load wake-up at the other supply ends of each corner, the rest of the model grid's
# wake-ups on transistors, at the bench's CLK phase and 47 ns later
SUPPLY_ENDS := tt_1v14 ss_cold_1v20 ss_cold_1v32 ff_hot_1v14 ff_hot_1v20
supply_ends: $(addprefix supply_end_,$(SUPPLY_ENDS))
supply_end_%: all
	$(call wake_record)

# The rated-load wake-up with CLK's first edge half a cycle (31.25 ns) later than in CI, at each
# corner's own supply and at tt with 1.32 V
CLK_PHASES := tt_1v20 ss_cold_1v14 ff_hot_1v32 tt_1v32
clk_phase: $(addprefix clk_phase_,$(CLK_PHASES))
clk_phase_%: all
	$(call wake_record,--at t_clk=31.25n)

# The same four wake-ups with CLK's first edge three quarters of a cycle (47 ns) late
clk_late: $(addprefix clk_late_,$(CLK_PHASES))
clk_late_%: all
	$(call wake_record,--at t_clk=47n)

# and a quarter of a cycle (15.6 ns) late
clk_quarter: $(addprefix clk_quarter_,$(CLK_PHASES))
clk_quarter_%: all
	$(call wake_record,--at t_clk=15.6n)

# V_AES at the deadband edges over ten mismatch samples, top at ss_cold and bottom at ff_hot
vaes_mismatch_sweep: all
	$(call record,vaes_mismatch_sweep,edges_mismatch,ss_cold$(comma)ff_hot)

# Each block's shortest bench at the crossed corners, nominal devices. The records keep each run's
# exit status, and the target goes on past a miss so that every crossing is recorded.
CROSSED := sweeps/crossed.toml
CROSSED_CORNERS := ss_hot ff_hot_low ff_cold ss_cold_bcs ff_hot_wcs
CROSSED_BENCHES ?= bias detector trip slices
# detector as in the quiet row (V_AES at its band top, VREF present; signoff also holds these runs
# to the VREF-lost row, which does not apply), slices at both ends of the V_AES band
CROSSED_AT_detector := --at vaes=0.8 --at vref=0.74
CROSSED_AT_slices := --at vaes=0.68,0.8
crossed: all
	@mkdir -p $(RECORDS)
	@for bench in $(CROSSED_BENCHES); do for corner in $(CROSSED_CORNERS); do \
	  at=""; [ $$bench = detector ] && at="$(CROSSED_AT_detector)"; [ $$bench = slices ] && at="$(CROSSED_AT_slices)"; \
	  { echo "# make crossed: signoff sim $(CROSSED) $$bench --corner $$corner --samples 0 $$at"; \
	    signoff sim $(CROSSED) $$bench --corner $$corner --samples 0 $$at --out $(RECORD_RUNS)/crossed_$${bench}_$$corner 2>&1; \
	    echo "# exit $$?"; } > $(RECORDS)/crossed_$${bench}_$$corner.txt; \
	  head -3 $(RECORDS)/crossed_$${bench}_$$corner.txt; done; done

records: xtrtol_check numerics_check vaes_mismatch_sweep load_stop load_step start_after_ready wake_0v95 wake_1v32 crossed loop_grid vdd_step_deep supply_ends clk_phase clk_late clk_quarter powerdown_controller

clean:
	rm -rf $(BUILD)
