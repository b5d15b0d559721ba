# Controller views and benches, included from the project Makefile

BUILD ?= build
TMPDIR ?= /tmp
PDK_ROOT ?= /opt/pdk

CTRL_DIR := $(BUILD)/ctrl
CTRL_RTL := rtl/hs_ctrl.sv rtl/hs_alarm.sv
CTRL_STDCELL_SPICE := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
CTRL_IVERILOG := iverilog -g2012

# SPICE port orders after VDD and VSS
CTRL_PORTS := clk rst_n ck_bleed ck_ref ck_div \
  $(addprefix en_n_,$(shell seq 0 32)) ready $(addprefix code_,$(shell seq 0 6)) alarm_set \
  $(addprefix n_b_,$(shell seq 0 9)) $(addprefix n_r_,$(shell seq 0 9)) $(addprefix n_d_,$(shell seq 0 9))
ALARM_PORTS := set sleep rst_n clk alarm ctrl_rst_n
RING_PORTS := ck arst_n sel clear_0 clear_1 ring_sel $(foreach c,count0 count1,$(addprefix $(c)_,$(shell seq 0 9)))
WINDOW_PORTS := clk rst_n ring_sel_b ring_sel_r ring_sel_d \
  $(foreach c,count_b0 count_b1 count_r0 count_r1 count_d0 count_d1,$(addprefix $(c)_,$(shell seq 0 9))) \
  sel clear_b_0 clear_b_1 clear_r_0 clear_r_1 clear_d_0 clear_d_1 \
  $(addprefix en_n_,$(shell seq 0 32)) ready $(addprefix code_,$(shell seq 0 6)) alarm_set \
  $(addprefix n_b_,$(shell seq 0 9)) $(addprefix n_r_,$(shell seq 0 9)) $(addprefix n_d_,$(shell seq 0 9))
CONE_PORTS := rst_n alarm_set

.PHONY: ctrl verif verif_gates ctrl_flow

# The reset test on RTL and gates is the ctrl_reset bench, so both are built here.
ctrl: $(CTRL_DIR)/hs_ctrl_cosim.vvp $(CTRL_DIR)/hs_ctrl.spice $(CTRL_DIR)/hs_alarm.spice \
  $(CTRL_DIR)/hs_ctrl_ring.spice $(CTRL_DIR)/hs_ctrl_window.spice \
  $(CTRL_DIR)/hs_ctrl_alarm.spice $(CTRL_DIR)/hs_ctrl_reset_tb.vvp $(CTRL_DIR)/gates/hs_ctrl_reset_tb.vvp

$(CTRL_DIR)/hs_ctrl_cosim.vvp: bench/hs_ctrl_cosim.sv $(CTRL_RTL)
	@mkdir -p $(@D)
	$(CTRL_IVERILOG) -s hs_ctrl_cosim -o $@ $^

# Yosys writes every gate netlist in one run.
$(CTRL_DIR)/hs_ctrl_syn.v $(CTRL_DIR)/hs_alarm_syn.v $(CTRL_DIR)/hs_ctrl_ring_syn.v $(CTRL_DIR)/hs_ctrl_window_syn.v \
  $(CTRL_DIR)/hs_ctrl_gates.v $(CTRL_DIR)/hs_alarm_gates.v &: scripts/synth_ctrl.tcl $(CTRL_RTL)
	@mkdir -p $(CTRL_DIR)
	TMPDIR=/tmp CTRL_BUILD=$(CTRL_DIR) yosys -q -l $(CTRL_DIR)/synth.log -c scripts/synth_ctrl.tcl

$(CTRL_DIR)/hs_ctrl.spice: $(CTRL_DIR)/hs_ctrl_syn.v scripts/ctrl_spice.tcl
	tclsh scripts/ctrl_spice.tcl $< $(CTRL_STDCELL_SPICE) $@ $(CTRL_PORTS) > $(CTRL_DIR)/hs_ctrl_cells.txt
	@cat $(CTRL_DIR)/hs_ctrl_cells.txt | head -1

# The ring and CLK parts on their own, for the overhead bench
$(CTRL_DIR)/hs_ctrl_ring.spice: $(CTRL_DIR)/hs_ctrl_ring_syn.v scripts/ctrl_spice.tcl
	tclsh scripts/ctrl_spice.tcl $< $(CTRL_STDCELL_SPICE) $@ $(RING_PORTS) > $(CTRL_DIR)/hs_ctrl_ring_cells.txt
	@cat $(CTRL_DIR)/hs_ctrl_ring_cells.txt | head -1

$(CTRL_DIR)/hs_ctrl_window.spice: $(CTRL_DIR)/hs_ctrl_window_syn.v scripts/ctrl_spice.tcl
	tclsh scripts/ctrl_spice.tcl $< $(CTRL_STDCELL_SPICE) $@ $(WINDOW_PORTS) > $(CTRL_DIR)/hs_ctrl_window_cells.txt
	@cat $(CTRL_DIR)/hs_ctrl_window_cells.txt | head -1

