# Wake sequencer: Yosys synthesis onto sky130_fd_sc_hd, SPICE cell netlist, Icarus benches, OpenROAD flow.
# Included by the top Makefile and run from the repository root; outputs under build/seq/.

PDK_ROOT ?= /opt/pdk
PWR_EDGE ?= 4
FASTC_END ?= 4
FAST_END ?= 8
RELEASE_EDGE ?= 14
READY_EDGE ?= 16
SEQ_PARAMS = PWR_EDGE=$(PWR_EDGE) FASTC_END=$(FASTC_END) FAST_END=$(FAST_END) RELEASE_EDGE=$(RELEASE_EDGE) READY_EDGE=$(READY_EDGE)

SEQ_KIT := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
SEQ_LIB := $(SEQ_KIT)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
SEQ_KIT_SPICE := $(SEQ_KIT)/spice/sky130_fd_sc_hd.spice
SEQ_KIT_VERILOG := $(SEQ_KIT)/verilog/primitives.v $(SEQ_KIT)/verilog/sky130_fd_sc_hd.v
SEQ_RTL := rtl/stailgm_wake.sv
SEQ_OUT := build/seq
SEQ_PORTS := CLK EN VDD_OK READY SLEEP SLEEP_B PWR PWR_B FASTC FASTC_B FAST FAST_B CLAMP CLAMP_B VDD_LOGIC VSS
# iverilog -P settings of the sequencer's parameters for top module $(1)
seq_iverilog_params = $(foreach param,$(SEQ_PARAMS),-P $(1).$(param))
# Kit models: functional, 1 ns clock-to-Q so the benches see edges in order.
SEQ_IVERILOG_BASE := iverilog -g2012 -Wall -Wno-timescale -Wno-portbind -DFUNCTIONAL
SEQ_IVERILOG := $(SEQ_IVERILOG_BASE) -DUNIT_DELAY=\#1
# The d_cosim build runs in the analog bench's time: flops at dfrtp_1's tt Liberty delay (CLK to Q 0.29/0.33 ns,
# RESET_B to Q 0.17 ns), not the 1 ns unit.
SEQ_IVERILOG_COSIM := $(SEQ_IVERILOG_BASE) -DUNIT_DELAY=\#0.3

.PHONY: seq seq-bench seq-reset seq-bench-netlist seq-flow seq-clean seq-params

seq: $(SEQ_OUT)/stailgm_wake.v $(SEQ_OUT)/stailgm_wake.spice $(SEQ_OUT)/cells.txt $(SEQ_OUT)/stailgm_wake_cosim.vvp

# Rewritten only when a parameter changes, so `make seq RELEASE_EDGE=10` rebuilds and a repeat does not.
$(SEQ_OUT)/seq_params.txt: seq-params
	@mkdir -p $(@D)
	@echo "$(SEQ_PARAMS)" | cmp -s - $@ || echo "$(SEQ_PARAMS)" > $@

$(SEQ_OUT)/stailgm_wake.v: $(SEQ_RTL) seq/synth.tcl $(SEQ_OUT)/seq_params.txt
	SEQ_LIB=$(SEQ_LIB) SEQ_RTL=$(SEQ_RTL) SEQ_OUT_DIR=$(SEQ_OUT) $(SEQ_PARAMS) TMPDIR=/tmp \
		yosys -q -l $(SEQ_OUT)/synth.log -c seq/synth.tcl

$(SEQ_OUT)/stailgm_wake.spice $(SEQ_OUT)/cells.txt &: $(SEQ_OUT)/stailgm_wake.v seq/verilog_to_spice.py
	python3 seq/verilog_to_spice.py $< --top stailgm_wake --ports "$(SEQ_PORTS)" \
		--kit-spice $(SEQ_KIT_SPICE) --liberty $(SEQ_LIB) --title "($(SEQ_PARAMS))" \
		--spice-out $(SEQ_OUT)/stailgm_wake.spice --cells-out $(SEQ_OUT)/cells.txt

