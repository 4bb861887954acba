# the bias block sink4_bias, laid out by sink4/bias.tcl from its library
# cells, and its LVS netlist taken from the sink's
BIAS_CELLS := sink4_bias_n sink4_bias_p sink4_rbias sink4_weak

.PHONY: sink4-bias
all: sink4-bias
sink4-bias: build/bias/mag/sink4_bias.mag build/bias/sink4_bias.spice

build/bias/mag/sink4_bias.mag: sink4/bias.tcl sink4/wire.tcl build/mag/.sink4
	@mkdir -p build/bias/mag
	rm -f $@
	BIAS_CELLS=build/mag BIAS_OUT=build/bias/mag $(MAGIC) sink4/bias.tcl > build/bias/bias.log 2>&1 \
	    || { cat build/bias/bias.log; exit 1; }
	@test -s $@ || { echo "no layout for sink4_bias"; cat build/bias/bias.log; exit 1; }

build/bias/sink4_bias.spice: build/spice/sink4.spice
	$(call sink4_subcircuits,$@,sink4_bias $(BIAS_CELLS))
