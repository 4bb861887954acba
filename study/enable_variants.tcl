# each variant is a list of {old new} pairs mapped onto the schematic netlist
set step::variants {
    baseline {}
}