# Benches: vvp -N turns the bench's $stop into exit code 1; the figure is the last line printed.
$(SEQ_OUT)/tb_wake.vvp: seq/tb/tb_wake.sv $(SEQ_RTL) $(SEQ_OUT)/seq_params.txt
	@mkdir -p $(@D)
	$(SEQ_IVERILOG) $(call seq_iverilog_params,tb_wake) -s tb_wake -o $@ $(SEQ_KIT_VERILOG) $(SEQ_RTL) $<

$(SEQ_OUT)/tb_reset.vvp: seq/tb/tb_reset.sv $(SEQ_RTL) $(SEQ_OUT)/seq_params.txt
	@mkdir -p $(@D)
	$(SEQ_IVERILOG) $(call seq_iverilog_params,tb_reset) -s tb_reset -o $@ \
		$(SEQ_KIT_VERILOG) $(SEQ_RTL) $<

# The RTL alone, for ngspice's d_cosim in the model-based sequencer bench (stailgm_meas/seqbench.py).
$(SEQ_OUT)/stailgm_wake_cosim.vvp: $(SEQ_RTL) $(SEQ_OUT)/seq_params.txt
	@mkdir -p $(@D)
	$(SEQ_IVERILOG_COSIM) $(call seq_iverilog_params,stailgm_wake) \
		-s stailgm_wake -o $@ $(SEQ_KIT_VERILOG) $(SEQ_RTL)

seq-bench: $(SEQ_OUT)/tb_wake.vvp
	vvp -N $<

seq-reset: $(SEQ_OUT)/tb_reset.vvp
	vvp -N $<

# Gate-level run of the same bench on the synthesised netlist (not part of the rows).
$(SEQ_OUT)/tb_wake_netlist.vvp: seq/tb/tb_wake.sv $(SEQ_OUT)/stailgm_wake.v
	$(SEQ_IVERILOG) -DNETLIST $(call seq_iverilog_params,tb_wake) -s tb_wake -o $@ \
		$(SEQ_KIT_VERILOG) $(SEQ_OUT)/stailgm_wake.v $<

seq-bench-netlist: $(SEQ_OUT)/tb_wake_netlist.vvp
	vvp -N $<

seq-flow: $(SEQ_OUT)/stailgm_wake.v
	SEQ_NETLIST=$(abspath $<) SEQ_FLOW_OUT=$(abspath $(SEQ_OUT)/flow) python3 seq/flow/run_flow.py

seq-clean:
	rm -rf $(SEQ_OUT)

# Nodesets of the READY flop's done state for the macro's DC and AC decks (two hierarchy depths).
seq: $(SEQ_OUT)/seq_done.spice $(SEQ_OUT)/seq_done_core.spice
# The flop's node names are checked in both netlists that the macro benches take: Magic's extraction, and the
# schematic of --schematic runs (build/kit/, made in the Makefile).
SEQ_DONE_CHECK := --extracted build/extracted/sky130_fd_sc_hd__dfrtp_1.spice --schematic build/kit/sky130_fd_sc_hd__dfrtp_1.spice
SEQ_DONE_NEEDS := $(SEQ_OUT)/stailgm_wake.spice seq/done_nodeset.py build/extracted/seq_cells.done build/kit/sky130_fd_sc_hd__dfrtp_1.spice
$(SEQ_OUT)/seq_done.spice: $(SEQ_DONE_NEEDS)
	python3 seq/done_nodeset.py $< --prefix xdut.xseq $(SEQ_DONE_CHECK) > $@.tmp && mv $@.tmp $@
$(SEQ_OUT)/seq_done_core.spice: $(SEQ_DONE_NEEDS)
	python3 seq/done_nodeset.py $< --prefix xdut.xseq $(SEQ_DONE_CHECK) > $@.tmp && mv $@.tmp $@
