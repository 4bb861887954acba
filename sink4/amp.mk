# the channel amplifier sink4_amp and the reference amplifier sink4_amp_ref,
# laid out by sink4/amp.tcl from their library cells, and their LVS netlists
# taken from the sink's
AMP_CELLS := sink4_input sink4_load sink4_amp_p sink4_amp_n sink4_miller
AMP_REF_CELLS := sink4_input sink4_load sink4_ar_p sink4_ar_n sink4_rnull sink4_miller_ref

# subcircuits $(2) of build/spice/sink4.spice into $(1)
define sink4_subcircuits
	@mkdir -p $(dir $(1))
	awk -v keep="$(2)" \
	    'BEGIN { count = split(keep, names, " "); for (i in names) wanted[names[i]] = 1 } \
	     /^\.subckt/ { on = ($$2 in wanted); found += on } \
	     on { print } \
	     /^\.ends/ { on = 0 } \
	     END { if (found != count) { print "$(notdir $(1)): found " found " of " count " subcircuits" > "/dev/stderr"; exit 1 } }' \
	    build/spice/sink4.spice > $(1) || { rm -f $(1); exit 1; }
endef

.PHONY: sink4-amp
all: sink4-amp
sink4-amp: build/amp/mag/sink4_amp.mag build/amp/sink4_amp.spice build/amp/sink4_amp_ref.spice

# one run writes both amplifiers
# the blocks' cells are the sink's, tiled into build/mag by the Makefile
build/amp/mag/sink4_amp.mag: sink4/amp.tcl sink4/wire.tcl build/mag/.sink4
	@mkdir -p build/amp/mag
	rm -f $@ build/amp/mag/sink4_amp_ref.mag
	AMP_CELLS=build/mag AMP_OUT=build/amp/mag $(MAGIC) sink4/amp.tcl > build/amp/amp.log 2>&1 \
	    || { cat build/amp/amp.log; exit 1; }
	@for cell in sink4_amp sink4_amp_ref; do test -s build/amp/mag/$$cell.mag || { echo "no layout for $$cell"; cat build/amp/amp.log; exit 1; }; done

build/amp/sink4_amp.spice: build/spice/sink4.spice
	$(call sink4_subcircuits,$@,sink4_amp $(AMP_CELLS))

build/amp/sink4_amp_ref.spice: build/spice/sink4.spice
	$(call sink4_subcircuits,$@,sink4_amp_ref $(AMP_REF_CELLS))