$(CTRL_DIR)/hs_alarm.spice: $(CTRL_DIR)/hs_alarm_syn.v scripts/ctrl_spice.tcl
	tclsh scripts/ctrl_spice.tcl $< $(CTRL_STDCELL_SPICE) $@ $(ALARM_PORTS) > $(CTRL_DIR)/hs_alarm_cells.txt
	@cat $(CTRL_DIR)/hs_alarm_cells.txt | head -1

# alarm_set cone of hs_ctrl for the power-up bench. The flops start 50 mV
# towards a one, so that they come up requesting an alarm.
$(CTRL_DIR)/hs_ctrl_alarm_syn.v: $(CTRL_DIR)/hs_ctrl_syn.v scripts/alarm_cone.tcl
	TMPDIR=/tmp CTRL_BUILD=$(CTRL_DIR) yosys -q -l $(CTRL_DIR)/alarm_cone.log -c scripts/alarm_cone.tcl

$(CTRL_DIR)/hs_ctrl_alarm.spice: $(CTRL_DIR)/hs_ctrl_alarm_syn.v scripts/ctrl_spice.tcl scripts/start_flops.tcl
	tclsh scripts/ctrl_spice.tcl $< $(CTRL_STDCELL_SPICE) $@.cells $(CONE_PORTS) > $(CTRL_DIR)/hs_ctrl_alarm_cells.txt
	tclsh scripts/start_flops.tcl $@.cells 0.05 > $@
	@rm -f $@.cells
	@cat $(CTRL_DIR)/hs_ctrl_alarm_cells.txt | head -1

$(CTRL_DIR)/hs_ctrl_tb.vvp: verif/hs_ctrl_tb.sv $(CTRL_RTL)
	@mkdir -p $(@D)
	$(CTRL_IVERILOG) -s hs_ctrl_tb -o $@ $^

$(CTRL_DIR)/hs_ctrl_reset_tb.vvp: verif/hs_ctrl_reset_tb.sv $(CTRL_RTL)
	@mkdir -p $(@D)
	$(CTRL_IVERILOG) -s hs_ctrl_reset_tb -o $@ $^

verif: $(CTRL_DIR)/hs_ctrl_tb.vvp $(CTRL_DIR)/hs_ctrl_reset_tb.vvp verif/misses.txt scripts/ctrl_verif.tcl
	tclsh scripts/ctrl_verif.tcl verif/misses.txt $(CTRL_DIR) $(CTRL_DIR)/hs_ctrl_tb.vvp $(CTRL_DIR)/hs_ctrl_reset_tb.vvp

# The same benches on the gate netlists, with the kit's functional cell models
# and no specify timing. The bench also runs the RTL beside the gates and
# counts CLK edges where their outputs differ.
CTRL_CELL_MODELS := $(addprefix $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog/,sg13g2_stdcell.v sg13g2_udp.v)
CTRL_GATES_FLAGS := -DGATES -gno-specify

$(CTRL_DIR)/gates/hs_ctrl_tb.vvp: verif/hs_ctrl_tb.sv $(CTRL_RTL) $(CTRL_DIR)/hs_ctrl_gates.v $(CTRL_DIR)/hs_alarm_gates.v
	@mkdir -p $(@D)
	$(CTRL_IVERILOG) $(CTRL_GATES_FLAGS) -s hs_ctrl_tb -o $@ $^ $(CTRL_CELL_MODELS) 2>&1 | { grep -v '^.*sorry: ifnone' || true; }
	@test -s $@

$(CTRL_DIR)/gates/hs_ctrl_reset_tb.vvp: verif/hs_ctrl_reset_tb.sv $(CTRL_DIR)/hs_ctrl_gates.v $(CTRL_DIR)/hs_alarm_gates.v
	@mkdir -p $(@D)
	$(CTRL_IVERILOG) $(CTRL_GATES_FLAGS) -s hs_ctrl_reset_tb -o $@ $^ $(CTRL_CELL_MODELS) 2>&1 | { grep -v '^.*sorry: ifnone' || true; }
	@test -s $@

verif_gates: $(CTRL_DIR)/gates/hs_ctrl_tb.vvp $(CTRL_DIR)/gates/hs_ctrl_reset_tb.vvp verif/misses.txt scripts/ctrl_verif.tcl
	tclsh scripts/ctrl_verif.tcl verif/misses.txt $(CTRL_DIR)/gates $(CTRL_DIR)/gates/hs_ctrl_tb.vvp $(CTRL_DIR)/gates/hs_ctrl_reset_tb.vvp

# ORFS on hs_ctrl in build/flow, as the ctrl_flow bench runs it
ctrl_flow:
	tclsh flow/ctrl_flow.tcl
