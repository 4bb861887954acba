# the channel amplifier sink4_amp, laid out by sink4/amp.tcl from its library
# cells, and its LVS netlist taken from the sink's
AMP_CELLS := sink4_input sink4_load sink4_amp_p sink4_amp_n sink4_miller

.PHONY: sink4-amp
all: sink4-amp
sink4-amp: build/amp/mag/sink4_amp.mag build/amp/sink4_amp.spice

build/amp/mag/.built: $(SINK4_TABLE) $(LEAVES) $(LIBRARY)
	@mkdir -p build/amp/mag
	REBAR_TABLE=$(SINK4_TABLE) REBAR_OUT=build/amp/mag REBAR_CELLS="$(AMP_CELLS)" $(MAGIC) lib/rebar/build.tcl \
	    > build/amp/build.log 2>&1 || { cat build/amp/build.log; exit 1; }
	@for cell in $(AMP_CELLS); do test -s build/amp/mag/$$cell.mag || { echo "no layout for $$cell"; cat build/amp/build.log; exit 1; }; done
	@touch $@

build/amp/mag/sink4_amp.mag: sink4/amp.tcl sink4/wire.tcl build/amp/mag/.built
	rm -f $@
	AMP_CELLS=build/amp/mag AMP_OUT=build/amp/mag $(MAGIC) sink4/amp.tcl > build/amp/amp.log 2>&1 \
	    || { cat build/amp/amp.log; exit 1; }
	@test -s $@ || { echo "no layout for sink4_amp"; cat build/amp/amp.log; exit 1; }

build/amp/sink4_amp.spice: build/spice/sink4.spice
	@mkdir -p build/amp
	awk -v keep="sink4_amp $(AMP_CELLS)" \
	    'BEGIN { count = split(keep, names, " "); for (i in names) wanted[names[i]] = 1 } \
	     /^\.subckt/ { on = ($$2 in wanted); found += on } \
	     on { print } \
	     /^\.ends/ { on = 0 } \
	     END { if (found != count) { print "sink4_amp netlist: found " found " of " count " subcircuits" > "/dev/stderr"; exit 1 } }' \
	    $< > $@ || { rm -f $@; exit 1; }
