# SEQUENCER

SEQUENCER_BUILD := build/sequencer

.PHONY: sequencer-vvp sequencer-map sequencer-test sequencer-gates-test

sequencer-vvp: $(SEQUENCER_BUILD)/sequencer_cosim.vvp

$(SEQUENCER_BUILD)/sequencer_cosim.vvp: rtl/sequencer.sv rtl/sequencer_cosim.sv
	mkdir -p $(SEQUENCER_BUILD)
	iverilog -g2012 -s sequencer_cosim -o $@ rtl/sequencer.sv rtl/sequencer_cosim.sv

# Yosys's abc stalls where TERM is unset or dumb, or TMPDIR is long.
sequencer-map: $(SEQUENCER_BUILD)/sequencer_gates.spice

$(SEQUENCER_BUILD)/sequencer_gates.spice: rtl/sequencer.sv scripts/map_sequencer.tcl scripts/map_sequencer.py
	mkdir -p $(SEQUENCER_BUILD)
	TMPDIR=/tmp TERM=xterm yosys -q -l $(SEQUENCER_BUILD)/map.log -c scripts/map_sequencer.tcl

# The bench only reports, so these targets fail on a nonzero figure themselves.
sequencer-test:
	@figures=$$(bash bench/sequencer.sh rtl) && echo "$$figures" \
	  && echo "$$figures" | grep -qx 'failures = 0' && echo "$$figures" | grep -qx 'unknown_outputs = 0'

sequencer-gates-test: sequencer-map
	@figures=$$(bash bench/sequencer.sh gates) && echo "$$figures" \
	  && echo "$$figures" | grep -qx 'failures = 0' && echo "$$figures" | grep -qx 'unknown_outputs = 0'
