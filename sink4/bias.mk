# the bias block sink4_bias, laid out by sink4/bias.tcl from its library
# cells, and its LVS netlist taken from the sink's
BIAS_CELLS := sink4_bias_n sink4_bias_p sink4_rbias sink4_weak

.PHONY: sink4-bias
all: sink4-bias
sink4-bias: build/bias/mag/sink4_bias.mag build/bias/sink4_bias.spice

build/bias/mag/.built: $(SINK4_TABLE) $(LEAVES) $(LIBRARY) sink4/bias.mk
	@mkdir -p build/bias/mag
	REBAR_TABLE=$(SINK4_TABLE) REBAR_OUT=build/bias/mag REBAR_CELLS="$(BIAS_CELLS)" $(MAGIC) lib/rebar/build.tcl \
	    > build/bias/build.log 2>&1 || { cat build/bias/build.log; exit 1; }
	@for cell in $(BIAS_CELLS); do test -s build/bias/mag/$$cell.mag || { echo "no layout for $$cell"; cat build/bias/build.log; exit 1; }; done
	@touch $@

build/bias/mag/sink4_bias.mag: sink4/bias.tcl sink4/wire.tcl build/bias/mag/.built
	rm -f $@
	BIAS_CELLS=build/bias/mag BIAS_OUT=build/bias/mag $(MAGIC) sink4/bias.tcl > build/bias/bias.log 2>&1 \
	    || { cat build/bias/bias.log; exit 1; }
	@test -s $@ || { echo "no layout for sink4_bias"; cat build/bias/bias.log; exit 1; }

build/bias/sink4_bias.spice: build/spice/sink4.spice
	$(call sink4_subcircuits,$@,sink4_bias $(BIAS_CELLS))
