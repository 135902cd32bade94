SHELL := /bin/bash
.SHELLFLAGS := -e -o pipefail -c

BUILD := build
RTL_BUILD := $(BUILD)/rtl
LOGIC_BUILD := $(BUILD)/logic

IVERILOG := iverilog -g2012 -Wall
VVP := vvp -n

SEQUENCER_RTL := rtl/sequencer.sv

HD := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
HD_TYPICAL := $(HD)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
HD_AVOID := -dont_use *probe* -dont_use *lpflow* -dont_use *clkdly* -dont_use *_bleeder*

.PHONY: all rtl logic flow gates layout extraction layout-picture channel crossings trim-sweep electrode-range test clean

all: rtl gates layout extraction

rtl: $(RTL_BUILD)/sequencer.vvp

$(RTL_BUILD)/sequencer.vvp: $(SEQUENCER_RTL) benches/sequencer_cosim.sv
	mkdir -p $(RTL_BUILD)
	$(IVERILOG) -s sequencer_cosim -o $@ $^

# logic benches
$(LOGIC_BUILD)/sequencer_tb.vvp: $(SEQUENCER_RTL) benches/sequencer_tb.sv
	mkdir -p $(LOGIC_BUILD)
	$(IVERILOG) -s sequencer_tb -o $@ $^

$(LOGIC_BUILD)/sequencer_reset_tb.vvp: $(SEQUENCER_RTL) benches/sequencer_reset_tb.sv
	mkdir -p $(LOGIC_BUILD)
	$(IVERILOG) -s sequencer_reset_tb -o $@ $^

logic: $(LOGIC_BUILD)/sequencer_tb.vvp $(LOGIC_BUILD)/sequencer_reset_tb.vvp
	@$(VVP) $(LOGIC_BUILD)/sequencer_tb.vvp | tee $(LOGIC_BUILD)/sequencer_tb.log
	@grep -q '^failures = [0-9]' $(LOGIC_BUILD)/sequencer_tb.log
	@$(VVP) $(LOGIC_BUILD)/sequencer_reset_tb.vvp | tee $(LOGIC_BUILD)/sequencer_reset_tb.log
	@grep -q '^reset_unknowns = [0-9]' $(LOGIC_BUILD)/sequencer_reset_tb.log

flow:
	flow/run.sh

# integrator layout, drawn from its schematic's devices
layout: $(BUILD)/gds/integrator.gds

$(BUILD)/gds/integrator.gds: layout/integrator.py cells/integrator.spice
	$(PYTHON_EXE) layout/integrator.py

# the extraction that the channel simulates
extraction: $(BUILD)/extracted/integrator_channel.spice

$(BUILD)/extracted/integrator_channel.spice: $(BUILD)/gds/integrator.gds layout/reduce_extraction.py
	signoff extract signoff/integrator.toml integrator
	python3 layout/reduce_extraction.py $(BUILD)/extracted/integrator.spice $@

# the layout picture of the datasheet, committed
layout-picture: layout
	klayout -zz -r layout/picture.py

# gate netlist for the power deck
gates: $(RTL_BUILD)/sequencer_gates.spice

$(RTL_BUILD)/sequencer_gates.v: $(SEQUENCER_RTL)
	mkdir -p $(RTL_BUILD)
	yosys -q -l $(RTL_BUILD)/sequencer_gates.log -p "read_liberty -lib $(HD_TYPICAL); read_verilog -sv $<; synth -top sequencer -flatten; \
	  dfflibmap -liberty $(HD_TYPICAL) $(HD_AVOID); abc -liberty $(HD_TYPICAL) $(HD_AVOID); \
	  hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO; \
	  setundef -zero; splitnets; opt_clean -purge; insbuf -buf sky130_fd_sc_hd__buf_2 A X; \
	  check -assert; stat -liberty $(HD_TYPICAL); write_verilog -noattr -noexpr $@"

$(RTL_BUILD)/sequencer_gates.spice: $(RTL_BUILD)/sequencer_gates.v flow/netlist_to_spice.py
	python3 flow/netlist_to_spice.py $< $@ --top sequencer --name sequencer_gates --kit $(HD)/spice/sky130_fd_sc_hd.spice

# whole channel at the typical corner
CHANNEL_BENCHES := loop full_scale code1 code2 calibration snr

channel: all
	signoff sim signoff/pitch_ribbon.toml $(CHANNEL_BENCHES) --corner tt --samples 0 -j $(CORES) --out $(BUILD)/channel

# each block's shortest bench, and full scale, at the crossings of the corners' ranges; outside CI
CROSSINGS := ss_cold_high_supply,ff_hot_low_supply,ss_cold_passives_low,ff_hot_passives_high
CROSSING_BENCHES := sense bias integrator_ac quantizer_toggle sense_clamp rail_mux mux_enable mux_vgate_first mux_vdd_first \
  calibration snr full_scale

crossings: all
	signoff sim benches/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSINGS) --samples 0 -j $(CORES) \
	  --out $(BUILD)/crossings | tee $(BUILD)/crossings.log

# every trim code's run-mode offset against the search's code, on the same samples; outside CI
TRIM_SWEEP_CORNERS := tt,ff_hot
TRIM_SWEEP_SAMPLES := 4

trim-sweep: all
	signoff sim benches/trim_sweep.toml calibration trim_sweep --corner $(TRIM_SWEEP_CORNERS) \
	  --samples $(TRIM_SWEEP_SAMPLES) -j $(CORES) --out $(BUILD)/trim_sweep | tee $(BUILD)/trim_sweep.log
	python3 -m pitch_ribbon.trim_sweep $(BUILD)/trim_sweep | tee $(BUILD)/trim_sweep_table.md

# cint and start for each code and Rs, from the model's loop gain at tt; writes doc/electrode_range.csv
electrode-range: all
	signoff sim signoff/pitch_ribbon.toml snr --corner tt --samples 0 --out $(BUILD)/electrode
	python3 -m pitch_ribbon.electrode table $(BUILD)/electrode/spec "snr bench at tt on commit $$(git rev-parse --short HEAD)"

# the check that CI runs
CORES ?= $(shell nproc)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

test: all
	python3 -m pytest -q tests
	for config in $(CONFIGS); do signoff run $$config -j $(CORES) || exit 1; done

clean:
	rm -rf $(BUILD)
