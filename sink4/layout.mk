# the whole sink, laid out by sink4/layout.tcl from the tiled cells and the
# amplifier and bias blocks
.PHONY: sink4-layout
all: sink4-layout
sink4-layout: build/layout/mag/sink4.mag

build/layout/mag/sink4.mag: sink4/layout.tcl sink4/wire.tcl build/mag/.sink4 \
        build/amp/mag/sink4_amp.mag build/bias/mag/sink4_bias.mag
	@mkdir -p build/layout/mag
	rm -f $@
	SINK4_PATH="build/mag build/amp/mag build/bias/mag" SINK4_OUT=build/layout/mag \
	    $(MAGIC) sink4/layout.tcl > build/layout/layout.log 2>&1 \
	    || { cat build/layout/layout.log; exit 1; }
	@test -s $@ || { echo "no layout for sink4"; cat build/layout/layout.log; exit 1; }
